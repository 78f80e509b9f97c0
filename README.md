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

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock at tt: behavioural settle, then 10 reference cycles on transistors with an 8 LSB reference step | locked = 1 (settle held lock from cycle 111, 0 count errors, correction of the right sign) | locked | loop bench, tt | model and schematic |
| Lock at ss and ff | see `signoff/pending` | locked | loop bench, ss and ff | model and schematic |
| Model against transistors, phase-step response over 10 cycles | 24.0 % | ≤ 20 % | loop bench, tt | model and schematic |
| Supply power of the analog macro at 4 GHz | 1.60 mW | ≤ 30 mW | loop bench, tt, transistor run | schematic |
| Frequency, every bank off / every bank on | 7.29 / 1.59 GHz | covers 3.0 to 4.0 | `make spread`, tt | schematic |
| Ring frequency spread at the band corners, ss and ff against tt | 0.71 to 0.89 (ss), 1.08 to 1.42 (ff) | none | `make spread` | schematic |
| Mean thermometer step at the lock code | 2.9 MHz | ≤ 4 MHz | loop bench, tt (no mismatch) | schematic |
| Start-up from park and from all nodes at 0 | differential mode, a1/b1 correlation -0.9997 | starts | `make ring-start`, tt | schematic |
| Count errors over a reference-phase sweep across one DCO period | see below | 0 | `make tdc-sweep`, tt | schematic |

The corner spread, run by `make spread` with therm at 7 (GHz):

| Corner | coarse 0, fine 0 | coarse 0, fine 31 | coarse 15, fine 0 | coarse 15, fine 31 |
|---|---|---|---|---|
| tt | 7.294 | 5.614 | 1.701 | 1.586 |
| ss | 6.521 | 4.689 | 1.218 | 1.130 |
| ff | 7.856 | 6.509 | 2.400 | 2.254 |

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

The bench prints `locked` (1 only if the settle held lock, the decoded count was right at every reference edge against the ring waveform, and the first correction after the step had the right sign), `count_errors`, `sign_ok`, `agreement_pct` (RMS difference of the two phase-error responses over 10 cycles, as a share of the transistor response) and `power_mw` (mean supply power of the analog macro over the transistor run).

The line drivers use the kit's schematic netlist of `BUFx2_ASAP7_75t_L`, copied from the PDK at run time. Its extracted netlist stalls ngspice at the first d_cosim output event (see `doc/failures.md`).

## Bench times

CPU time of one thread. The session's ngspice build is about five times faster than the stock build that CI uses (an 8 ns transistor run of the loop deck took 30 s against 154 s).

| Run | CPU, session ngspice | CPU, stock ngspice |
|---|---|---|
| Loop bench block points (about 22 runs of 2.5 ns) | 104 s | see closing CI run |
| Loop bench behavioural settle (200 cycles) | 16 s | see closing CI run |
| Loop bench transistor run (18 cycles, 76 ns) | 131 s | see closing CI run |
| Loop bench model run (18 cycles) | 2 s | see closing CI run |
| `make ring-start` | 21 s | not run |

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
