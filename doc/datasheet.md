# Atarin datasheet

Atarin is an all-digital PLL for the core clusters of a many-core accelerator. It multiplies a 250 MHz reference by an integer FCW of 12 to 16, so it runs at 3.0 to 4.0 GHz, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -10 to 105 °C. It is a pre-layout design: every analog block is a transistor schematic with estimated wire loads of 0.15 fF a net, and the layout is stood in for by a rerun with every wire load doubled.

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

The ring has four pseudo-differential stages of 40 nm devices. A 4-bit coarse bank of switched capacitors and a 5-bit fine bank of MOS varactors sit on every node, each bit built from 1, 2, 4, 8 or 16 copies of one unit cell, so that the parasitics of a bit follow its weight. Fifteen thermometer cells sit on one node pair, each switching two unequal varactor pairs in opposite directions. The header is a 3840-fin PMOS current source whose gate is fed from the bias through 12 kΩ with 100 pF to VDD, so that its gate follows supply ripple and its own bias noise is filtered at about 130 kHz.

## Results

The table holds every row of the specification and of the project with its condition, its limit, its figure at each corner, the worst margin (distance to the nearer limit, in the row's unit, negative when missed), the source of the figure and the bench that made it. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, resistors and capacitors 20% high), ff (0.735 V, -10 °C, both 20% low) and sc (ss devices, 0.665 V, -10 °C, resistors 20% low and capacitors 20% high). A dash marks a corner where the row is not held (the transistor loop runs at tt, ss and ff, and the thermometer rows, power and the logic at tt alone). A row listed in `signoff/pending` reads "pending" until its bench is built. Rows marked stretch gate nothing.

<!-- atarin.datasheet results -->
| Row | Condition | Limit | tt | ss | ff | sc | Worst margin | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| range_low | Lowest frequency, every bank on | ≤ 3 GHz | 2.225 | 1.776 | 2.818 | 2.484 | 0.182 | schematic | dco |
| range_high | Highest frequency, every bank off | ≥ 4 GHz | 5.35 | 4.847 | 5.869 | 6.811 | 0.847 | schematic | dco |
| band_overlap | Least overlap of adjacent coarse bands, as a share of the coarse step | ≥ 0.25 steps | 1.223 | 0.408 | 2.708 | 0.313 | 0.063 | schematic | dco |
| pushing | Supply pushing, worst code, per 1% of supply | ≤ 0.5 %/% | 0.104 | 0.1334 | 0.09503 | 0.1607 | 0.339 | schematic | dco |
| therm_step | Largest thermometer step over codes and mismatch seeds | ≤ 4 MHz | 3.725 | – | – | – | 0.275 | schematic | therm |
| therm_monotonic | Thermometer steps that do not raise the frequency, over codes and mismatch seeds | ≤ 0 steps | 0 | – | – | – | 0 | schematic | therm |
| power | Supply power at 4 GHz, every analog block | ≤ 30 mW | 1.67 | – | – | – | 28.3 | schematic | loop |
| lock_typical | Loop locks: settling run on fitted blocks and ten reference cycles on transistors | ≥ 1 | 1 | – | – | – | 0 | schematic and model | loop |
| lock_corners | Loop locks at every corner | ≥ 1 | 1 | 1 | 1 | – | 0 | schematic and model | loop |
| model_agreement | Model against transistors on the phase-step response | ≤ 20 % | 10.74 | 2.79 | 15.01 | – | 4.99 | model and schematic | loop |
| random_jitter | Random jitter, 10 kHz to 100 MHz, rms | ≤ 5 ps | 3.957 | 3.683 | 4.501 | 3.635 | 0.499 | estimate | model |
| ripple_jitter | Deterministic jitter, 5 mV peak-to-peak supply ripple at 20 MHz, peak-to-peak | ≤ 35 ps | 10.83 | 11.07 | 12.04 | 13.62 | 21.4 | model | model |
| relock | Relock from standby after 20 C of drift, reference cycles to a 16-cycle hold within one TDC step | ≤ 128 cycles | 30 | 41 | 44 | 31 | 84 | model | model |
| bandwidth | Loop bandwidth after gain normalization | 3 to 8 MHz | 4.84 | 4.897 | 5.115 | 4.966 | 1.84 | model | model |
| logic_bench | Failed checks of the self-checking bench, the calibration-failure case and the reset test | ≤ 0 | 0 | – | – | – | 0 | RTL | logic |
| logic_reset | Outputs that are unknown after reset in the Icarus reset test | ≤ 0 | 0 | – | – | – | 0 | RTL | logic |
| flow_violations | Routing and antenna violations after the stock flow | ≤ 0 | pending | – | – | – | pending | routed logic | flow |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | pending | – | – | – | pending | routed logic | flow |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | pending | – | – | – | pending | routed logic | flow |
| ripple_jitter_stretch (stretch) | Deterministic jitter under the same ripple, stretch | ≤ 20 ps | 10.83 | 11.07 | 12.04 | 13.62 | 6.38 | model | model |
| cold_lock (stretch) | Cold lock from reset, band search and normalization included, stretch | ≤ 3 us | 1.39 | 1.498 | 1.462 | 1.498 | 1.5 | model | model |
| range_low_wire2 (stretch) | Lowest frequency with every wire load doubled | ≤ 3 GHz | 2.224 | 1.775 | 2.816 | 2.483 | 0.184 | schematic | dco, wire = 2 |
| range_high_wire2 (stretch) | Highest frequency with every wire load doubled | ≥ 4 GHz | 5.238 | 4.735 | 5.764 | 6.651 | 0.735 | schematic | dco, wire = 2 |
| band_overlap_wire2 (stretch) | Coarse band overlap with every wire load doubled | ≥ 0.25 steps | 1.257 | 0.4278 | 2.789 | 0.3313 | 0.0813 | schematic | dco, wire = 2 |
| pushing_wire2 (stretch) | Supply pushing with every wire load doubled | ≤ 0.5 %/% | 0.1042 | 0.1339 | 0.09556 | 0.1613 | 0.339 | schematic | dco, wire = 2 |
| supply_step_relock | Relock after a 3% supply droop in lock, reference cycles to a 16-cycle hold within one TDC step | ≤ 128 cycles | 66 | 89 | 70 | 70 | 39 | model | model |
| random_jitter_model_check | Seeded behavioural run from the lock state, rms of four windows, over the budget's figure for the same run | 0.55 to 1.6 | 1.082 | 1.168 | 0.9329 | 1.32 | 0.28 | model against estimate | model |
| therm_reach | Thermometer span 15K over twice the largest fine step around the 4 GHz code | ≥ 1 | 1.058 | 1.097 | 1.05 | 1.097 | 0.05 | schematic | dco |
| therm_reach_typical | Thermometer reach as therm_reach, at tt | ≥ 1 | 1.058 | – | – | – | 0.058 | schematic | dco |
| clock_duty_3g | Duty cycle of clk_out at the 40 fF spine, 3 GHz code | 45 to 55 % | 50.05 | 49.61 | 50.05 | 50.1 | 4.61 | schematic | dco |
| clock_duty_4g | Duty cycle of clk_out at the 40 fF spine, 4 GHz code | 45 to 55 % | 50.06 | 49.51 | 50.09 | 50.11 | 4.51 | schematic | dco |
| counter_fmax | Counter steps other than +1 at the fastest code, at the nominal and the 1% high and low supply | ≤ 0 | 0 | 0 | 0 | 0 | 0 | schematic | dco |
| ring_start_park | Ring starts in its differential mode when park is released | ≥ 1 | 1 | 1 | 1 | 1 | 0 | schematic | dco |
| ring_start_zero | Ring starts in its differential mode from every oscillator node at 0, the bias at its operating point | ≥ 1 | 1 | 1 | 1 | 1 | 0 | schematic | dco |
| ripple_jitter_typical | Deterministic jitter, 5 mV peak-to-peak supply ripple at 20 MHz, peak-to-peak, at tt | ≤ 35 ps | 15.15 | – | – | – | 19.9 | model | ripple |

Generated by `python3 -m atarin.datasheet` from the values.csv of the `.ci/run` on a clean clone of commit 62c1e06 (retyped from its printed table, four digits).
<!-- end atarin.datasheet results -->

The tables are regenerated by `make datasheet-tables RUN="the .ci/run on a clean clone of commit X"` from `build/signoff/atarin/spec/values.csv`, which also writes the README's table. It fails on a garbled line of values.csv and on a row with no figure at a corner where it is held, unless the row is pending.

The tightest rows are the band overlap at sc (0.313 of a step against 0.25, between coarse 14 and 15), the thermometer's reach at ff (1.050 against 1) and the lowest frequency at ff (2.82 GHz against 3.0). `model_agreement` compares the loop's correction from the first edge it acts on, and reads 15.01% at ff since the model's reference buffer delay is fitted to the transistor path (15.70 ps at ff against the 30 ps default). The supply-step relock, which read 128 against 128 at sc in the run of commit 76d00a8, was a loop that never held after the droop, read at the end of a span one cycle too short. With the thermometer held at an end for 16 cycles starting a re-acquisition, and a preset in a carry zone stepping fine at once, it reads 66 to 89 cycles, the worst at ss.

The logic's flow rows (violations, setup and hold slack) are not in yet, because the flow bench is still being built.

## Doubled wire loads

Nothing analog is drawn, so range, band overlap and pushing are rerun with every wire load doubled (`wire = 2`). Each cell gives the margin with the wire loads as estimated, the margin with them doubled, and the move.

<!-- atarin.datasheet wire -->
| Row | Limit | tt ×1 / ×2 (move) | ss ×1 / ×2 (move) | ff ×1 / ×2 (move) | sc ×1 / ×2 (move) |
|---|---|---|---|---|---|
| range_low | ≤ 3 GHz | 0.775 / 0.776 (+0.001) | 1.22 / 1.23 (+0.001) | 0.182 / 0.184 (+0.002) | 0.516 / 0.517 (+0.001) |
| range_high | ≥ 4 GHz | 1.35 / 1.24 (-0.11) | 0.847 / 0.735 (-0.11) | 1.87 / 1.76 (-0.1) | 2.81 / 2.65 (-0.16) |
| band_overlap | ≥ 0.25 steps | 0.973 / 1.01 (+0.034) | 0.158 / 0.178 (+0.02) | 2.46 / 2.54 (+0.081) | 0.063 / 0.0813 (+0.018) |
| pushing | ≤ 0.5 %/% | 0.396 / 0.396 (-0.0002) | 0.367 / 0.366 (-0.0005) | 0.405 / 0.404 (-0.00053) | 0.339 / 0.339 (-0.0006) |

Generated by `python3 -m atarin.datasheet` from the values.csv of the `.ci/run` on a clean clone of commit 62c1e06 (retyped from its printed table, four digits).
<!-- end atarin.datasheet wire -->

Doubling the wire loads lowers the highest frequency by 0.10 to 0.16 GHz and moves the lowest frequency, the overlap and the pushing by less than 0.1 in their own units, because the bank and ring capacitances are far larger than the 0.15 fF a net. The overlap grows by 0.02 to 0.08 of a step.

The thermometer step with doubled wire loads is a make target outside CI (`make therm-wire2`). On this design it gave a largest step of 3.77 MHz against 4 MHz and no step that fails to raise the frequency, over the same 8 seeds at tt (`signoff sim` of the therm bench at `wire = 2`, commit fbcab1c, schematic), against 3.73 MHz with the wire loads as estimated in the `.ci/run` above.

## Crossings

Each block's shortest bench is run once outside CI at the crossings that the specification's ranges allow: slow devices and cold, fast devices hot at the low supply, and the passives spread against the devices. The slow-cold crossing bound (design review, R48 and R50), so it became the fourth corner (sc) and is in the results table.

The table of the other crossings, failures included, is not in yet. It will be taken from `doc/crossings.md` once those runs are recorded. So far only the loop bench's behavioural settle at sc is recorded outside CI (`make settle-sc`, model). At FCW 16 the loop holds lock from cycle 39 after one re-acquisition step (coarse 6, fine 20 to 19), and at FCW 13 from cycle 39 after one re-acquisition step of two fine codes (coarse 10, fine 12 to 10).

## Power

The analog macro draws its power from one 0.70 V supply.

| Block | tt | ss | ff | Source and run |
|---|---|---|---|---|
| Analog macro (bias, header, ring and banks, reference buffer, dither delay, TDC, counter, retime, output buffer into 40 fF) | 1.67 mW | 1.38 mW | 2.13 mW | schematic, loop bench transistor run at 4 GHz, mean over the reference cycles after the phase step |
| Logic | not in yet | | | gate-level replay of the routed logic in a locked run (`benches/logic_power.py`) |
| Total | not in yet | | | |

The analog figures come from the `.ci/run` on a clean clone of commit 62c1e06. The loop bench measures the macro as one supply, so the split among the analog blocks is not measured. The specification's limit of 30 mW applies at tt, and the logic's figure will be added from the final CI run.

## Ports

| Analog macro port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.70 V ±5% |
| ref_in | in | 250 MHz reference, driven from a kit buffer through 200 Ω in every testbench |
| ref | out | buffered reference, the logic's clock (not dithered) |
| clk_out | out | FCW × 250 MHz to the 40 fF clock spine |
| c0..c3, f0..f4 | in | coarse and fine bank codes, the same on all eight ring nodes |
| t0..t14 | in | thermometer code (code n has t0 to t(n-1) high) |
| park | in | stops the ring, codes are kept |
| d0..d5 | in | dither code, 0 to 62 around 31, which delays the TDC's and the retime's copy of ref by about 2.7 ps a code at tt |
| tdc0..tdc7 | out | StrongARM decisions of a_k against b_k (0 to 3) and b_k against a_k (4 to 7), held until the next ref edge |
| cnt2_0..4, cnt6_0..4 | out | edge count captured on the first p2 and p6 edge after ref |

| Logic port | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset with synchronous release |
| fcw[4:0] | in | 12 to 16, taken when equal on two edges; other values set fcw_error and the last legal value is kept |
| tdc[7:0], cnt2[4:0], cnt6[4:0] | in | sampled on the falling edge of ref |
| coarse[3:0], fine[4:0], therm[14:0], park, dither[5:0] | out | registered on the rising edge of ref, to the analog macro |
| reg_write, reg_address[4:0], reg_write_data[7:0] | in | register port, written on the rising edge of reg_write |
| reg_read_data[7:0] | out | readback of the addressed register |
| lock, lol, cal_fail, calibrated, fcw_error, state[3:0] | out | status, also in registers 16 and 17 |

## Registers

The fields are quasi-static. Writes are clocked by reg_write, so the presets can be written before the reference starts, and the control bits are synchronised into the reference domain by two flops.

| Register | Address | Reset | Content |
|---|---|---|---|
| control | 0 | 0 | standby (bit 0), dither off (bit 1), preset start (bit 2, a rise starts the PI from the presets) |
| coarse, fine | 1, 2 | 8, 0 | preset codes |
| integral | 3, 4 | 7.0 | integral preset, 4.10 fixed point (low byte, then the upper 6 bits) |
| K, F | 5, 6 | 48, 43 | preset K (LSB gained in 32 cycles at therm 15 against therm 0, 15.36 per MHz) and F (LSB gained in 64 cycles by one fine code, 2.048 per MHz) |
| dither step | 7 | 87 (2.72 ps) | nominal delay of one dither code in 1/32 ps, where the step estimate starts at reset, a preset start and a watchdog rerun |
| alpha, rho | 8, 9 and 10, 11 | 258, 414 | preset gains, proportional in 2^-8 and integral in 2^-14 code per LSB (9892/K and 12742/K, rounded) |
| status | 16 | | fcw_error (bit 0), tdc_fault (1), lock (2), lol (3), cal_fail (4), calibrated (5), read only |
| state | 17 | | sequencer state, read only (table below) |
| FCW | 18 | | FCW in use, read only |
| coarse, fine, therm | 19, 20, 21 | | live codes, read only |
| K, F measured | 22, 23 | | K and F in use, in the units of registers 5 and 6, read only |
| integral | 24, 25 | | live integral, 4.10 fixed point, read only |
| step estimate | 26 | | dither step in use, in the unit of register 7, 255 when beyond, read only |

The live values are not synchronised to the register port, so they should be read twice while the loop tracks.

| State | Code | State | Code |
|---|---|---|---|
| reset | 0 | track | 8 |
| settle | 1 | standby | 9 |
| coarse search | 2 | wake wait | 10 |
| fine search | 3 | wake measure | 11 |
| measure K | 4 | wake check | 12 |
| measure F | 5 | fail | 13 |
| gains | 6 | preset | 14 |
| align | 7 | start | 15 |

## Wake-up timing

Standby parks the ring and keeps every code and the integral. On wake the logic waits for the ring supply, measures the frequency error over 8 readings, steps fine by the rounded error over F, checks once over 8 more readings, presets the integral from the residual over K, realigns the reference phase, and resumes the PI with doubled gains. The diagram shows this in the model bench's high run at tt, where the ring is parked for 48 cycles while its temperature is ramped by 20 °C, once up and then back down.

![Park, wake and relock at tt](wake_timing.png)

Drawn by `make wake-plot WAKE_RUN=build/sheet_model/spec/model/tt` from the model bench at tt (`signoff sim -j 1 --out build/sheet_model signoff/atarin.toml model --corner tt`, commit 2d09100, model, 816 s of CPU). Cycle 0 is the reference edge that the standby write follows, and each row gives the first edge after which the logic's trace shows the phase.

| Phase | From cycle | Cycles | Note |
|---|---|---|---|
| park | 2 | 48 | standby seen after the two-flop synchroniser, ring parked, lock cleared |
| supply wait | 50 | 2 | wake written after cycle 48, ring supply settles |
| frequency measure | 52 | 11 | 8 readings summed, the window opens one edge after the codes change and is decided one edge after its last reading |
| fine step | 63 | 0 | fine 3 to 2 (+20 °C) or 2 to 3 (-20 °C) on the measure's decision edge |
| check | 63 | 11 | 8 more readings at the new fine code, whose residual presets the integral |
| integral preset and realign | 74 | 2 | gains state, then the reference phase realigned to the DCO phase |
| first tracking edge | 76 | 1 | the PI starts on the next edge |
| doubled-gain PI | 77 | 31 | proportional gain doubled and integral gain four times |
| hold within one LSB starts | 79 (+20 °C), 77 (-20 °C) | 16 | relock of 30 and 28 cycles from the wake write |
| lock flag | 95 (+20 °C), 93 (-20 °C) | | asserted after the 16-cycle hold |

The PI resumes on cycle 77, 29 cycles after the wake write, whatever the drift, unless the fine step would pass an end of the bank. Coarse is then stepped and the fine search runs again, which takes longer. The specification's relock limit is 128 cycles.

## Tuning curves

![Tuning curves](tuning_curves.png)

Drawn by `make dco-plot` from `signoff sim` runs of the dco bench on this design, one corner each (schematic). The left panel gives both ends of every coarse band and the right one the fine steps around the 4 GHz code.

## Lock transient and step response

![Lock transient](lock_transient.png)

![Phase-step response](step_response.png)

Both were drawn by `python3 -m atarin.plots --run build/sheet_loop/spec/loop/tt --out doc` (what `make plots` runs on its default folder) from the loop bench at tt through `signoff sim` at commit 3d76841 (726 s of CPU), which read the same power, lock and agreement figures as the CI run in the results table. The lock transient is the behavioural settle at FCW 16 from preset codes, with a 16 LSB step of the reference phase at cycle 7 (model). The thermometer clamps at 0, and after 4 cycles beyond 4 LSB the logic re-acquires (shaded) from the integral kept before the step. Tracking resumes at cycle 37, the 16-cycle hold within one LSB starts at cycle 41, and the lock flag follows at cycle 56. The step response is the phase error at the reference edges from the ring waveform after the small step of -4 LSB in lock, for the transistor loop (schematic) and the fitted model (model), the comparison behind `model_agreement`.

## Random jitter by source

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the budget (`atarin/budget.py`) combines the ring's impulse sensitivity from 24 charge kicks in one transient, device noise from `.noise` at 24 instants of the cycle, the header's output current noise with the bias connected, the quantization of the thermometer and of the TDC, and the dither delay, each shaped by the loop's transfer at the normalized gains and integrated from 10 kHz to 100 MHz.

| Source, ps rms at FCW 12 (the worse FCW at every corner) | tt | ss | ff | sc |
|---|---|---|---|---|
| TDC quantization, T/8, white with the dither | 2.97 | 3.01 | 3.01 | 2.98 |
| Header and bias current noise, after the gate filter | 2.44 | 1.81 | 3.23 | 1.96 |
| Ring devices, thermal and flicker | 0.78 | 0.97 | 0.64 | 0.60 |
| Thermometer quantization after the sigma-delta | 0.55 | 0.52 | 0.61 | 0.34 |
| Dither delay left after the subtraction | 0.05 | 0.10 | 0.03 | 0.13 |
| Reference path and dither delay edges | 0.03 | 0.08 | 0.02 | 0.08 |
| Total, FCW 12 (`rj_ps`) | 3.96 | 3.68 | 4.50 | 3.63 |
| Total, FCW 16 | 3.40 | 3.05 | 4.06 | 3.07 |
| Seeded behavioural run sized from the budget, before it started at lock | 4.81 | 5.71 | 6.40 | 2.79 |
| Seeded behavioural run from the lock state, rms of four windows (`rj_model_ps`) | 2.33 | 2.43 | 2.06 | 2.65 |
| Budget's figure for that run (`rj_model_budget_ps`) | 2.15 | 2.08 | 2.20 | 2.01 |

All figures are estimates from the model bench. The totals by source come from the CI run above. The seeded behavioural run at FCW 16 checks the loop shaping: its oscillator carries seeded ring and header noise sized from the budget, and the run's timing at the reference edges is compared with the budget's figure for the same noise, band and quantizers.

The first version of that run read 1.35 to 2.84 times the budget (the first of the last three lines). It preset the integral at 7.5 codes, while lock needs 4.9 codes at tt, so its window after 48 cycles still held the pull-in. With the noise scaled to zero the same run read 4.95 ps at tt (a trial run recorded in the design review, finding R51). The run now starts from the lock state, with the integral at the fractional thermometer code that puts the fitted oscillator at FCW x 250 MHz, and it takes the rms of four windows of 128 cycles after the same 48-cycle settle. At tt it read 2.95 ps against a budget of 2.21 ps, a ratio of 1.34, before the retiming, and 2.68 ps against 2.15 ps, a ratio of 1.25, after it (model bench at tt through `signoff sim`, seed 41017). The CI run gives it at every corner.

The scatter of the averaged figure was measured outside CI by `make jitter-seeds` on the fit and budget of a model bench run at tt on the retimed logic (`signoff sim` at tt, merge commit a9ec933), with six fixed seeds:

| Seed | 41017 | 1201 | 2402 | 3603 | 4804 | 6005 |
|---|---|---|---|---|---|---|
| Averaged figure (ps) | 2.684 | 2.082 | 2.104 | 2.915 | 2.292 | 2.065 |
| Ratio to the budget (2.155 ps) | 1.246 | 0.966 | 0.977 | 1.353 | 1.064 | 0.958 |

The ratio has a mean of 1.09 and a standard deviation of 0.17 over the six seeds. The row `random_jitter_model_check` holds the ratio between 0.55 and 1.6, the mean less and plus three standard deviations rounded outward. Before the retiming the same six seeds read a mean of 1.19 and a standard deviation of 0.23. Single windows read 1.5 to 3.9 ps, and the first window scatters most, so the run has not fully settled after 48 cycles and the check reads a little high. The six runs took 367 s of CPU.

With the two-block sense model the detector no longer misreads, and the same six seeds on the fit and budget of the model bench at tt in the `.ci/run` of commit 62c1e06 (`make jitter-seeds`, 325 s of CPU) read:

| Seed | 41017 | 1201 | 2402 | 3603 | 4804 | 6005 |
|---|---|---|---|---|---|---|
| Averaged figure (ps) | 2.332 | 2.141 | 2.130 | 2.183 | 2.136 | 1.905 |
| Ratio to the budget (2.155 ps) | 1.082 | 0.994 | 0.989 | 1.013 | 0.991 | 0.884 |

The ratio now has a mean of 0.99 and a standard deviation of 0.064, so three standard deviations span 0.80 to 1.18. The row's limits of 0.55 and 1.6 still come from the scatter before the sense model was mended, and have not been drawn again. The same CI run reads 1.32 at sc, outside that narrower span, so the budget's figure at sc or the scatter at sc needs a look before the limits are tightened.

The plot below was drawn by `python3 -m atarin.jitter_plot --run build/sheet_model/spec/model/tt` (what `make jitter-plot` runs on its default folder) from the model bench at tt through `signoff sim` at commit 2d09100, the same run as the wake-up timing above. Its totals, 3.96 ps at FCW 12 and 3.40 ps at FCW 16, are those of the CI run in the table above (estimate).

![Phase noise by source at tt](random_jitter_tt.png)

## Layout

The layout plot of the logic from the stock flow (`doc/layout.png`), its area and its routed slack are not in yet. They will come from the flow bench in the final CI run. The analog macro is not drawn.
