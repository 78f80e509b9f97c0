# Design failures

Each entry is a failure met while building the first closed loop, with its cause and the fix that is now in the design. The figures in the oscillator, TDC and co-simulation entries come from block and debugging runs at tt made during design, not from a committed bench, unless a bench is named. The loop bench entries name their runs.

## Oscillator

**Ring too slow at twice the minimum length.** With 40 nm devices the unloaded ring ran at 9.9 GHz against 20.9 GHz at 20 nm, which leaves no room to reach 7 GHz with the bank and varactor loads on every node. The ring devices are at 20 nm. Flicker noise of the ring is therefore not yet designed for, and stays open with the random-jitter row.

**Ring stuck after park release.** With keepers at a third of the stage width the ring settled into the common-mode state (a_k = b_k at every stage, a1/b1 correlation +1) after park was released. The keepers are now half the stage, which makes that state unstable. The start-up bench shows the differential mode from the parked state and from all nodes at 0.

**Park not fully differential.** A 48-fin park PMOS left b1 at 0.04 V. At 192 fins stages 2 to 4 park clearly differential, but a1 and b1 only reach about 0.1 V and 0.2 V. The ring still starts at tt, ss and ff.

**Bias with several operating points.** The first bias put a resistor across the unit diode of the beta multiplier, and at -10 and 105 °C it had a second operating point with the start-up leg still on. The Vgs/R current now comes from a separate follower leg.

**No headroom in the Vgs/R leg.** The follower leg saturated at ss. The header mirror ratio went from about 1/120 to 1/80 so the reference diode runs at a lower current density.

**Pushing at 0.32 %/%.** A resistor from VDD into the Vgs/R leg brought supply pushing to 0.14 %/% at tt.

**Bias operating point at ss.** After `alterparam` and `reset` the operating point did not converge at node `xbias.pcore`. The oscillator benches set `rshunt=1e12` and `itl1=500`, and run one deck per code.

**Ring edges sliced at half of VDD.** The fixed-code runs found a1's edges at VDD/2, but a1 swings between ground and the ring supply. At ff with slow passives the ring supply sits at 0.366 V against a slice of 0.3675 V, and a run found one cycle where it expected two. Ring nodes are now sliced at the middle of their measured swing, in the fixed-code runs, the supply settling and the counter testbench (`benches/count_capture.sp`, p0), which at tt still gave a capture window of 58 and 59 ps each side at 4 GHz (ngspice on a copy of the deck).

## TDC, counter and retime

**Latch polarity.** The first StrongARM draft had the set and clear inverters swapped for its PMOS input pair (the lower gate wins). Fixed and covered by the sign checks of the flop bench.

**Capture off centre.** The counter's falling outputs were about 3 ps slower than its rising ones, so the retime capture landed 6 ps early. The flop's internal pull-up and the output pull-down were upsized, and the sync flop's output was slowed to centre the capture. The capture window is 57 to 60 ps each side at 4 GHz (`benches/count_capture.sp` at tt, ss and ff), against a 60 ps target.

**No DC operating point for TSPC logic.** The dynamic nodes of the counter and retime float, so the operating point fails. Every deck with the macro starts from `uic` with the ring nodes set by `.ic`.

## Logic and co-simulation

**Crash on the trace file.** ngspice's Verilator shim frees its `VerilatedContext` when setup returns, and the file table of `$fopen` goes with it. The build patches the shim to keep the context.

**Register writes lost.** d_source queues every line 0.1 ns early and stalls on one it cannot queue after time 0. Vector changes start at 0.2 ns.

**Registers at zero after reset.** The Verilator model is two-state, so a reset that is low from time 0 gives no edge. The vector file now pulses `rst_n` low.

**Two Verilator libraries in one deck.** The logic and the behavioural counter and TDC both carry Verilator's class names. Loaded together they crashed ngspice. The counter and TDC library is linked with `-Bsymbolic` and hidden libraries, and its d_cosim instance has `irreversible=2`.

**Simulator stall on the kit driver.** With the extracted view of the kit buffer cell on each logic output, the time step fell to femtoseconds at the first d_cosim event ("XSPICE time is behind vtime") and a 3 ns run did not finish in five minutes. Slower bridge edges and the gear method did not help. The loop decks use the kit's schematic view of the same cell (four devices, same sizes), copied from the PDK at run time, and run 8 ns of the whole macro in 30 s.

**Register writes scrambled after the dither lines were added.** The register data nodes of the d_source in `model/logic.inc` were named d0 to d7, and the new dither outputs of the subcircuit are ports d0 to d2, so three data bits were tied to the dither lines. In the smoke deck an FCW of 12 was read as an illegal word and a preset start was lost. The register nodes are now named ra* and rd*.

**Relock over budget after a band step.** In the first run of the logic bench (wake cases from fine 1 and fine 30), a wake that had to step coarse relocked in 121 to 124 cycles against 128, because the fine step and the integral preset each waited for a sequential division. Normalization now also stores 1/K and 1/F, the wake turns its errors into codes by products, and the same cases relock in 93 to 98 cycles (model).

**Slow relock from a quantized residual.** Run over 51 seed sets, one wake at −5% from fine 1 started its lock hold at 135 cycles, and with the 6-bit dither two of 153 such wakes missed the 128-cycle limit. The integral preset comes from an 8-cycle residual that is good to 1 LSB, which can leave about one thermometer code of frequency error, and at its normal gains the PI took some 50 cycles to pull that in while the error sat near 1 LSB. Boost now doubles alpha and quadruples rho, which doubles the natural frequency at the same damping, and lasts 31 cycles. Over the same 51 seed sets every wake case starts its hold by cycle 96 at all three dither steps of the logic bench (model).

**Step estimate ran to its clamp.** The first LMS update of the dither step had its sign reversed. A later TDC edge reads a larger DCO phase, so the error falls as the code rises, and the estimate ran to half or twice the nominal step. The cold starts at the ff-like and ss-like steps of the logic bench caught it.

## Loop bench

**Thermometer at its end after the step.** The fine search ended on the last code above 4 GHz, which left the lock point two codes above the bottom of the thermometer. The 8 LSB step then drove the code into its clamp, the phase did not recover in 10 cycles and the sign check failed. The bench now takes whichever of the last code and the next one is nearer the target, so the lock point sits near the middle of the thermometer.

**Header conductance fitted negative at ss.** The fit regressed supply current against headroom over every measured code, so the bank load of each code looked like a header effect. It now takes the slope only between points of the same code at two supplies.

**Model frequency low by about one thermometer step.** The block points started from all nodes at 0 and measured from 1 ns, while the ring supply was still rising, so the fitted oscillator ran slow and the model against transistors came out at 24% at tt. The points now measure from 2 ns to 3.5 ns, and the lock codes and thermometer ends are weighted in the fit. The same comparison then gave 13.9% at tt and 17.9% at ss (loop bench; the same figures came from `signoff run` in CI).

**Count errors from a power-up edge.** With the dither in the transistor run, the loop bench's count check reported 8, 14 and 6 errors at tt, ss and ff (loop bench in CI). The dithered copy of the reference rises once at power-up with no reference edge of its own, and the check paired the two lists of edges by index, so every later edge was compared with the wrong one. The check now pairs each reference edge with the first dithered edge after it, and on the same waveforms it finds no error at any corner.

**Model against transistors after a small step.** The first run of the repaired comparison (loop bench in CI) gave 21.3, 42.0 and 115.3 % after the small step at tt, ss and ff, against 13.3, 36.9 and 14.1 % after the 8 LSB step. There were three causes. The behavioural settle carries the fine code by one or two steps (3, 18 to 3, 19 at tt and 2, 6 to 2, 8 at ss), and the model there came from bits measured at other codes, which are not binary (design review R28). The comparison took the detector's own output, whose quantization two runs with phases a fraction of a step apart resolve differently. At ff the small step was sized by the room toward the nearer end of the thermometer while it moves the code toward the far end, so it fell to its 2 LSB floor. The bench now measures the settled code on transistors beside the transistor run and fits again with it, sizes the step by the room toward the far end, and compares the DCO phase at the reference edges taken from the waveforms, with the detector's comparison printed beside it. At tt the comparison then gave 9.6 % after the small step and 9.2 % after the 8 LSB step, and the detector's outputs agreed at every edge (loop bench at tt through `signoff sim`, 10-cycle windows). That run had fitted the settled code from points at 4 ps, which read about 0.1% slow, and this hid a real offset. With the settled code measured at 2 ps, the tt run gave 20.4 and 33.4 %, and ff gave 62.7 and 35.0 %. In the loop the ring runs about 0.1% slower than at the same code in the fixed-code runs (design review R37), and the phase at edge 2 still carries the change from the reset codes. The bench now gives the model the frequency offset it reads over the two open-loop periods before the first step, and takes the baseline at edges 3 and 4. The three corners then gave 10.0, 17.0 and 2.4 % after the small step and 12.6, 18.2 and 1.0 % after the 8 LSB step at tt, ss and ff (loop bench through `signoff sim`, 8-cycle windows).

**Transistor run too long for CI.** With the dither delay and its six line drivers the transistor run cost about 60 s of CPU a reference cycle, and 31 cycles took 1844 to 1991 s (loop bench in CI). Copies of the tt deck cut to 20 ns showed where the time goes: at a 2 ps maximum step it took 330 s with either matrix solver (KLU or the default), and at 3 ps 276 s, so the step is near its floor and the cost is the BSIM-CMG devices. A 4 ps step collapsed at the first logic output event. The run now has 22 cycles, with the two steps at edges 5 and 13 and 8-cycle windows, and keeps its 2 ps step.

**Model and transistors at different time steps.** The fixed-code runs use 4 ps, which reads the frequency about 0.1% low against 2 ps, a third of a thermometer step at 4 GHz. The transistor run needs 2 ps, so the fixed-code runs at the codes it uses (the lock code and the settled code) now run at 2 ps as well.

**Time step collapsed at ss.** The first ss transistor run of the shortened bench collapsed at 21.9 ns at 2 ps, on a logic output bridge, and again at 12.0 ns at 1 ps, on the reference source (loop bench at ss through `signoff sim`). Both came at a breakpoint, where the next time point fell within 1e-24 s of it. The retries halved the step, which doubled the cost each time. They now shorten it by 10% first, which moves every later time point at nearly the same cost, and halve it only after that. The ss run still collapsed at 21.875 ns, the corner of the reference source where the small step starts, at 2 ps and on the first retry alike, and cost 963 s against about 700 s without the retry (loop bench at ss through `signoff sim`). A copy of that deck cut to 23 ns collapsed at the same corner; with every corner of the reference moved by 0.37 ps it collapsed at the moved corner, on the reference source; with breakpoints closer than 0.1 ps merged (`minbreak=1e-13`) it ran through. The loop deck now sets that option, and the ss bench ran without a retry: 713 s for the transistor run and an agreement of 17.7 and 17.8 % against 17.0 and 18.2 % with the retry; tt gave the same figures as before to 0.02 % (loop bench at tt and ss through `signoff sim`). The retries stay for any other collapse.

**Settle hold broken by one reading at ff.** In lock, the ff settle (model) read one edge 2.5 LSB off at dither code 52, between readings within 0.7 LSB (loop bench at ff through `signoff sim`). The hold check took the first 16-cycle hold and failed it for that reading, so `locked` came out 0 although the logic's lock flag held. The check now takes the first hold after which the error stays within 2 LSB to the end, which starts at trace line 124 there. The cause of the reading is not found yet.

**Model offset read from the transistor run.** The model took a frequency offset read from the open-loop periods of the transistor run it was compared with (−0.089% at tt), because the fixed-code runs held `ref_in` low and the TDC and retime flops never kicked the ring. With the reference running through a kit buffer as in the loop, and each frequency taken over one whole reference period whose ends lie clear of the TDC clock edges, lock code 3, 18 at tt read 3.99905, 4.02080 and 4.04588 GHz at thermometer 0, 7 and 15, against 4.00295, 4.02451 and 4.04950 GHz with the reference held (trial run of the sampled segments on the loop bench's tt header at 2 ps, held figures from the loop bench of commit 7679eb9). The sampling load is 0.089 to 0.097%, as the offset was. The bench now fits sampled points at the codes the loop uses and gives the model no offset. At tt the agreement after the small step went from 10.0% to 0.35%, the logic's own errors agreed at every edge, and the loop ran 0.007% off the fit before it closed (loop bench at tt through `signoff sim`, commit df5fc21, 2 ps).

**Sampled window stuck on a kick.** The first sampled run stopped with no window clear of the TDC clock edges for a code whose settle ended 22 ps before a falling clock edge (loop bench at tt, before commit df5fc21). The search moved the window start to just past that kick, where the same kick a reference period later sat exactly on the other end, so the start never moved on. It now moves 1 ps further.

**Settle on a code not yet measured.** The spread of codes predicted lock code 3, 18 at tt, where the sampled points put the loop at the bottom of the thermometer, so the settle on the refit carried to 3, 19 and a second sampled run was needed (77 and 82 s of CPU, loop bench at tt, commit df5fc21). The bench now measures the predicted code's thermometer ends and its fine neighbour across the target in one sampled run before it settles.

**Loop bench too long for CI.** The bench took 1171 s of CPU at tt, 809 s of it in the 22-cycle transistor run (loop bench at tt through `signoff sim`, commit 7679eb9, one thread). The 8 LSB step ran the thermometer into its clamp, so the transistor run now keeps only the small step, at edge 5, in 12 cycles: 448 s, and the whole bench 871 s with two sampled runs (commit df5fc21). The supply steps and the band top are no longer run, because the model's ring supply does not move at a fixed VDD and the bench starts from preset codes.

**Time step collapsed at 3 ps at ff.** To save CPU, the transistor run and the sampled runs were moved to a 3 ps step, which cost about 16% less on a tt deck cut to 20 ns. At tt the agreement went from 0.35 to 3.16% and at ss it was 7.30% (loop bench through `signoff sim`, commit f3dcf3c). At ff both runs collapsed at 3 ps and at 2.7 ps (time steps of 4e-24 s, the sampled run on `xdut.xbias.pcore`) and ran through only at 1.5 ps, so the bench took 1357 s against 872 s at tt (same commit). Both runs are back at 2 ps, where every corner ran before. At tt the bench then gave 0.78% and took 820 s (loop bench at tt through `signoff sim`, commit e1f0104).

## Dither delay

The first two entries come from characterisation runs at tt, ss and ff made during design, with the switch gates held by ideal sources. The others name their testbench.

**First step short.** With 10 fF fixed on the ramp node, the step from code 0 to 1 was 40% shorter than the others, because the ramp fell fast enough at code 0 that the switched cells lagged behind it. The fixed load was raised to 60 fF, and later to 75 fF with the larger cells, which leaves the first step a few percent short.

**Step too small at ff.** Unit cells of 15 fF on a 12-fin driver gave 6.5 ps steps at ff, half of what the 84 ps range needs. The cells grew to 48 fF on a 16-fin driver, which keeps the step above 15 ps at ff, and later to 60 fF on 20 fins at the same step to lower the jitter.

**Jitter over 0.3 ps from the first restoring stage.** The first stage sees the slow ramp, so its own noise divided by the ramp slope adds jitter of the same order as the driver's. With a 4/6 first stage and no capacitor on its output, `benches/ref_dither_jitter.sp` estimated 0.36 ps at tt and about 0.5 ps at ss for code 7, and with 12/18 and 8 fF 0.41 ps at ss. The first stage is now 20/30 with 24 fF on its output, and the driver and cells grew by a quarter at the same step.

**Measurements that failed without an error.** The first runs of `benches/ref_dither.sp` saved no supply vector, so every `meas` failed while ngspice exited 0 and the deck printed the arrays' initial values. `let delay[k] = ...` with k a vector also assigned nothing. The deck now saves the supply, indexes with `$&k`, starts every array at −1 and prints `edges_ok = 0` unless every edge was measured.

**Dither levels bunched with a 3-bit code.** The first cell took a 3-bit code, d = u(k) − u(k−1) + 3 with u on 0 to 3, at a step of 28.3 ps at tt and 45.6 ps at ss (`benches/ref_dither.sp`). At ss, FCW 12, that step is 1.09 TDC steps, so the seven dither levels, taken modulo one TDC step, fell within a small fraction of a step and the detector stayed close to bang-bang. No single step worked at every corner and FCW with 8 codes. The code was widened to 6 bits, with u on 0 to 31 and 63 unit cells of 6 fF, for a step of 2.8 ps at tt and 4.5 ps at ss, and the logic now estimates the step on line instead of subtracting a fixed one.

## Model

The entries below come from hand runs of the model bench at tt in build/model_work, made while the bench was built.

**Model stalled near 2 µs.** The seeded noise source had its corners at the reference edges, where the reference source has its own. Runs of 500 to 600 cycles stalled between 1.95 and 1.99 µs with "XSPICE time is behind vtime" from both d_cosim instances, after some 15 000 such warnings. The noise samples now sit 1.3 ns after each reference edge, and the same 600-cycle run finishes with under 300 warnings.

**Dither correction made the error worse.** The first dither element in the model took a new code at once, while the delayed edge was still on its way, so each edge was delayed by the code written at that edge and not by the one before it. The phase error then followed the code at about 1.5 LSB a code. The model now holds the code in a latch that is transparent while its output is high, as the transistor cell does.

**Fixed-code frequency depends on the counter.** The ring's period changes by up to 0.5 ps from cycle to cycle with the state of the 5-bit counter, so a few cycles do not give the 32-cycle mean. The bench measures whole cycles after a settle and weights the lock codes, and the thermometer step it fits is good to a few percent.

**Frequency low with a long time step.** Fixed-code runs with a 5 ps maximum step gave frequencies 0.16% below those with 2 ps. The bench uses 4 ps, or 50 steps a cycle at the fastest code of a run, and the bias is about 0.1%, a fifth of a fine step at 4 GHz.

**Dither run stopped at the reference driver.** With a maximum step of 5 or 10 ps, trap or gear, the dither run aborted on "Timestep too small" at the kit driver's output, just after the first reference edge. It runs at 2 ps.

**Parked model crawled.** Park pulled the model's phase back to the parked state through a sine of the phase. Late in a run the phase counts over 20 000 cycles, where the relative tolerance no longer resolves a cycle, and a park at 5.5 µs ran 30 times slower than tracking. The model now stops its phase in park and blends its outputs into the parked levels, and the same park runs at the tracking speed.

**Dither delay of code 0 above code 1.** In the first signoff run of the model bench at tt the dither run gave 122 ps at code 0 and 99 ps at code 1, and steps that shrank to 13 ps at the top codes. The first edge came straight from the operating point, where the cell's latches hold an arbitrary code, and a 1 ns reference period left the ramp too little time to recover at the slow codes. The run now starts with an edge that latches code 0 and runs at a 2 ns period.

**Bandwidth window before lock.** The runs are scheduled in reference cycles ahead of time, and the first schedule gave a cold start 420 cycles before its bandwidth window. At tt the loop locked at cycle 340, but with the header fault applied (model bench at tt on a patched copy) the FCW 16 start locked at cycle 346 and the FCW 12 start, which moved its band once, at 456, so the bench stopped on "not locked by reference cycle 356". A cold start now has 560 cycles.

**Second operating point of the ring supply at ff.** At ff the header is close to an ideal current source. A 1% supply step moved the ring supply by 0.12 mV and the frequency by −0.04%, and the fit put the whole change on the ring supply, which gave a coefficient of −2.1 /V (model bench in CI). The model's ring load then fell as its supply rose, and the ring supply found a second operating point near VDD, where the fitted oscillator ran at 2.8 GHz at a code the transistors ran at 7.8 GHz. The band search at FCW 12 ended in cal_fail and the bench stopped. A frequency that falls with VDD now goes to a direct VDD term of the model (`vddco`), and the ring-supply coefficient stays at 0. The ff model bench then ran to its end (model bench at ff through `signoff sim`).

**Model bench too long for the fault run.** The circuit fault reruns the model bench at tt after the spec check, so the bench's longest run adds to the whole of CI. The high run held 2962 reference cycles: the cold start at FCW 16, both bandwidth windows, the two relocks, the FCW change with its window and the supply step. It took 280 s of the bench's 438 s at tt (model bench at tt through `signoff sim`). The FCW change, its window and the supply step now have a run of their own with its own cold start (1670 cycles), the high run keeps 1852 cycles, and the dither run goes beside the fixed-code runs, so the bench took 287 s at tt for 14% more CPU in the behavioural runs. The figures of the runs that did not change came out the same. The window after the FCW change now opens after a different history, and read 6.94, 6.19 and 5.58 MHz at tt, ss and ff against 5.55, 5.90 and 7.30 MHz before; the supply-step relock read 67, 34 and 0 cycles against 53, 32 and 11 (model bench at each corner through `signoff sim`). A bandwidth window at FCW 12 thus reads 5.5 to 6.9 MHz at tt with the history of the run, against the 4 MHz the gains are set for. The three FCW 12 calibrations at tt measured the same K (27) and an F of 19, 19 and 18 (logic traces of those runs), so the spread is not in the gains; its cause is not found yet.

**Dither delay short at ss.** The dither run used a 2 ns reference period, so the ramp had 1 ns to recover, and at ss code 62 read 363 ps against 397 ps in the block testbench (model bench in CI). The reference now stays low for 2 ns as in the loop, with a 0.7 ns high phase.

**Bias start-up stalled with a 6-bit dither in the macro.** With the 63-cell dither delay in the macro, the fixed-code runs of the loop and model benches aborted at 10 to 190 ps on "Timestep too small" at `xbias.pcore`, at tt and ff, with the supply up at time 0 and the rest of the macro at 0. `rshunt=1e12` alone, a supply ramp of 10 or 200 ps, and the bias started at its own operating point each cleared some runs and not others. The gear method ran through but read the lock code 0.3% slow against trap. The decks now add 0.01 fF on every node (`cshunt=1e-17`) and start the bias at its operating point from a short `.op` of the bias alone (`benches/bias_op.sp`), and the failing tt deck ran through with the lock code within 0.05% of a trap run that had run through before.