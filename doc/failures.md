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

## Loop bench

**Thermometer at its end after the step.** The fine search ended on the last code above 4 GHz, which left the lock point two codes above the bottom of the thermometer. The 8 LSB step then drove the code into its clamp, the phase did not recover in 10 cycles and the sign check failed. The bench now takes whichever of the last code and the next one is nearer the target, so the lock point sits near the middle of the thermometer.

**Header conductance fitted negative at ss.** The fit regressed supply current against headroom over every measured code, so the bank load of each code looked like a header effect. It now takes the slope only between points of the same code at two supplies.

**Model frequency low by about one thermometer step.** The block points started from all nodes at 0 and measured from 1 ns, while the ring supply was still rising, so the fitted oscillator ran slow and the model against transistors came out at 24% at tt. The points now measure from 2 ns to 3.5 ns, and the lock codes and thermometer ends are weighted in the fit. The same comparison then gave 13.9% at tt and 17.9% at ss (loop bench; the same figures came from `signoff run` in CI).
