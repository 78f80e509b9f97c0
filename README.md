# Atarin

Atarin is an all-digital PLL that clocks the core clusters of a many-core accelerator. It runs at FCW × 250 MHz, 3.0 to 4.0 GHz for an integer FCW of 12 to 16, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -10 to 105 °C. It is a pre-layout design. The oscillator is a four-stage pseudo-differential ring tuned by three capacitor banks, and its finest bank is a thermometer of cells that each switch two slightly unequal MOS varactor pairs in opposite directions, so that only their difference moves the frequency. The loop reads the ring's phase with an edge counter and a phase-sampling TDC, and a PI filter with a first-order sigma-delta modulator steers the thermometer.

```
REF_IN ─► refbuf ──┬──────────────────────────────────────► ref ────────────┐
                   ├─► TDC: 8 StrongARM flops ◄── ring phases p0..p7        │
                   └─► retime on p2 and p6 ──► cnt2, cnt6                   ▼
                                        ▲                  logic (SystemVerilog, 250 MHz)
bias ──► header ──► ring ──► counter (5-bit TSPC on p0)   phase detector, PI, sigma-delta
                    ▲  │                                                     │
  coarse[3:0], fine[4:0] on all 8 nodes, therm[14:0] on one node pair, park ◄┘
                       └──► outbuf ──► 40 fF clock spine
```

## Results

Every figure names the run that made it and whether it comes from the schematic (transistor netlists with estimated wire loads), the model (the fitted Verilog-A loop) or an estimate. Limits are the specification's. Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lock: behavioural settle, then 10 reference cycles on transistors after an 8 LSB reference step | 1 | 1 | 1 | 1 | loop bench | model and schematic |
| Settle held lock from reference cycle | 109 | 127 | 111 | none | loop bench, settle run | model |
| Count errors in the transistor run | 0 | 0 | 0 | 0 | loop bench, transistor run | schematic |
| Model against transistors, phase-step response | 13.9 % | 17.9 % | 18.5 % | ≤ 20 % | loop bench | model and schematic |
| Supply power of the analog macro at 4 GHz, 10 cycles after the step | 1.61 mW | 1.29 mW | 2.04 mW | ≤ 30 mW at tt | loop bench, transistor run | schematic |
| Lock codes (coarse, fine) for 4 GHz | 3, 19 | 2, 8 | 6, 9 | none | loop bench, block points | schematic |
| Mean thermometer step at the lock code, no mismatch | 3.10 MHz | 3.10 MHz | 3.43 MHz | ≤ 4 MHz at tt | loop bench, block points | schematic |
| Frequency change for +1% supply at the lock code | 0.15 %/% | 0.55 %/% | -0.05 %/% | ≤ 0.5 %/% | loop bench, block points | schematic |
| Frequency, every bank off | 7.29 GHz | 6.52 GHz | 7.86 GHz | ≥ 4.0 GHz | `make spread` | schematic |
| Frequency, every bank on | 1.59 GHz | 1.13 GHz | 2.25 GHz | ≤ 3.0 GHz | `make spread` | schematic |
| Start-up from park and from all nodes at 0 | differential | not run | not run | starts | `make ring-start` | schematic |
| Count errors over a reference-phase sweep across one DCO period (80 edges) | 0 | not run | not run | 0 | `make tdc-sweep` | schematic |

The loop figures come from `signoff run` on a clean clone with the stock ngspice build. The pushing and thermometer figures are single points at the lock code and do not replace the oscillator and thermometer benches, which are not built yet. Pushing at ss is over the limit.

The lock transient of the behavioural settle (`doc/lock_transient.png`) and the phase-step response of transistors against the model (`doc/step_response.png`) are drawn by `make plots` from the tt run of `make loop` (model and schematic).

The corner spread, run by `make spread` with therm at 7 (GHz):

| Corner | coarse 0, fine 0 | coarse 0, fine 31 | coarse 15, fine 0 | coarse 15, fine 31 |
|---|---|---|---|---|
| tt | 7.294 | 5.614 | 1.701 | 1.586 |
| ss | 6.521 | 4.689 | 1.218 | 1.130 |
| ff | 7.856 | 6.509 | 2.400 | 2.254 |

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
| tdc0..tdc7 | out | StrongARM decisions of a_k against b_k (0 to 3) and b_k against a_k (4 to 7), held until the next ref edge |
| cnt2_0..4, cnt6_0..4 | out | edge count captured on the first p2 and p6 edge after ref |

| Logic port | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset with synchronous release |
| fcw[4:0] | in | 12 to 16; other values set an error flag and the last legal value is kept |
| tdc[7:0], cnt2[4:0], cnt6[4:0] | in | sampled on the falling edge of ref |
| coarse[3:0], fine[4:0], therm[14:0], park | out | registered on the rising edge of ref |
| reg_write, reg_address[3:0], reg_write_data[7:0], reg_read_data[7:0] | in, out | register port, written on the rising edge of reg_write |
| lock, lol, cal_fail, state[3:0] | out | status; lock, lol and cal_fail are held at 0 until lock detection and calibration are built |

The DCO phase at a reference edge is read in TDC steps of a DCO period over 8. The octant comes from the Johnson code of tdc0..tdc3 (tdc1 and tdc3 inverted), and the count from cnt6 when the octant is 0 to 3 or from cnt2 less one when it is 4 to 7, so the capture used is always a quarter period away from the reference edge.

| Register | Address | Content |
|---|---|---|
| control | 0 | mode (bits 1:0, 0 idle, 1 track), park (bit 2), signed phase step added to R at track start (bits 7:3) |
| coarse, fine | 1, 2 | preset codes |
| integral | 3, 4 | integral preset, 4.10 fixed point |
| alpha, rho | 5, 6 | proportional gain (2^-6 code per half LSB) and integral gain (2^-10 code per half LSB) |
| status | 8 to 13 | status, state, accepted FCW, live integral, thermometer code (read only) |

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
| `loop` | the loop bench at tt through `signoff sim` |
| `signoff` | `signoff run signoff/atarin.toml` |
| `ring-start` | ring start-up from the parked state and from all nodes at 0 |
| `spread` | free-running ring at the band corners at tt, ss and ff |
| `tdc-sweep` | reference phase swept across one DCO period on transistors |

## How the loop bench works

One script (`atarin/loop.py`) runs at each corner. It measures the analog macro on transistors at fixed codes, first to find the 4 GHz codes by the same coarse-then-fine search the logic will use, then at points around those codes. It fits the Verilog-A oscillator to those points (period as a sum of per-bit increments, supply coefficient, header and ring supply). It then settles the behavioural loop (fitted oscillator, behavioural counter and TDC, the real logic in d_cosim) from preset codes with a frequency error and a 16 LSB reference step, until the phase error holds within one LSB for 16 cycles. From the settled codes and integral it runs the whole analog macro on transistors with the same logic for 18 reference cycles, with an 8 LSB step of the reference at cycle 7, and the model on the same stimulus. The reference reaches `ref_in` from a kit buffer through 200 Ω, and every logic output drives its control line through a kit buffer.

The bench prints `locked` (1 only if the settle held lock, the decoded count was right at every reference edge against the ring waveform, and the first correction after the step had the right sign), `count_errors`, `sign_ok`, `agreement_pct` (RMS difference of the two phase-error responses over 10 cycles, as a share of the transistor response) and `power_mw` (mean supply power of the analog macro over the 10 reference cycles after the step).

The line drivers use the kit's schematic netlist of `BUFx2_ASAP7_75t_L`, copied from the PDK at run time. Its extracted netlist stalls ngspice at the first d_cosim output event (see `doc/failures.md`).

## Bench times

CPU time of one thread. Two ngspice builds were used: a faster build on the development machine and the stock build that CI uses. The stock build takes about five times as long on transistor decks (an 8 ns transistor run of the loop deck took 30 s against 154 s).

| Run | CPU, faster build | CPU, stock build |
|---|---|---|
| Loop bench block points (22 runs of 3.5 ns, four at a time) | 125 s | 534 to 607 s |
| Loop bench behavioural settle (200 cycles) | 15 s | 11 to 12 s |
| Loop bench transistor run (18 cycles, 76 ns) | 107 s | 580 to 666 s |
| Loop bench model run (18 cycles) | 1.4 s | 1.6 s |
| `make ring-start` | 21 s | not run |
| `make spread` (12 runs of 6 ns, two at a time) | 98 s | not run |
| `make tdc-sweep` (80 reference edges) | 882 s | not run, about 50 min by estimate |

The stock figures are the range of two CI runs on a clean clone at tt; ss and ff are within 15% of them. `signoff run` runs the three corners of the loop bench at once, and the whole of `.ci/run` took 17.5 and 19.4 minutes on 8 cores.

## Repository

| Folder | Content |
|---|---|
| `circuits/` | one SPICE subcircuit per leaf, and the levels `dco` and `atarin_analog` |
| `rtl/` | loop logic in SystemVerilog |
| `model/` | Verilog-A oscillator, behavioural counter and TDC, the d_cosim wrappers |
| `benches/` | ngspice decks and the corner-spread script |
| `atarin/` | measurements, the oscillator fit, the loop bench |
| `signoff/` | configuration, the locked limits, `pending` |
| `tests/` | pytest cases, with inputs in `tests/cases/` |
| `doc/` | design review, design failures |
