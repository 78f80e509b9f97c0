# Dither delay

`ref_dither` delays the copy of ref that clocks the eight StrongARM flops and the two retime syncs by a 6-bit code that the logic changes every reference cycle. It sits between refbuf's output and those clock inputs. The logic's own clock is taken from refbuf ahead of it and is not delayed.

## Circuit

The input drives one large inverter whose output, the ramp node, carries a fixed capacitor and 63 equal unit cells. A unit cell is a capacitor from the ramp to its own bottom plate and an NMOS switch from that plate to vss. Bit k switches 2^k cells, so code n puts exactly n cells on the ramp and every bit's parasitics scale with its weight. Three inverters restore the edge and drive the flops, the first of them with a capacitor on its output. A rising edge at the input is a falling ramp, and it leaves as a rising edge at the output.

We switch the bottom plate rather than the ramp itself. The switch then has its source at vss and full gate drive at every level of the ramp. A switch on the ramp would lose its overdrive near mid-swing at 0.665 V, where the delay is decided. An off cell leaves its plate floating, and the plate follows the ramp through the capacitor, so the cell adds only its switch's drain and wire capacitance.

Each code bit passes a static latch that is transparent while the output is high. The code therefore moves the switches only while the ramp is low, never while an edge is in flight.

| Part | Devices (fins, l = 20 nm) | Why |
|---|---|---|
| Driver | NMOS 20, PMOS 24 | The NMOS discharges up to 450 fF × cscale and sets part of the thermal jitter. The PMOS makes the falling edge about as slow as the rising one, so the low phase at the flops stays near 2 ns at every code. |
| Fixed load on the ramp | 75 fF × cscale | Keeps code 0 on the linear part of the delay curve. |
| Unit cell | 6 fF × cscale, NMOS switch 3 fins | 6 fF gives 1.55 ps a code at ff, so codes 0 to 62 span more than 84 ps there. The switch keeps its RC near 10 ps, well under the ramp time. |
| First restoring stage | 20/30 (NMOS/PMOS), 24 fF × cscale on its output | It crosses its threshold slowly, so its noise divided by the ramp slope is jitter. A wide stage and a capacitor on its output narrow that noise. |
| Second and output stages | 14/20, 20/28 | The last drives the 8 StrongARM clock inverters (6 fins each), the two retime inputs (3 fins each) and the route within 11 ps at ss at every code. |
| Code latches | clocked inverters 2 fins, keepers 1 fin, output inverters 2, 2, 2, 3, 6 and 12 fins for bits 0 to 5 | Static, so the code holds over the 2 ns low phase at 105 °C. The output inverter grows with the 2^k switch gates of its bit, so bit 5 settles within the high phase. |
| Latch enable | two inverters from the output, 1 and 4 fins | Light on the output, and strong enough for six latches. |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.70 V ±5% |
| in | in | ref from refbuf |
| out | out | delayed ref to the 8 StrongARM clock inputs and the 2 retime syncs |
| d0 to d5 | in | dither code 0 to 62, d0 the LSB, from a kit buffer each |

## Code timing

The logic writes a new code just after its rising ref edge. That code reaches d0..d5 through the kit buffers while the dithered edge is still on its way, so it must not act at once. The latches decide when it does.

| Time after the rising edge at `in` | Event |
|---|---|
| 0 | The ramp starts to fall with the cells set by the previous code. The latches are opaque because the output is low. |
| about 15 to 100 ps | The new code arrives at d0..d5 and waits at the latches. |
| delay of the present code (48 to 401 ps over the corners) | The output rises and clocks the flops. |
| about 20 ps later | The latches open, and the switches take the new code while the ramp is low. A cell turned on finds its plate already at vss, and one turned off keeps its plate there, so the ramp does not move. |
| 2 ns | The input falls and the ramp rises with the new code, so the falling output edge carries it too. The latches close about 20 ps after the output falls. The code has been stable since the first 100 ps. |
| 4 ns | The next rising edge is delayed by the code written one cycle earlier. |

A rising edge is therefore delayed by the code that was on d0..d5 before that edge. The code must be stable from 2 ns after the logic's rising edge until the next one, which the registered outputs meet with a wide margin. The StrongARM latches and the retime capture flops hold through the dithered falling edge, and the logic samples on the undithered fall of ref.

The latches wake with an unknown code, so the first rising edge after power-up can carry any delay from code 0 to 63. From the second edge on, the delay follows the code. The logic drives code 31 during reset, so the latches hold it from the first edge, and the detector discards its first reading after reset and after wake. Ref keeps running through standby, so the latches stay current.

## Results

The block testbench (`benches/ref_dither.sp`) drives refbuf from the kit buffer through 200 Ω, loads the output with the 8 StrongARM clock inputs, the 2 retime_sync ref inputs and 2 fF of route, and drives d0..d5 from kit buffers. Each code is written 40 ps after the source edge, while the previous edge is in flight. Edges 2 to 16 carry the codes 31, 1, 0, 2, 4, 8, 16, 32, 63, 62, 0, 62, 30, 33 and 31. The delay runs from refbuf's output to `out` at half supply, rising edges. A bit's step is its delay above code 0, divided by its weight, and the line is a least-squares fit through the twelve codes measured. Power is taken over the cycle whose falling edge charges the ramp with the given code, and the mean over the code sequence is the figure at code 31. The testbench includes `signoff.inc`, which holds the corner and the netlist, and prints `name = value` lines.

All figures below are from the block testbench at each corner, schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay, code 0 (ps) | 76.1 | 119.7 | 48.4 |
| Delay, code 31 | 162.3 | 259.4 | 99.1 |
| Delay, code 62 | 247.4 | 396.7 | 149.6 |
| Delay, code 63 | 250.2 | 401.0 | 151.2 |
| Step of bit 0 (ps) | 2.65 | 4.27 | 1.55 |
| Step of bit 1 | 2.66 | 4.31 | 1.56 |
| Step of bit 2 | 2.69 | 4.36 | 1.58 |
| Step of bit 3 | 2.73 | 4.43 | 1.60 |
| Step of bit 4 | 2.77 | 4.49 | 1.63 |
| Step of bit 5 | 2.78 | 4.51 | 1.64 |
| Step, slope of the line fit | 2.77 | 4.48 | 1.64 |
| Step from code 31 to 32 | 2.77 | 4.50 | 1.66 |
| Range, code 0 to 62 (floor 84 ps) | 171.4 | 277.0 | 101.2 |
| Largest deviation from the line (ps) | 0.42 | 0.90 | 0.20 |
| The same, in steps | 0.15 | 0.20 | 0.12 |
| Code 0 after 62 against 0 after 1, and 62 after 0 against 62 after 63 (ps) | under 0.001 | under 0.001 | under 0.001 |
| Output edge, 10 to 90%, worst code (ps) | 7.1 | 11.1 | 5.3 |
| Shortest low phase at the flops (ns) | 1.99 | 1.95 | 2.00 |
| Ramp rise while the switches move (mV) | 0.4 | 0.0 | 0.0 |
| Output dip while the switches move (mV) | 0.28 | 0.66 | 0.25 |
| Supply power at 250 MHz, code 0 (µW) | 17.1 | 18.0 | 16.6 |
| The same, code 31 (mean of the sequence) | 39.6 | 43.3 | 35.9 |
| The same, code 62 | 63.5 | 69.8 | 57.0 |
| CPU of the run, one thread (s) | 477 | 462 | 462 |

The delay rises monotonically with the code at every corner. The step grows by about 5% from the low codes to the high ones, and this bow is the whole of the deviation from the line. The delay of a code does not depend on the code before it, even after the largest jump, because every switch moves while its plate sits at vss. The power includes charging the flops' clock inputs and rises with the code by the ramp's capacitance.

## Jitter

ngspice devices are silent in transient, so the jitter is an estimate. The stage noise deck (`benches/ref_dither_noise.sp`) takes each stage's drain current noise from .noise at its switching bias: the driver with its gate at the supply and its drain at half supply, the three inverters with input and output at half supply. The jitter deck (`benches/ref_dither_jitter.sp`) injects those white densities as seeded random currents on the ramp, the two restoring nodes and the output, ten times larger so that they stand well above the solver's own jitter, and takes the spread of 16 edges over ten. It runs the reference at 333 MHz to fit more edges in one run. With 16 edges the spread itself is uncertain by about 18% (one sigma).

| Figure | tt | ss | ff |
|---|---|---|---|
| Driver white density, 20 fins (pA/√Hz), stage noise deck | 7.85 | 7.38 | 8.47 |
| First restoring stage white density (pA/√Hz), stage noise deck | 6.00 | 5.44 | 7.15 |
| Output stage white density (pA/√Hz), stage noise deck | 5.91 | 5.36 | 7.05 |
| Driver flicker, 10 kHz to 100 MHz, relative to its current, stage noise deck | 1.2e-4 | 1.3e-4 | 1.0e-4 |
| Jitter of one edge, code 62 (ps rms), jitter deck, estimate | 0.13 | 0.31 | 0.08 |
| Jitter of one edge, code 31 (ps rms), jitter deck, estimate | 0.08 | 0.19 | not run |
| CPU of a jitter run, one thread (s) | 1013 (code 62), 1053 (code 31) | 933, 932 | 1054 |

The slow ramp makes the first restoring stage a noise source of the same order as the driver, because its input-referred noise is divided by the ramp's slope. At ss, code 62, the estimate of 0.31 ± 0.06 ps sits at the 0.3 ps that the block may add. Code 62 comes once in 1024 cycles of the sequence, whose codes cluster around 31, so the jitter over the sequence is close to the code 31 figure. The driver's flicker noise moves the ramp time by its relative current, 1.3e-4 of about 400 ps at ss, code 62, which is 0.05 ps over 10 kHz to 100 MHz.

## What the logic must know

The code is d(k) = u(k) − u(k−1) + 31, with u uniform on 0 to 31 from an LFSR that takes five steps a cycle. It spans 0 to 62 with a triangular distribution around 31, and its delay has little power at low frequency. The logic holds code 31 in reset, with the dither off and outside tracking. The macro applies a code at the ref edge after the one that loads it, so the detector corrects each reading with the code that was applied to it.

The step moves with the corner, from 1.64 ps at ff to 4.48 ps at ss (−41% and +62% of tt), because the capacitors scale with cscale and the driver current with the devices. A fixed subtraction at the tt step would leave up to 31 × 1.76 = 55 ps a cycle at ss, 1.3 TDC steps at FCW 12 and 1.75 at FCW 16, more than the one TDC step that the lock detector allows. The logic therefore estimates the step on line, by correlating the phase error with the centred code d − 31, and subtracts the estimate. The block only has to be monotonic and close to linear, which the results show.

| Register | Address | Content |
|---|---|---|
| dither step | 7 | nominal step of one code in 1/32 ps, reset 87 (2.72 ps, the tt step); the estimate starts here |
| step estimate | 26 | the step in use, in the unit of register 7 |

The reset value lies within 2% of the tt steps above. Register 26 reads up to 7.9 ps, which covers the 1.55 to 4.51 ps of the corners.

## Why the code is 6 bits

The detector is linear on average only if the dither, taken modulo one TDC step, is spread evenly. The first cut had a 3-bit code, d = u(k) − u(k−1) + 3 with u on 0 to 3, and a step of 28.3 ps at tt and 45.6 ps at ss. At ss, FCW 12, that step is 1.09 TDC steps, so the seven dither levels fell within a small fraction of a TDC step and the detector stayed close to bang-bang. No single step worked at every corner and FCW with 8 codes.

With u on 0 to 31 the dither has 63 levels and spans several TDC steps at every corner. The ripple of the mean detector characteristic at harmonic n, [sin(32πna) / (32 sin(πna))]² with a the step in TDC steps, is then at most 0.034 for n = 1 to 4 over the three corners and FCW 12 and 16, with the steps measured above, against 0.63 for the 3-bit cut at ss, FCW 12. The worst case is ff, FCW 12, where the step is 0.039 TDC steps. The driver and the restoring chain are those of the 3-bit cut, and the ramp carries about the same capacitance at the top code, so the jitter and the power are about the same as well.
