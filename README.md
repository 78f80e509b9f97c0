# Atarin

Atarin is an all-digital PLL that clocks the core clusters of a many-core accelerator. It runs at FCW × 250 MHz, 3.0 to 4.0 GHz for an integer FCW of 12 to 16, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -10 to 105 °C. The analog macro is a pre-layout design, and the logic is placed and routed by the stock ORFS flow. The oscillator is a four-stage pseudo-differential ring tuned by three capacitor banks, and its finest bank is a thermometer of cells that each switch two slightly unequal MOS varactor pairs in opposite directions, so that only their difference moves the frequency. The loop reads the ring's phase with an edge counter and a phase-sampling TDC, and a PI filter with a first-order sigma-delta modulator steers the thermometer. The TDC's copy of the reference passes a 6-bit dither delay that the logic steps every cycle, so the detector stays linear in lock although FCW is an integer. From reset the logic searches its bands, measures its own gains, locks, tracks drift, parks and wakes without help.

```
REF_IN ─► refbuf ──┬───────────────────────────────────────────────► ref ───────┐
                   └─► ref_dither ──┬─► TDC: 8 StrongARM flops ◄── p0..p7        │
                          ▲         └─► retime on p2 and p6 ──► cnt2, cnt6       ▼
                          │                               logic (SystemVerilog, 250 MHz)
bias ──► header ──► ring ──► counter (5-bit TSPC on p0)   search, normalization, PI,
                    ▲  │                                  sigma-delta, dither, standby
  coarse, fine, therm, park, dither[5:0] ◄─────────────────────────────────────────┘
                       └──► outbuf ──► 40 fF clock spine
```

## Results

Every figure names the run that made it and whether it comes from the schematic (transistor netlists with estimated wire loads), the model (the fitted Verilog-A loop) or an estimate. Limits are the specification's. Rows not yet met, and parts not yet built, are listed in `signoff/pending`. The table holds every row of the specification, with the same figures as the datasheet (`doc/datasheet.md`), which adds the project's own rows, each row's condition and margin, and the doubled-wire margins. Both are written by one generator from the same values.csv, and a test checks that they agree. A dash marks a corner where a row is not held.

<!-- atarin.datasheet readme -->
| Row | Limit | tt | ss | ff | sc | Source | Run |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 3 GHz | 2.144 | 1.7 | 2.723 | 2.374 | schematic | dco |
| range_high | ≥ 4 GHz | 5.176 | 4.664 | 5.69 | 6.547 | schematic | dco |
| range_low_crossing | ≤ 3 GHz | – | 2.946 | – | – | schematic | dco, temp = -10, vdd = 0.735, rscale = 0.8, cscale = 0.8 |
| band_overlap | ≥ 0.25 steps | 1.224 | 0.414 | 2.705 | 0.3239 | schematic | dco |
| pushing | ≤ 0.5 %/% | 0.1572 | 0.1849 | 0.1324 | 0.2032 | schematic | dco |
| therm_step | ≤ 4 MHz | 3.9 | – | – | – | schematic | therm |
| therm_monotonic | ≤ 0 steps | 0 | – | – | – | schematic | therm |
| power | ≤ 30 mW | 1.596 | – | – | – | schematic | loop |
| lock_typical | ≥ 1 | 1 | – | – | – | schematic and model | loop |
| lock_corners | ≥ 1 | 1 | 1 | 1 | – | schematic and model | loop |
| model_agreement | ≤ 20 % | 15.52 | 2.28 | 1.08 | – | model and schematic | loop |
| random_jitter | ≤ 5 ps | 3.36 | 3.389 | 3.46 | 3.213 | estimate | model |
| ripple_jitter | ≤ 35 ps | 10.43 | 10.62 | 10.01 | 8.78 | model | model |
| relock | ≤ 128 cycles | 29 | 48 | 28 | 32 | model | model |
| bandwidth | 3 to 8 MHz | 4.937 | 4.799 | 4.968 | 4.818 | model | model |
| logic_bench | ≤ 0 | 0 | – | – | – | RTL | logic |
| logic_reset | ≤ 0 | 0 | – | – | – | RTL | logic |
| flow_violations | ≤ 0 | 0 | – | – | – | routed logic | flow |
| flow_setup | ≥ 0 ns | 0.335 | – | – | – | routed logic | flow |
| flow_hold | ≥ 0 ns | 0.017 | – | – | – | routed logic | flow |
| ripple_jitter_stretch (stretch) | ≤ 20 ps | 10.43 | 10.62 | 10.01 | 8.78 | model | model |
| cold_lock (stretch) | ≤ 3 us | 1.374 | 1.498 | 1.37 | 1.498 | model | model |
| range_low_wire2 (stretch) | ≤ 3 GHz | 2.143 | 1.699 | 2.721 | 2.373 | schematic | dco, wire = 2 |
| range_high_wire2 (stretch) | ≥ 4 GHz | 5.067 | 4.556 | 5.587 | 6.392 | schematic | dco, wire = 2 |
| band_overlap_wire2 (stretch) | ≥ 0.25 steps | 1.258 | 0.4334 | 2.788 | 0.3422 | schematic | dco, wire = 2 |
| pushing_wire2 (stretch) | ≤ 0.5 %/% | 0.158 | 0.1844 | 0.1327 | 0.2033 | schematic | dco, wire = 2 |
| random_jitter_margin (stretch) | ≤ 4 ps | 3.36 | 3.389 | 3.46 | 3.213 | estimate | model |
| range_low_margin (stretch) | ≤ 2.85 GHz | 2.144 | 1.7 | 2.723 | 2.374 | schematic | dco |
| frac_lock | ≥ 1 | pending | pending | pending | pending | model | model |
| frac_random_jitter | ≤ 5 ps | pending | pending | pending | pending | estimate | model |
| frac_spur | ≤ -40 dBc | pending | pending | pending | pending | estimate | model |
| frac_spur_stretch (stretch) | ≤ -50 dBc | pending | pending | pending | pending | estimate | model |
| frac_accuracy | ≤ 0.1 ppm | pending | – | – | – | RTL | logic |

Generated by `python3 -m atarin.datasheet` from the values.csv of the .ci/run on a clean clone of commit 508d9a9.
<!-- end atarin.datasheet readme -->

The range rows hold without mismatch. Under the specification's 10 mV threshold mismatch the output range is not met, because with every bank off five of the eight fixed seeds of `make detector-mismatch` at tt would stay below 4 GHz (estimate scaled from the dco bench, commit 34ee02a, schematic). The relock and ripple rows come from runs at FCW 16, the model bench's high run and its ripple run. Relock counts reference cycles from the wake to the start of the 16-cycle hold, as the model bench section below defines it.

The same run gave the analog macro's supply power at ss and ff as 1.38 and 2.13 mW and the logic's power at 250 MHz as 0.825 mW (flow bench, routed netlist, TT libraries, zero-delay activity of a locked run). Its verdict was SIGNOFF OPEN, with 31 of 37 spec items and 4 of 4 faults passed. The open items are `range_low_crossing` (3.089 GHz against 3.0), `model_agreement` at ff (25.32% against 20) and the four fractional rows not yet built, each listed in `signoff/pending` with its cause.

The lock transient of the behavioural settle (`doc/lock_transient.png`) and the phase-step response of transistors against the model (`doc/step_response.png`) are drawn by `make plots` from a loop bench run, and the wake-up timing (`doc/wake_timing.png`) by `make wake-plot` from a model bench run. The datasheet names the runs.

## Ports

| Analog macro port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.70 V ±5% |
| ref_in | in | 250 MHz reference |
| ref | out | buffered reference, the logic's clock |
| clk_out | out | FCW × 250 MHz to the 40 fF clock spine |
| c0..c3, f0..f4 | in | coarse and fine bank codes, the same on all eight ring nodes |
| t0..t14 | in | thermometer code (code n has t0 to t(n-1) high) |
| park | in | stops the ring, codes are kept |
| d0..d5 | in | dither code, 0 to 62 around 31; an edge of ref is delayed on its way to the TDC and retime by the code written before it, about 2.7 ps a code at tt |
| tdc0..tdc7 | out | StrongARM decisions of a_k against b_k (0 to 3) and b_k against a_k (4 to 7), held until the next ref edge |
| cnt2_0..4, cnt6_0..4 | out | edge count captured on the first p2 and p6 edge after ref |

| Logic port | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset with synchronous release |
| fcw[4:0] | in | 12 to 16; other values set an error flag and the last legal value is kept |
| tdc[7:0], cnt2[4:0], cnt6[4:0] | in | sampled on the falling edge of ref |
| coarse[3:0], fine[4:0], therm[14:0], park, dither[5:0] | out | registered on the rising edge of ref; dither is the delay code for the TDC's copy of ref (0 to 62, held at 31 in reset and outside tracking) |
| reg_write, reg_address[4:0], reg_write_data[7:0], reg_read_data[7:0] | in, out | register port, written on the rising edge of reg_write |
| lock, lol, cal_fail, calibrated, fcw_error, state[3:0] | out | status, as in register 16 and 17 |

The DCO phase at a reference edge is read in TDC steps of a DCO period over 8. The octant comes from the Johnson code of tdc0..tdc3 (tdc1 and tdc3 inverted), and the count from cnt6 when the octant is 0 to 3 or from cnt2 less one when it is 4 to 7, so the capture used is always a quarter period away from the reference edge.

| Register | Address | Content |
|---|---|---|
| control | 0 | standby (bit 0), dither off (bit 1), preset start (bit 2, a rise starts the PI from the presets) |
| coarse, fine | 1, 2 | preset codes |
| integral | 3, 4 | integral preset, 4.10 fixed point |
| K, F | 5, 6 | preset K (LSB gained in 32 cycles at therm 15 against therm 0, 15.36 per MHz) and F (LSB gained in 64 cycles by one fine code, 2.048 per MHz) |
| dither step | 7 | nominal delay step of one dither code in 1/32 ps, reset 87 (2.72 ps); the step estimate starts here at reset, a preset start and a watchdog rerun |
| alpha, rho | 8, 9 and 10, 11 | preset gains, proportional in 2^-8 and integral in 2^-14 code per LSB (9892/K and 12742/K, rounded, for the preset K) |
| status | 16 | fcw_error (bit 0), tdc_fault (1), lock (2), lol (3), cal_fail (4), calibrated (5), read only |
| state, FCW | 17, 18 | sequencer state, FCW in use (read only) |
| coarse, fine, therm | 19, 20, 21 | live codes (read only) |
| K, F measured | 22, 23 | K and F in use, in the units of registers 5 and 6 (read only) |
| integral | 24, 25 | live integral, 4.10 fixed point (read only) |
| step estimate | 26 | dither step in use, in the unit of register 7, 255 when beyond (read only) |

## Running it

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run signoff/atarin.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice with XSPICE and OSDI, OpenVAF, Verilator and the ASAP7 PDK under `$PDK_ROOT`.

On a fresh machine, the main job (the closed loop at the typical corner) is

    make setup loop

and the tests are

    make test

`bash .ci/run` builds the model and the logic library from source, runs the tests and then `signoff run` whole on every corner, and prints `signoff/pending`.

| Make target | What it runs |
|---|---|
| `build` | OpenVAF on the oscillator model, Verilator on the logic and on the behavioural counter and TDC |
| `loop`, `model-bench`, `logic-bench` | the loop, model and logic benches at tt through `signoff sim` |
| `signoff` | `signoff run signoff/atarin.toml` |
| `ring-start` | ring start-up from the parked state and from all nodes at 0 |
| `spread` | free-running ring at the band corners at tt, ss, ff and sc (`--wire 2` doubles the wire loads) |
| `tdc-sweep` | reference phase swept across one DCO period on transistors, at tt or `TDC_CORNER` |
| `crossings` | the shortest bench of each block once at each crossing, four crossings in all (`benches/crossings.py`, results under Crossings in the datasheet) |
| `dither` | block testbench of the dither delay at tt |
| `count-capture` | counter and retime capture on ideal full-swing ring phases at 4 and 5 GHz, with the capture window at 4 GHz, at `CAPTURE_CORNER` (tt, ss or ff) |
| `dco-runs`, `dco-plot` | the dco bench at each corner in its own folder, and the tuning curves drawn from those runs (needs matplotlib) |
| `jitter-plot` | phase noise of the random-jitter budget by source from the last model bench at tt, into `doc/random_jitter_tt.png` (needs matplotlib) |
| `datasheet-tables` | the results tables of the datasheet and of this README from a sign-off run's values.csv (`VALUES`), captioned with the run named by `RUN` |
| `wake-plot` | park, wake and relock with the cycles of each phase, from a model bench run folder (`WAKE_RUN`), into `doc/wake_timing.png` (needs matplotlib) |
| `synth-timing` | the logic synthesised by Yosys onto the ASAP7 RVT cells and timed in OpenSTA at the slow and fast libraries, 4 ns with a 5% derate, pre-layout (`benches/synth_timing.py`) |
| `logic-power` | the synthesis of `synth-timing` replayed in Icarus at zero delay on the recorded inputs of the logic bench's cold starts at FCW 16 and 12, checked against the RTL's outputs every cycle, and the power of the last 2,000 locked cycles in OpenSTA at the TT libraries (`benches/logic_power.py`). Zero delay counts no glitches, so the switching figures are a floor |
| `flow` | the stock ORFS flow of the logic from the RTL through routing into `build/flow` (`flow/run_flow.sh`, threads from `nproc`, capped by `ATARIN_FLOW_CORES`) |
| `layout-plot` | `doc/layout.png`, metals 3 to 7 of the routed logic from the last `make flow`, drawn by `flow/layout_plot.py` with the klayout module and the platform's layer colours (run with `$PYTHON_EXE`) |
| `settle-sc` | the loop bench's behavioural settle at sc with FCW 13 and 16, without the transistor loop run |
| `jitter-seeds` | the seeded behavioural jitter run over six fixed seeds on the fit of a model bench run (`JITTER_RUN`), the scatter behind the limits of `random_jitter_model_check` |
| `detector-errors` | seeded runs in lock, 20,100 reference edges in all, counting detector reads more than one LSB from the model oscillator's phase (`JITTER_RUN`) |
| `area` | area estimate of the analog macro by block from the schematic's fins and capacitors (`atarin/area.py`) |
| `mos-cap` | capacitance per fin of a 20 nm PMOS capacitor at the header gate filter's bias at tt, the figure behind the area estimate's MOS density (`benches/mos_cap.sp`) |
| `detector-mismatch` | the eight decision points of the TDC by bisection of the reference phase, and the clock duty cycle at the 3 and 4 GHz codes into 40 fF, over 8 fixed seeds of 10 mV threshold mismatch on every device at tt, against the same run without mismatch (`benches/detector_mismatch.py`, datasheet section on mismatch in the detector and the output buffer) |
| `power-blocks` | supply power of the analog macro by block at tt, ss and ff, at a fixed code within a fine step of 4 GHz with the reference running through the kit driver and the dither code stepping, from ngspice's probes on each block's supply pin (`benches/macro_power.py`, `make -j3 power-blocks` runs the corners at once) |
| `range-sweep` | fmin, fmax and band overlap of the dco bench's band runs at the 48 combinations of tt, ss and ff devices, -10 and 105 °C, 0.665 and 0.735 V, and rscale and cscale of 0.8 and 1.2, three at once (`benches/range_sweep.py`, about 100 CPU-s a point) |
| `cold-start-scan` | cold starts of the logic from reset, 200 fixed seeds at each FCW of 12 to 16 on both tables, counting cal_fail, starts without lock within 1,024 cycles and the cycles to lock (`benches/cold_start_scan.py`) |

Four planted faults are patches that `signoff run` applies to a copy of the project. `fault_logic` brings back the old end rule of the fine search, which the logic bench catches. `fault_layout` drops the corner settings from the flow's configuration, so the flow maps and repairs the logic at the platform's default, the fast libraries, alone. The placed bench then reads −0.127 ns of setup slack at the slow libraries (`flow_placed_setup`), against +0.123 ns without the fault (`.ci/run` of commit 508d9a9). `fault_circuit` swaps the drive of the thermometer cell's large and small varactor pairs, so that every thermometer step lowers the frequency; the oscillator bench at tt then reads a negative thermometer reach (`therm_reach_typical`). `fault_circuit_model` draws the header's reference diode with 16 fins, the size of the beta multiplier's PMOS, instead of 48, so the header mirrors its reference at three times the ratio; the ring supply rises to about 0.53 V, the ring no longer tunes down to 4 GHz, and the ripple run of the model does not lock (`ripple_jitter_typical` reads 4000 ps, the value the bench gives an unlocked run). The two circuit faults are read at tt on the shortest bench that prints their row, which is why those two rows repeat a row of every corner at tt alone.

## How the logic works

After power-up rst_n must stay low for at least 100 µs from the time VDD is within its range. The header's gate settles through the bias's gate filter, whose time constant is 13.8 µs at ss, and until it has, the ring runs slow. A release within that time can leave the ring below every band during the search, and the start-up then ends in cal_fail, which holds until a reset, an FCW change, a preset start or a wake from standby. After reset the sequencer starts the ring at coarse 8, fine 0 and thermometer 7, waits for it to settle, and runs a 4-bit coarse search at fine 0 (one reference cycle a trial) and a 5-bit fine search at thermometer 7 (eight cycles a trial). The fine search ends on the code nearest the target. A residual within the thermometer's reach is accepted at any code, and only an end code with the ring beyond reach moves the band, once, before cal_fail is judged. Normalization then measures K from thermometer 0 against 15 (32 cycles each) and F from one fine code at the lock code (64 cycles), and sets the proportional and integral gains from K for a 5 MHz bandwidth (alpha = 9892/K in 2^-8 and rho = 12742/K in 2^-14 code per LSB, which the budget's linear model puts at 5.0 MHz with 64° of phase margin, 52° boosted). An F/K above 12 thermometer codes raises cal_fail, because a carry from one carry zone would then land beyond the other. The reference phase is realigned to the measured DCO phase and the PI starts. A watchdog counts from the PI's start after a start-up, a preset start or a wake, and only lock stops it. If there is no lock 256 cycles later, it reruns the start-up, and it raises cal_fail on the second miss.

In lock the phase error is R − D − ½ plus the delay of the dither code in TDC steps. The TDC and the counts are sampled on the falling edge of ref, and the error and the frequency word are registered again on the next rising edge, so a reading reaches the thermometer two edges after its own and the loop has three cycles of latency. The step in TDC steps and the next reading's dither correction are formed a cycle ahead, and every measurement window is decided one edge after its last reading. The PI and the lock detector start one edge after the realign. The dither code is the first difference of a uniform 5-bit sequence plus 31, and the logic estimates the delay of one code by correlating the error with the centred code, so the subtraction follows the real step at every corner. When the integral rests at 1 or 14 for 8 cycles, fine steps by one and the integral moves by F/K. A clamped output alone starts no carry, because a phase step clamps the proportional term while the frequency is right. The integral keeps running while the output is clamped, so a frequency error beyond the thermometer still takes it to a carry zone. The filter shifts the integral one edge after the carry's decision and the modulator puts it on the thermometer one edge later, so fine is stepped on that second edge and the two changes reach the ring together. The fine bank's steps differ from code to code, so the shifted integral can still be a code or so off, and the PI runs with boosted gains for 16 cycles after each carry to pull that in quickly. Lock is declared after 16 cycles within one TDC step, and loss of lock after 4 cycles beyond 4 steps, which starts a re-acquisition. Before lock, 4 cycles beyond 4 steps start the same re-acquisition without raising lol. So does a thermometer code held at 0 or 15 for 16 cycles, in lock or not. The end of the bank then cannot pull the phase in, and the integral would wind up on the standing error and overshoot after its carry (a 3% supply droop at sc does this). Sixteen cycles is longer than the bandwidth tones hold the thermometer at an end at sc, which is 10 cycles at most in the model bench. Re-acquisition is the wake sequence below without the supply wait. It forces the thermometer to the code of the integral kept from the last cycle within 4 steps, not the wound-up one, and presets the integral around that code. Where that preset would land in a carry zone, fine steps at once and the preset moves by F/K, instead of waiting 8 cycles for the carry. A wake presets the integral by the same rule. It does not clear the watchdog, so a loop that keeps slipping before lock still reruns the start-up and ends in cal_fail.

Standby parks the ring and keeps every code, the integral and the step estimate, and it freezes the detector and the lock counters. On wake the logic waits two cycles, measures the frequency error over 8 cycles, steps fine (and coarse past an end), checks once, presets the integral, realigns and resumes the PI with boosted gains for 31 cycles. A new FCW runs the whole start-up in any state, the wake's supply wait included, and every change of the active FCW clears the calibrated flag on the same edge, so a standby that cuts the start-up short still leads to the whole start-up on wake. A wake also runs it when the calibrated flag is clear or cal_fail is set. An FCW written in standby acts on wake, and an FCW outside 12 to 16 is refused with fcw_error. A preset start written in standby is held, and runs after the wake's supply wait at the FCW written last.

The logic bench (`benches/logic.py`) compiles the RTL with Verilator around a reference-cycle model of the macro: the period from the fitted per-bit increments (`tests/cases/logic_macro_tt.json` and `logic_macro_ss.json`, drawn by `make logic-tables` from the model bench fits at tt and at sc, the slow devices at -10 °C), the count and TDC bits as the macro presents them, the dither delay at 0.6, 1.1 and 1.6 times the nominal step, and seeded phase noise. Each case prints PASS or FAIL, and the bench prints `failures` and `cpu_s`, the CPU time of the build and every case. A case that fails on the present design and is listed in `LISTED_MISSES` of the bench, with its reason, prints MISS instead and is counted in `listed_misses`, not in `failures`, and `signoff/pending` names it. Two cases change the tt table: `band_bottom` opens a 3 ps gap between the FCW 16 band and the next slower one so that the search must leave it by the fine-31 rule, and `ratio_above_12_codes` scales the thermometer steps to 0.45 for an F/K near 14 codes. The same RTL then runs in Icarus with reset held, and `reset_unknowns` counts the outputs that are X or Z.

## Logic layout

The logic is placed and routed by the stock ORFS flow on the ASAP7 RVT cells (`flow/config.mk`, run by `flow/run_flow.sh` or `make flow`). Synthesis reads the SystemVerilog through slang and maps at the slow libraries, because the platform's default is the fast corner. Placement, the clock tree and routing repair at the slow and the fast corner with a setup margin of 100 ps and a hold margin of 20 ps, at 50% core utilization. The constraints (`flow/atarin_logic.sdc`) are in the kit's units, ps and fF. They set 4000 ps on `ref_clk`, a 5% derate early and late, and 400 ps of input and output delay on the macro's ports against the rising edge of ref, so the TDC and count inputs, sampled on the falling edge, have 1600 ps. `rst_n` is a false path, and the register file's flops, clocked by `reg_write`, are left untimed as in `make synth-timing`.

The flow bench (`benches/flow.py`, bench `flow`) runs the whole flow into its own folder and times `6_final.odb` with the flow's extracted `6_final.spef` in OpenROAD, one session for each corner with only that corner's libraries loaded. It checks antennas on the routed design and counts the detailed router's remaining violations, whose report must agree with its log. `flow_placed` (`benches/flow.py --placed`) stops the same flow after the clock tree and its repair, and times `4_cts.odb` with placement parasitics. A missing result, report or section, or a line that does not parse, stops either bench with an error. Power comes from the gate-level replay of `benches/logic_power.py` on the routed netlist and its SPEF, and a replay that fails stops the bench.

| Figure | Meaning |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst of both corners, setup with recovery and hold with removal |
| `setup_slack_ss_ns`, `hold_slack_ff_ns` and the like | each check at each corner |
| `violations` | routing violations (`drc_violations`) plus nets with antenna violations (`antenna_nets`), routed bench only |
| `area_um2`, `cells` | area and count of the logic's cells, fill, decap and tap cells left out |
| `core_area_um2`, `die_area_um2`, `die_width_um` | floorplan |
| `power_mw` | power at 250 MHz and the TT libraries from the replay, the higher of FCW 16 and 12 (`power_fcw16_*` and `power_fcw12_*` give each part) |
| `cpu_s` | CPU time of the bench and every tool it ran |

From the flow bench in the `.ci/run` on a clean clone of commit 07d64a1 (8 threads), which read the same figures as `signoff sim` of the bench on commits 1fff34b and 0eaa35e (2 threads):

| Figure | Slow libraries | Fast libraries | Limit |
|---|---|---|---|
| Setup slack, 5% derate | +0.280 ns | +1.437 ns | ≥ 0 |
| Hold slack, 5% derate | +0.062 ns | +0.027 ns | ≥ 0 |
| Recovery, removal of the synchronised reset | +1.855 ns, +0.094 ns | +1.932 ns, +0.043 ns | ≥ 0, read with setup and hold |
| Routing and antenna violations | 0 | | 0 |

The logic takes 1,478 µm² of cells (12,650 cells) in a core of 2,928 µm² and a die of 58.3 × 58.3 µm (3,397 µm²). The worst setup path runs from `sequencer.residual[3]` to `sequencer.integral_kept[8]` at the slow libraries, and the worst hold path from `detector.correction[5]` to `detector.error_registered[5]` at the fast ones. The flow's own final report, with both corners in one session, agrees within 1 ps (280.3 ps of setup and 26.4 ps of hold). After the clock tree the placed bench reads +0.162 ns of setup and +0.029 ns of hold. `doc/layout.png` shows metals 3 to 7 of this run (`make layout-plot`).

## How the loop bench works

`benches/loop.py` runs at each corner. It measures the analog macro on transistors at fixed codes spread over every bit, and the dither delay, as the model bench does (`atarin/macro.py`), and fits the Verilog-A oscillator. The fit predicts the FCW 16 lock code by the logic's search rules. The behavioural loop (fitted oscillator and dither delay, behavioural counter and TDC, the real logic in d_cosim) then settles from a preset start at that code with a frequency error and a 16 LSB reference step, until the phase error holds within one LSB for 16 cycles.

The settled code is then measured on transistors with the reference running, as in the loop: the reference reaches `ref_in` from a kit buffer through 200 Ω, and the TDC and retime flops sample the ring (`benches/sampled_point.sp`). Each of these points is the mean frequency over one whole reference period, which holds one rising and one falling edge of the TDC clock, and both ends of the window lie clear of them. Two points are taken, at the thermometer code in use and at the end of the thermometer that the step moves toward. The oscillator is fitted again with them, weighted. Every settle starts on the lock code of the latest fit before the first settle, and where that fit has moved the code away from the measured ones (at sc, FCW 16, from coarse 7, fine 2 to coarse 6, fine 20), the code and both fine neighbours are measured first. Should a settle end on a code not yet measured, that code is measured and fitted in turn, and the loop settles again from the same start, up to three times. A settle started from the code where the last one ended would take the same re-acquisition step again and walk away from the measured codes. The dither run also records the reference source, and the delay of the model's reference buffer is fitted to the transistor path from the source to `ref` on rising edges, solved for the single pole of the model on the source's edge as the model runs' driver stand-in passes it on (`ref_delay_ps`). The model's buffer draws no input current, so its pole also carries the kit driver and the slowing of `ref_in` by the transistor buffer's input load. That delay places the TDC's sampling instant within an LSB of the ring's phase, so a buffer 14 ps off moves every read boundary by almost half an LSB at FCW 16. The model bench keeps the default of 30 ps. No parameter of the model comes from the transistor loop run.

From the settled codes, integral and step estimate the whole analog macro runs on transistors with the same logic and the dither running for 12 reference cycles. The reference takes one step at edge 5, sized and signed so that the thermometer stays off its ends, and every logic output, the six dither lines too, drives its control line through a kit buffer. The model runs on the same stimulus. The transistor run and the sampled fixed-code runs use a 2 ps time step, and the spread of codes 50 steps a cycle at its fastest code.

| Figure | Meaning |
|---|---|
| `locked` | 1 only if the settle held lock, the decoded count was right at every reference edge against the ring waveform at the dithered edge, and the first correction after the step had the right sign |
| `count_errors`, `sign_ok` | the two transistor checks inside `locked` |
| `agreement_pct` | RMS difference of the two loops' corrections (the step less the phase error) from the first edge that carries the loop's response to the 8th edge after the step, as a share of the transistor's correction. The first edge is found from the thermometer code in the logic's trace, so it follows the loop's latency |
| `agreement_residual_pct` | the earlier figure, the RMS difference of the two phase-error responses over the 8 edges from the step as a share of the transistor response, for reference. A gain error of two can pass it, because most of the response is the step itself |
| `agreement_acting_edge` | the first edge that carries the loop's correction, counted from edge 0 at 2 ns |
| `agreement_detector_pct` | the same comparison on the logic's own error over the 6 cycles that it traces, which carries the detector's quantization, for reference |
| `ref_delay_ps` | delay parameter of the model's reference buffer, fitted to the transistor buffer in the dither run |
| `loop_offset_pct` | frequency of the transistor run over edges 3 to 5, before the loop closes, against the final fit at the same code, for reference |
| `small_step_lsb`, `small_step_therm_clear`, `codes_held` | the step, and whether the thermometer stayed off its ends and the coarse and fine codes held |
| `reference_shift_lsb` | shift of every reference edge, as a part of an LSB, that puts the model's DCO phase read at the preset farthest from a TDC threshold, chosen from eight short model runs over one LSB. The logic's reference phase takes that read, so a read on a threshold would put the two loops one LSB apart for the whole window |
| `power_mw` | mean supply power of the analog macro over the reference cycles after the step |
| `cpu_*_s`, `cpu_total_s` | CPU time of each ngspice run folder and of all of them |

The phase error is the DCO phase at each reference edge, read from the ring waveform (a1 at the middle of its measured swing), against FCW × 8 LSB a cycle, less its mean over edges 3 and 4.

The line drivers use the kit's schematic netlist of `BUFx2_ASAP7_75t_L`, copied from the PDK at run time. Its extracted netlist stalls ngspice at the first d_cosim output event (see `doc/failures.md`).

## How the model bench works

`benches/model.py` runs at each corner as bench `model`. It measures the analog macro on transistors, fits the Verilog-A model to it, and runs the behavioural loop with the real logic from reset. Every figure after the fit comes from the model.

The transistor runs hold the whole macro at fixed codes (`benches/model_point.sp`, driven by `atarin/macro.py`, which the loop bench shares). The supply rises over 200 ps and the ring starts once in each run and the codes are then stepped, so only the first code waits for the start-up. A short first run, the probe, holds the band top (coarse 0, fine 0) for 1.0 ns and coarse 8 for 1.8 ns and reads every whole cycle in each, which gives two cycles or more down to 3.0 and 1.7 GHz. The spread run then reads ten more codes, with each window planned from a period linear in the bank units between the probe's two frequencies, and the twelve codes together separate every coarse and fine bit and the thermometer. A first fit of them predicts the FCW 16 and FCW 12 lock codes by the logic's search rules. Every later window is planned from that fit or a later one, so no window rests on a guessed frequency. Two more runs sit at each predicted lock code with its thermometer ends, both fine neighbours and the band top nearest the target, and these points are weighted in the final fit. The FCW 16 run also steps VDD by +1% and −1%. How much of the step reaches the ring supply gives the header's output conductance, its settling time gives the decoupling, and the frequency gives the supply coefficient. A frequency that falls as VDD rises (ff) goes to a direct VDD term, because a ring that slowed with its own supply would give the model's ring supply a second operating point. A run 20 °C toward the middle of the range at both lock codes gives the temperature coefficient. A run beside all of these (`benches/model_dither.sp`) drives refbuf from a kit buffer through 200 Ω into `ref_dither`, loaded by the eight StrongARM flops and the retime, and writes a new code after each edge as the logic does (codes 0, 1, 2, 4, 8, 16, 32, 62 and 31), which gives the code-0 delay and the increment of each bit. Its reference is high for 0.7 ns and low for 2 ns, so the ramp recovers as it does in the loop.

Every bench makes each run that its figures come from, in folders under its own run folder, and writes nothing beside them. The loop, model and ripple benches at one corner therefore each run the spread of codes and the dither delay, and the CPU that each prints is its own.

The coarse and fine banks and the dither delay are built from unit cells, 2^k copies of one cell on the same nodes for bit k. The loop, model, ripple and dco benches simulate each such group as one copy whose transistors carry m = 2^k and whose capacitors are 2^k times as large (`atarin/merge.py`, which writes `cells_merged.spice` into the bench's folder); the netlist keeps the repeated instances. The copies see the same voltages, so the group's currents, charges and noise are those of the one weighted copy, and a small bank of unit cells draws the same current either way on ngspice to 1 part in 10^6 (`tests/test_merge.py`). The merge leaves 353 fewer transistors in the macro. Copies of CI decks at tt cut to 8 ns, run side by side, took 12.8 against 21.6 s for a dco band run and 66 against 96 s for the loop's transistor run, merged against as written. The thermometer bench draws a threshold for every device, so it simulates the netlist as written.

Each node carries the 0.01 fF of `cshunt`, and the merge removes the inner nodes of the merged devices, so the ring runs up to 0.1% faster in the merged runs: fmax 5.3497 against 5.3445 GHz and the 4 GHz code 3.9921 against 3.9899 GHz at tt (`signoff sim` of the dco bench at tt against the `.ci/run` of commit fbcab1c). With 1e-19 F in place of 0.01 fF, a dco band run at tt cut to 8 ns gave periods within 0.003 ps and edges within 0.05 ps merged and as written, while 0.01 fF slowed the run as written by 0.12% (copies of the CI deck, schematic).

The model differs from the macro in two inputs that only a testbench drives:

| Port or parameter of `atarin_model` | Meaning |
|---|---|
| d0 to d5 (after t14) | dither code, as on the macro; a latch holds it while the delayed edge is in flight |
| tshift (after cnt6_4) | temperature shift, volts read as kelvin |
| fshift (last) | fractional frequency offset of the oscillator, for seeded noise |
| dither_base, dither_bit0 to dither_bit5 | measured delay of code 0 from ref to the TDC's copy, and the increment of each bit |
| c_dec, g_head | fitted decoupling and header output conductance on the model's ring supply |
| vddco, vdd0 | frequency against VDD itself and the supply it is taken from, where the frequency falls as VDD rises |
| tdc_aperture | delay from the reference crossing half supply to the ring state that the StrongARM flops decide on, 7.5 ps from the reference-phase sweep at tt |

Three behavioural runs share three workers, with a 10 ps step for the first two and 200 steps a DCO cycle for the ripple run. The longest run sets the bench's time, so the FCW change and the supply step ride in the high run after its relocks instead of taking a cold start of their own:

| Run | Content |
|---|---|
| high | reset at FCW 16, cold lock, bandwidth window (three windows with tone seeds 7, 8 and 9 in `make bw-scatter`, which also turns the dither off for a 512-cycle window), park with +20 °C of drift and wake, park with −20 °C and wake, FCW 12 written in lock, bandwidth window, 3% supply step down |
| low | reset at FCW 12, cold lock, bandwidth window |
| ripple | preset start at the FCW 16 lock code without noise, a window without ripple, then 5 mV peak-to-peak at 20 MHz on VDD |

The ripple run takes a fit of its own, made from the probe, the spread and the FCW 16 lock run alone (no FCW 12 or temperature points), with the same dither delay. The ripple bench (`benches/ripple.py`) makes exactly these runs and this fit, so the two benches print one figure for the ripple jitter at tt, which `ripple_jitter` and `ripple_jitter_typical` both hold. The other behavioural runs and the budget take the fit of every point.

With `ATARIN_RIPPLE_TRANSFER=1` (`make ripple-transfer`, at `RUN_CORNER`) the ripple bench also measures the oscillator's ripple transfer on transistors. CI and the circuit fault leave it out, because no row reads it. One more run holds the FCW 16 lock code at thermometer 7 with the 20 MHz, 5 mV peak-to-peak ripple on VDD from the start, and fits a 20 MHz sine to the ring's cycle-by-cycle frequency over 64 cycles from 1.4 ns after the start-up. The bench prints it beside the transfer of the fit that the ripple run uses, from the model's ring supply linearized at its operating point (`fit.supply_transfer`). The datasheet gives it at tt, ss and ff from that target.

| Ripple bench figure | Meaning |
|---|---|
| `dj_pp_ps`, `dj_noripple_pp_ps` | as in the model bench, from the same runs and fit |
| `ripple_transfer_mhz_per_mv`, `ripple_transfer_phase_deg` | frequency change per mV of VDD under the ripple (both as amplitudes) at the FCW 16 lock code on transistors, and its phase against VDD |
| `ripple_transfer_fit_mhz_per_mv`, `ripple_transfer_fit_phase_deg` | the same from the ripple run's fit |

A bandwidth window is 768 reference cycles with six tones on the reference edges, 1.95 to 26.4 MHz. The three tones around the loop's corner are 0.7 of a TDC step at FCW 12 and grow with the square root of FCW, so they stand well above the TDC's white quantization and stay within the dither's linear range. The oscillator carries seeded white frequency noise of 0.3 ps a DCO cycle. The transfer from reference phase to the model's phase at the reference edges is fitted at all six tones by the sampled loop it is: a proportional and an integral path, an integrating oscillator and a delay of 1 to 3 reference cycles (`atarin/response.py`, `fit_pi_loop`), and the fitted response gives the −3 dB point and the peaking. Each tone is weighted by the inverse square of its spread, which is read from the output's fit residual in the six record bins either side of it. The injected noise is known, so the bench integrates it into the phase it adds to the oscillator, passes that through the error response of the fitted loop, and fits the result to the output beside the tones with a gain of its own. The tones are then read again and the loop refitted, twice. The gain comes out near 0.5 at tt rather than 1, because the model's ring pulls its own supply down as it speeds up. Without this the injected noise set most of the spread of the low tones, which fix the integral gain. A fit whose rms misfit exceeds 20% of the rms transfer, or whose loop is unstable, stops the bench. With the retimed logic every window at tt fitted best with a delay of 3 cycles, at an rms misfit of 3 to 9% (`doc/failures.md`). In `make bw-scatter` (model bench with `ATARIN_MODEL_SCATTER=1`, at `RUN_CORNER`) the three FCW 16 windows after one calibration give `bw_scatter_pct`, their spread (largest less smallest) over their mean. CI leaves these windows out, because no row reads them.

| Figure | Meaning |
|---|---|
| `cold_lock_us`, `cold_lock_fcw16_us`, `cold_lock_fcw12_us` | reset to the logic's lock flag, the worse of the two |
| `bw_mhz`, `bw_fcw16_mhz`, `bw_fcw12_mhz`, `bw_16to12_mhz` | closed-loop −3 dB bandwidth, `bw_mhz` the one nearest the 3 and 8 MHz limits |
| `bw_dither_off_mhz` | the same at FCW 16 with the dither off, for comparison (`make bw-scatter`) |
| `bw_scatter_pct` | spread of the three FCW 16 windows over their mean (`make bw-scatter`) |
| `relock_cycles`, `relock_up_cycles`, `relock_down_cycles` | reference cycles from wake to the start of a 16-cycle hold within one TDC step |
| `supply_step_relock_cycles` | the same from a 3% supply step down in lock |
| `dj_pp_ps`, `dj_noripple_pp_ps` | peak-to-peak time interval error of clk_out over 64 cycles with and without the ripple |
| `dither_range_ps`, `dither_step_ps`, `dither_step_min_ps`, `dither_step_max_ps` | dither delay on transistors: codes 0 to 62, the mean step, and the least and largest step of one bit |
| `cpu_*_s`, `cpu_total_s` | CPU time of each ngspice run and of all of them |

A figure that cannot be found is printed at a value that fails its row: a bandwidth of 0 for a window out of lock, 129 or 130 cycles for a relock that never holds, the run's length for a cold lock that never comes, and 4000 ps for a ripple run out of lock. The bench exits with an error only when a simulation fails.

## How the dco bench works

`benches/dco.py` runs at each corner and wire load as bench `dco`. It takes the macro's bias, oscillator, counter and output buffer with their wire loads out of `circuits/atarin_analog.sp`, so that it follows the macro's wiring, and drives them with the code sources, VDD and park (`benches/dco.sp`). The TDC, the retime and the reference path are left out, which leaves their input load (about 1% of a ring node's capacitance) off the ring. The code widths come from the macro's ports. Every run starts the bias at its own operating point and the ring from park, and then steps its codes and supply, with 0.5 ns to settle after a code change and 1.5 ns after a supply step. A segment reads two cycles, or one where a cycle is longer than 0.8 ns, on the rising and falling edges of all eight ring nodes, each node sliced at the middle of its own swing.

A first run reads one cycle at coarse 0 with fine 0 and 31 and at coarse 15 with fine 0, and a period linear in the codes plans the others. The band runs then read fine 0 and 31 of every coarse code at thermometer 7, and the supply 1% above and below at the fastest and the slowest of these codes. From the band ends, the logic's search rule gives the 3 and 4 GHz codes, and one more run reads fine codes 4 either side of the 4 GHz code, thermometer 0 and 15 there, and the supply steps at both codes. Runs whose codes differ too much in speed are split, so that each takes 50 steps of its own fastest cycle (at most 5 ps). A last short run starts the ring at the 4 GHz code from every oscillator node at 0, the bias at its operating point.

The supply steps inside a run give the fast pushing only, because the header's gate filter (96 kΩ and 100 pF, 9.6 µs at tt) still holds the gate 1.5 ns after the step. Three more runs give the static pushing. Each holds the four pushing codes in turn at one supply (VDD, 1% above or 1% below), with the bias and its filter started at their own operating point at that supply. The three runs share one timeline, and the nominal one is not taken from the band or code runs, because one code reads differently at another place in a run. At tt the 4 GHz code reads 3.998 GHz 4.3 ns after park is released in the static run and 3.992 GHz 7.1 ns after it in the code run, after four fine steps, a difference as large as the pushing itself. `pushing_max` is the worse of the fast and the static figure.

| Figure | Meaning |
|---|---|
| `fmax_ghz`, `fmin_ghz` | every bank off (coarse 0, fine 0) and every bank on (coarse 15, fine 31), thermometer 7 |
| `overlap_min`, `overlap_min_coarse` | least overlap of bands c and c + 1 (top of c + 1 less the fine-31 end of c) as a share of the step between their tops, and its c |
| `pushing_*_up`, `pushing_*_down`, `pushing_fast_max` | fast pushing, the frequency change per 1% of VDD 1.5 ns after a supply step at the two range ends and the 3 and 4 GHz codes, each side, and the largest magnitude |
| `pushing_static_*_up`, `pushing_static_*_down`, `pushing_static_max` | static pushing at the same codes, with the bias at its own operating point at each supply, and the largest magnitude |
| `pushing_max` | the larger of `pushing_fast_max` and `pushing_static_max`, read by the pushing rows |
| `fine_step_max_mhz`, `fine_step_min_mhz`, `fine_step_*_code`, `fine_step_max_fcw` | largest and smallest fine step beside the lock codes of FCW 12 to 16 (the lock code and one code either side), the lower code of each, and the FCW of the largest |
| `therm_step_mhz`, `therm_reach`, `therm_reach_fcw*` | mean thermometer step K at the 4 GHz code; at each lock code, 15K over twice the largest fine step beside it, K taken at that code, and `therm_reach` the least of these with its FCW |
| `duty_3g_pct`, `duty_4g_pct` | duty cycle of clk_out at the 40 fF spine at VDD/2 |
| `count_errors_fmax`, `count_errors_all` | counter steps other than +1 at the fastest code (nominal and both supply steps) and over every segment |
| `start_park`, `start_zero` | 1 when a1 and b1 swing by half the ring supply, complete two cycles and move in opposition |
| `cpu_total_s`, `cpu_ngspice_s` | CPU time of the bench and of its ngspice runs |

Figures of the dco bench at each corner and wire load from the `.ci/run` on a clean clone of commit 651629a, where every run shared the machine's 8 cores with the others (schematic):

| Figure | tt | ss | ff | sc | tt, wire 2 | ss, wire 2 | ff, wire 2 | sc, wire 2 | Limit |
|---|---|---|---|---|---|---|---|---|---|
| Lowest frequency, every bank on | 2.225 GHz | 1.776 GHz | 2.818 GHz | 2.484 GHz | 2.224 GHz | 1.775 GHz | 2.816 GHz | 2.483 GHz | ≤ 3.0 GHz |
| Highest frequency, every bank off | 5.350 GHz | 4.847 GHz | 5.869 GHz | 6.811 GHz | 5.238 GHz | 4.735 GHz | 5.764 GHz | 6.651 GHz | ≥ 4.0 GHz |
| Least band overlap (coarse pair) | 1.223 (8 to 9) | 0.408 (12 to 13) | 2.708 (0 to 1) | 0.313 (14 to 15) | 1.257 (2 to 3) | 0.428 (12 to 13) | 2.789 (0 to 1) | 0.331 (14 to 15) | ≥ 0.25 |
| Supply pushing, worst code and side | 0.10 %/% | 0.13 %/% | 0.10 %/% | 0.16 %/% | 0.10 %/% | 0.13 %/% | 0.10 %/% | 0.16 %/% | ≤ 0.5 %/% |
| Largest / smallest fine step near 4 GHz | 19.4 / 18.0 MHz | 17.5 / 16.1 MHz | 21.7 / 20.3 MHz | 11.7 / 11.1 MHz | 19.0 / 18.1 MHz | 17.2 / 15.9 MHz | 21.5 / 20.3 MHz | 11.7 / 11.0 MHz | none |
| Mean thermometer step at the 4 GHz code | 2.74 MHz | 2.56 MHz | 3.04 MHz | 1.71 MHz | 2.75 MHz | 2.52 MHz | 3.04 MHz | 1.70 MHz | none |
| Thermometer reach, 15K over twice the largest fine step | 1.06 | 1.10 | 1.05 | 1.10 | 1.09 | 1.09 | 1.06 | 1.09 | ≥ 1 (project) |
| Duty cycle at the spine, 3 / 4 GHz | 50.0 / 50.1 % | 49.6 / 49.5 % | 50.0 / 50.1 % | 50.1 / 50.1 % | 50.4 / 50.5 % | 50.1 / 50.2 % | 50.3 / 50.4 % | 50.6 / 50.8 % | 45 to 55 % (project) |
| Counter errors at the fastest code | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 (project) |
| Start from park / from every node at 0 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 (project) |
| 4 GHz code (coarse, fine) | 4, 4 | 2, 4 | 8, 3 | 6, 20 | 4, 1 | 1, 19 | 8, 2 | 6, 17 | none |
| CPU time of the bench | 169 s | 156 s | 326 s | 170 s | 160 s | 162 s | 226 s | 179 s | none |

At ff most of the time goes to runs whose time step collapses. A collapsed run keeps the segments that finished and starts the ring again for the rest at a shorter step, so the bench costs about 1.9 times what it does at tt (`doc/failures.md`).

A run whose point is not its corner's own (a row's `at`) measures what the rows held there need. Where those are band figures alone (`range_low_rc_low` and `range_low_crossing`, both `fmin_ghz`), the bench reads the configuration's rows, makes the first run and the band runs, and prints `fmin_ghz`, `fmax_ghz` and the overlap, with a note on its error output. The doubled-wire points hold pushing as well, so there the bench adds the 3 and 4 GHz codes with their supply steps and the static pushing runs, and leaves out the fine windows, the thermometer ends and the start from zero. `signoff sim --at` holds every row at its point, so `make crossings` sets `ATARIN_DCO_EVERY_FIGURE=1`, which makes every figure there.

`make dco-runs` runs the bench at each corner in its own folder under `build/dco`, and `make dco-plot` draws `doc/tuning_curves.png` (band ends against the coarse code and the fine steps near 4 GHz at tt, ss, ff and sc) from them.

## How the random-jitter budget works

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate built from simulated sensitivities and device noise (`atarin/budget.py`, `atarin/isf.py`). The model bench runs it at its corner after the behavioural runs, at the FCW 12 and FCW 16 lock codes that the fit predicts, and prints `rj_ps`, the worse of the two.

For each FCW we first run the bias and the `dco` level at the lock code with therm 7 (`benches/jitter_isf.sp`, 50 steps a cycle). After the start-up and three steady cycles, 24 triangular current pulses of 2 ps land on ring node a2, each carrying 2% of the charge a node takes in a cycle (ring current × period / 8), with alternating signs. The kicks are 2 cycles and a multiple of 1/24 of a cycle apart, so they visit every 1/24 of the cycle once. Every mid-swing crossing of the eight nodes is fitted at once as offsets plus whole periods less the advance of each earlier kick, leaving out the crossings within a cycle after a kick. The advance per charge against the kick's phase is fitted with five harmonics. The fit also takes an advance common to every kick, because the solver's step pattern around a pulse moves the edges by a little whatever the charge, and the alternating signs separate it. At the end of the same run a step of 2% of the ring current into the ring supply gives the ring's frequency per header current, read after four settling times of the ring supply.

The noise deck (`benches/jitter_noise.sp`, default solver because KLU breaks `.noise`) holds the eight ring nodes and the ring supply at their voltages at 24 instants of a steady cycle and runs `.noise` on the current into a2 at each instant, 1 kHz to 1 GHz. The per-device densities of each instant are combined with the sensitivity at that phase. A device's white noise (its density at 1 GHz) acts through the rms of its effective sensitivity over the cycle and its excess over the white level (flicker) through the mean, and the result is taken eight times for the eight nodes, which see the same cycle shifted. A PMOS whose noise also leaves the ring supply has the supply's sensitivity subtracted from its own. A copy of the bias and header with its output held at the ring supply's mean gives the header's output current noise with the bias connected, which is multiplied by the measured frequency per current.

| Source | Where it enters the loop | Size |
|---|---|---|
| `ring` | ring phase, through 1/(1+L) | impulse sensitivity and `.noise` at 24 instants |
| `header` | ring phase, through 1/(1+L) | header output current noise times frequency per current |
| `therm` | ring phase, through 1/(1+L) | first-order sigma-delta: one code uniform, times K over a reference cycle |
| `tdc` | detector, through L/(1+L) | T/8 uniform, white with the dither |
| `dither` | sampling edge, through L/(1+L) | the dither delay's fitted bits less the straight line the logic's estimate settles on, over the triangular spread of the code |
| `refpath` | sampling edge, through L/(1+L) | the dither delay's edge jitter of 0.13 / 0.31 / 0.08 ps at tt / ss / ff from its jitter deck (code 62); sc takes the ss figure. The reference buffer's own edges are not in this line. |

L is a reference-rate model of the loop at the normalized gains: alpha = ALPHA_NUMERATOR/K in 2^-8 code per LSB and rho = RHO_NUMERATOR/K in 2^-14, rounded as the logic rounds them, with K in the logic's register units from the fit's thermometer step at the lock code. The two numerators are read from `rtl/atarin_sequencer.sv` at run time. The error of reference edge n is registered on edge n + 1 and sets the thermometer on edge n + 2, and the ring's phase at edge n + 3 carries it, so three cycles pass around the loop. Each source's output timing density is integrated from 10 kHz to 100 MHz, and the sources add as a root sum of squares. The table by source at both FCWs goes to `jitter/budget.md` in the run folder and the spectra to `jitter/spectra.json`, which `make jitter-plot` draws (it needs matplotlib, which CI does not install).

As a check of the loop shaping, a behavioural run at FCW 16 (`benches/jitter_model.sp`) starts from the lock state with the ring and header noise of the budget injected on the model's fractional frequency input, one seeded sample a reference cycle. The coarse and fine codes are the fit's lock code, and the integral is the fractional thermometer code that puts the fitted oscillator at FCW x 250 MHz (`rj_model_integral`). After 48 cycles it takes the rms of the model's timing in each of four windows of 128 reference edges, less each window's mean and slope, and reports the rms of the four (`rj_model_ps`). It compares that with the same budget over the band that a window resolves (2 to 122 MHz) with the loop's own quantizers. The model's ring draws a current in step with its frequency, so a faster ring pulls its own supply down and slows again; the prediction takes that share of the injected noise from the fit (`rj_model_feedback`). `make jitter-seeds` repeats the run over six fixed seeds on a model bench run's fit and budget, outside CI, and the limits of `random_jitter_model_check` come from that scatter (datasheet, random jitter by source).

The budget by corner (estimate, ps rms, 10 kHz to 100 MHz), from the model bench in the `.ci/run` on a clean clone of commit 651629a.

| Source | tt | ss | ff | sc |
|---|---|---|---|---|
| ring | 0.70 | 0.87 | 0.58 | 0.54 |
| header | 2.03 | 1.53 | 2.68 | 1.64 |
| therm | 0.56 | 0.52 | 0.62 | 0.35 |
| tdc | 3.05 | 3.09 | 3.09 | 3.06 |
| dither | 0.06 | 0.10 | 0.03 | 0.14 |
| refpath | 0.03 | 0.08 | 0.02 | 0.08 |
| Total at FCW 12 (`rj_fcw12_ps`) | 3.78 | 3.60 | 4.18 | 3.53 |
| Total at FCW 16 (`rj_fcw16_ps`) | 3.18 | 2.93 | 3.67 | 2.92 |
| `rj_ps`, limit 5 | 3.78 | 3.60 | 4.18 | 3.53 |
| Behavioural run at FCW 16 (`rj_model_ps`) | 4.81 | 5.71 | 6.40 | 2.79 |
| Budget for that run (`rj_model_budget_ps`) | 2.21 | 2.14 | 2.25 | 2.08 |
| Ratio | 2.18 | 2.67 | 2.84 | 1.35 |
| CPU of the budget (`rj_cpu_s`) | 65 s | 74 s | 72 s | 69 s |

The sources are those at FCW 12, the worse FCW at every corner. The TDC's quantization sets the total, and the header and bias line comes second (it read 16.5 to 18.0 ps before the gate filter was built, model bench through `signoff sim` at commits bf27079 and e19fdf8). This table was made with the filter at 12 kΩ and 100 pF. With the 96 kΩ of the present bias the header line reads 1.03 to 1.44 ps (model bench in the `.ci/run` on a clean clone of commit 508d9a9, estimate, by corner in the datasheet's random jitter by source). The behavioural figures in this table are from the run before it started at lock, which read the end of the pull-in (1.35 to 2.84 times the budget). From the lock state it reads 2.95 ps against 2.21 ps at tt (model bench at tt through `signoff sim`, commit 9741453); the other corners have not been rerun.

The estimate leaves out the reference buffer's own edges, the TDC flops' noise, and the part of a kick's charge that reaches the ring supply and moves the phase over the next nanosecond, since the kicks are only about one settling time of the ring supply apart. The kick run holds the `dco` level without the TDC, counter and output buffer loads, so its ring runs fast of the lock frequency by up to 0.7% at sc, 0.3% at ss and 0.2% at tt and ff.

| Figure | Meaning |
|---|---|
| `rj_ps` | random jitter, 10 kHz to 100 MHz, the worse of FCW 12 and 16 (estimate) |
| `rj_fcw12_ps`, `rj_fcw16_ps` | the same at each FCW |
| `rj_ring_ps`, `rj_header_ps`, `rj_therm_ps`, `rj_tdc_ps`, `rj_dither_ps`, `rj_refpath_ps` | each source at the worse FCW |
| `rj_model_ps`, `rj_model_budget_ps`, `rj_model_ratio` | the behavioural run's jitter over four windows, the budget's figure for it, and their ratio |
| `rj_model_window0_ps` to `rj_model_window3_ps`, `rj_model_integral` | each window's figure, and the integral the run starts from |
| `rj_cpu_s` | CPU of the budget's runs and its own Python |

## Bench times

CPU time of one thread on this machine's ngspice, which CI uses, from the `.ci/run` on a clean clone of commit 508d9a9 on 8 cores (`cpu_total_s`, or `cpu_s` for the logic and flow benches, as CI prints them), beside the `.ci/run` of commit 80a1e30, which made the same runs before the cuts below. signoff runs one bench run for each core at once, and `.ci/run` gives each bench run one ngspice process (`ATARIN_NGSPICE_JOBS=1`) and the flow's detailed router all but two cores, two to six (`ATARIN_FLOW_CORES`). Every bench makes its own runs.

| Bench | tt | ss | ff | sc | Commit 80a1e30 (tt, ss, ff, sc) |
|---|---|---|---|---|---|
| loop | 945 s | 1121 s | 979 s | | 894, 1043, 924 s |
| model | 836 s | 771 s | 986 s | 834 s | 976, 750, 996, 828 s |
| dco, wire loads as estimated and doubled | 283 s and 192 s | 273 s and 198 s | 452 s and 248 s | 300 s and 227 s | 256 and 251, 253 and 271, 423 and 331, 271 and 290 s |
| dco at ss with rscale and cscale 0.8 (`range_low_rc_low`, band runs alone) | | 110 s | | | 132 s |
| dco at ss, -10 °C, 0.735 V, rscale and cscale 0.8 (`range_low_crossing`, band runs alone) | | 128 s | | | 98 s |
| therm (8 mismatch seeds) | 770 s | | | | 719 s |
| ripple | 348 s | | | | 586 s (with the ripple transfer) |
| logic | 13 s | | | | 13 s |
| flow | 2565 s | | | | 3328 s |
| flow_placed (one thread) | 393 s | | | | 417 s (four threads) |

The faults ran the dco bench at tt (334 s), the ripple bench at tt on the patched bias (452 s), the logic bench (16 s) and the placed flow bench on the patched flow configuration (317 s). That `.ci/run` took 41.8 minutes of wall time and 230.9 core-minutes of user time (with 5.8 minutes of system time), against 45.6 minutes and 249.3 core-minutes for commit 80a1e30 and 189.1 core-minutes for commit 0a1fd77 on an earlier machine. It is over the 210 core-minutes allowed with the flow and its layout fault, and over the aim of 180. On 2 cores the whole needs about 115 minutes by estimate (231 core-minutes over two cores), close to CI's 120.

The cuts: the ripple transfer moved from the ripple bench to `make ripple-transfer`, the two extra FCW 16 windows and the dither-off window from the model bench to `make bw-scatter`, the dco bench makes only the pushed codes and the static runs besides the band runs where the doubled wire loads hold pushing, global routing and the placed flow run on one thread, and global routing holds back 70% of each layer's tracks (`flow/fastroute.tcl`), so the detailed router clears its violations in four iterations. The growth since commit 0a1fd77 is mostly the machine, about a quarter slower per CPU-second by inference from the flow, with the flow, which did not change, at 3,328 against 2,545 CPU-s (failure notes, CI time). The loop bench, which did not change between the two commits, took 6 to 7% more in the second run.

Other runs: `make detector-mismatch` took 7,056 CPU-s (8 seeds and the run without mismatch, three at a time), `make power-blocks` 405, 313 and 512 s at tt, ss and ff, the ripple bench through `signoff sim` 447 and 617 s at ss and ff, and the crossings and sweeps as listed under Crossings in the datasheet. On the earlier macro without the dither delay, `make ring-start` took 21 s and `make spread` 98 s on a faster ngspice build. The dither delay's block testbench (`benches/ref_dither.sp`, at tt through `make dither`) took 462 to 477 s at each corner.

## Repository

| Folder | Content |
|---|---|
| `circuits/` | one SPICE subcircuit per leaf, and the levels `dco` and `atarin_analog` |
| `rtl/` | loop logic in SystemVerilog |
| `model/` | Verilog-A oscillator, behavioural TDC and counter (one d_cosim block each), the d_cosim wrappers |
| `benches/` | one script per bench (loop, model, logic, corner spread, reference-phase sweep) beside its decks and testbenches |
| `atarin/` | shared library: measurements, the oscillator fit, logic I/O, macro runs, plots |
| `signoff/` | configuration, the locked limits, `pending` |
| `tests/` | pytest cases, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design failures, the dither delay's design note, plots |
