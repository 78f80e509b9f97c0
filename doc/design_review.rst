Design review
=============

The architecture was reviewed against the requirements before any circuit was drawn (R1 to R15), read again
against the specification (R16 to R21), reviewed after the first closed loop (R22 to R28, R34) and after its revised
operation (R29 to R33), and the dither delay was reviewed before it was built (R35, R36). R37 came from the loop
bench's comparison. The corners and wire loads were reviewed after they landed (R51 to R63), and the recovery
and retiming changes before they were built (R64, R65). The oscillator's margins were reviewed once the
specification stood (R66, R67, R71). Each finding was worked
through with numbers at a concrete failing case, and its fix is part of the design. The last two columns
give what covers the finding and its status. Closed means the fix is built and the named test or run shows it,
and the status names that run. Open means the fix or the test or run that must cover it is missing, and the status
says which.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Coarse search at fine 16 returns a band whose top can sit a whole coarse step above the target, while the
       fine bank reaches half a step (tt, FCW 16, bands at 4.30 and 3.88 GHz leave 21 MHz uncorrected).
     - Serious
     - Search coarse with fine at 0, the band top. Step coarse and search fine again when the fine search ends
       on code 0 or 31.
     - Logic bench cold lock at every FCW with band tables around each target; model cold lock at every corner.
     - Closed. The logic bench's cold starts at FCW 12 to 16 pass on the tt and ss-like tables at three dither step
       ratios, and the model bench locks from reset at FCW 16 and 12.
   * - R2
     - Wake realigned the reference phase before the 8 measuring cycles, which turns a 2% drift into 20 LSB of
       phase and a relock of 124 to 231 cycles.
     - Serious
     - Preset the integral from the residual error over K and realign R after the fine step, just before the PI
       resumes. Allow the thermometer-to-fine carry only within 2 LSB.
     - Model bench relock row at every corner (20 °C up and down in standby); logic bench ``wake_fine1_drift_*`` and
       ``wake_fine30_drift_*`` at ±1% and ±5%.
     - Closed. The logic bench's wake cases at ±1% and ±5% start their hold within 96 cycles, and the relock row reads
       30, 41, 44 and 31 cycles at tt, ss, ff and sc (``.ci/run`` of commit 62c1e06, model).
   * - R3
     - Relock kept the coarse code, so a lock near a fine end cannot absorb the drift (ff, FCW 12, fine 28 plus
       1% needs fine 32.7).
     - Serious
     - Step coarse by one toward the error when a wake step or the running carry would pass fine 0 or 31.
     - Logic bench ``wake_fine1_drift_*``, ``wake_fine30_drift_*`` and ``drift_ramp_carries``.
     - Closed. The logic bench's wakes from fine 1 and fine 30 and its slow-ramp case (two fine carries and a coarse
       step) pass.
   * - R4
     - The count was captured on the counter's own edge, and one capture cannot resolve a reference edge inside
       the retime flop's decision window.
     - Serious
     - Count on p0, retime on p2 and p6 with a capture each, and let the TDC fraction pick the capture whose edge
       is at least a quarter period from the reference.
     - Reference phase sweep on transistors across one DCO period (``make tdc-sweep``); loop bench count check.
     - Closed. At tt the sweep gave 0 count errors in 80 reference edges, and the loop bench 0 count errors at
       tt, ss and ff. The sweep covered each octant edge from -4 to +1.7 ps. At ss (edges 0 and 4) and ff
       (edge 0) the sweeps on this macro gave 0 count errors in 20 and 10 points (datasheet, Crossings).
   * - R5
     - A single park device leaves every stage with A equal to B after release, a DC state that weak keepers
       cannot break.
     - Serious
     - Park with a complementary pair, NMOS on a1 and PMOS on b1.
     - Start-up bench (``make ring-start``); rows ``ring_start_park`` and ``ring_start_zero`` of the dco bench at
       every corner.
     - Closed. ``make ring-start`` starts in the differential mode at tt, and both dco bench rows read 1 at tt, ss, ff
       and sc (``.ci/run`` of commit 62c1e06, schematic). The crossings beyond the four corners are not run.
   * - R6
     - A beta-multiplier bias alone makes the ring faster when hot (header current up 1.29 to 1.44 times over
       temperature), so 20 °C moves the frequency by up to 7.6%.
     - Serious
     - Sum a Vgs/R current with the beta-multiplier current for a flat ring frequency, and size the banks with 5%
       margin over corners and crossings.
     - Temperature fit of the model bench at every corner (``fit_tempco_ppm_k``); relock row; crossings run.
     - Closed at the corners and at the four crossings. The fit gives -318 ppm/K at tt, 0.64% over 20 °C,
       and the relock row, whose run drifts 20 °C in standby, is met at every corner (``.ci/run`` of commit
       07d64a1). The crossings read relocks of 28 to 32 cycles at ss_cold, ff_hot_low and ss_rc_low, and 88 cycles
       at ff_rc_high (``signoff sim`` of commit cce9fb7).
   * - R7
     - The bank capacitors follow cscale, so at ff a 3.35:1 ratio gives 3.49 GHz with every bank on.
     - Serious
     - Size banks off at 7.0 GHz or more and banks on at 1.6 GHz or less at tt.
     - range_low and range_high rows of the dco bench at every corner.
     - Closed. Every bank on gives 1.78 to 2.82 GHz and every bank off 4.85 to 6.81 GHz over the corners (``.ci/run``
       of commit 62c1e06, schematic).
   * - R8
     - With f = k/C the overlap is least at the top band, and a fine span of 1.25 coarse units gives 0.21.
     - Serious
     - A whole fine span of at least 1.4 coarse units in capacitance.
     - band_overlap row of the dco bench at every corner.
     - Closed. The least overlap is 0.313 of a step at sc and 0.408 at ss (``.ci/run`` of commit 62c1e06, schematic).
   * - R9
     - At ss the thermometer step is about 5 MHz and the integral alone toggles the code, so the limit cycle is
       14 to 40 ps and the ripple case 45 to 59 ps.
     - Serious
     - A first-order sigma-delta modulator moves the PI fraction onto the thermometer. Pushing is designed to
       0.2 %/%. The loop bench's phase step is 8 LSB.
     - ripple_jitter row at every corner; model run with no ripple for the limit cycle alone.
     - Closed. The modulator is in the logic, and the model bench prints the ripple case and the same run without
       ripple.
   * - R10
     - A 1 ps step in the oscillator bench could take 40 minutes a corner and CI 70 to 130 minutes.
     - Minor
     - Measure each bench once at tt before fixing its size and step codes within one run.
     - Bench times in the README.
     - Closed. The README gives the CPU of every bench at every corner from the ``.ci/run`` of commit 62c1e06.
   * - R11
     - At 3 GHz and 8 MHz of bandwidth the TDC term alone is 4.8 ps rms.
     - Minor
     - Normalize the bandwidth to 4 MHz.
     - random_jitter row; bandwidth row over FCW 12 and 16.
     - Closed. The budget is built, and the random_jitter row reads 3.63 to 4.50 ps against 5 (estimate). The gains
       were later re-centred for 5 MHz (R45, R62), and the bandwidth row reads 4.84 to 5.12 MHz (``.ci/run`` of commit
       62c1e06, model).
   * - R12
     - Measuring 8K over 16 cycles leaves up to 43% error at ff, FCW 12.
     - Minor
     - Switch therm between 0 and 15 for 32 cycles each, and one fine code over 64 cycles.
     - bandwidth row at FCW 12 and 16.
     - Closed. Normalization uses 32 cycles at each thermometer end and 64 cycles for one fine code.
   * - R13
     - The unequal capacitors of the thermometer cell had no bound, and a 10 mV offset moves each by about 2% of
       its swing.
     - Minor
     - Make the pairs 25 to 35% unequal and size for a step sigma of 0.35 MHz or less.
     - therm_step and therm_monotonic rows (therm bench, 8 mismatch seeds at tt).
     - Closed. The largest step is 3.73 MHz against 4, and no step fails to raise the frequency (``.ci/run`` of commit
       62c1e06, schematic).
   * - R14
     - A change of FCW while locked is a 250 MHz step, five times the thermometer's span.
     - Minor
     - A new FCW restarts the band search with the kept K and F.
     - Logic bench case that changes FCW while locked.
     - Closed as R19, which supersedes it.
   * - R15
     - An oscillator model that applies its supply at once cannot show the decoupling recharging after park or
       the filtering of supply ripple.
     - Minor
     - The model's oscillator runs from its own supply node, fed through the header's fitted output conductance
       and the decoupling.
     - model_agreement row; a wake comparison of transistors against the model, which no bench makes yet.
     - Open. The model's supply node takes its header conductance and decoupling from a supply step on transistors,
       but no bench compares a wake on transistors with the model's, so the recharge after park is not checked.
   * - R16
     - A fine search that rightly ends on code 0 a few MHz fast sent the coarse search one band slower, then
       back, for ever or into cal_fail (tt, target 4.000 GHz, band top 4.005 GHz, about one start in 22).
     - Serious
     - Accept a residual within the thermometer's reach (6K) at any code. Move one band faster only from fine 0
       with the ring too slow beyond reach, one band slower only from fine 31 with it too fast beyond reach,
       search fine once more and judge cal_fail after that.
     - Logic bench ``band_top_0p3F`` and ``band_bottom``; ``fault_logic`` plants the old rule.
     - Closed. The logic bench's cases with the target 0.3F below a band top and just above a band bottom pass at
       three dither steps, and fault_logic, which plants the old rule, fails the first of them.
   * - R17
     - A 3% supply droop in lock needs 8.6 more thermometer steps where 4 remain. The clamped thermometer lets
       the phase slip, so a carry conditioned on a small phase error never fires and the clock stays off
       frequency.
     - Serious
     - Carry into fine after 8 cycles with the integral at 1 or 14 or the thermometer clamped, with no phase
       condition. Loss of lock starts re-acquisition.
     - Project row supply_step_relock of the model bench at every corner; logic bench ``therm_clamp_step``,
       ``drift_ramp_carries``, ``supply_step_tt`` and ``supply_step_sc``.
     - Closed. supply_step_relock reads 66, 89, 70 and 70 cycles at tt, ss, ff and sc against 128 (``.ci/run`` of
       commit 62c1e06, model). The clamp's own carry was later removed (R54), and the thermometer held at an end for
       16 cycles starts a re-acquisition instead.
   * - R18
     - An FCW written in standby either started a search on a parked ring (cal_fail, codes lost) or woke from
       codes 33% off, where the wake correction is planned for 5%.
     - Serious
     - Hold an FCW written in standby. On wake, run the whole start-up when FCW changed.
     - Logic bench ``fcw_in_standby``.
     - Closed. The logic bench's FCW-in-standby case passes.
   * - R19
     - After a new FCW the kept K sets the bandwidth low, because K follows the square of frequency (normalized
       at FCW 16, the loop at FCW 12 has 2.25 MHz).
     - Serious
     - A new FCW restarts the whole start-up, normalization included.
     - bandwidth row, taken over FCW 12, FCW 16 and a change from 16 to 12 in lock; logic bench
       ``fcw_change_16_to_12``.
     - Closed. After the change from 16 to 12 in lock the bandwidth reads 4.84 MHz at tt (model bench through
       ``signoff sim`` at tt, commit 2d09100, model), and the bandwidth row reads 4.84 to 5.12 MHz at every corner
       (``.ci/run`` of commit 62c1e06).
   * - R20
     - The random-jitter budget left out the bias and header. One 100 µA mirror device at 105 °C adds about
       3.9 ps in a 4 MHz loop, which with the other terms reaches 5 ps.
     - Serious
     - An RC filter on the header gate with its capacitor to VDD, and a budget line for the header's output
       current noise from .noise with the bias connected.
     - random_jitter row with its table by source (datasheet, random jitter by source).
     - Closed. The 12 kΩ and 100 pF gate filter is built, and the budget's header line reads 1.81 to 3.23 ps of the
       3.63 to 4.50 ps total (``.ci/run`` of commit 62c1e06, estimate).
   * - R21
     - With an integer FCW the detector sees only ±½ LSB in lock and acts as a bang-bang detector. Its gain at
       3.1 ps of jitter is about 4 times the linear gain, so the true bandwidth is near 16 MHz while a
       several-LSB step reads 4 MHz.
     - Serious
     - Dither the TDC's sampling edge (R29).
     - bandwidth row, measured in lock with sub-LSB phase modulation and seeded noise, with a dither-off run
       beside it.
     - Closed with R29 and R35. At FCW 16 and tt the bandwidth reads 5.21 MHz with the dither and 4.93 MHz with it off
       (model bench through ``signoff sim`` at tt, commit 2d09100, model). The dither-off run reads close to the
       dithered one, because the bench's tones and seeded noise already spread the reference edge over much of a TDC
       step.
   * - R22
     - The loop bench's 8 LSB step pins the thermometer at its clamp for the whole comparison window, so the
       model agreement measures slew, not the linear response.
     - Serious
     - Lock the transistor run near the thermometer's centre with the dither running, add a step small enough
       to stay off the ends, and take the worse agreement.
     - model_agreement row (agreement_pct is the worse of the small and the 8 LSB step).
     - Closed, and the row is met. After the small step 10.0, 17.7 and 2.4 % at tt, ss and ff, after the 8 LSB step
       12.7, 17.8 and 1.0 % (loop bench in the .ci/run of commit dbd0d9f, 8-cycle windows). The first runs missed
       (21.3, 42.0 and 115.3 % after the small step in CI) because the settled code was not measured, the detector's
       quantization was compared, and the ff step was too small; see the failure notes and R37.
   * - R23
     - Pushing at the lock code is 0.55 %/% at ss against 0.5.
     - Serious
     - Rework the header and bias, and measure pushing over codes at every corner on the oscillator bench.
     - pushing row of the dco bench at every corner.
     - Closed. The header and bias were reworked, and the pushing row reads 0.10 to 0.16 %/% at every corner
       (``.ci/run`` of commit 62c1e06, schematic).
   * - R24
     - The counter's clock input and the output buffer's first stage run from VDD on a 0.4 V ring swing, so their
       PMOS is never fully off.
     - Minor
     - A level-restoring first stage, with the duty cycle at the spine printed by the oscillator bench.
     - Rows clock_duty_3g, clock_duty_4g and counter_fmax of the dco bench at every corner.
     - Closed. The counter's clock input and the output buffer's first stage are level-restored (R49). The duty cycle
       at the spine reads 49.5 to 50.1% at the 3 and 4 GHz codes, and the counter makes no error at the fastest code,
       at every corner (``.ci/run`` of commit 62c1e06, schematic).
   * - R25
     - The range is about twice what the measured corner spread needs, which forces 20 nm ring devices and a
       480 MHz coarse step.
     - Minor
     - Retarget the range from the measured spread with margin for doubled wires and the crossings.
     - range rows with the wire loads as estimated and doubled; the random-jitter budget.
     - Closed. The range was retargeted (40 nm ring devices and unit-cell banks, R48), and the range rows hold at
       every corner with the wire loads doubled too (datasheet, doubled wire loads).
   * - R26
     - A 60 ps capture window each side is above the 62.5 ps quarter period less setup at 4 GHz.
     - Minor
     - Target a quarter period less 10 ps, and rerun the reference-phase sweep centred on the measured aperture
       at ss and ff.
     - ``make tdc-sweep`` at ss and ff.
     - Closed. The count capture is re-centred by the retime's own level restorer and a weaker output pull-down,
       with margins of 64.6 and 56.2 ps at tt, 65.2 and 54.2 ps at ss and 63.4 and 57.6 ps at ff against 52.5 ps
       at 4 GHz (``make count-capture`` at each corner, commit 142020f). The sweep takes its edges at the TDC clock
       and is centred by device corner. The aperture is 10.8 to 11.1 ps at ss on its own 11.0 ps centre and 6.0 ps at
       ff, and 7.5 ps at ff devices hot at the low supply on the 6.0 ps centre, all with 0 count errors
       (datasheet, Crossings). The ff corner itself was not swept again on its own centre, where its first sweep
       found 6.0 ps inside the span.
   * - R27
     - At ss 15K is 46.5 MHz against 2F of 60 to 68 MHz, so the nearest fine code can leave 5.5K of residual.
     - Serious
     - Shrink the coarse step and F by retargeting the range until 15K ≥ 2F at every corner.
     - therm_reach row of the dco bench at every corner; logic bench cases on the ss-like table.
     - Closed. The oscillator was retargeted (R48), and therm_reach reads 1.05 to 1.10 at every corner (``.ci/run`` of
       commit 62c1e06, schematic).
   * - R28
     - Fine bits with one wire load and one off switch each are not binary: at tt the steps around fine 19 are
       19.1 and 26.6 MHz.
     - Serious
     - Build every coarse and fine bit from repeated unit cells.
     - dco bench figures ``fine_step_max_mhz`` and ``fine_step_min_mhz`` (printed, no row).
     - Closed. Every coarse and fine bit is built from repeated unit cells. The largest and smallest fine step near 4
       GHz are 19.4 and 18.0 MHz at tt and 11.7 and 11.1 MHz at sc (``.ci/run`` of commit 651629a, schematic).
   * - R29
     - A tracking gear on α cannot hold the bandwidth in lock, because the bang-bang gain runs from 4 to 12 with
       the input noise and also multiplies ρ.
     - Serious
     - No gear. The TDC's and retime's copy of ref passes a dither delay stepped every cycle by a
       first-difference pseudo-random code, and the logic subtracts the code's delay.
     - bandwidth row with a dither-off run beside it; supply_step_relock row.
     - Closed. The dither delay is in the macro and the model, and the bandwidth row is measured in lock with a
       dither-off run beside it.
   * - R30
     - A park during the coarse search woke by the short path 34% off frequency, slipped 36 LSB a cycle and
       raised no flag.
     - Serious
     - A calibrated flag (R31); a wake with it clear runs the whole start-up.
     - Logic bench ``park_in_coarse_search``, ``park_in_normalization_k`` and ``park_in_normalization_f``.
     - Closed. The logic bench's cases that park during the coarse search and during normalization pass.
   * - R31
     - Nothing caught a loop that never locks after start-up.
     - Serious
     - A calibrated flag set when normalization completes, and a watchdog that reruns the start-up 256 cycles
       after the PI starts without lock and raises cal_fail on the second miss.
     - Logic bench ``watchdog_rerun_then_cal_fail`` and ``unreachable_cal_fail``.
     - Closed. The logic bench's watchdog case (rerun, then cal_fail) and the unreachable-range case pass, and lock is
       never claimed in them.
   * - R32
     - Parked at FCW 12 with the logic running, R advances against a frozen DCO phase, loss of lock fires on the
       fourth cycle and re-acquisition releases park.
     - Serious
     - While parked, clear lock and freeze the detector, the lock counters and the carry; re-arm after the wake
       hold.
     - Logic bench ``standby_hold_fcw12`` and ``standby_hold_fcw16``.
     - Closed. The logic bench's standby cases at FCW 12 and 16 hold park for 200 cycles without loss of lock.
   * - R33
     - After a change from FCW 16 to 12 the search's acceptance window used the kept K (3.1 MHz against a true
       1.74 MHz) and accepted a residual beyond the thermometer's reach.
     - Minor
     - Until normalization at the present FCW, use the lowest K of the corners scaled by (FCW/16)².
     - Logic bench ``fcw_change_16_to_12``.
     - Closed. The logic bench's FCW change from 16 to 12 passes.
   * - R34
     - Pushing is worst at slow and cold: 0.64 %/% at ss devices, 0.665 V and -10 °C.
     - Serious
     - The pushing rework meets the row at the slow-cold crossing too, kept as a project row of the oscillator
       bench.
     - pushing row at the sc corner.
     - Closed. The slow-cold crossing became the corner sc, where pushing reads 0.16 %/% (``.ci/run`` of commit
       62c1e06, schematic).
   * - R35
     - The first dither delay had a 3-bit code with steps of 28.3, 45.6 and 16.9 ps at tt, ss and ff. At ss and
       FCW 12 one step is 1.09 TDC steps, so the seven dither levels bunch within a few ps of one boundary and
       the detector stays close to bang-bang (small-signal gain near 5 at 3 ps of other noise).
     - Serious
     - A 6-bit code, d = u(k) − u(k−1) + 31 with u uniform on 0 to 31, on 63 unit cells of about 2.7 ps at tt,
       so the levels cover a TDC step finely at every corner and FCW.
     - bandwidth row in lock with sub-LSB tones at every corner; the block testbench of ref_dither (``make dither``).
     - Closed. The block testbench gives steps of 2.65 to 2.78, 4.27 to 4.51 and 1.55 to 1.64 ps at tt, ss and ff, and
       ranges of 171, 277 and 101 ps for codes 0 to 62 (schematic).
   * - R36
     - A fixed nominal subtraction of the dither delay leaves up to 47 ps a cycle at ss (the step moves by −40%
       and +61% over corners), 1.5 TDC steps at FCW 16, so the lock detector and the relock row fail there.
     - Serious
     - The logic estimates the step on line by an LMS correlation of the corrected error with the centred code,
       starting from the nominal register, kept through park and FCW changes.
     - Logic bench ``step_estimate_fcw12_ff``, ``step_estimate_fcw12_ss``, ``step_estimate_fcw16_ff``,
       ``step_estimate_fcw16_ss`` (0.6 and 1.6 times the nominal step) and ``step_estimate_kept``; relock and
       bandwidth rows.
     - Closed. The logic bench's step-estimate cases pass at 0.6 and 1.6 times the nominal step, and the estimate is
       kept through park and FCW changes.
   * - R37
     - With the reference running, the ring in the loop runs 0.09, 0.09 and 0.10 % slower at tt, ss and ff than at
       the same code in the fixed-code runs, where the reference is held (loop bench in the .ci/run of commit dbd0d9f). The model has no such
       term, so from the same integral it drifts off the transistors, and without the offset its step response
       missed by up to 36 % at ff (the same runs' waveforms, compared without it). The TDC's
       sampling of the ring nodes is the likely cause, not yet shown.
     - Minor
     - The loop bench reads the offset over the two open-loop reference periods before its first step and gives
       it to the model as a fixed frequency offset. The model bench's loops calibrate themselves, and a static
       offset of 0.1% moves none of their rows.
     - model_agreement row; the loop bench prints ``loop_offset_pct``.
     - Closed as R46, which supersedes it. The model gets no offset, and ``loop_offset_pct`` is still printed.
   * - R38
     - Locked at FCW 16 and parked, FCW 12 written two reference cycles after the wake is taken on the edge where
       the wake wait decides. The target register takes it, but the FCW branch skipped the wake wait and the
       decision compared the old target, so the short wake ran at FCW 16 and the loop locked at 4 GHz.
     - Serious
     - A change taken in the wake wait runs the whole start-up, as in every other state.
     - Logic bench ``fcw_after_wake_0`` to ``fcw_after_wake_4`` (FCW 13 written 0 to 4 cycles after the wake).
     - Closed. The five cases pass at the three dither steps (logic bench of commit 9dd2223, model). With the wake
       wait excluded from the FCW branch again on a copy, ``fcw_after_wake_2`` locks at FCW 16.
   * - R39
     - Locked at FCW 12, FCW 16 written and standby one cycle later. Standby pre-empted the start-up's first
       cycle, which clears the calibrated flag, so the wake ran the short path at FCW 16 with FCW 12's codes and
       gains and raised cal_fail on a healthy part.
     - Serious
     - Every assignment that changes the active FCW clears the calibrated flag on the same edge.
     - Logic bench ``standby_after_fcw_0`` to ``standby_after_fcw_3`` (standby 0 to 3 cycles after the write).
     - Closed. The four cases pass (logic bench of commit 9dd2223, model). Without the clearing on a copy,
       ``standby_after_fcw_1`` ends in cal_fail at coarse 5, fine 0.
   * - R40
     - After two watchdog misses the sequencer sat in FAIL with the calibrated flag set by the rerun. A standby and
       wake took the short path and locked, and the status read lock and cal_fail together.
     - Serious
     - A wake with cal_fail set runs the whole start-up, which clears cal_fail or raises it again.
     - Logic bench ``watchdog_then_wake`` (the watchdog case, then standby and wake without the noise).
     - Closed. The case ends with cal_fail cleared and lock (logic bench of commit 9dd2223, model). Without the rule
       on a copy it reads lock and cal_fail together.
   * - R41
     - ``band_bottom`` put the target where two bands overlap and never reached the fine-31 end rule.
       ``therm_clamp_step`` clamped at an error that tripped loss of lock before the 8-cycle clamp carry, so it
       passed with the clamp's carry unwired.
     - Serious
     - ``band_bottom`` opens a 3 ps gap between the FCW 16 band and the next slower one, puts the target 10 MHz
       above the slower band's top, and over 16 seeds requires tracking to start in the slower band and at least
       one search to pass through the faster band. ``therm_clamp_step`` steps the ring one code past the
       thermometer's end from an integral of 12.5 and requires the carry before the integral reaches 14, with
       lock held and no loss of lock.
     - Logic bench ``band_bottom`` and ``therm_clamp_step``.
     - Closed. Both pass (logic bench of commit 9dd2223, model). On copies without the fine-31 rule or the clamp's
       carry, ``band_bottom`` starts tracking in the faster band and ``therm_clamp_step`` loses lock 26 to 29 cycles
       after the step.
   * - R42
     - Fine stepped on the carry's decision edge, two edges before the shifted integral reached the thermometer.
       Around the first carry of a slow drift the true error reached +1.3 to +1.5 LSB.
     - Serious
     - Fine steps on the edge on which the shifted integral reaches the thermometer. The shift uses the ratio
       measured at one code, and the fine bank's steps differ by code (the step from 30 to 31 is 14% below the one
       from 29 to 30 at tt), so the PI also runs boosted for 16 cycles after a fine carry.
     - Logic bench ``drift_ramp_carries``: lock and lol held from the start of the ramp to the coarse step, true
       error within 1 LSB from 8 cycles before to 32 cycles after each fine carry.
     - Closed. The peaks are −0.24 to +0.28 LSB at the first carry and −0.47 to −0.61 LSB at the second (logic bench
       of commit 9dd2223, model), against −0.93 to −1.10 LSB at the second without the boost.
   * - R43
     - GAINS accepted F/K up to 16 codes while the carry zones at 1 and 14 are 13 codes apart, so above 13 each
       carry lands in the other zone.
     - Minor
     - cal_fail above 12 codes.
     - Logic bench ``ratio_above_12_codes`` (thermometer steps at 0.45 of tt, F/K near 14 codes).
     - Closed. ``ratio_above_12_codes`` measures 13.6 to 14.3 codes and raises cal_fail without lock (logic bench of
       commit 9dd2223, model). On the tables drawn from the fits of commit f10a3f3 the largest fine step is 7.0 codes
       (tt) and 7.4 codes (sc), and ``make cold-start-scan`` gives no cal_fail in 2,000 cold starts (model).
   * - R44
     - A preset start written in standby went to PRESET and was sent back to standby before PRESET ran.
     - Minor
     - The preset is held and runs after the wake's supply wait, at the FCW written last.
     - Logic bench ``preset_in_standby``.
     - Closed. The case passes (logic bench of commit 9dd2223, model). Without the hold on a copy the preset does not
       run on wake.
   * - R45
     - The bandwidth read 6.03, 6.48 and 6.94 MHz at tt with the same K and F, and moved by up to a third with
       the tone and noise seeds, as much as the margin to either limit.
     - Serious
     - 768-cycle windows with six tones, the three near the corner at 0.7 of a TDC step at FCW 12 growing with
       the square root of FCW. Gains re-centred to 11241/K and 16454/K (0.91 and 0.83 of the first design),
       which keeps the damping and puts the measured −3 dB point near 5 MHz. Later: the corner of the sampled
       PI loop fitted at all six tones, because the −3 dB point read between the two tones around it
       scattered by 3.7 and 8.2 % on two runs of the same design.
     - ``bw_scatter_pct`` (three FCW 16 windows at tt) and the bandwidth row at every corner.
     - Closed. Each tone is weighted by its spread in the fit, and the injected noise is taken out through the fitted
       loop before the refit. The three FCW 16 windows at tt scatter by 1.4% against the project's 5%, and the
       bandwidth row reads 4.80 to 4.97 MHz at every corner (``.ci/run`` of commit 07d64a1). The scatter read 6.7%
       before the change (``.ci/run`` of commit 62c1e06).
   * - R46
     - The loop bench gave the model a 0.1 % frequency offset read from the transistor run it was compared with.
     - Serious
     - The codes the loop uses are measured with the reference running, so the TDC and the retime flops load
       the ring as in the loop, and the model gets no offset. ``loop_offset_pct`` is printed for information.
     - ``model_agreement`` at tt, ss and ff.
     - Closed. The sampled points read the lock code 0.09 to 0.10 % slower than with the reference held, the size of
       the old offset, and the agreement is 0.8 % at tt with no offset (loop bench through ``signoff sim`` on the
       first ring).
   * - R47
     - CI took 38.9 minutes and 198.5 core-minutes on a clean clone before four benches were added.
     - Serious
     - One small step in 12 transistor cycles, fixed-code points only at the codes each bench uses, a ripple
       bench of its own for the circuit fault, and CPU seconds printed by every bench. Later: the benches at
       one corner share identical fixed-code and dither runs, a collapsed dco run resumes from its last
       finished segment, the thermometer reads every node over five cycles, and the thermometer fault is read
       on the dco bench at tt. Then each group of parallel unit cells is simulated as one weighted copy.
     - The whole ``.ci/run`` on a clean clone.
     - Closed. The ``.ci/run`` on a clean clone of commit 62c1e06 took 23.9 minutes and 149 core-minutes against a
       budget of 180.
   * - R48
     - At ss devices, 0.665 V and −10 °C, F/K read 16.5 codes across a major fine carry at FCW 12, and
       calibration failed on a healthy part.
     - Serious
     - Retargeted ring with 40 nm stages, unit-cell coarse bits and a fine bank of repeated MOS varactor units,
       which follow the thermometer's varactors over the corners, so F/K is about 6 codes at every corner.
     - Model bench at ``sc``; the oscillator bench's ``therm_reach`` at every corner.
     - Closed. The model bench at ``sc`` locks at FCW 12 and 16 with a bandwidth of 4.64 MHz, and ``therm_reach`` is
       1.05 to 1.10 at every corner (``.ci/run`` of commit 5170f57).
   * - R49
     - The fixed-code runs sliced a1 at VDD/2, which lies within a few millivolts of the ring node's peak at ff
       devices with slow passives.
     - Serious
     - Every ring node is sliced at the middle of its own measured swing. The counter's clock input and the output
       buffer's first stage are level-restored from both ring phases.
     - ``test_ring_edges_at_the_middle_of_a_swing_that_peaks_near_half_vdd`` (tests/test_measure.py); rows
       clock_duty_3g, clock_duty_4g and counter_fmax of the dco bench.
     - Closed. The test passes, and the duty cycle and counter rows are met at every corner (``.ci/run`` of commit
       62c1e06).
   * - R50
     - With the resistors 20 % low at slow devices the header left saturation (11 to 13.5 mS of output
       conductance, 94 ps of ripple jitter, FCW 16 never locking).
     - Serious
     - Bias devices resized so that every one stays saturated at every corner, a 3840-fin 40 nm header, and a
       12 kΩ and 100 pF filter to VDD on the header gate. The header keeps 56 to 275 mV above Vdsat over the
       corners and crossings (DC operating points of block decks).
     - The oscillator bench's pushing row and the model bench at ``sc``.
     - Closed. See the datasheet for the pushing and ripple figures at every corner.
   * - R51
     - The seeded behavioural run that checks the random-jitter budget started with the integral at 7.5 codes,
       while lock needs 4.6 to 9.9, so its window held the pull-in: 4.95 ps at tt with the noise at zero, and
       1.35 to 2.84 times the budget over the corners.
     - Serious
     - The run starts from the fit's lock state (codes and lock integral) and takes the rms of four 128-cycle
       windows. The bench prints the figure, the budget's figure for the same run and their ratio.
     - Project row ``random_jitter_model_check`` on the ratio at every corner, limits 0.55 to 1.6 from six seeds at
       tt on the retimed logic (``make jitter-seeds``).
     - Closed. At tt the ratio read 1.34 against 2.18 before the retiming and 1.25 after it, and 0.96 to 1.35 over the
       six seeds on the retimed logic (model bench through ``signoff sim`` and ``make jitter-seeds``). The first
       window still carries some settling. With the two-block sense model the six seeds read a mean of 0.99 and a
       standard deviation of 0.064, and the limits have not been drawn again from that scatter (``make jitter-seeds``
       on the model bench fit of the ``.ci/run`` of commit 62c1e06).
   * - R52
     - The dco bench reads pushing 1.5 ns after a supply step, while the gate filter holds the header's gate, so
       the static pushing is not measured.
     - Minor
     - Measure the static pushing too and hold the row to the worse.
     - The dco bench (``pushing_fast_max``, ``pushing_static_max``, ``pushing_max``) at every corner and wire load.
     - Closed. Three runs of the dco bench start the bias and its gate filter at their own operating point at VDD and
       1% above and below, and read the four pushing codes. The static figure is the worse one everywhere, always at
       the slowest code, because the bias's output follows VDD slightly less than one for one: fast and static 0.104 and 0.157 %/% at tt, 0.133 and 0.222 at ss, 0.095 and 0.146 at ff, and 0.161 and
       0.237 at sc (``.ci/run`` on a clean clone of commit 0a1fd77, schematic, the same as commit 0b574a4). The
       first static runs read -11 %/% because the supply's ``.ic`` inside the bias started the gate filter at the
       nominal supply, and each bench now sets the supply's initial state itself.
   * - R53
     - The agreement figure read 15.8 and 35.5 % for a transistor response with the oscillator gain halved and
       doubled, so a factor of two in gain passed the 20 % row.
     - Serious
     - The model is compared on the loop's correction (the step less the error) from the first edge on which
       the loop acts, found from the thermometer code in each trace. The residual figure is printed beside it.
     - ``test_correction_of_a_loop_against_itself_reads_zero`` and ``test_correction_catches_a_gain_error_of_two``
       (tests/test_response.py); ``model_agreement`` at tt, ss and ff.
     - Closed. The model's reference buffer delay is now fitted to the transistor path, because a 30 ps default put
       the model's TDC sampling instant half an LSB late at ff. The ``.ci/run`` of commit 62c1e06 reads 10.74, 2.79
       and 15.01 % at tt, ss and ff (residual figure 1.84, 0.70 and 3.10 %), where the run of commit 76d00a8 read
       25.55 % at ff.
   * - R54
     - A 16-LSB phase step before lock clamped the proportional term, the clamp started carries, and the loop
       hunted: 79 to 217 cycles to lock with 2 to 15 code changes on the tt and ``sc`` tables, and the loop
       bench's settle at ``sc`` never locked at FCW 13.
     - Serious
     - A carry follows the integral's position only. Before lock, 4 cycles beyond 4 LSB start re-acquisition as
       loss of lock does. The integral still runs to an end for a frequency error beyond the bank.
     - Logic-bench cases ``step_before_lock_*``, ``step_in_lock_*``, ``beyond_bank_*`` and
       ``beyond_bank_drift_*`` on the tt and ``sc`` tables at FCW 13 and 16, ``supply_step_tt`` and
       ``supply_step_sc``; ``make settle-sc``; ``supply_step_relock`` in the model bench.
     - Closed. The step before lock relocks 44 to 46 cycles after the step with no code change, and the loop bench's
       settle locks at cycle 41, 39 and 39 at tt, ss and ff (109 to 138 at tt before). ``make settle-sc`` locks at FCW
       13 and 16 from cycle 39, each after one re-acquisition step. A thermometer held at an end for 16 cycles also
       starts a re-acquisition, and a preset that lands in a carry zone steps fine at once. The supply-step relock at
       sc then reads 70 cycles, where the earlier figure of 128 was a loop that never held, read at the end of a span
       one cycle too short (``.ci/run`` of commit 62c1e06). ``therm_clamp_step`` loses lock for about 45 to 60 cycles,
       where the clamp's carry held it before.
   * - R55
     - The model bench stopped at ff devices with slow passives because a segment's window was planned from a
       guessed frequency.
     - Minor
     - Plan every window from a measured frequency.
     - ``make crossings`` (ff_rc_high).
     - Closed. The fixed-code runs start with a probe that holds the band top and coarse 8 for fixed windows, and
       every later window is planned from the probe's frequencies or from a fit of measured points. At ff_rc_high the
       model and ripple benches run through and meet every row: bandwidth 4.84 MHz, relock 88 cycles, ripple jitter
       8.26 ps on both, random jitter 3.98 ps (``signoff sim`` of commit cce9fb7, model). The reference-phase sweep
       there moves its warm-up edge from the measured period and runs through: 0 count errors, illegal codes and
       undecided bits, aperture 5.52 ps at 3.71 GHz (``crossings.py --only ff_rc_high/tdc``, commit f85e2dd,
       3256 CPU-s, schematic).
   * - R56
     - The behavioural TDC misreads about one edge in 250 with the noise on.
     - Serious
     - Give the TDC and the counter a d_cosim block each, because one block that changes its outputs twice in
       one analog step loses the first change. The TDC decides 7.5 ps after the reference, as the StrongARM
       flops do in the reference-phase sweep.
     - ``make detector-errors`` (20,100 edges over six seeds at tt).
     - Closed. 29 reads in 20,100 differed from the ideal phase by more than one LSB on the retimed logic (worst 5.55
       LSB), and 0 after the change (worst 0.59 LSB).
   * - R57
     - The lock transient and the step response in ``doc/`` show the first loop.
     - Minor
     - Redraw both from today's runs.
     - ``make plots`` on a loop bench run folder of this design.
     - Closed. Both are redrawn by ``make plots`` from the loop bench at tt in the ``.ci/run`` on a clean clone of
       commit 0a1fd77, and each names that run along its foot. The wake-up timing is still the model bench's at tt
       in the run of commit 07d64a1 (datasheet).
   * - R58
     - Power and area cover the analog macro only.
     - Minor
     - Logic power from the flow, area by block, the supply's ``.ic`` in the benches.
     - The flow bench (``power_mw``, ``area_um2``); ``make area``; ``make power-blocks``.
     - Closed. The analog macro's power by block comes from ``make power-blocks``, which probes each block's supply
       pin in one run of the whole macro within a fine step of 4 GHz (1.681, 1.395 and 2.140 mW at tt, ss and ff,
       the blocks adding up to the macro's supply, schematic). The logic's power is the flow bench's zero-delay
       replay, and the total and the area by block, with the 100 pF gate filter and the 2 pF decoupling, are in the
       datasheet. The supply's ``.ic`` has moved from the bias to each bench's initial conditions, with the same
       figures as before (dco bench at tt, ripple bench at tt, ``signoff sim`` of commit 982889c).
   * - R59
     - The ripple bench and the model bench give 14.42 and 9.40 ps for the same row at tt.
     - Minor
     - One figure with its run named, and a transistor ripple transfer at a fixed code.
     - ``ripple_transfer_mhz_per_mv`` and ``ripple_transfer_fit_mhz_per_mv`` of the ripple bench.
     - Closed. The model bench's ripple run takes the fit of the probe, the spread and the FCW 16 lock run alone, which
       the ripple bench makes too, so both print one figure (9.778 ps at tt and 11.59 ps at sc, ``signoff sim`` of
       commit 4824067, model). The ripple bench measures the transistor ripple transfer at the FCW 16 lock code beside
       the fit's: 0.251 against 0.282 MHz per mV of ripple amplitude at tt (``.ci/run`` of commit
       0b574a4), 0.308 against 0.484 at ss and 0.348 against 0.265 at ff (``signoff sim`` of commit 83e42c9), 0.571
       against 0.624 at sc and 0.099 against 0.179 at ff with rscale and cscale 1.2 (model bench before the run moved). The fit's transfer lies 24% below to 81% above the transistors', so the
       ripple row is an estimate of that accuracy, with 23 to 25 ps of margin at every corner.
   * - R60
     - The loop, model and ripple benches take each other's runs from a store beside their folders.
     - Serious
     - Every bench makes its own runs, and the CPU is won back by trimming points.
     - The CPU line of each bench in ``.ci/run``, and no store beside the benches' folders.
     - Closed. The store is gone and every bench makes its own runs (``test_a_run_leaves_nothing_beside_the_bench_folders``).
       The ``.ci/run`` on a clean clone of commit 0a1fd77 took 189.1 core-minutes and 35.1 minutes, within the 210
       allowed with the flow and its layout fault and 9 over the aim of 180, against 240.0 and 44.7 for commit 0b574a4.
       One ngspice process a bench run keeps the runnable processes at the cores (sixteen copies of one deck on 8 cores
       took a quarter more CPU each than eight), and the flow places on one thread. Earlier trims: the placed flow on
       one thread, the dither-off window and the ripple transfer at tt alone, and the band runs alone at band-only
       points.
   * - R61
     - Mismatch is run on the thermometer alone.
     - Minor
     - Reference-phase sweep and output duty cycle over 8 seeds, outside CI.
     - ``make detector-mismatch``.
     - Closed. Over 8 seeds of 10 mV threshold mismatch on every device at tt, the decision points move by 1.12 ps rms
       and 2.76 ps at most (0.026 and 0.072 LSB), and the duty cycle at the 4 GHz code reads 49.16% mean, 1.90% sigma
       and 45.33% at worst against the project's 45 to 55% (schematic, commit 34ee02a, 109 CPU-minutes). The same run
       shows the bias's own draws moving the ring by -49 to +35% at one code, so the range under mismatch is open
       (pending ``range_mismatch``).
   * - R62
     - The logic's datapath from the falling-edge samples to the thermometer register took 7.1 ns at the slow
       libraries with a 5 % derate on a trial routing.
     - Serious
     - The step in LSB and the next edge's dither correction are registered a cycle ahead, and the error and
       the frequency word are registered on the rising edge after their sample, so the loop has three cycles
       of latency. The gains are re-centred to 9892/K and 12742/K (5.0 MHz, 64° of phase margin, 52° boosted,
       by the budget's linear model), the PI and the lock detector start one edge into tracking, and each
       window is decided one edge later.
     - The flow bench (``flow_setup``, ``flow_hold``), ``make synth-timing``; the bandwidth row at every corner.
     - Closed. The routed logic reads +0.280 ns of setup at the slow libraries and +0.027 ns of hold at the fast ones
       with the 5% derate, and the reset's recovery +1.855 ns after the flow's buffering (flow bench, ``.ci/run`` of commit 07d64a1).
   * - R63
     - The flow's default activity puts the logic at 13.3 mW, which is not a figure.
     - Serious
     - Logic power from a zero-delay gate-level replay of a locked run.
     - The flow bench's ``power_mw`` (``benches/logic_power.py``), ``make logic-power``.
     - Closed. The flow bench replays the logic bench's locked cold starts at FCW 16 and 12 on the routed netlist at
       zero delay, checks its outputs against the RTL's every cycle, and reads 0.825 mW at the TT libraries over the
       last 2,000 locked cycles with every pin annotated (flow bench, ``.ci/run`` of commit 07d64a1). Zero delay counts no glitches.
   * - R64
     - Re-acquisition before lock passed through GAINS, which cleared the watchdog, so a ring 30 MHz short at
       its fastest codes would neither lock nor raise cal_fail.
     - Serious
     - The watchdog counts from the PI's start after a start-up, a preset start or a wake, and only lock clears
       it.
     - Logic-bench cases ``short_ring_tt_fcw16`` and ``short_ring_sc_fcw16``.
     - Closed. Both rerun the start-up at cycle 263 or 264 and raise cal_fail at cycle 353 or 354.
   * - R65
     - Re-acquisition measured the integral's windup, so at ``sc`` and FCW 13 a 16-LSB step stepped fine and
       preset the integral 6.8 codes from lock.
     - Serious
     - The integral of the last cycle within 4 LSB is kept and sets the forced code and the preset's centre; a
       carry shifts it too.
     - Logic bench ``step_before_lock_sc_*`` and ``step_in_lock_sc_*``.
     - Closed. No step case changes a code besides re-acquisition's own step.
   * - R66
     - The slowest band misses 3 GHz at ss devices, -10 °C and 0.735 V with rscale and cscale 0.8 (3.089 GHz),
       and at 0.665 V there (3.079 GHz), because the beta multiplier's current rises as the mobility falls and
       goes as 1/R².
     - Serious
     - The beta multiplier runs in weak inversion (32 and 256 fins), so its current is n·Vt·ln 8 / R, and the
       summed reference is about 7% lower (R1 9.75k, R2 10.35k).
     - ``range_low_crossing`` and ``range_low_rc_low``; ``make range-sweep`` over the 48 combinations of devices,
       temperature, supply, rscale and cscale.
     - Closed for the rows, open for the margins. The row's crossing reads 2.946 GHz against 3.0 and
       ``range_low_rc_low`` 2.820 GHz (``.ci/run`` on a clean clone of commit 80a1e30, schematic). ``make
       range-sweep`` on commit 80a1e30 ran all 48 points and gives 2.946 GHz at worst at the bottom and 4.143 GHz
       at the top, against the 2.85 and 4.2 GHz that the range is designed to, with four points over and four
       under, and a least overlap of 0.324 steps (datasheet, range over every combination). A reference 11%
       lower met the bottom at every point on commit f10a3f3 but put the thermometer bench's worst seed at 4.04
       MHz against 4.0. A coarse bank of MOS varactors met both ends at the points that set them on trial copies
       but stopped the dco bench at ff and doubled the thermometer bench's CPU (failure notes, Oscillator margin).
   * - R67
     - R43's status and its failure note quote a 12.1-code fine step and 5 to 20% of cold starts in cal_fail,
       from tables two redesigns old, and the logic bench's tables come from a ring with 8-fin fine units.
     - Minor
     - The tables are drawn again from the model bench's fits at tt and sc by ``make logic-tables``, and the
       cold-start scan is a make target.
     - ``make cold-start-scan`` (200 fixed seeds at each FCW of 12 to 16 on both tables).
     - Closed. On the tables drawn from the fits of commit f10a3f3 (model bench at tt and sc through
       ``signoff sim``), none of 2,000 cold starts ends in cal_fail or fails to lock within 1,024 cycles, and they
       lock in 342 to 422 cycles. F/K reads 6.6 to 7.0 codes on the tt table and 5.9 to 7.4 on the sc table.
   * - R71
     - The header-and-bias term of random jitter is 2.44, 1.82, 3.22 and 1.95 ps at tt, ss, ff and ``sc``, and
       random jitter 4.50 ps at ff. The split of the header's current noise at 1 MHz (tt, ``.noise`` of bias and
       header into a held ring supply) gives 79 of 100 pA/√Hz to the gate filter's resistor, 22 to the header
       itself (its own flicker 4.6) and about 23 to each bias device.
     - Serious
     - The gate filter's resistor is 96k instead of 12k (corner 17 kHz), since above the corner its noise at the
       gate falls as 1/√R and the bias devices' as 1/(RC). A longer header with twice the fins moved the total
       by 0.1 dB and was not kept.
     - The random_jitter row and ``random_jitter_margin`` at every corner; the budget's header term.
     - Closed. The header term is 1.24, 1.12, 1.44 and 1.03 ps at tt, ss, ff and ``sc``, and random jitter
       3.36, 3.39, 3.46 and 3.21 ps (model bench in the ``.ci/run`` on a clean clone of commit 508d9a9,
       estimate). The header's current noise at 1 MHz is 8.2 dB lower at tt.
   * - R72
     - rst_n released while the header's gate settles through its filter can leave the ring below every band,
       ending in cal_fail.
     - Serious
     - rst_n low 100 µs after VDD (datasheet, ports).
     - No bench ramps the supply.
     - Open. No run covers it.
