# Design failures

Each entry is a failure met while building the first closed loop, with its cause and the fix that is now in the design. The figures in the oscillator, TDC and co-simulation entries come from block and debugging runs at tt made during design, not from a committed bench, unless a bench is named. The loop bench entries name their runs.

## Oscillator

**Ring too slow at twice the minimum length.** With 40 nm devices the unloaded ring ran at 9.9 GHz against 20.9 GHz at 20 nm, which left no room to reach 7 GHz with the bank and varactor loads on every node, so the first ring used 20 nm devices. The retargeted range (banks off near 5.4 GHz at tt) allows 40 nm again.

**Ring supply up 45 mV at twice the length.** Moving the first ring's devices to 40 nm at the same fin counts raised the ring supply from 0.413 to 0.458 V at tt and to 0.501 V at sc (2.1 mA), which takes the header out of saturation at sc, and banks off ran at 5.46 GHz (free-running fixed-code runs, schematic). Wider stages alone slowed the ring (1.3x fins: 0.430 V, 5.14 GHz). The keepers at half the stage cost most of the speed, so they stay at their old fins and are 0.39 of the wider stage (270 and 360 fins). The ring supply is back at 0.408 V at tt and 0.451 V at sc, banks off at 5.63 GHz before the unit-cell banks (runs of `benches/corner_spread.py` on trial copies of the ring).

**Ring stuck after park release.** With keepers at a third of the stage width the ring settled into the common-mode state (a_k = b_k at every stage, a1/b1 correlation +1) after park was released. The keepers are now half the stage, which makes that state unstable. The start-up bench shows the differential mode from the parked state and from all nodes at 0.

**Park not fully differential.** A 48-fin park PMOS left b1 at 0.04 V. At 192 fins stages 2 to 4 park clearly differential, but a1 and b1 only reach about 0.1 V and 0.2 V. The ring still starts at tt, ss and ff.

**Bias with several operating points.** The first bias put a resistor across the unit diode of the beta multiplier, and at -10 and 105 °C it had a second operating point with the start-up leg still on. The Vgs/R current now comes from a separate follower leg.

**No headroom in the Vgs/R leg.** The follower leg saturated at ss. The header mirror ratio went from about 1/120 to 1/80 so the reference diode runs at a lower current density.

**Pushing at 0.32 %/%.** A resistor from VDD into the Vgs/R leg brought supply pushing to 0.14 %/% at tt.

**Bias operating point at ss.** After `alterparam` and `reset` the operating point did not converge at node `xbias.pcore`. The oscillator benches set `rshunt=1e12` and `itl1=500`, and run one deck per code.

**Ring edges sliced at half of VDD.** The fixed-code runs found a1's edges at VDD/2, but a1 swings between ground and the ring supply. At ff with slow passives the ring supply sits at 0.366 V against a slice of 0.3675 V, and a run found one cycle where it expected two. Ring nodes are now sliced at the middle of their measured swing, in the fixed-code runs, the supply settling and the counter testbench (`benches/count_capture.sp`, p0), which at tt still gave a capture window of 58 and 59 ps each side at 4 GHz (ngspice on a copy of the deck).

**Ring-to-logic interfaces not level-restored.** The counter's clock buffer and the output buffer's first stage were inverters on VDD driven from a ring node that swings only to the ring supply (about 0.4 V), so their PMOS kept 0.3 V of gate drive in the high state. Both now start with a restorer whose NMOS pull-downs take the ring phase and its complement (a1 and b1) and whose cross-coupled PMOS see full-swing gates, so every device is fully off at rest and a1 and b1 carry the same load. The restorer's output falls through one pull-down but rises only after the other side has fallen, which gave 57% duty cycle at the spine with ideal ring phases at sc (block testbench). A first inverter skewed 4:1 toward the NMOS centres it at 47.6 to 50% on ideal phases at every corner and at 3.9 to 8 GHz. The dco bench reads 49.5 to 50.1% at 3 and 4 GHz and no counter error at the fastest code at tt, ss, ff and sc (dco bench through `signoff sim` at each corner).

**Supply pushing read before the ring supply settled.** After a 1% supply step the frequency at the fastest code overshot by 0.4% and settled with a time constant of about 0.35 ns (dco bench at tt, first trial with a 0.6 ns settle), so a short settle reads the step response and not the static pushing. The dco bench waits 1.5 ns after each supply step.

**Static pushing of -11 %/% from the bias's initial state.** The first static runs of the dco bench, at 1% above and below VDD with the bias at its own operating point at that supply, read the ring 10% slow at the higher supply and 11% fast at the lower one (ring supply 0.394 and 0.423 V against 0.408 V, tt). The bias subcircuit holds vdd at the supply parameter in the initial state of a `uic` run, so the gate filter started charged for 0.70 V while the source gave 0.707 or 0.693 V, and the header's gate sat 7 mV off its operating point for the whole run. The bench now sets vdd to the run's own supply in its initial conditions, which overrides the bias's (a two-node check in ngspice), and a run at the nominal supply is unchanged.

**Time step collapse after the ring starts.** The dco bench's runs stopped on "Timestep too small" at `xbias.pcore` within 1.5 ns of the park release or the zero start, at tt with a 9.2 or 6.5 ps maximum step and at ff at 4.3 and 3.9 ps, and the shared retry fell back to half the step for the whole run, which cost up to 45 s of a corner. The bench caps its step at 5 ps and retries in steps of 5 to 10% before it halves the step, because a failed try usually costs only the start. At ff the collapse also comes later in a run (6.3 and 8.4 ns into the run at the 3 and 4 GHz codes), and the retries take about half of the bench's time there. A larger iteration limit (`itl4=100`), trapezoidal damping (`xmu` 0.45 and 0.4) and looser `trtol` or `abstol` did not clear the ff start, and a tighter `chgtol` cleared one of three cases. 0.1 fF on every node (`cshunt=1e-16`) cleared all three ff cases and the tt case at 6.5 ps, but it lowered the fastest band by 1.1% at tt (7.135 against 7.215 GHz over the same window), so the bench keeps 0.01 fF (trial decks copied from the dco bench runs at tt and ff).

**Whole runs repeated after a late collapse at ff.** At ff the dco bench took 618 s of CPU against 312 s at tt (CI run of commit 5170f57). Each collapse started the whole run again from 0 at the next step, and bands4 collapsed five times, the last at 27.9 ns of its 36.7 ns, so it cost 262 s where its passing try took about 131 s. The collapses come from an iteration of the BSIM-CMG devices that returns NaN, after which every shorter step at that time point fails too. ngspice's own options only move them to another time, and nothing in the bias moves at the collapse. ngspice still writes the waves up to the collapse, so the bench now reads the segments that completed before it with the same measurement as a whole run, and runs only the rest as a new run from park at the next step, in a folder of its own (`bands4_try2` and so on). The ring start is judged in every run whose segments are kept. Segments that a figure reads against each other stay in one run, because a code read in another run, or first after a start, moves by 40 to 370 ppm at ff. These are a code and its two supply steps, and the fine window with the thermometer ends at the 4 GHz code. The probe keeps its segments the same way, and the zero-start run, a single segment, is run again whole.

Later trials on the ff band run that collapsed first in that CI run (bands4, cut to 10 or 14 ns) narrowed it down. With `itl4=50`, `xmu` of 0.45 to 0.3, gear (maxord 2 too), `trtol` from 1 to 50, `chgtol` from 1e-16 to 1e-12, `abstol` of 1e-11 and 1e-9, `vntol=1e-5`, `pivrel=1e-2`, `pivtol=1e-20`, KLU, `nobypass`, `rshunt=1e9` or no shunts, the run still collapsed, between 0.55 and 5.5 ns. Every varactor replaced by a fixed capacitor, the bias replaced by a source at its operating point, or 1 fF on the counter's clock and the flops' and buffer's inner nodes did not clear it either, while 1 fF on each node of the two level restorers ran 14 ns through. With the counter and the output buffer both removed, this run and the 3 and 4 GHz code run (codes0) ran 14 ns through, and so did both with the counter's level restorer alone put back; with either the counter or the buffer kept, they collapsed. The collapses thus need the full-swing logic behind the level restorers. The logs name the bias, the ring supply or an inner node of a varactor, which is where the iteration last failed rather than what failed (copies of the CI decks, schematic).

| dco bench through `signoff sim` (schematic) | CPU before | CPU after |
|---|---|---|
| ff | 623 s | 522 s |
| ff, wire 2 | 433 s | 348 s |
| tt | 312 s (CI) | 314 s |
| tt, wire 2 | 332 s (CI) | 293 s |

The run before the change (commit e3786e0) gave the CI figures exactly. After it (commit f260d5e) ff gave the same fmax and overlap, duty cycles within 0.01 points, fmin 2.8187 against 2.8188 GHz, pushing 0.0950 at both, fine steps within 0.02 MHz and therm_reach 1.0494 against 1.0493. At ff with wire 2 the slowest band was read first after a start and came out 374 ppm lower (fmin 2.8157 against 2.8167 GHz). Coarse 8 moved by 100 ppm with the step, which moved the 4 GHz code from fine 2 to fine 1 (9.7 and 11.5 MHz from 4 GHz), and the thermometer step read there is 3.059 against 3.032 MHz. tt ran without a collapse and gave the CI figures exactly. The CPU times depend on the machine's load by about 10%.

## Bias and header

The figures in this section come from block decks of the bias, header, ring and banks at fixed codes (6 ns transients, 4 ns measured after 2 ns), one deck for each supply at VDD ±1%, and from operating points of the bias and header into a ring load fitted to those runs. All are schematic.

**Pushing at slow and cold.** The first bias gave 0.13, 0.50 and -0.06 %/% at tt, ss and ff at the 4 GHz codes, 1.52 %/% at sc and 1.18 %/% at ss devices, 105 °C and rscale 0.8. At sc the quarter-copy PMOS of the Vgs/R leg (Np3) sat at 20 mV source-drain, the follower had 18 mV of drain headroom, and at ss with low resistors the core mirror copy (Np2) was in triode too. The bias current then rose with VDD, and the header's Vsg moved 0.30 V for each volt of supply at sc where it should stay put. The header itself had 27 mV over Vdsat at sc and -23 mV at ss with low resistors. The mirrors are now four times wider (16, 16 and 4 fins, unit diode 8 fins), the follower has 64 fins, and the header has 3840 fins with its 48-fin reference, so every bias device is saturated at every corner. The resistors were lowered by 11% to keep the tt current at 2.1 mA.

**Bias current follows the resistors.** Once every device was saturated, the header current went as about R^-1.2 at each device corner: 2.09, 1.84, 2.53 and 2.86 mA at tt, ss, ff and sc, and 2.96 mA at ss devices with rscale 0.8 (operating points into the fitted ring load). The header was sized for the highest of these at the lowest headroom: 3840 fins leave 78 mV over Vdsat at sc and 49 mV at ss devices with rscale 0.8, where 640 and 2560 fins left 27 and 33 mV. Wider gave little more (5120 fins, 57 mV), because Vdsat does not fall below about 100 mV at this current.

**Gate filter charged wrongly in initial-condition runs.** The macro runs start with `uic` from the bias operating point. The ring supply and vdd are not in those conditions, so the filter capacitor was charged as if vdd were 0, the header gate started 0.7 V above its operating point and the header stayed off for microseconds. The bias subcircuit now holds vdd at the supply parameter in the initial state (`.ic` in the subcircuit), which charges the capacitor to its operating point.

**Operating point of the whole oscillator.** With the new bias, the operating point of the bias, header, ring and banks failed in about half of the tt decks ("Transient op failed"), after gmin and source stepping, with singular-matrix warnings at the internal drain nodes of the thermometer and dummy varactors. The same deck passed or failed from one run to the next. The first bias needed gmin stepping on the same deck too. Our block decks start from the bias operating point with `uic`, as the macro runs do.

**Pushing after the rework (attempt 1).** With the wider bias and header, Rinj at 47 kΩ and the 12 kΩ, 100 pF gate filter, pushing at the codes nearest 4 and 3 GHz came out -0.21 and -0.17 %/% at tt, -0.13 and -0.10 at ss, -0.23 and -0.19 at ff, -0.11 and -0.04 at sc, +0.03 and +0.08 at ss devices with rscale 0.8 (105 °C, 4.36 and 3.23 GHz) and -0.28 and -0.24 at ff devices with rscale 1.2 (-10 °C). The ring supply now barely follows VDD (-0.015 to +0.10 V/V), and what is left is the ring's own fall of frequency with VDD through the thermometer and dummy varactors, whose wells sit at VDD. Rinj now overcompensates at tt and ff.

**Pushing after the rework (attempt 2).** Rinj went to 250 kΩ, so that it trims rather than overturns the header's conductance, the Vgs device to 16 fins, which gives the follower 35 mV over Vdsat at sc where 8 fins gave 21 mV, and R1 and R2 to 9.6 and 10.4 kΩ for 2.1 mA at tt and a current within 1% from -10 to 105 °C at each device corner (operating points into the fitted ring load). At the codes nearest 4 GHz, with each supply in a deck of its own, pushing is 0.07 %/% at tt, 0.11 at ss, 0.07 at ff, 0.10 at sc, 0.21 at ss devices with rscale 0.8 and 0.01 at ff devices with rscale 1.2. With VDD stepped by ±1% inside one run, as the oscillator bench does, the gate filter holds the header's Vsg and only its own conductance acts: 0.05 and 0.08 %/% at the 4 and 3 GHz codes at tt, 0.10 and 0.12 at ss, 0.04 and 0.07 at ff, 0.11 and 0.15 at sc, 0.21 and 0.22 at ss devices with rscale 0.8, and 0.03 and 0.07 at ff devices with rscale 1.2. The header has 184, 127, 231 and 83 mV over Vdsat at tt, ss, ff and sc, 56 mV at ss devices with rscale 0.8 and 275 mV at ff devices with rscale 1.2, with an output conductance of 0.64, 0.64, 0.80, 1.41, 1.77 and 0.53 mS (operating points at the ring supply of those runs). Only ss devices with rscale 0.8 sit just above the 0.2 %/% aim, because there the header carries 2.8 mA at 0.21 V of headroom. At fixed codes near 4 GHz the ring drifts by -0.006 %/K at tt, -0.012 at ss and -0.001 at ff between -10 and 105 °C (block decks at each temperature). The ring of the next revision, with its unit-cell banks, gives the same pushing within 0.03 %/% at tt and sc with this bias and header.

**Start-up transient at slow, cold and high resistors.** From a supply ramp over 20 ns, the bias alone reaches its operating point within 8 µs at tt, ss, ff, sc, ss devices with rscale 0.8, ff devices with rscale 1.2 and ff at 105 °C and 0.665 V. At ss devices, -10 °C and rscale 1.2 the time step collapsed at 8 ns into the ramp on node pcore. The first bias collapsed the same way there over a 10 ns ramp. Over a 50 ns ramp the new bias starts at that corner too. The gate filter's time constant (1.2 µs at tt, 1.7 µs with both passives high) sets how long the header takes to settle after power-up.

**Thermometer reach lost at ss and sc with capacitor fine units.** With ideal fine capacitors in unit cells (0.76 fF on a 1-fin switch) the 4 GHz codes gave K of 2.75, 2.59, 1.83 and 3.32 MHz and F of 17.6, 26.0, 20.3 and 11.7 MHz at tt, ss, sc and ff, so F/K was 6.4, 10.0, 11.1 and 3.5 codes and 15K fell short of 2F at ss and sc (free-running fixed-code runs, schematic). The thermometer's varactors lose a quarter of their swing at slow devices while the capacitors grow with cscale. Lowering the ring supply at sc from 0.446 to 0.431 V moved F/K only to 10.8. The fine unit is now an 8-fin NMOS varactor, which follows the thermometer, and F/K reads 5.7 to 6.2 codes at the four corners.

**Overlap at sc with varactor fine units.** The varactor span shrinks at slow devices while the coarse capacitors grow, so with the 11.9 fF coarse unit and 9-fin varactors the band overlap was 0.71 at tt and 0.12 at sc. The coarse unit went down to 9.2 fF, which the narrower spread at the bottom of the range allows (ff every bank on moved from 2.56 to 2.76 GHz), and band 0 overlaps by 0.98 at tt and 0.30 at sc. The coarse unit is now 8.9 fF, and band 0 overlaps by 0.33 at sc and 0.34 there with doubled wire loads (`benches/corner_spread.py` runs of commit 4c944e4).

**Solver stall on a PMOS fine varactor.** With the channel of a PMOS varactor on each code line (gate on the ring node, as in the thermometer cell) one fixed-code run took 400 s against 16 s, nearly all of it in matrix factoring, because each code line then ties the channels of 8 nodes' varactors together. The fine varactor is an NMOS with its gate on the code line and its channel on the ring node.

## TDC, counter and retime

**Latch polarity.** The first StrongARM draft had the set and clear inverters swapped for its PMOS input pair (the lower gate wins). Fixed and covered by the sign checks of the flop bench.

**Capture off centre.** The counter's falling outputs were about 3 ps slower than its rising ones, so the retime capture landed 6 ps early. The flop's internal pull-up and the output pull-down were upsized, and the sync flop's output was slowed to centre the capture. The capture window is 57 to 60 ps each side at 4 GHz (`benches/count_capture.sp` at tt, ss and ff), against a 60 ps target.

**Capture off centre again after the level restorer.** With the counter clocked through the level restorer, the count still comes out right and every capture is correct, but the capture moved toward p6: at tt the margins read 70.9 ps (cnt2 setup) and 50.0 ps (cnt6 hold) at 4 GHz, and 58.2 and 37.7 ps at 5 GHz, with a counter settle of 27.8 ps (`benches/count_capture.sp` at tt with full-swing ideal phases). The cnt6 side is below the T/4 − 10 ps target (52.5 ps at 4 GHz). The counter path must become about 10 ps faster, or the retime be centred again, and both sides checked at ss and ff.

**Capture re-centred on a level restorer of the retime's own.** The retime's phase buffers were still plain inverters on a ring node, sized to follow the counter's old clock buffer, so the counter's level restorer left the capture late against the count. We made three attempts, each read by `make count-capture` (`benches/count_capture.sp` on ideal full-swing phases, one ngspice thread), and give the margins at 4 GHz against the target of 52.5 ps each side.

| Attempt | Change | cnt2 setup | cnt6 hold | Windows by bisection (setup, hold) | Run |
|---|---|---|---|---|---|
| before | none, the counter behind its level restorer | 70.9 ps | 50.0 ps | | entry above |
| 1 | p2 and p6 drive one level restorer like the counter's (10-fin pull-downs, 1-fin cross-coupled PMOS), whose two sides clock the two sync flops through their old 1-fin inverters | 68.1 ps | 52.7 ps | 62 and 55 ps | tt, 830 CPU-s |
| 2 | as 1, with each sync flop's clock inverter at a 2-fin PMOS and its output pull-down pair back at the counter flop's 2 fins, from the 1 fin that had slowed it to centre the old capture | 59.7 ps | 61.2 ps | 54 and 64 ps | tt, 866 CPU-s |

The first attempt moved the capture by only 2.7 ps, so the restorer is only a little faster than the inverter it replaced. The second centres the margins within 1.5 ps at tt, and at 5 GHz it reads 47.0 and 48.8 ps against 58.2 and 37.7 ps before. The counter settles in 27.8 ps and the count and every capture are right at 4 and 5 GHz. The bisection's windows are not centred the same way, because the capture flop's own setup takes about 6 ps from the p2 side while its hold gives the p6 side about 3 ps, so the setup window is the smaller one. The restorer also takes the static current out of the sync buffers, whose PMOS saw 0.3 V of gate drive in the high state on a real ring node. Each of a3 and b3 now carries one 10-fin NMOS gate instead of a 2-fin inverter, as a1 and b1 carry the counter's restorer. At ss and ff it reads 59.0 and 60.6 ps, and 59.4 and 61.8 ps, at 4 GHz, and 46.4 and 48.4 ps, and 47.2 and 49.5 ps, at 5 GHz, with counter settles of 36.8 and 23.7 ps and the count and every capture right (`make count-capture` at ss and ff, 854 and 826 CPU-s). The bisection's windows read 51 and 64 ps at ss and 55 and 64 ps at ff, so at ss the p2 side of the window is 1.5 ps short of 52.5 ps although its margin is not. The tt runs and the model bench below were made on the tree of commit 6040593 before the restorer's devices were put in a subcircuit of their own (`retime_restorer`, same devices and loads), and ss and ff after.

A third attempt aimed at the windows instead of the margins, and is kept. With the sync flop's output pull-down pair back at 1 fin and the rest as in attempt 2, the bisection alone first read 57 and 58 ps at ss, 58 and 59 ps at tt and 59 and 59 ps at ff (copies of the deck without the 4 and 5 GHz runs, 250, 238 and 251 CPU-s). The full `make count-capture` then read margins of 64.6 and 56.2 ps at tt, 65.2 and 54.2 ps at ss and 63.4 and 57.6 ps at ff at 4 GHz, every one above 52.5 ps, with windows of 58 and 59, 57 and 58, and 59 and 59 ps. At 5 GHz the margins are 51.9 and 43.8, 52.6 and 42.1, and 51.3 and 45.3 ps. The count and every capture are right at 4 and 5 GHz at each corner. The margins counted from the counter's settle, which the row does not hold, read 58.4 and 54.2 ps at tt, 56.2 and 51.4 ps at ss and 57.9 and 56.5 ps at ff. The model bench at tt on this retime met every row, with the three FCW 16 windows at a scatter of 1.4%, relocks of 35 and 28 cycles, the supply-step relock 63 cycles, random jitter 3.95 ps and ripple jitter 11.6 ps (`make count-capture` at tt, ss and ff and `signoff sim` of the model bench at tt, on commit c903279 with this change, 792 CPU-s for the model bench).

The model bench at tt, whose fixed-code runs load the ring with the retime, then read a ring supply coefficient of 2.50 against 2.39 and a header conductance of 0.338 against 0.330 mS in the fit. Random jitter read 3.95 ps (3.96 before), ripple jitter 11.6 ps (10.8), 9.6 ps without the ripple (8.3), the supply-step relock 63 cycles (66), the drift relocks 30 and 28 cycles as before, the cold lock 1.36 µs (1.39) and the seeded jitter check 1.11 (1.08). The same run carries the new bandwidth measurement, so its bandwidth figures are given in the entry on the scatter (`signoff sim` of the model bench at tt, `build/rows_model`, against `build/rows_model0` on commit ae37202, 794 and 827 CPU-s). The dco bench does not take the retime, and at tt it met every row after the change (`signoff sim` of the dco bench at tt, 306 CPU-s). The loop bench and the dither delay's block testbenches, which do, were not rerun.

**Behavioural TDC misreads with the noise on.** `make detector-errors` runs the model in lock at FCW 16 from the fit's lock state (tt fit of the model bench at commit 9741453, code 4, 3, integral 4.90) with seeded ring and header noise sized from the budget, in six runs of 3350 counted edges after a 48-cycle settle (seeds 5101, 5202, 5303, 5404, 5505 and 5606, three at a time). Each read of the logic is compared with eight times the model oscillator's own phase at the dithered edge that clocks the detector, after the constant offset between the two. With the sense model of that commit 31 of 20,100 reads were off by more than one LSB, by up to 5.55 LSB (3, 3, 2, 3 and 5 in five seeds, and 15 in seed 5101, 10 of them between edges 2530 and 2550). The six runs took 2159 s of CPU. We first took the wrong reads for a count off by one ring cycle, and a trial sense model in which a retime edge from the same event as the reference edge waited for the next one read 33 errors on the same runs (2290 s of CPU), so it was not kept.

On the retimed logic (commit d21578a, tt fit of a model bench run on that commit, code 4, 3, integral 4.90) the same target read 29 errors in 20,100 reads, worst 5.55 LSB, in 2631 s of CPU. A run of seed 5101 over 2600 edges with every event of the sense model logged showed the cause. At edge 1426 the reference reached the TDC a few picoseconds before pair 3 fell, and the sense model latched octant 5 with a count of 1, and captured that count at the p6 edge right after. The logic read octant 1, the previous edge's TDC word, with the new count. The TDC's change and the count's change came out of one d_cosim instance within one analog step. d_cosim's code model (the public ngspice source) writes each output's changed flag on every output call in a step, so a second output in the same step marks the TDC bits unchanged, and their change never leaves the instance. The read is then off by the phase's move between the two edges, mostly the dither's, which reaches 5.4 LSB at FCW 16. The TDC and the counter are now two d_cosim blocks (`sense_tdc` and `sense_count`), so each block changes its outputs at most once in a step. Seed 5101 over 1400 edges then read edge 1426 within 0.6 LSB. The TDC block also decides on the ring as it stands 7.5 ps after the reference crosses half supply (`tdc_aperture`), which is where the StrongARM flops decide in the reference-phase sweep at tt. With both changes the target read 0 errors in 20,100 reads, worst 0.59 LSB, in 2683 s of CPU (`make detector-errors` on commit 6d66274 with the same fit).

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

**Hunting after a phase step before lock.** A preset start with the integral at 5.0 and the target at thermometer 7, with a 16-LSB phase step on the eighth edge, locked 79 to 193 cycles after the step with 2 to 15 fine changes (tt and sc tables, FCW 13 and 16, both signs). The proportional term asks for far more than the bank, so the output clamps, and a clamp held for 8 cycles started a carry although the frequency was right. The integral then shifted by F/K the wrong way and the next carry stepped back. Lock had not been declared, so loss of lock could not end the hunting. The same step taken in lock relocked in 44 to 49 cycles through loss of lock. A frequency error two fine steps beyond the thermometer's end locked after 159 to 224 cycles with 8 to 19 carries, and a preset start at FCW 16 on a ring 30 MHz short at its fastest codes raised cal_fail at cycle 351 after the watchdog's rerun (logic bench, reference-cycle model, commit c1caf7a).

A carry now follows the integral's position only. Before lock, a phase error beyond 4 LSB for 4 cycles starts re-acquisition as loss of lock does, and re-acquisition forces the code of the integral kept from the last cycle within 4 LSB, so the window measures the frequency and not the windup. Re-acquisition leaves the watchdog running. With these rules the step before lock relocks 44 to 46 cycles after the step with one re-acquisition and no code change, the step in lock relocks in 44 to 49 cycles with no code change, and the short ring reruns the start-up at cycle 263 or 264 and raises cal_fail at cycle 353 or 354, after 8 re-acquisitions. The same frequency error reached by a slow drift in lock (6000 cycles) carries 3 or 4 times with lock held, before and after (logic bench, reference-cycle model, commit cb9b3a1).

Two expectations of the bench changed with the rules. From a preset start, the frequency error two fine steps beyond the thermometer is caught by re-acquisition within a few cycles, so fine moves in one measured step and the loop locks at cycle 52 to 58 with no carry (one carry at sc, FCW 13, upward). The case first asked for a carry there and failed at 7 of 8 points; it now asks that fine moves toward the target by either path and the loop locks at FCW, and the carry itself is held by the same error reached by a slow drift in lock, which carries 3 or 4 times with lock held. In lock, a frequency step one code past the thermometer's end (`therm_clamp_step`) no longer carries from the clamp. On the retimed logic the integral reaches 14 about 30 cycles after the step, the error has passed 4 LSB by then, lock drops 32 to 34 cycles after the step, and the re-acquisition's 8-cycle window reads about a third of a fine step, which rounds to no step, so the preset integral lands at the top of the bank and the carry follows 68 to 70 cycles after the step. Lock is back 90 to 95 cycles after the step, with a peak error of 9.1 to 9.4 LSB (logic bench after the merge of the retimed datapath). Before, the clamp started the carry 20 or 21 cycles after the step with lock held at a peak of 3.2 to 3.3 LSB. The case now asks for one fine step to 16 and lock again within 128 cycles of the step, the limit of the supply-step relock. A carry held for 2 cycles instead of 8 came 34 cycles after the step and did not keep lock either. A re-acquisition that steps fine whenever its preset would land in a carry zone would shorten this, and is not built.

The loop bench's behavioural settle at sc with FCW 13 (`make settle-sc`, first of its two runs, model on the fitted oscillator, commit 50f5cd8) still ends with "the settle still ends on an unmeasured code after 3 rounds", because each refit moves the settled code (the last round started at coarse 10, fine 11). That last round no longer hunts. The integral preset of 5.0 sits about 3.7 codes below lock at fine 11, the 16-LSB step on the eighth edge starts re-acquisition at the kept code 5, the window reads a frequency error just over half a fine step, fine steps once to 10, and the loop locks 42 cycles after the step and holds to the end of the 198 traced cycles within 0.61 LSB. The FCW 16 run was not made.

After the retimed datapath was merged, `make settle-sc` settled at sc with FCW 13 in its first round: lock at cycle 39 of the trace with no code change, on coarse 10, fine 10 (433 CPU-seconds). With FCW 16 the bench stopped again after three rounds on an unmeasured code. The last round started at coarse 6, fine 18 with the integral at 5.0, the step started re-acquisition at the kept code 5, the window read about 0.6 of a fine step, fine stepped to 19, and the loop locked at cycle 56, 48 cycles after the step, with the integral at 2.8 and no further code change. The loop no longer hunts there. The bench's refit rounds do not converge because each settle starts 3 to 4 codes off lock and re-acquisition rounds the fine code to the side the fit has not measured. Both runs used the fitted model at sc on the merged logic (commit 43d5622).

**Settle rounds that walked off the measured codes.** Each round of the loop bench's settle used to start where the last one ended. Re-acquisition then took its fine step again from there, so FCW 16 at sc never ended on a measured code. Starting every round on the first fit's code (coarse 7, fine 2) did not help either, because the fit after the lock points puts FCW 16 at coarse 6, fine 20, and from coarse 7, fine 2 the refitted model ran about 60 MHz slow, so re-acquisition left for coarse 6 and ended on fine 18, 19 or 20 as each refit moved (`make settle-sc` at FCW 16 on commit 1e7f318, stopped after three rounds). The settle now starts every round on the refit's lock code, and where that code is not measured yet, the code's thermometer ends and both fine neighbours are measured first. With the two-block sense model (commit b98ce72) `make settle-sc` at sc then gave, at FCW 16, a start on coarse 6, fine 20, one re-acquisition step to fine 19 and a lock held from cycle 39 (31 cycles after the step), in its first round and 440 s of CPU. At FCW 13 it started on coarse 10, fine 12, re-acquisition stepped fine to 10, and the second round ended on the same code with the lock held from cycle 39, in 543 s of CPU.
**Supply-step relock at sc never held.** The `.ci/run` of commit 76d00a8 read 128 cycles for the supply-step relock at sc against a limit of 128, and 69, 85 and 76 cycles at tt, ss and ff. In the high run's logic trace at sc the droop reaches the ring at cycle 3571 with the loop at FCW 12 on coarse 12, fine 1 and the integral at 4.5. The ring then needs about 14.6 thermometer codes at fine 1, past the upper carry threshold but inside the thermometer. The error stays between 2 and 3.6 LSB, so lock holds and nothing re-acquires. The thermometer sits at 15 from cycle 3596 to 3665 but for one cycle, and with the output at the end of the bank the proportional path cannot pull the phase in. The integral climbs on the standing error at about 0.13 code a cycle, reaches 14 at cycle 3650 and carries at 3659, 88 cycles after the droop. The boosted PI then winds the integral up to 10.1 on the error still left, about 2 codes past its final value, and the error sits near −0.7 LSB with steps past 1 LSB up to the end of the trace. No 16-cycle hold started at all. The 128 is the model bench's figure for a relock that never holds. The trace keeps 143 readings from the droop on, one fewer than the 144 (128 plus the hold) that this figure needs to fail the row, so it comes out at exactly the limit and the row passes. The model bench's spans were lengthened afterwards (see the last entry of this file).

The logic bench now has the same event as `supply_step_tt` and `supply_step_sc`, on the tt and sc tables at their three dither steps. The loop locks at FCW 12 on fine 17 with the integral at 4.5, and the ring then slows by 10.1 thermometer codes. We take fine 17 because the sc table's step from 16 to 15 is its uneven major carry. Relock is read as the model bench reads it. On the RTL of commit 6d66274 the sc case carried 75 or 76 cycles after the step, wound up and carried a second time to fine 15, and its first 16-cycle hold started 87 to 89 cycles after the step, with lock held and a peak true error of 3.3 to 3.4 LSB. The case fails on the second code change. At tt the error passes 4 LSB, lock is lost, and re-acquisition relocks in 41 to 44 cycles. Both the old and the new logic give those tt figures.

The fix has two parts. A thermometer held at one end for 16 cycles starts a re-acquisition, as a slip does, without raising lol. A resumed preset (wake or re-acquisition) that lands in a carry zone steps fine at once and moves the integral by F/K, instead of waiting 8 cycles for the carry. The clamp still starts no carry. We made three attempts (all at sc through `signoff sim` of the model bench, and the logic bench).

1. The filter's clamp flag, held for 8 cycles, re-acquired (commit 70eca9b). On the logic bench the sc case relocked in 58 to 61 cycles, `therm_clamp_step` came back 61 to 79 cycles after its step against 90 to 95, and every other case passed. The model bench at sc read 67 cycles for the supply step (`build/model_sc`, 969 CPU-s), but the two FCW 12 bandwidth windows read 0 MHz. At sc the loop sits at integral 4 at FCW 12, and the bandwidth tones drive the thermometer to 0 for 5 to 10 cycles at a time with errors up to 3.4 LSB (the same run and the CI run of commit 76d00a8). The clamp re-acquired six times inside those windows. A gate on an error beyond 1 LSB would not separate the two cases.
2. The same clamp flag, held for 16 cycles (commit 1579768). On the logic bench the sc case relocked in 66 to 69 cycles, and `therm_clamp_step` came back in 72 to 88 cycles. The model bench at sc read 81 cycles for the supply step and 4.69 and 4.97 MHz in the FCW 12 windows, with every row met (`build/model_sc2`, 688 CPU-s). The trace shows that the output clamped only from cycle 3606, while the thermometer had sat at 15 from 3597, so the re-acquisition started at 3622.
3. The thermometer code held at 15 or 0 for 16 cycles, read from the modulator's register (commit 44c5345). The loop filter is back as it was. On the logic bench the sc case relocked in 66 to 70 cycles after the step, with fine stepped once to 16 by the re-acquisition and a peak true error of 4.9 to 5.3 LSB, and `therm_clamp_step` dropped lock 28 to 30 cycles after its step and was back after 73 to 90 cycles against 90 to 95, with a peak of 8.5 to 8.7 LSB against 9.1 to 9.4 LSB. Every case passed (`failures = 0`, `reset_unknowns = 0`). The model bench at sc read 73 cycles for the supply step, with one re-acquisition at cycle 3614 (43 cycles after the droop), and every row met, including the FCW 12 bandwidth windows at 4.69 and 4.97 MHz (`build/model_sc3`, 654 CPU-s). At tt (`build/model_tt`, 792 CPU-s) neither new rule acted: nothing re-acquired from tracking and no preset stepped fine. The supply step read 59 cycles, the relocks 30 and 28, the cold lock 1.39 µs, and the FCW 16 windows 5.21, 4.88 and 4.98 MHz (a scatter of 6.7%), with 4.93 MHz dither off, 5.08 MHz at FCW 12 and 4.72 MHz after the change from 16 to 12. These are the figures of the logic before the change, and they differ from the CI run of commit 76d00a8 (69 cycles for the supply step, 43 for the relock, a scatter of 6.0%) from the cold lock on. The RTL did not change between that commit and commit 6d66274, but the sense model did. The thermometer held at an end must outlast the tones by 6 cycles at sc, and ss and ff were not run. The tones of the CI run of commit 76d00a8 held it at an end for 5 cycles at most at ff and not at all at tt and ss. Synthesis of the merged RTL with the slow libraries and the 5% derate (`make synth-timing`, 49 CPU-s) gives +1.086 ns of setup slack, from `detector.tdc_sample[0]` to `detector.frequency[7]`, and hold +0.063 ns slow and +0.029 ns fast, as before the change.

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

**Agreement that could not see a gain error of two.** The model agreement compared the phase error after the step, which is mostly the step itself until the loop has caught up, so a response with the oscillator gain halved or doubled could still read under the 20% limit. The row now compares the loops' corrections (the step less the error) from the first edge that carries the loop's response, found from the thermometer code in the logic's trace, to the 8th edge after the step. On a sampled PI loop with a latency of two or three cycles, the gain halved and doubled reads 44% to 87% (known-answer tests). At tt the new figure is 5.08% against 1.35% for the old one, now printed as `agreement_residual_pct`, with the correction first seen at edge 7 (loop bench at tt through `signoff sim`, commit a495ea4, 778 s of CPU). ss and ff have not been rerun.

**Model corrected less than the transistors at ff.** The correction agreement read 25.55% at ff (CI run of commit d21578a) and 23.85% on the sense model of commit 6d66274 (loop bench at ff through `signoff sim`, run folder `build/loop_ff_base`, 1095 s of CPU on a loaded machine). The two loops read the same detector error at every edge but one. At edge 7 the transistors' error was one LSB larger, so their thermometer went to 8 where the model's stayed at 7, and the integral kept the difference. The ring's phase at each TDC sampling instant showed why. Both TDCs truncated as they should, but the model sampled its ring 0.47 LSB later within the LSB than the transistors did. The model's reference buffer still had its default delay of 30 ps, while the transistor path from the reference source reached `ref` 14.2 ps sooner at ff (11.6 ps at tt and 7.3 ps at ss, transistor and model runs of the same CI run), which is 0.45 LSB at FCW 16. The thermometer step, the fine code and the supply were not the cause here. The model's thermometer step matched the transistors' to 2% over the step from 3 to 7, and the ring supply and supply current stayed flat through the window in both runs.

Reruns of the model deck alone against the transistor run of `build/loop_ff_base` gave 15.4% with the buffer delay set to 15.4 ps, which put the model's reference edge within 0.4 ps of the transistors'. The same trial on the transistor runs of the CI run, with today's sense model, gave 5.04% at tt (9.26% without it) with 18.4 ps and 2.74% at ss (8.91% without it) with 22.7 ps. The loop bench now fits the buffer's delay at each corner from the dither run, which also records the reference source. A first version fitted it from `ref_in` and gave 8.1 ps (that run was stopped after its dither run). A second fitted it from the kit driver's output and gave 8.09 ps, so the model's reference edge came 6.7 ps early, and ff read 7.38% but the detector's own comparison worsened from 11.6% to 20.4% (loop bench at ff, commit deed82d, 804 s of CPU). That figure was luck. The model's buffer draws no input current, so its pole must carry the kit driver and the slowing of `ref_in` by the transistor buffer's input load as well. The fit now runs from the source through the driver stand-in of the model runs and gives 15.70 ps at ff. The model's reference edge then lies 0.3 ps from the transistors', and ff reads 15.01% (residual 3.10%, detector 11.65%, loop bench at ff through `signoff sim`, commit 5497f7a, run folder `build/loop_ff_src`, 825 s of CPU). On the same commit tt reads 10.74% with a fitted delay of 18.61 ps (residual 1.84%, 643 s of CPU) and ss 2.79% with 23.08 ps (residual 0.70%, 646 s of CPU), loop bench at tt and ss through `signoff sim`, run folders `build/loop_tt` and `build/loop_ss`.

What is left is a frequency offset. Over the window the transistor ring in the loop runs 55 to 410 ppm faster than the model at the same code, and the gap grows after the thermometer moves. It is the same offset that `loop_offset_pct` reads before the loop closes (0.0103, 0.0066 and 0.0112% at tt, ss and ff in CI), and it is there at tt and ss too. There the settle ended on the lock code with both thermometer ends measured, so the offset does not come from the fine code that the settle lands on. At ff it makes the model's error at edge 9 one LSB larger than the transistors'. A trial that gave the model the offset of the open-loop periods as `fshift` read 8.34% at ff (model deck against `build/loop_ff_base`, buffer delay 15.4 ps), but it was not kept, because that offset comes from the transistor run that the model is compared with. Where the loop and the sampled fixed-code points of the fit differ is not found yet.

At tt the buffer delay alone did not line the reads up. The reference edges of the two runs lay 0.4 ps apart, but the model's ring sat 0.35 LSB from the transistor ring's within an LSB at the same time, from the different start-ups of the two rings, so the model's error read one LSB larger at edges 6 to 8. A trial model that added a phase offset to the ring's outputs, set from the two rings' phase at the baseline edges 3 and 4, made every read through edge 9 agree at tt, but the figure went from 10.74 to 11.88%, because the offset above then showed on its own, and ff went from 15.01 to 15.24% (model deck with the trial oscillator against the transistor runs of `build/loop_tt` and `build/loop_ff_src`). With the offset given as `fshift` as well, tt read 1.67%. Given only the offset, tt read 4.16% and ff 8.14% on the same runs. Neither trial was kept, for the reason above.

## Dither delay

The first two entries come from characterisation runs at tt, ss and ff made during design, with the switch gates held by ideal sources. The others name their testbench.

**First step short.** With 10 fF fixed on the ramp node, the step from code 0 to 1 was 40% shorter than the others, because the ramp fell fast enough at code 0 that the switched cells lagged behind it. The fixed load was raised to 60 fF, and later to 75 fF with the larger cells, which leaves the first step a few percent short.

**Step too small at ff.** Unit cells of 15 fF on a 12-fin driver gave 6.5 ps steps at ff, half of what the 84 ps range needs. The cells grew to 48 fF on a 16-fin driver, which keeps the step above 15 ps at ff, and later to 60 fF on 20 fins at the same step to lower the jitter.

**Jitter over 0.3 ps from the first restoring stage.** The first stage sees the slow ramp, so its own noise divided by the ramp slope adds jitter of the same order as the driver's. With a 4/6 first stage and no capacitor on its output, `benches/ref_dither_jitter.sp` estimated 0.36 ps at tt and about 0.5 ps at ss for code 7, and with 12/18 and 8 fF 0.41 ps at ss. The first stage is now 20/30 with 24 fF on its output, and the driver and cells grew by a quarter at the same step.

**Measurements that failed without an error.** The first runs of `benches/ref_dither.sp` saved no supply vector, so every `meas` failed while ngspice exited 0 and the deck printed the arrays' initial values. `let delay[k] = ...` with k a vector also assigned nothing. The deck now saves the supply, indexes with `$&k`, starts every array at −1 and prints `edges_ok = 0` unless every edge was measured.

**Dither levels bunched with a 3-bit code.** The first cell took a 3-bit code, d = u(k) − u(k−1) + 3 with u on 0 to 3, at a step of 28.3 ps at tt and 45.6 ps at ss (`benches/ref_dither.sp`). At ss, FCW 12, that step is 1.09 TDC steps, so the seven dither levels, taken modulo one TDC step, fell within a small fraction of a step and the detector stayed close to bang-bang. No single step worked at every corner and FCW with 8 codes. The code was widened to 6 bits, with u on 0 to 31 and 63 unit cells of 6 fF, for a step of 2.8 ps at tt and 4.5 ps at ss, and the logic now estimates the step on line instead of subtracting a fixed one.

**Behavioural check read the pull-in.** The seeded run at FCW 16 read 1.35 to 2.84 times the budget's figure for it across the corners (CI run of commit 651629a), and 4.81 ps against 2.21 ps at tt (model bench at tt through `signoff sim`, commit e6c45a6). It preset the integral at 7.5 codes, while the fit puts lock at 4.90 codes at tt, so its single window after 48 cycles held the end of the pull-in. The run now starts at the fit's lock integral and takes the rms of four 128-cycle windows. At tt it reads 2.95 ps, 1.34 times the budget (model bench at tt through `signoff sim`, commit 9741453), and 2.09 to 3.46 ps over six seeds (`make jitter-seeds` on the fit of that run). The first window still scatters most, from 1.7 to 5.2 ps, so a longer settle would narrow the check further. The seeded run's CPU went from 15.7 s to 50.7 s, and the whole bench took 742 s before and 713 s after on a shared machine.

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

**Bandwidth read high and moved with the seeds.** At tt the windows read 6.04 (FCW 16), 6.48 (FCW 12) and 6.94 MHz (after 16 to 12) against the 4 MHz the gains were set for (model bench at tt, commit 7679eb9). The gains gave 4 MHz through the proportional path alone, and the loop's two cycles of latency lift the corner further, to about 6 MHz in a z-domain model of the PI loop. Three FCW 16 windows after one cold start, with tone seeds 7, 8 and 9 and the old window (seven tones of 0.25 LSB over 384 cycles), read 5.59, 6.27 and 5.73 MHz, a scatter of 11.5% (debugging run of the model at tt on the tt fit of that bench run). The window now runs 768 cycles with six tones, the three that bracket the corner at 0.7 LSB at FCW 12, and the gains are 0.91 (proportional) and 0.83 (integral) of the old ones, which keeps the damping. The three FCW 16 windows read 5.18, 5.01 and 5.23 MHz (`bw_scatter_pct` 4.4), FCW 12 5.00 MHz and after 16 to 12 5.26 MHz (model bench at tt). Windows of 512 cycles at 0.5 LSB still scattered by 2 to 8% in debugging runs.

**d_cosim stalled at park with a 10 ps step.** With the longer step the high run stopped at the first park, printing "XSPICE time is behind vtime" without end. The temperature drift's corners sat exactly on reference edges. They now sit 0.7 ns after the edge, between the reference's and the noise's corners.

**Model bench over its CPU budget.** The model bench took 882 s of CPU at tt, 537 s of it in the behavioural runs (model bench at tt, commit 7679eb9). The output buffer's sharp slice set the time step of runs that never read clk_out: 300 reference cycles of the high run took 27.7 s with it and 17.1 s with a soft slice (debugging runs at tt). The step was also held at 5 ps, and three runs each began with a cold start. The runs that do not read clk_out now give the buffer a 0.5 V slice, the step is 10 ps, and the FCW change joins the high run. Three FCW 16 windows on the same noise read 5.72, 5.77 and 5.83 MHz at 5 ps and 5.68, 5.88 and 5.73 MHz at 10 ps, and a 15 ps step saved nothing more (debugging runs at tt). The bench with the longer windows and the two extra windows at tt took 806 s, 398 s of it behavioural, on a machine shared with other runs, where the fixed-code and dither runs, which did not change, took 446 s against 317 s in a quieter run the same day (model bench at tt).

**No lock at FCW 16 at the slow-cold corner.** At sc on the present circuits normalization measured K 35 and F 118 at FCW 16 (F/K of 25 codes, fine 19 to 20), cal_fail rose 305 cycles after reset and the loop never locked at FCW 16. FCW 12 locked in 1.32 µs and read 5.02 MHz, and 5.41 MHz after 16 to 12. The ripple run from a preset at the FCW 16 lock code never locked either. The bench printed failing figures for the rows it could not reach (bandwidth 0 MHz, relock 129 and 130 cycles, ripple jitter 4000 ps, cold lock 10.47 µs) and exited 0 (model bench at sc). The cause is the fine step against the thermometer's, which the unit-cell fine bank and the retargeted range are to fix.

**Ripple jitter over its limit at ss.** The ripple run read 48.1 ps peak-to-peak at ss against 35 ps, with 11.1 ps without the ripple, while tt read 17.0 ps and ff 8.7 ps (model bench at each corner). The ripple run starts from a preset and was not changed by the bandwidth work, so the miss comes from the supply pushing at ss through the fitted header conductance of 2.9 mS. It is open.

**Fitted ripple transfer above the transistors.** A run of the macro at the FCW 16 lock code with the 20 MHz, 5 mV peak-to-peak ripple on VDD gives 0.251 MHz per mV of ripple amplitude at tt, lagging VDD by 11°, where the fit that the ripple run uses gives 0.282 MHz/mV and 0.7° (`signoff sim` of the model bench at tt, commit 4824067). At sc it gives 0.571 against 0.624 MHz/mV, and at ff with rscale and cscale 1.2 0.099 against 0.179 MHz/mV (commits 4824067 and cce9fb7). The fit takes its supply terms from ±1% steps read 0.6 ns after each step, and the ring's frequency overshoots a supply step and settles over about 0.35 ns (the oscillator entry on supply pushing), so the steps probably catch part of the overshoot that a 20 MHz ripple does not show. The fit is not changed. Its transfer is the higher one at both corners, so the model's ripple jitter errs high. The run reads 64 cycles, because windows of 50 cycles read 0.21 to 0.26 MHz/mV from different starts in one 27 ns run at tt (trial copy of the deck), where the ring's period also moves from cycle to cycle without the ripple.

## Sequencer after the logic review

The entries below come from the logic bench (model), run on the worktree while the sequencer fixes for design review R38 to R44 were built, and on throw-away copies where named.

**Carry kick from the fine bank's steps.** With the fine step moved to the edge on which the shifted integral reaches the thermometer, the drift ramp read −0.15 to −0.28 LSB of true error around the carry from fine 29 to 30, but −0.93 to −1.10 LSB around the carry from 30 to 31 (`drift_ramp_carries` at the three dither steps, per-cycle dumps). The preset F is the step from 29 to 30, which moves bits 0 and 1 (1.42 ps in the tt table), while 30 to 31 moves bit 0 alone (1.22 ps). The shift then leaves about 0.9 thermometer code of frequency error, and the proportional path holds about 0.9 LSB of phase until the integral has pulled it in. The PI now runs boosted for 16 cycles after each fine carry, and the second carry reads −0.47 to −0.61 LSB. With the old timing the first carry read +1.30 to +1.41 LSB.

**F/K above 12 codes at the major carry.** In the tt table the step from fine 15 to 16 is 2.34 ps against 0.193 ps for a thermometer code, which is 12.1 codes, so a start-up that ends on fine 15 raises cal_fail under the 12-code limit of R43. At FCW 12 the target lies 4.2 MHz from fine 14 and 6.8 MHz from fine 15, and an 8-cycle reading resolves 3.9 MHz, so the search ends on 15 now and then. A copy with alpha and rho at 0.8 of their values ended `fcw_change_16_to_12` on coarse 6, fine 15 with a measured F/K of 12.4 and cal_fail. Over 200 seeds of cold starts at each FCW and dither step (copies of the logic bench with a scan case), 9 to 11 starts at FCW 12 on the tt table ended in cal_fail, all on fine 15, and 24 to 39 at FCW 13 on the ss-like table, all on fine 11, whose upper step of 11.7 codes reads above 12 with the measurement's noise. Every other FCW gave none, and the old limit of 16 codes gave none anywhere. With FCW 12 written after a wake, `fcw_after_wake_3` also ended on fine 15 with cal_fail (copy of the logic bench), so those cases write FCW 13, whose lock code lies 0.5 MHz from the target. The ss-like table also has 15.4 codes at its major carry and 12.3 codes across bit 3, and the bench's own cold starts pass because their lock codes avoid these steps. A fine bank whose steps stay well within 12 codes, or a limit with room for the measurement's noise, would clear it. Those tables are two redesigns old. On the tables drawn from the fits of commit f10a3f3 (model bench at tt and sc through `signoff sim`) the largest fine step is 7.0 codes on the tt table and 7.4 on the sc table, and `make cold-start-scan` (200 fixed seeds at each FCW of 12 to 16 on both) gives no cal_fail and no start without lock within 1,024 cycles in 2,000 cold starts, locking in 342 to 422 cycles.

**Band move at the edge of the reach.** In a first version of `band_bottom`, with a 3 ps gap below the FCW 16 band and the target 12 MHz above the slower band's top, one seed ended in cal_fail at the ff-like dither step. The coarse search kept the slower band, its 8-cycle residual read beyond the 15.6 MHz window of the lowest K at FCW 16, the search moved one band faster, that band was beyond reach at fine 31, and a second move is not allowed. The thermometer itself reaches about 21 MHz there. The case now puts the target 10 MHz above the band top, and the window and the single band move stay as they are.

## Random-jitter budget

The entries below come from the model bench at tt through `signoff sim` and from hand runs of the budget alone on the fit of such a run, made while the budget was built.

**Random jitter over the limit from the bias noise.** The first budget gave 18.4 ps at FCW 12 and 18.0 ps at FCW 16 at tt against 5 ps (estimate, model bench at tt through `signoff sim`). The header line alone gives 18.0 ps. The header mirrors the bias reference by 80 with nothing on its gate, so the bias devices' current noise reaches the ring current: 4.6e-10 A/√Hz at 1 MHz in 2.3 mA, with flicker below about 100 kHz, and the ring moves by 1.34 MHz per µA at the FCW 16 lock code. Without the header line the sources give 3.4 ps. The fix is the RC filter on the header gate of design review R20, which is not built yet.

**Kick advance depended on the sign of the charge.** Kicks of 1% of a node's charge at 100 steps a cycle read a sensitivity 7% lower for positive charges than for negative ones, and 14% lower at 50 steps a cycle. The solver's step pattern around a pulse moves the edges by a little whatever the charge. The kicks now alternate in sign, carry 2% of the charge, and the fit takes a common advance beside the sensitivity.

**Kick phases bunched on eight values.** Kicks spaced by 2 cycles and a golden-ratio fraction landed on 8 phases of the cycle, because the ring ran 0.3% faster than the fit's guess and the step came out near 5/8. The fraction is now a multiple of 1/24 prime to 24, so the 24 kicks visit every 1/24 of the cycle once, and the phases are read from the waveforms.

**Behavioural check read half the budget.** The first seeded behavioural run at FCW 16 gave 8.2 ps against 16.3 ps from the budget over the same band, and a reference-cycle loop in Python on the same samples gave 21 ps. The model's ring draws a current in step with its frequency, so a faster ring pulls its own supply down through the header and slows again, which keeps 0.41 of an offset on the noise input at tt. The prediction now takes that share from the fit and reads 6.9 ps, a ratio of 1.19 for one window of one seed.

**Extra crossing at sc.** The budget alone on the fit of the sc model bench gave 11.5 ps for the ring at FCW 12 against 0.7 to 1.1 ps elsewhere, with an ISF rms of 3.9. One a2 rising crossing came half a cycle after the one before it, so the edge fit counted a period too many from there on. A crossing that comes within 0.75 of the median period of the last one kept is now dropped, and more than 5% of such crossings on a node stop the budget. The same run then gave 0.81 ps, and the tt figures did not move.

## Integration of the retargeted oscillator

**Temperature fit out of range after the gate filter.** The first model bench runs at tt and sc on the retargeted ring and the reworked bias stopped with "temperature coefficient is not within 0.01 1/K" (`signoff sim` of the model bench on the merged tree). The run 20 °C away from the corner took its bias initial conditions from an operating point at the corner's temperature, and the 100 pF gate filter held the header gate there for microseconds, 44 mV off at tt against 105 °C. The bias operating point is now found at the run's own temperature, and both benches then fitted and ran to their end.

**Thermometer bench without an operating point.** On the merged tree the thermometer bench's band search stopped at its first run with "Timestep too small; initial timepoint: trouble with node vring", because the whole oscillator's operating point fails now and then with the varactor nodes. The runs now start from the parked ring and the bias at its own operating point with `uic`, as the macro runs do.

**Same subcircuit twice in the bench netlist.** signoff writes a listed child (`coarse_unit`, `fine_unit`) again inside its listed parent bank, and the thermometer bench's netlist reader refused the second copy. An identical copy is now taken once, and a copy that differs still fails.

**Healthy cold start refused at F/K above 12 codes.** With the 12-code limit in the sequencer, the logic bench's case `fcw_change_16_to_12` ended in cal_fail at coarse 6, fine 15 (K 1.69 MHz, F 21.0 MHz) on the first ring's table. The tables are now drawn from the retargeted ring's model fits at tt and sc (`make logic-tables`), where F/K is about 6 codes, and the bench passes.

**Band overlap short at the slowest band at sc.** With 8-fin fine units the oscillator bench read an overlap of 0.175 of a step between coarse 14 and 15 at sc (`signoff sim` of the dco bench at sc), because the coarse capacitors grow with cscale and the fine varactors do not. At 9 fins the same run reads 0.313, and therm_reach 1.09 there.

**Circuit fault that stopped the bench instead of failing its row.** The first `.ci/run` of the retargeted design (clean clone of commit 5170f57) ended in SIGNOFF FAIL, because `fault_circuit_model`, the header gate filter's capacitor returned to vss, made the ripple bench's fit refuse a ring supply that follows VDD by 2.1 V/V, which the model's supply node cannot represent. signoff counts a bench that cannot run as an error, not as a row that went from pass to fail, so the fault was not caught. Two more slips were tried on patched copies with the ripple bench at tt: the same capacitor entered as 100 fF, and the capacitor placed on the mirror side of the filter resistor. In both the ring did not start in the first fixed-code run, so the bench stopped again. The fault is taken out and listed as not built. The same CI run also showed that the script's CPU listing stopped at the first log without a CPU line, which `|| true` now mends.

Four more slips were then run through the ripple bench at tt (`signoff sim` on patched copies). The header at 20 nm length read 23.3 ps and the reference diode at 24 fins 16.6 ps, both within the 35 ps limit, because the ring supply follows VDD more but the ring still locks. The second resistor of the Vgs/R leg at a tenth of its value and the reference diode at 16 fins both raise the header current so far that the ring no longer tunes down to 4 GHz, and both stopped the bench with "F of 0.0 MHz is outside 1.0 to 124 MHz".

**F taken across no step at the top fine code.** That stop was a bench fault, not the slip's. The ripple run, the loop bench's settle and the random-jitter budget took F as the step from the lock code to the next fine code up, clipped at 31, so a lock code at fine 31 gave F = 0. The logic measures F toward code 30 from the top code, and the benches now do the same. With that, the 16-fin reference diode gives an unlocked ripple run and 4000 ps, and it is the model fault (`fault_circuit_model`).

**Finer retries of the fixed-code runs cost more at ff.** With the retry step lowered in stages of 5 to 10% (1.0, 0.95 ... 0.5 of the step) the model bench at ff took 1111 s against 1055 s in CI (`signoff sim` of the model bench at ff). The runs collapse in the first 30 ps at 0.8 to 1.0 of the step, and a try that got past that collapsed again 1.9 to 8.7 ns in at 0.7 to 0.85, so spread1 cost 191 s and lock12 184 s against 131 and 132 s at half the step. A start with forced time points every picosecond over the first 60 ps cleared the early collapse but not the later one (copies of the ff lock16 and spread1 decks at 4 ps, 2.5 and 2.8 ns). The retry is back at 0.9 and then half of the step.
**Thermometer steps read from one node.** The thermometer bench read each code from a1's rising edges over 10 cycles, with each code held for 13.5 cycles. We checked that read against trial sweeps that held every code for 40 cycles (seeds 808, 101, 303 and 707 at tt, schematic, run from the bench's own functions). Taken within one run, the 10-cycle a1 read was off the smooth course of its code by 0.034 to 0.064 MHz rms and by up to 0.16 MHz, worst at seed 303, because the end edges of one edge set are interpolated on the 5 ps grid. The mean of the rising and falling edges of all eight ring nodes reads 5 cycles with 0.034 to 0.048 MHz rms (0.039 against 0.045 MHz over the four seeds), so the bench now reads that way and holds each code for 8.5 cycles. The whole bench then took 614 s of CPU against 884 s, and the largest step was 3.73 MHz against 3.80 MHz, both at seed 808 (`signoff sim` of the therm bench at tt on commit 8509891, against the CI run of commit 5170f57).

The same trial runs show two effects that no read removes. The ring drifts up by about 0.024 MHz a ns through the whole sweep, so every step reads high by the drift over one hold: 0.08 MHz at the old hold, 0.05 MHz at the new one and 0.26 MHz in the trial runs, whose largest step at seed 808 was 3.93 MHz. The ring's period also wanders on the time grid, by up to 0.2 MHz over two cycles where a code runs 0.1 to 0.2% off 4 GHz, and the schedule changes that wander from run to run. With the drift taken out, seed 707's step from therm 9 to 10 sits 0.28 MHz above the trial run's in the new bench run, and seed 303's steps scattered by up to 0.41 MHz about the trial run's in the CI run. The wander goes with the grid: at 100 steps a cycle the same 5-cycle read of seeds 707 and 808 lies within 0.018 and 0.037 MHz rms of the trial runs' steps, for twice the CPU (trial sweeps at tt, schematic).

**CI over its CPU budget after the retarget.** The `.ci/run` on a clean clone of commit 5170f57 took 202 core-minutes against 150. The loop, model and ripple benches at one corner now share their identical spread, dither and FCW 16 lock runs, the dco bench resumes a collapsed run from its last finished segment, the thermometer bench reads every code from all eight ring nodes over five cycles, and the thermometer fault is read on the dco bench at tt instead of the whole thermometer bench. The `.ci/run` on a clean clone of commit fbcab1c then took 161 core-minutes (9664 s of user time) and 26.9 minutes on 8 cores, still over the budget. Three more cuts gave nothing: finer retries of the fixed-code runs (above), a 7 ps step cap for the slow codes of the dco bench, where the ring did not start from park in a band run at tt (`signoff sim` of the dco bench at tt), and the KLU solver, which took the same CPU as the default on a spread run and a dco band run (copies of the CI decks at tt). Most of a transistor run's time goes to evaluating the BSIM-CMG devices, and the unit-cell banks and the dither delay put 2^k copies of one cell on the same nodes, 353 more transistors than one weighted copy of each group. The benches other than the thermometer's now simulate each group as that copy (README, model bench), and the `.ci/run` on a clean clone of commit 651629a took 133 core-minutes (7984 s) and 21.4 minutes.

**Bandwidth scatter read from two tones.** After the unit cells were merged in the benches, the fitted model at tt ran 0.1% faster and the three FCW 16 windows read 5.195, 5.073 and 5.503 MHz, a scatter of 8.2% against 3.7% (5.315, 5.184 and 5.378 MHz) in the `.ci/run` of commit fbcab1c (model bench at tt through `signoff sim`). The −3 dB point came from the two tones either side of it, 3.9 and 5.9 MHz, so the noise of two tones set it, and a range of three such windows moved by more than the 5% limit from one run to the next: 3.3% rms within a run, pooled over both runs. The bench now fits the sampled PI loop to all six tones and takes the corner of the fit. On the same waves that gives 5.421, 5.224 and 5.179 MHz (4.6%) and 5.402, 5.212 and 5.228 MHz (3.6%), 2.2% rms within a run, and in a known-answer test on a sampled loop with noise the fit scatters less than the two-tone read over 12 seeds. The seed-7 window reads 3 to 4% above the other two in both runs, with a fitted integral gain 30% higher, so part of the scatter goes with the tones' phases and not with the noise; its cause is not found. The window after the change from FCW 16 to 12 moved from 4.80 to 5.30 MHz between the two runs with the fit (5.04 and 5.55 MHz by the two-tone read), as that window has before (above).

## Datapath timing

The figures below come from `make synth-timing`: Yosys maps the logic onto the ASAP7 RVT cells with the slow libraries and the flow's ABC script, and OpenSTA times the netlist at the slow and the fast libraries with a 4 ns clock on ref_clk, a 5% derate, and 400 ps of input and output delay on the macro's ports. There is no placement, wiring or clock tree, so hold is pre-CTS and the synchronised reset drives every flop unbuffered.

**Setup missed by 1.2 ns at the slow libraries.** On the RTL of commit e6c45a6 the worst setup path runs from `detector.tdc_sample[3]` (falling edge) through the octant decode, the frequency word, the window sum and the fine search's end rules to `sequencer.bit_index[0]`, with a data arrival of 5.20 ns and a slack of −1.21 ns at the slow libraries. At the fast libraries it ends on `sequencer.coarse[0]` with an arrival of 3.54 ns and +0.45 ns of slack. The worst path to the thermometer, from the same sample through the error, the dither correction, the PI, the clamp and the sigma-delta to `modulator.therm[13]`, arrives at 4.58 ns, −0.62 ns of slack at the slow libraries. Hold is met at both corners (+0.063 ns slow, +0.029 ns fast, from `dither_source.lfsr[5]` to `lfsr[10]`). The reset's recovery reads −1.42 ns slow and +0.65 ns fast, and removal +1.89 ns and +0.86 ns, from the one unbuffered flop. This mapping is faster than the routed trial of R62 (−3.02 ns), because ABC sizes for the 4 ns target at the slow libraries.

**Retimed datapath meets 4 ns.** The step in LSB is now registered and the dither correction of the next reading is formed from the code the dither source is about to apply, so neither product sits behind the samples. The error and the frequency word are registered on the rising edge after their falling-edge sample, and the PI, the lock detector and the step estimate's update take the registered error. With the RTL of commit bc7ca07 the worst setup path runs from `detector.tdc_sample[0]` to `detector.error_registered[16]` with an arrival of 2.89 ns and +1.07 ns of slack at the slow libraries (2.43 ns and +1.55 ns at the fast ones, to `error_registered[15]`). The path from the registered error through the PI, the clamp and the sigma-delta to `modulator.therm[14]` arrives at 2.12 ns (+1.84 ns). Hold is unchanged at +0.063 ns slow and +0.029 ns fast (pre-CTS). The reset's recovery reads −1.76 ns slow and +0.51 ns fast, from the same unbuffered net, and is left to the flow's buffering.

**Model bench stopped on a phase that stepped back.** The first model bench at tt on the retimed RTL stopped in the FCW 12 window of the low run: the phase written by ngspice read 8700.997 cycles at 2895.30 ns, 0.070 above its neighbours, and fell back by 0.040 on the next point, beyond the bench's 0.01-cycle limit for solver noise (`signoff sim` of the model bench at tt). The solver's own points were smooth there. The point sits on a corner of the noise source, where the solver stacks several points within a femtosecond, and `linearize` fits its line through two of them. The loop deck now writes the solver's points, which the bench already reads with repeated times dropped, and the limit stays.

**Model bench after the retiming.** With three cycles of latency and the gains at 9892/K and 12742/K, the model bench at tt read 5.20, 4.90 and 5.08 MHz in the three FCW 16 windows, 4.94 MHz at FCW 12 and 4.71 MHz after the change from 16 to 12, with up to 1.92 dB of peaking, and every window fitted best with a delay of 3 cycles at an rms misfit of 2.9 to 8.7% (a fit allowed 4 cycles gave the same). The relocks took 43 and 28 cycles and the supply step 69, and the cold lock 1.39 µs (`signoff sim` of the model bench at tt on commit bc7ca07 with the deck fix above). The scatter of the three FCW 16 windows is 6.0% against the project's 5%, and is not fixed. Before the retiming the same windows read 5.18 to 5.50 MHz with a scatter of 3.6 to 4.6% (above), and the lower gains now put the two windows of seeds 8 and 9 below the seed-7 window by 2 to 6%.

**Bandwidth scatter from the injected noise.** After the retiming and the split of the sense model the three FCW 16 windows read 5.21, 4.88 and 4.98 MHz at tt, a scatter of 6.7% against the project's 5% (`signoff sim` of the model bench at tt on commit ae37202, `build/rows_model0`, 827 CPU-s, the same figures as the CI run of commit 62c1e06). The fits of the three windows share their proportional gain within 0.7% (0.0782 to 0.0787), while the integral gain spreads from 0.00142 to 0.00205. The integral gain rests on the lowest tones, whose transfer has a spread of about 4% from the output's residual beside them. A good part of that comes from the oscillator's seeded noise, whose phase rises as 1/f² toward those tones, and the spread at the second tone fell by a third once the noise was taken out (attempt 2). The window lengths and the six-tone fit above were earlier changes to this figure, made before it failed and met the 5% when made. We made three attempts at the present failure, all measurement changes that cost no simulation. The first two were read on the waves of `build/rows_model0`.

1. Each tone weighted by the inverse square of its spread in the PI fit: 5.24, 4.91 and 5.05 MHz, 6.5%. The spreads differ little among the low tones, so the weights barely move the integral gain.
2. The injected noise taken out of the output. Its phase is known from the stimulus, so it is passed through the error response 1/(1 + L) of the fitted loop and fitted to the output beside the tones with a gain of its own, and the tones are read and fitted again: 5.06, 4.85 and 4.99 MHz, 4.3% (trial script on the bench's functions). The gain reads 0.48 to 0.58, because the model's ring pulls its own supply down as it speeds up, and a second refit moves no window by more than 0.01 MHz.
3. Both together, as the bench now measures. On the same waves the three windows read 5.06, 4.87 and 5.01 MHz, 3.9%, and every other window reads 4.87 to 5.06 MHz where they read 4.84 to 5.21 MHz before. The model bench with this measurement and the retime of the entry on the capture read 5.08, 4.98 and 5.12 MHz, a scatter of 2.9%, with 4.97 MHz dither off, 4.93 MHz at FCW 12, 4.90 MHz after the change from 16 to 12 and 1.81 dB of peaking (`signoff sim` of the model bench at tt on the tree of commit 6040593, `build/rows_model`, 794 CPU-s against 827 CPU-s for the run before). The old measurement on the waves of that run reads 5.27, 5.00 and 5.10 MHz, 5.2%, so the retime's load on the ring moved the waves but did not clear the failure. This is one run of three windows, and the scatter moved by 1.5 points between two runs of the old measurement on different waves, so the margin to 5% is not large.

**Relock read at the limit when the loop never held.** Where no 16-cycle hold starts after a wake or a supply step, the model bench reads the first cycle at which one could still start. The supply step's span held 143 traced readings, one short of what that reading needs to pass 128, so a loop that never held after the step read exactly 128 cycles and the row passed. That is what the sc run of the CI of commit 76d00a8 read (the trace holds no hold after the step). The spans now hold 148 cycles, a test checks the supply step's span against the trace's length, and a span too short to tell a failed relock from a relock of 128 cycles stops the bench.

## Logic layout

The figures below come from the stock ORFS flow of `flow/config.mk` and from OpenROAD's timing of its results at the slow and the fast libraries, one corner a session, with the 5% derate of `flow/atarin_logic.sdc` (the flow bench, `benches/flow.py`). Placed figures use placement parasitics after the clock tree, and routed figures the flow's extracted SPEF.

**Setup 29 ps from the limit after the clock tree.** The first trial ran with no setup margin (`SETUP_SLACK_MARGIN = 0`). The flow's synthesis maps the adders onto the kit's full and half adders, the weak HAxp5 among them, and gave 12,883 cells and 1,473 µm² against 15,878 cells in `make synth-timing`. Its worst setup path at the slow libraries runs from `sequencer.residual[1]` through the residual's adder chain to `sequencer.integral_kept[8]`, with +0.33 ns of slack before placement and +0.029 ns after the clock tree. Repair at the clock tree saw no violation and changed nothing, so any later loss would have missed setup. The routed design still read +0.169 ns at the slow libraries (repair after global routing), hold +0.027 ns at the fast ones, no routing or antenna violation, in 40 CPU-minutes (trial with `flow/run_flow.sh` on 3 threads, before the margin). The flow now repairs with a setup margin of 100 ps, and the placed bench reads +0.162 ns after the clock tree (`signoff sim` of `flow_placed`, commit 1fff34b).

**Flow on one thread under signoff.** In the first `.ci/run` with the flow bench (clean clone of commit 7cbe8a1), detailed routing ran on one thread, because `flow/run_flow.sh` took its thread count from `nproc`, and `nproc` follows the `OMP_NUM_THREADS=1` that signoff sets for every bench. Every other bench had finished after 36 minutes while the router was 10 minutes into about 27, so the run would have ended near 60 minutes against 45. The run was stopped, and the script now reads `nproc` without `OMP_NUM_THREADS` and `OMP_THREAD_LIMIT`, still capped by `ATARIN_FLOW_CORES`.

## Crossings

**Reference-phase sweep rejected for a missing last time point.** The sweep's deck printed no `last_time`, so the check that every run reaches its stop time failed the warm-up run at ss and ff although ngspice had run through (386 and 242 CPU-s, `benches/tdc_sweep.py --corner ss` and `--corner ff`, commit 042956c). The sweep had not run since that check was added. The deck now prints `last_time` as the other decks do.

**Sweep stop time rounded down.** The sweep deck gives its stop time to 0.1 ps, rounded to nearest, and the length check compares it with the unrounded time, so the first full run at ff stopped at "ends at 8.900 ns of 8.900 ns" after its whole transient. The stop time is now rounded up to the deck's grid before both are used.

**Sweep ring at 15 GHz with the header fully on.** In the same ff run the ring ran at 66 ps a cycle with its nodes swinging to 0.727 V, because the deck started every node at 0 with `uic`, and the 100 pF gate filter of the header held pbias at 0 for microseconds. The sweep predates that filter. It now starts the bias at its operating point from a short `.op` of the bias alone (`benches/bias_op.sp`), as the fixed-code runs do, and the ring at ff, coarse 4, fine 0 runs at 4.80 GHz.

**Sweep code too slow at ss.** At coarse 4 the ring at ss runs at 3.47 GHz, which leaves 7 settled cycles before the warm-up edge against the 8 that the period fit takes, so the run stopped there (430 CPU-s, `make tdc-sweep TDC_CORNER=ss`, commit 0803b95). Coarse 4 was the 4 GHz code at tt. The sweep now takes a code near 4 GHz at each device corner (coarse 2 at ss), where the quarter period is shortest, and the crossings give their own.

**Sweep truth taken at ref instead of the TDC clock.** The sweep at ss on edges 0, 2, 4 and 6 read 0 count errors, 0 illegal codes and 0 undecided bits in 40 points, but every decoded octant was exactly 4 above the waveform's and no edge was straddled, so the aperture came out as nan (1852 CPU-s, `make tdc-sweep TDC_CORNER=ss TDC_EDGES=0,2,4,6`, commit 31dea34). The sweep predates the dither delay and took its reference edges at ref, while the flops are clocked by the delay's output, 119.7 ps later at ss and code 0, which is 4 octants at 4.06 GHz. The count check compares steps only, so its figures stand. The sweep now takes its edges at `ref_tdc`.

**Sweep centred early at ss.** With the edges taken at `ref_tdc`, the sweeps at ss (105 °C) and at ss devices and -10 °C, both centred on the 7.5 ps of tt, decided edges 0 and 4 at 11.05 to 11.13 ps, between the last two of their nine points (`make tdc-sweep TDC_CORNER=ss TDC_EDGES=0,4` and `make crossings`, commit ec5eda4). The sweep is now centred by device corner, at 11.0 ps for ss.

**Model bench stopped at ff devices with slow passives.** At ff with rscale and cscale 1.2 the model bench stopped after 180 CPU-s with "model: spread1: code (5, 0, 7) has 1 whole cycles of 2", while the ring runs normally there (the dco bench at the same crossing reads 1.68 to 4.37 GHz). The ripple bench stopped at the same code for the same reason (175 CPU-s). Each segment's window was planned from a frequency guessed from the corner's name, which took the ring at that code for 3.59 GHz where it ran near 3.0 GHz, and a window planned for 3.3 cycles then held 2.78 (design review R55). The fixed-code runs now start with a probe that holds the band top and coarse 8 for fixed windows, and every later window is planned from the probe's two frequencies or from a fit of measured points. Both benches now run through at that crossing (`signoff sim` on this branch), and the probe reads coarse 8 there at 2.55 GHz.

**Mismatch seeds too slow for the sweep's warm-up.** With 10 mV of threshold mismatch on every device, the rings of the detector mismatch run's seeds run at 2.09 to 5.51 GHz at coarse 4, fine 0, against 4.07 GHz without mismatch. With the sweep's warm-up edge at 4.0 ns, seed 101 left 7 settled cycles before it, against the 8 that the period fit takes, and the run stopped there (`make detector-mismatch` at tt, commit aef16d6). With the edge at 4.6 ns, seeds 202, 404, 505, 707 and 808 still left 5 to 7. The warm-up, in that run and in the reference-phase sweep, now runs again with its edge placed 9 measured periods after the settle (5.1 to 6.4 ns for those seeds, commit 34ee02a).

**Reference driver stalls with the reference held low.** The power run's code search holds the reference low, and with the kit's extracted view of the line driver the solver stopped at 1.29 ns with "Timestep too small" at the driver's gate node (`make power-blocks`, tt). The power runs take the kit's schematic view, as the loop bench does.

**Power run collapses at ff.** Without the 0.01 fF on every node that the macro's fixed-code runs use, the power target's code search at ff stopped at 3.25 ns on "Timestep too small" at the counter's clock. With it, the power run still collapsed at every maximum step from 2 down to 1.4 ps, the last time at 2.03 ns at a coarse bank's plate, just after the first reference edge at 2.0 ns. With the first edge at 2.13 ns it runs through at 2 ps (`make power-blocks`, commit 9d81dbc).

**Model bench stops at ff devices with slow passives.** At ff with rscale and cscale 1.2 the model bench stopped after 180 CPU-s with "model: spread1: code (5, 0, 7) has 1 whole cycles of 2", while the ring runs normally there (the dco bench at the same crossing reads 1.68 to 4.37 GHz). The segment's window is planned from a guessed frequency (design review R55). The repair is planned separately and is not made here, so the loop rows at this crossing have no figure. The ripple bench stops at the same crossing with the same message for the same code (175 CPU-s), because it makes the same spread runs.

## Bench runs of their own

**Model agreement over its limit at ss.** With every bench making its own runs and the fixed-code windows planned from a probe, the loop bench at ss read 21.34% against the 20% row, where the run of commit 07d64a1 read 15.01% (`.ci/run` on a clean clone of commit aa7a381). The settled code and the lock cycle are as before, and the true phases of the transistor and the model agree within 0.07 LSB on the eight edges after the step (residual figure 3.85%). The logic's error in the model run reads exactly one LSB above the transistor run's on the four edges from the step, so the model's thermometer moves one code further and its correction runs ahead. The model's TDC aperture at the slow devices' 11 ps in place of 7.5 ps gave the same 21.34% (`signoff sim`, commit 6af7cd2), so the aperture is not the cause, and the change was taken back. The cause is the read at the preset: the logic's reference phase takes the DCO phase read there, and at ss that read sat within a few hundredths of an LSB of a TDC threshold (97 on transistors, 98 on the model). Every later error then differs by one LSB, whichever way the later reads go. The loop bench now shifts every reference edge by the part of an LSB that puts the model's read at the preset farthest from a threshold, from eight short model runs over one LSB (at least 3/8 LSB away). At ss the shift is 0.375 LSB, the two runs read the same error on every edge (`agreement_detector_pct` 0.00), and the row reads 3.11% (`signoff sim` of the loop bench at ss on the bench of commit 9dee3ff, 742.6 CPU-s, schematic). On the same bench tt reads 6.84% (shift 0.25 LSB) against 12.78, and ff 25.32% (shift 0.25 LSB) against 13.64, so the row now misses at ff. There too both runs read the same error and thermometer code on every edge, and what is left is the oscillator: the transistor ring in the loop runs 187 ppm off the fit at the preset code before the loop closes, where the fixed-code points at that code sit within 14 ppm of it, and after the step it gains about 12% more per thermometer code than the fit's 3.07 MHz. This is the offset of "Model corrected less than the transistors at ff" above, which the read one LSB apart had partly hidden. The row is pending at ff.

**CPU without shared runs.** The store of shared runs saved each corner's second and third copy of the spread, the dither run and the FCW 16 lock run. Without it, and with the probe, the static pushing runs, the ripple transfer and the crossing row's dco run added, the `.ci/run` on a clean clone of commit aa7a381 took 261.6 core-minutes and 47.7 minutes, against 181 and 30.8 for commit 07d64a1. Quiet `signoff sim` runs of the same benches take about 0.7 of their CPU in that run, because every bench and corner ran at once with up to three ngspice processes each beside the flow's eight threads. The trims made so far (the placed flow on one thread, the dither-off window at tt alone, the ripple transfer in the ripple bench, and the band runs alone at points that hold only band figures) do not bring it back within 210. The cause was mostly contention: sixteen copies of the loop bench's dither run at tt, started at once on the 8 cores, took 109 CPU-s each on average against 87 s for eight copies, and signoff runs eight bench runs at once, so two ngspice processes a bench run cost about a quarter more CPU. With one ngspice process a bench run in `.ci/run`, and the flow's placement and clock tree on one thread, the `.ci/run` on a clean clone of commit 0a1fd77 took 189.1 core-minutes and 35.1 minutes, with the same figures everywhere but the loop bench, whose reference shift came in the same commit.

## Oscillator margin

**Thermometer reach short of 1.2 with smaller pairs.** The reach is now read at the lock codes of FCW 12 to 16, with K taken at each code, and the old cell gives 1.005 at tt, least at FCW 14 (oscillator bench at tt, `signoff sim`, commit 8df0ed3, schematic). A cell with pairs of 8 and 2 fins, 6 fins apart against 5, and a fixed half-on, half-off load in place of the fins removed, read K 3.25 MHz and reach 1.197 at tt with the range unchanged (fmin 2.2265, fmax 5.3569 GHz). But the thermometer bench's worst seed rose to 4.23 MHz against the 4.0 MHz limit (mean 3.32, σ 0.54 MHz, 8 seeds, `signoff sim` at tt on a trial copy). The smaller pairs matched well within a seed (seed 202 spans 2.44 to 2.57 MHz against 1.91 to 2.33 MHz before), so the spread is between seeds. Threshold mismatch on the bias and ring moves the 4 GHz code from coarse 1 to coarse 9, and K at a fixed frequency goes as one over the ring's total capacitance, so seed 808 (coarse 1) reads 4.2 MHz and seed 202 (coarse 9) 2.5 MHz. The cell is kept as it was. The reach needs either a smaller spread of the ring's frequency under mismatch or smaller fine steps with a smaller coarse step to keep the band overlap.

**Header term set by the gate filter's resistor, not the header's flicker.** A header of 80 nm with twice the fins, and its reference diode with it, moved the header's current noise at 1 MHz by 0.1 dB (`.noise` of bias and header into a ring supply held at 0.40 V, tt). The split by source gave 79 of the total 100 pA/√Hz to the 12k filter resistor's thermal noise, 22 to the header (4.6 of it flicker) and about 23 to each bias device. The resistor is now 96k. Its noise at the gate falls as 1/√R above the corner and the bias devices' as 1/(RC), and the header's current noise at 1 MHz is 39.1, 27.4, 64.5 and 41.9 pA/√Hz at tt, ss, ff and `sc` against 100.2, 61.4, 177.9 and 106.7 (same decks). At 10 MHz the header's own thermal noise sets the level, and the gain is 0.3 to 1.6 dB. The gate settles with a time constant of 9.6 µs instead of 1.2 µs after power-up.

**Band-bottom case on bit 0.** On the tables drawn from the new fits the FCW 16 band at tt is coarse 2, and the logic bench's `band_bottom` added its 3 ps gap to coarse bit 0, which slowed band 3 past band 4 because the bands overlap by more than a step. The search then rightly ended in band 4 against the expected 3. The case now puts the slower band on the first multiple of 4 past the FCW 16 band, where the gap slows four bands together.

**Relock over 64 cycles on the sc table.** On the table drawn from the sc fit of commit f10a3f3 the logic bench's `step_before_lock_sc_fcw13_minus` relocks 68 cycles after its 16-LSB step, against the case's 64. This is the weakness of re-acquisition's frequency measurement under a phase step (design review R68), which the old table did not reach. The case stays in as a listed miss of the logic bench.

**Top of the range short of 4.2 GHz at ff devices with high resistors.** The bias of weak inversion with an 11% lower reference puts the bottom of the range at or below 2.845 GHz at every point of `make range-sweep` (commit f10a3f3, schematic), but the top reads 4.01 to 4.13 GHz at ff devices with rscale 1.2, against the 4.2 GHz the range is designed to (4.25 GHz before the change at the worst point). The current still moves about 1.56 times over the resistors' spread, because both the beta multiplier and the Vgs/R leg go as 1/R. Moving one end now moves the other, so the next step is a reference that does not follow the resistors, or more tuning ratio in the banks with the fine bank's span kept above the coarse step.

**Thermometer step over 4 MHz with the lower reference.** With the reference 11% lower (R1 10.2k, R2 10.8k) the thermometer bench's worst seed read 4.04 MHz against the 4.0 MHz limit (seed 808, mean 2.97 MHz, σ 0.51 MHz over 8 seeds, `signoff sim` at tt, commit d2d8f2c, schematic), against 3.73 MHz before. A slower ring puts the 4 GHz code in a band with less capacitance, and K at a fixed frequency goes as one over that capacitance, so seed 808 moved from coarse 1 to coarse 0. The resistors are now 4.3% lower (R1 9.75k, R2 10.35k), which by the same scaling puts the worst seed near 3.87 MHz and the bottom of the range at the crossing near 2.93 GHz (estimate), and the CI run reads both.


**Coarse bank of MOS varactors, attempt 2.** The coarse step is an ideal capacitor and follows cscale, while the fine span follows the devices. A unit-cell deck (each unit driven by a 0 to ring-supply trapezoid at 4 GHz, charge per edge) put the fine unit's capacitance step at 0.69, 0.68 and 1.48 of tt at sc, ss and ff, against 1.2, 1.2 and 0.8 for the coarse unit, so the fine bank had to span 2.2 coarse steps at tt to keep 1.3 at sc, and the thermometer could not reach twice that fine step. A trial coarse unit was the fine unit's NMOS varactor turned round (128 fins, gate on a plate that an 8-fin PMOS switch ties to the code line, with a local inverter), with the fine unit at 8 fins, the thermometer pairs at 16 and 11 fins (dummies 203 and 202) and R1 and R2 at 9.1k and 9.66k (7% more current). Every dco row was met at every corner, with therm_reach 1.239, 1.299, 1.204 and 1.313 at tt, ss, ff and sc, overlap 0.431, 0.368, 0.510 and 0.346, fmax 4.548 GHz at ff, 105 °C, 0.665 V, rscale 1.2, cscale 0.8 and fmin 2.833 GHz at sc (dco bench through `signoff sim` on a trial copy of commit 80a1e30, schematic, 353 to 599 CPU-s a corner). The thermometer bench stopped in its band search, because the nominal 4 GHz code fell between fine 15 and 16 (4.0089 and 3.9932 GHz) and the search moved between them for all four check runs.

**Coarse bank of MOS varactors, attempt 3.** The same with R1 9.25k and R2 9.82k (1.6% less current) read therm_reach 1.241, 1.299 and 1.312 at tt, ss and sc, overlap 0.430, 0.368 and 0.348 (0.440 and 0.358 with the wire loads doubled at tt and sc), pushing at most 0.249 %/%, and a thermometer step of 3.65 MHz at worst (seed 808, mean 2.77 MHz, σ 0.41 MHz, every step positive). The range met its aims at the points that set them on commit 80a1e30 (fmax 4.495 and 4.508 GHz at ff, 105 °C, 0.665 V, rscale 1.2, fmin 2.783 GHz at ss, -10 °C, 0.665 V, rscale and cscale 0.8). The dco bench at ff stopped: a band run collapsed seven times, and its last try began on a one-cycle segment of the slowest band, where the start check asks for two whole cycles, so it refused a ring that swung 0 to 0.413 V at a1 and b1 in opposition for the whole run (the check that lost two points of the sweep on commit f10a3f3). The thermometer bench took 1,594 CPU-s against 719, because its deck, whose units are not merged, grew from 508 to 868 devices, which CI's budget cannot take. Attempt 2, 1.6% away in current, had run through at ff with a reach of 1.204, too little margin. The design is not committed. What it needs is a start check that judges whole cycles over a resumed run, and a thermometer bench deck with the coarse varactors merged.

**Logic bench tables not redrawn on the final bias.** The tables come from the model bench's fits of commit f10a3f3, whose reference was 11% below the old one, and the final bias is 4% above that. Tables drawn by `make logic-tables` from the fits at tt and sc of the `.ci/run` of commit 80a1e30 made four cases fail on the logic bench: `supply_step_tt`, `ff_step_supply_step_tt` and `ss_step_supply_step_tt` took two code changes to reach fine 16 where the cases expect one step, and `step_before_lock_sc_fcw13_plus` took a code change besides re-acquisition (logic bench through `signoff sim`, 13 CPU-s). These are the re-acquisition and carry rules that the design review's R68 to R70 describe, so the tables stay on the fits of commit f10a3f3 until those rules are repaired, and the cases are then run on tables from the fits of the day.

## CI time

**CI over its core-minute budget on a slower machine.** The `.ci/run` on a clean clone of commit 80a1e30 took 45.6 minutes of wall time and 249.3 core-minutes of user time (SIGNOFF OPEN, 4 of 4 faults caught), against 189.1 core-minutes for commit 0a1fd77. Every bench grew by about the same share, the flow too (3,328 against 2,545 CPU-s), although the flow and its logic did not change. The bias was not the cause: the loop bench's transistor deck cut to 14 ns took 148 CPU-s with the final bias and 160 CPU-s with the bias of commit 0a1fd77, side by side on this machine. The same deck took 10.6 CPU-s a simulated nanosecond alone and 10.1 in CI, so contention was not the cause either. The likely cause is the machine, about a quarter slower per CPU-second than the one that ran commit 0a1fd77 (an inference from the flow, which did not change). Three things did not help. The kit's BSIM-CMG compiled again by OpenVAF for a generic x86-64 target ran at the same speed (57.5 and 58.1 CPU-s on a 6 ns cut of the deck). A looser reltol of 2e-3 and 4e-3 cut the Newton iterations by 2% and 4% and the CPU by nothing (3.4 iterations a time point, 90% of the time in device evaluation). The detailed router took the same CPU with OMP_WAIT_POLICY set to PASSIVE as with its default, both on two threads beside other runs (11:22 and 11:29 CPU-minutes for its first iteration against 11:02 in CI). A 20 fF capacitor from the bias core node to VDD, meant to stop the time-step collapses at ff that repeat parts of the dco bench's runs, left them as they were (collapses at `pcore`, `pbias` and `vring` in the dco bench at ff, trial copy), so it was not kept. A halved time step in the dither delay's run (4 ps) collapsed at 17.4 ns and read the code steps 0.1 to 0.2 ps apart from the 2 ps run, so it was not kept either.

What was cut: the ripple transfer left the ripple bench for `make ripple-transfer` (the bench took 314 against 586 CPU-s at tt, `signoff sim`), the two extra FCW 16 windows and the dither-off window left the model bench for `make bw-scatter`, the dco bench makes only the pushed codes and static runs besides the band runs where the doubled wire loads hold pushing (194 against 251 CPU-s at tt with wire 2, the same four figures), global routing and the placed flow run on one thread, and the detailed router takes all but two cores.
