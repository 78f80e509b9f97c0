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

The ring has four pseudo-differential stages of 40 nm devices. A 4-bit coarse bank of switched capacitors and a 5-bit fine bank of MOS varactors sit on every node, each bit built from 1, 2, 4, 8 or 16 copies of one unit cell, so that the parasitics of a bit follow its weight. Fifteen thermometer cells sit on one node pair, each switching two unequal varactor pairs in opposite directions. The header is a 3840-fin PMOS current source whose gate is fed from the bias through 96 kΩ with 100 pF to VDD, so that its gate follows supply ripple and its own bias noise is filtered above about 17 kHz. The filter's time constant is 9.6 µs at tt and 13.8 µs at ss, where both passives are 20% high.

## Results

The table holds every row of the specification and of the project with its condition, its limit, its figure at each corner, the worst margin (distance to the nearer limit, in the row's unit, negative when missed), the source of the figure and the bench that made it. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, resistors and capacitors 20% high), ff (0.735 V, -10 °C, both 20% low) and sc (ss devices, 0.665 V, -10 °C, resistors 20% low and capacitors 20% high). A dash marks a corner where the row is not held (the transistor loop runs at tt, ss and ff, and the thermometer rows, power and the logic at tt alone). A row listed in `signoff/pending` reads "pending" until its bench is built. Rows marked stretch gate nothing.

<!-- atarin.datasheet results -->
| Row | Condition | Limit | tt | ss | ff | sc | Worst margin | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| range_low | Lowest frequency, every bank on | ≤ 3 GHz | 2.144 | 1.7 | 2.723 | 2.374 | 0.277 | schematic | dco |
| range_high | Highest frequency, every bank off | ≥ 4 GHz | 5.176 | 4.664 | 5.69 | 6.547 | 0.664 | schematic | dco |
| range_low_crossing | Lowest frequency, every bank on, ss devices at -10 C and 0.735 V with rscale and cscale 0.8 | ≤ 3 GHz | – | 2.946 | – | – | 0.0536 | schematic | dco, temp = -10, vdd = 0.735, rscale = 0.8, cscale = 0.8 |
| band_overlap | Least overlap of adjacent coarse bands, as a share of the coarse step | ≥ 0.25 steps | 1.224 | 0.414 | 2.705 | 0.3239 | 0.0739 | schematic | dco |
| pushing | Supply pushing, worst code, per 1% of supply | ≤ 0.5 %/% | 0.1572 | 0.1849 | 0.1324 | 0.2032 | 0.297 | schematic | dco |
| therm_step | Largest thermometer step over codes and mismatch seeds | ≤ 4 MHz | 3.9 | – | – | – | 0.0998 | schematic | therm |
| therm_monotonic | Thermometer steps that do not raise the frequency, over codes and mismatch seeds | ≤ 0 steps | 0 | – | – | – | 0 | schematic | therm |
| power | Supply power at 4 GHz, every analog block | ≤ 30 mW | 1.596 | – | – | – | 28.4 | schematic | loop |
| lock_typical | Loop locks: settling run on fitted blocks and ten reference cycles on transistors | ≥ 1 | 1 | – | – | – | 0 | schematic and model | loop |
| lock_corners | Loop locks at every corner | ≥ 1 | 1 | 1 | 1 | – | 0 | schematic and model | loop |
| model_agreement | Model against transistors on the phase-step response | ≤ 20 % | 15.52 | 2.28 | 1.08 | – | 4.48 | model and schematic | loop |
| random_jitter | Random jitter, 10 kHz to 100 MHz, rms | ≤ 5 ps | 3.36 | 3.389 | 3.46 | 3.213 | 1.54 | estimate | model |
| ripple_jitter | Deterministic jitter, 5 mV peak-to-peak supply ripple at 20 MHz, peak-to-peak | ≤ 35 ps | 10.43 | 10.62 | 10.01 | 8.78 | 24.4 | model | model |
| relock | Relock from standby after 20 C of drift, reference cycles to a 16-cycle hold within one TDC step | ≤ 128 cycles | 29 | 48 | 28 | 32 | 80 | model | model |
| bandwidth | Loop bandwidth after gain normalization | 3 to 8 MHz | 4.937 | 4.799 | 4.968 | 4.818 | 1.8 | model | model |
| logic_bench | Failed checks of the self-checking bench, the calibration-failure case and the reset test | ≤ 0 | 0 | – | – | – | 0 | RTL | logic |
| logic_reset | Outputs that are unknown after reset in the Icarus reset test | ≤ 0 | 0 | – | – | – | 0 | RTL | logic |
| flow_violations | Routing and antenna violations after the stock flow | ≤ 0 | 0 | – | – | – | 0 | routed logic | flow |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.335 | – | – | – | 0.335 | routed logic | flow |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.017 | – | – | – | 0.017 | routed logic | flow |
| ripple_jitter_stretch (stretch) | Deterministic jitter under the same ripple, stretch | ≤ 20 ps | 10.43 | 10.62 | 10.01 | 8.78 | 9.38 | model | model |
| cold_lock (stretch) | Cold lock from reset, band search and normalization included, stretch | ≤ 3 us | 1.374 | 1.498 | 1.37 | 1.498 | 1.5 | model | model |
| range_low_wire2 (stretch) | Lowest frequency with every wire load doubled | ≤ 3 GHz | 2.143 | 1.699 | 2.721 | 2.373 | 0.279 | schematic | dco, wire = 2 |
| range_high_wire2 (stretch) | Highest frequency with every wire load doubled | ≥ 4 GHz | 5.067 | 4.556 | 5.587 | 6.392 | 0.556 | schematic | dco, wire = 2 |
| band_overlap_wire2 (stretch) | Coarse band overlap with every wire load doubled | ≥ 0.25 steps | 1.258 | 0.4334 | 2.788 | 0.3422 | 0.0922 | schematic | dco, wire = 2 |
| pushing_wire2 (stretch) | Supply pushing with every wire load doubled | ≤ 0.5 %/% | 0.158 | 0.1844 | 0.1327 | 0.2033 | 0.297 | schematic | dco, wire = 2 |
| random_jitter_margin (stretch) | Random jitter with a fifth of the limit to spare, stretch | ≤ 4 ps | 3.36 | 3.389 | 3.46 | 3.213 | 0.54 | estimate | model |
| range_low_margin (stretch) | Lowest frequency with 5% to spare, stretch | ≤ 2.85 GHz | 2.144 | 1.7 | 2.723 | 2.374 | 0.127 | schematic | dco |
| frac_lock | Cold lock from reset at a fractional FCW, within 3 us | ≥ 1 | pending | pending | pending | pending | pending | model | model |
| frac_random_jitter | Random jitter at a fractional FCW, 10 kHz to 100 MHz, rms | ≤ 5 ps | pending | pending | pending | pending | pending | estimate | model |
| frac_spur | Worst fractional spur over the fraction set, decision points of the worst of 8 mismatch seeds after the logic's correction | ≤ -40 dBc | pending | pending | pending | pending | pending | estimate | model |
| frac_spur_stretch (stretch) | Worst fractional spur, stretch | ≤ -50 dBc | pending | pending | pending | pending | pending | estimate | model |
| frac_accuracy | Worst mean frequency error over 65,536 reference cycles across the fraction set (RTL) | ≤ 0.1 ppm | pending | – | – | – | pending | RTL | logic |
| supply_step_relock | Relock after a 3% supply droop in lock, reference cycles to a 16-cycle hold within one TDC step | ≤ 128 cycles | 69 | 81 | 63 | 75 | 47 | model | model |
| random_jitter_model_check | Seeded behavioural run from the lock state, rms of four windows, over the budget's figure for the same run | 0.55 to 1.6 | 1.091 | 1.18 | 0.8623 | 1.217 | 0.312 | model against estimate | model |
| therm_reach | Thermometer span 15K over twice the largest fine step beside each lock code of FCW 12 to 16, K at that code, least of the five | ≥ 1.2 | 1.047 | 1.044 | 1.024 | 0.977 | -0.223 | schematic | dco |
| therm_reach_typical | Thermometer reach as therm_reach, at least one fine step, at tt | ≥ 1 | 1.047 | – | – | – | 0.0467 | schematic | dco |
| clock_duty_3g | Duty cycle of clk_out at the 40 fF spine, 3 GHz code | 45 to 55 % | 50.02 | 49.61 | 50.07 | 50.15 | 4.61 | schematic | dco |
| clock_duty_4g | Duty cycle of clk_out at the 40 fF spine, 4 GHz code | 45 to 55 % | 50.07 | 49.51 | 50.09 | 50.13 | 4.51 | schematic | dco |
| counter_fmax | Counter steps other than +1 at the fastest code, at the nominal and the 1% high and low supply | ≤ 0 | 0 | 0 | 0 | 0 | 0 | schematic | dco |
| ring_start_park | Ring starts in its differential mode when park is released | ≥ 1 | 1 | 1 | 1 | 1 | 0 | schematic | dco |
| ring_start_zero | Ring starts in its differential mode from every oscillator node at 0, the bias at its operating point | ≥ 1 | 1 | 1 | 1 | 1 | 0 | schematic | dco |
| range_low_rc_low | Lowest frequency, every bank on, ss devices with rscale and cscale 0.8 | ≤ 3 GHz | – | 2.82 | – | – | 0.18 | schematic | dco, rscale = 0.8, cscale = 0.8 |
| ripple_jitter_typical | Deterministic jitter, 5 mV peak-to-peak supply ripple at 20 MHz, peak-to-peak, at tt | ≤ 35 ps | 10.43 | – | – | – | 24.6 | model | ripple |
| flow_placed_setup | Worst setup slack after the clock tree, slow and fast corners, 5% derate, placement parasitics | ≥ 0 ns | 0.123 | – | – | – | 0.123 | placed logic | flow_placed |
| flow_placed_hold | Worst hold slack after the clock tree, slow and fast corners, 5% derate, placement parasitics | ≥ 0 ns | 0.026 | – | – | – | 0.026 | placed logic | flow_placed |

Generated by `python3 -m atarin.datasheet` from the values.csv of the .ci/run on a clean clone of commit 508d9a9.
<!-- end atarin.datasheet results -->

The range rows hold without mismatch. Under the specification's 10 mV threshold mismatch the output range is not met, because with every bank off five of the eight fixed seeds of `make detector-mismatch` at tt would stay below 4 GHz (estimate scaled from the dco bench, commit 34ee02a, schematic). The relock and ripple rows come from runs at FCW 16, the model bench's high run and its ripple run. Relock counts reference cycles from the wake to the start of the 16-cycle hold, as the README's section How the model bench works defines it.

The tables are regenerated by `make datasheet-tables RUN="the .ci/run on a clean clone of commit X"` from `build/signoff/atarin/spec/values.csv`, which also writes the README's table. It fails on a garbled line of values.csv and on a row with no figure at a corner where it is held, unless the row is pending.

The tightest rows are the lowest frequency at ss devices with low passives (2.985 GHz against 3.0, a crossing held as `range_low_rc_low`), the thermometer's reach at ff (1.050 against 1), the band overlap at sc (0.313 of a step against 0.25, between coarse 14 and 15) and the routed logic's hold slack (27 ps at the fast libraries). `model_agreement` compares the loop's correction from the first edge it acts on, and reads 6.84, 3.11 and 25.32% at tt, ss and ff, so it misses at ff and is pending (`doc/failures.md`). The reference of both runs is now shifted so that the model's DCO phase read at the preset sits at least 3/8 LSB from a TDC threshold, and the two loops read the same error on every edge at all three corners. What is left at ff is the oscillator: the ring in the transistor loop runs 187 ppm off the fit at the preset code and gains about 12% more a thermometer code after the step. Before the shift, the `.ci/run` of commit 0b574a4 read 12.78, 21.34 and 13.64%, with the reads at ss and ff one LSB apart.

The pushing rows read the worse of two figures. The fast pushing is read 1.5 ns after a 1% supply step, while the header's gate filter still holds the gate, and the static pushing comes from runs that start the bias and its filter at their own operating point at each supply. The static figure is the worse one at every corner and wire load, because the bias's output follows VDD a little less than one for one, which adds about 0.05 %/% at every code. Both figures are worst at the slowest code (coarse 15, fine 31). The table is the dco bench in the `.ci/run` on a clean clone of commit 0a1fd77 (schematic), which read the same figures as that of commit 0b574a4. A `signoff sim` at ss devices with rscale and cscale 0.8 read 0.219 fast and 0.331 %/% static (commit 247f0ba).

| Run | Fast pushing | Static pushing | Row reads |
|---|---|---|---|
| tt | 0.104 %/% | 0.157 %/% | 0.157 %/% |
| tt, wire 2 | 0.104 %/% | 0.157 %/% | 0.157 %/% |
| ss | 0.133 %/% | 0.222 %/% | 0.222 %/% |
| ss, wire 2 | 0.134 %/% | 0.225 %/% | 0.225 %/% |
| ff | 0.095 %/% | 0.146 %/% | 0.146 %/% |
| ff, wire 2 | 0.096 %/% | 0.146 %/% | 0.146 %/% |
| sc | 0.161 %/% | 0.237 %/% | 0.237 %/% |
| sc, wire 2 | 0.161 %/% | 0.237 %/% | 0.237 %/% |

The logic's rows come from the flow bench, which runs the stock ORFS flow from the RTL through routing and times the routed design one corner at a time (Layout, below). The placed rows are the same flow stopped after the clock tree, which the layout fault reruns.

## Doubled wire loads

Nothing analog is drawn, so range, band overlap and pushing are rerun with every wire load doubled (`wire = 2`). Each cell gives the margin with the wire loads as estimated, the margin with them doubled, and the move.

<!-- atarin.datasheet wire -->
| Row | Limit | tt ×1 / ×2 (move) | ss ×1 / ×2 (move) | ff ×1 / ×2 (move) | sc ×1 / ×2 (move) |
|---|---|---|---|---|---|
| range_low | ≤ 3 GHz | 0.856 / 0.857 (+0.0011) | 1.3 / 1.3 (+0.0007) | 0.277 / 0.279 (+0.0019) | 0.626 / 0.627 (+0.001) |
| range_high | ≥ 4 GHz | 1.18 / 1.07 (-0.11) | 0.664 / 0.556 (-0.11) | 1.69 / 1.59 (-0.1) | 2.55 / 2.39 (-0.15) |
| band_overlap | ≥ 0.25 steps | 0.974 / 1.01 (+0.034) | 0.164 / 0.183 (+0.019) | 2.46 / 2.54 (+0.082) | 0.0739 / 0.0922 (+0.018) |
| pushing | ≤ 0.5 %/% | 0.343 / 0.342 (-0.00075) | 0.315 / 0.316 (+0.00055) | 0.368 / 0.367 (-0.00033) | 0.297 / 0.297 (-7e-05) |

Generated by `python3 -m atarin.datasheet` from the values.csv of the .ci/run on a clean clone of commit 508d9a9.
<!-- end atarin.datasheet wire -->

Doubling the wire loads lowers the highest frequency by 0.10 to 0.16 GHz and moves the lowest frequency, the overlap and the pushing by less than 0.1 in their own units, because the bank and ring capacitances are far larger than the 0.15 fF a net. The overlap grows by 0.02 to 0.08 of a step.

The thermometer step with doubled wire loads is a make target outside CI (`make therm-wire2`). On this design it gave a largest step of 3.77 MHz against 4 MHz and no step that fails to raise the frequency, over the same 8 seeds at tt (`signoff sim` of the therm bench at `wire = 2`, commit fbcab1c, schematic), against 3.73 MHz with the wire loads as estimated in the `.ci/run` above.

## Crossings

Each block's shortest bench is run once outside CI at the crossings that the specification's ranges allow: slow devices and cold, fast devices hot at the low supply, and the passives spread against the devices. The slow-cold crossing bound (design review, R48 and R50), so it became the fourth corner (sc) and is in the results table.

The four corners move the devices, the temperature, the supply and the passives together. A crossing takes one of them the other way, and each block's shortest bench is run once at each of the four below (`make crossings`, `benches/crossings.py`). Every figure is from the schematic with estimated wire loads, or from the model fitted to it at the crossing, as in the results table.

| Crossing | Devices | Temperature | Supply | rscale | cscale | `signoff sim` settings |
|---|---|---|---|---|---|---|
| ss_cold | ss | -10 °C | 0.665 V | 1.2 | 1.2 | `--corner ss --at temp=-10` |
| ff_hot_low | ff | 105 °C | 0.665 V | 0.8 | 0.8 | `--corner ff --at temp=105 --at vdd=0.665` |
| ss_rc_low | ss | 105 °C | 0.665 V | 0.8 | 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_rc_high | ff | -10 °C | 0.735 V | 1.2 | 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

The slow-cold crossing with low resistors (sc) bound and is a corner of its own, so it is not repeated here.

| Bench | Blocks it stands for |
|---|---|
| `dco` | oscillator, coarse and fine banks, thermometer, header, bias, counter and output buffer (wire loads as estimated) |
| `ripple` | bias and header against 5 mV of supply ripple at 20 MHz |
| `model` | the loop on the blocks fitted at the crossing: bandwidth, relock, ripple, cold lock and random jitter |
| `tdc_sweep` | TDC and count capture, the reference-phase sweep on transistors at the crossing's code near 4 GHz, octant edges 0 and 4 |

Two benches are not run at the crossings. The thermometer bench is left out, because its mismatch rows (`therm_step`, `therm_monotonic`) are set at tt alone, and the thermometer's reach at every crossing comes from the dco bench. The transistor loop is left out too, because the loop bench is the model bench followed by a long transistor run, and its rows (`lock_corners`, `model_agreement`) are set at tt, ss and ff.

### Results

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| dco | range_low | at most 3 GHz | 1.788 | 2.809 | 2.985 | 1.68 |
| dco | range_high | at least 4 GHz | 5.087 | 5.652 | 6.338 | 4.368 |
| dco | band_overlap | at least 0.25 steps | 0.3958 | 2.354 | 0.9812 | 1.546 |
| dco | pushing | at most 0.5 %/% | 0.1106 | 0.09008 | 0.2194 | 0.1271 |
| dco | therm_reach | at least 1 | 1.073 | 1.092 | 1.186 | 1.07 |
| dco | therm_reach_typical (tt row) | at least 1 | 1.073 | 1.092 | 1.186 | 1.07 |
| dco | clock_duty_3g | 45 to 55 % | 50.15 | 49.83 | 49.83 | 50 |
| dco | clock_duty_4g | 45 to 55 % | 50.16 | 49.79 | 49.84 | 50.05 |
| dco | counter_fmax | at most 0 | 0 | 0 | 0 | 0 |
| dco | ring_start_park | at least 1 | 1 | 1 | 1 | 1 |
| dco | ring_start_zero | at least 1 | 1 | 1 | 1 | 1 |
| ripple | ripple_jitter_typical (tt row) | at most 35 ps | 8.466 | 11.35 | 19.79 | 8.26 |
| model | random_jitter | at most 5 ps | 3.736 | 4.264 | 3.867 | 3.978 |
| model | ripple_jitter | at most 35 ps | 6.979 | 8.004 | 20.84 | 8.26 |
| model | relock | at most 128 cycles | 31 | 32 | 28 | 88 |
| model | bandwidth | 3 to 8 MHz | 5.09 | 5.039 | 4.968 | 4.836 |
| model | ripple_jitter_stretch (stretch) | at most 20 ps | 6.979 | 8.004 | 20.84 (missed) | 8.26 |
| model | cold_lock (stretch) | at most 3 us | 1.498 | 1.406 | 1.374 | 1.382 |
| model | supply_step_relock | at most 128 cycles | 0 | 70 | 42 | 41 |
| model | random_jitter_model_check | 0.55 to 1.6 | 1.313 | 1.07 | 1.129 | 1.238 |
| tdc | tdc_count_errors | at most 0 | 0 | 0 | 0 | 0 |
| tdc | tdc_illegal_codes | at most 0 | 0 | 0 | 0 | 0 |
| tdc | tdc_undecided_bits | at most 0 | 0 | 0 | 0 | 0 |
| tdc | tdc_aperture |  | 11 | 7.47 | 11.45 | 5.517 |
| tdc | tdc_f_ghz |  | 4.199 | 4.12 | 4.018 | 3.713 |

| Crossing | Bench | CPU-s | Result | Commit | Command |
|---|---|---|---|---|---|
| ss_cold | dco | 151 | ran | 31dea34 | `signoff sim -j 1 --out build/crossings/ss_cold/dco signoff/atarin.toml dco --corner ss --at temp=-10 --at wire=1` |
| ff_hot_low | dco | 157 | ran | 31dea34 | `signoff sim -j 1 --out build/crossings/ff_hot_low/dco signoff/atarin.toml dco --corner ff --at temp=105 --at vdd=0.665 --at wire=1` |
| ss_rc_low | dco | 161 | ran | 31dea34 | `signoff sim -j 1 --out build/crossings/ss_rc_low/dco signoff/atarin.toml dco --corner ss --at rscale=0.8 --at cscale=0.8 --at wire=1` |
| ff_rc_high | dco | 283 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ff_rc_high/dco signoff/atarin.toml dco --corner ff --at rscale=1.2 --at cscale=1.2 --at wire=1` |
| ss_cold | ripple | 270 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ss_cold/ripple signoff/atarin.toml ripple --corner ss --at temp=-10` |
| ff_hot_low | ripple | 292 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ff_hot_low/ripple signoff/atarin.toml ripple --corner ff --at temp=105 --at vdd=0.665` |
| ss_rc_low | ripple | 290 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ss_rc_low/ripple signoff/atarin.toml ripple --corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_rc_high | ripple | 404 | ran | cce9fb7 | `signoff sim --out build/a-ffrc-ripple signoff/atarin.toml ripple --corner ff --at rscale=1.2 --at cscale=1.2` |
| ss_cold | model | 687 | ran | ae37202 | `signoff sim -j 1 --out build/crossings/ss_cold/model signoff/atarin.toml model --corner ss --at temp=-10` |
| ff_hot_low | model | 698 | ran | 910a635+changes | `signoff sim -j 1 --out build/crossings/ff_hot_low/model signoff/atarin.toml model --corner ff --at temp=105 --at vdd=0.665` |
| ss_rc_low | model | 691 | ran | 0803b95 | `signoff sim -j 1 --out build/crossings/ss_rc_low/model signoff/atarin.toml model --corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_rc_high | model | 1059 | ran | cce9fb7 | `signoff sim --out build/a-ffrc signoff/atarin.toml model --corner ff --at rscale=1.2 --at cscale=1.2` |
| ss_cold | tdc | 1205 | ran | ec5eda4 | `/root/.pyenv/versions/3.11.7/bin/python3 benches/tdc_sweep.py --corner ss --edges 0,4 --coarse 2 --out build/crossings/ss_cold/tdc --temp -10` |
| ff_hot_low | tdc | 3819 | ran | 90de2d3 | `benches/tdc_sweep.py --corner ff --edges 0,4 --coarse 7 --out build/crossings/ff_hot_low/tdc --temp 105 --vdd 0.665` |
| ss_rc_low | tdc | 1387 | ran | 08af1a7 | `/root/.pyenv/versions/3.11.7/bin/python3 benches/tdc_sweep.py --corner ss --edges 0,4 --coarse 9 --out build/crossings/ss_rc_low/tdc --rscale 0.8 --cscale 0.8` |
| ff_rc_high | tdc | 3256 | ran | f85e2dd | `benches/tdc_sweep.py --corner ff --edges 0,4 --coarse 2 --out build/crossings/ff_rc_high/tdc --rscale 1.2 --cscale 1.2` |

Total CPU of the runs: 14,810 s, with the sweeps at ff_hot_low and ff_rc_high, which ran after the table was first drawn and were added to it by hand from their own run folders. The sweep at ff_rc_high moved its warm-up edge from the measured period ("only 7 settled ring cycles before the warm-up edge, warm-up edge moved to 4.5 ns") and ran through. Its coarse 2 is an estimate of the lock band and runs at 3.71 GHz, below the 4 GHz of the other sweeps, so its quarter period is 8% longer.

The sweep's rows are our own. `tdc_count_errors` counts decoded phase steps that are 4 LSB or more off the waveform's, `tdc_illegal_codes` counts TDC words that are not a Johnson code, and `tdc_undecided_bits` counts TDC and count bits between 20% and 80% of the supply when the logic reads them. `tdc_aperture` is the mean delay, over the swept edges, from the reference crossing half supply to the ring state that the flops decide on, and `tdc_f_ghz` is the ring frequency at the swept code.

### Aperture of the TDC

The aperture is the delay from the TDC clock (the dither delay's output, `ref_tdc`) crossing half supply to the ring state that the StrongARM flops decide on. The behavioural sense model decides at a fixed `tdc_aperture` of 7.5 ps. We measured it with the reference-phase sweep at fine 0 and thermometer 7 on a code near 4 GHz, where the quarter period is shortest. Edges 0 and 4 are the rising and falling crossings of pair 1. The count steps at edge 0, and the logic switches from the p6 capture to the p2 capture at edge 4. Each edge is swept in 1 ps steps over ±4 ps around the planned centre, and the aperture is the midpoint between the last point decoded in the octant below and the first decoded in the octant above.

| Where | Code | Ring | Edges | Centre | Aperture, edge 0 / 4 | Count errors | CPU-s | Run, commit |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 0, 7 | | 0 to 7 | | 7.5 ps (7.6 to 9.5 / 5.3 to 8.3) | 0 of 80 | | `make tdc-sweep` before the dither delay |
| ss | 2, 0, 7 | 4.06 GHz | 0, 4 | 7.5 ps | 11.13 / 11.05 ps | 0 of 20 | 1455 | `make tdc-sweep TDC_CORNER=ss TDC_EDGES=0,4`, ec5eda4 |
| ss | 2, 0, 7 | 4.06 GHz | 0, 4 | 11.0 ps | 10.79 / 10.83 ps | 0 of 20 | 1347 | `make tdc-sweep TDC_CORNER=ss TDC_EDGES=0,4`, 08af1a7 |
| ff | 4, 0, 7 | 4.80 GHz | 0 | 7.5 ps | 6.01 ps | 0 of 10 | 1889 | `make tdc-sweep TDC_CORNER=ff TDC_EDGES=0`, d34f6a2 |
| ss_cold | 2, 0, 7 | 4.20 GHz | 0, 4 | 7.5 ps | 11.00 / 11.00 ps | 0 of 20 | 1205 | `make crossings`, ec5eda4 |
| ss_rc_low | 9, 0, 7 | 4.02 GHz | 0, 4 | 11.0 ps | 11.46 / 11.44 ps | 0 of 20 | 1387 | `make crossings`, 08af1a7 |
| ff_hot_low | 7, 0, 7 | 4.12 GHz | 0, 4 | 6.0 ps | 7.46 / 7.48 ps | 0 of 20 | 3819 | `make crossings`, 90de2d3 |
| ff_rc_high | 2, 0, 7 | 3.71 GHz | 0, 4 | 6.0 ps | 5.52 / 5.52 ps | 0 of 20 | 3256 | `benches/crossings.py --only ff_rc_high/tdc`, f85e2dd |

At ss the flops decide 3.6 ps later than the 7.5 ps of tt, on both edges and at both temperatures, and the sweep centred on 7.5 ps found the decision between its last two points. At ff they decide 1.5 ps earlier, at 6.0 ps on edge 0, well inside the sweep. The sweep is now centred at 11.0 ps for ss and 6.0 ps for ff. The rerun at ss on that centre is in the table. At ff devices the sweep at ff_hot_low (105 °C, 0.665 V) ran on the 6.0 ps centre and found the decision at 7.5 ps, inside its span, and the sweep at ff_rc_high (-10 °C, slow passives) found it at 5.52 ps, while the ff corner itself was not swept again on its own centre. The sense model's single 7.5 ps is therefore 3.6 ps early at ss and 1.5 ps late at ff. Count errors, illegal codes and undecided bits were 0 in every sweep. The tt figure comes from a sweep of the macro before the dither delay, whose reference edges were taken at ref, which then clocked the flops. It was not rerun on this macro.

### Misses and failures

Every row of the specification that the dco, ripple and model benches print is met at the four crossings. The closest is `range_low` at ss_rc_low, where the slowest band runs at 2.985 GHz against 3 GHz. The small capacitors shrink the banks' reach, and the low resistors raise the bias current. At every corner the margin is 0.18 GHz or more, so the crossing binds, and `range_low_rc_low` in `signoff/atarin.toml` now holds the dco bench there in every run.

The same crossing takes the header's headroom. The fitted header conductance is 1.5 mS against 0.21 to 0.49 mS at the other crossings, the ring follows the supply (fit supply coefficient 3.5 against 1.0 to 2.1), and pushing reads 0.219 %/%. The ripple jitter rises to 19.8 ps on the ripple bench and 20.8 ps on the model bench. That meets `ripple_jitter` (35 ps) but misses the stretch row at 20 ps, which gates nothing. It is the case named in the design facts, where low resistors at slow devices take the most headroom from a current-source header, and it is not mended here.

The supply-step relock reads 0 cycles at ss_cold, which the bench gives when the 16-cycle hold within one TDC step starts at the droop itself, so the loop there rides through the 3% step without leaving one step of error.

At ff_rc_high the model and ripple benches used to stop before any loop figure, with "spread1: code (5, 0, 7) has 1 whole cycles of 2" (design review R55), because each segment's window was planned from a guessed frequency. With the windows planned from measured frequencies both run through there and meet every row (`signoff sim` of commit cce9fb7, model). The lock codes are coarse 1, fine 0 at FCW 16 and coarse 5, fine 1 at FCW 12, the relock after the warm drift takes 88 cycles, the longest of any crossing, and the ripple jitter reads 8.26 ps on both benches. The transistor ripple transfer at the FCW 16 lock code is 0.099 MHz/mV against 0.179 from the fit, so the model's ripple figure there errs on the high side. Several of its fixed-code runs collapsed and ran again at half the step, so the model bench took 1059 CPU-s, 170 of them in the ripple-transfer run.

The sweep at ff_hot_low ran with 0 count errors, illegal codes and undecided bits in 3819 CPU-s. At ff_rc_high the sweep first stopped in its warm-up with "only 7 settled ring cycles before the warm-up edge" at coarse 2, the same kind of planning from a guessed frequency as R55. The sweep now runs such a warm-up again with its edge 9 measured periods after the settle, and rerun there it ran through with 0 count errors, illegal codes and undecided bits in 3256 CPU-s (commit f85e2dd). A sweep at ff devices takes about 170 CPU-s a simulated nanosecond against 50 to 90 at ss, for reasons not found.

The commit column gives the head of the tree recorded with each run. The dco, ripple and model benches, the circuits and the model are the same from commit ae37202 through every commit in the table, and the changes between them are in the sweep, the crossings script and the documents. `+changes` marks a run recorded with uncommitted edits, which were in the sweep and the documents. The retime was re-centred after these runs (commit 142020f). The dco bench does not load the ring with the retime, and the ripple, model and sweep runs were not repeated on the new retime.

The loop bench's behavioural settle at sc is recorded outside CI too (`make settle-sc`, model). At FCW 16 the loop holds lock from cycle 39 after one re-acquisition step (coarse 6, fine 20 to 19), and at FCW 13 from cycle 39 after one re-acquisition step of two fine codes (coarse 10, fine 12 to 10).

## Range over every combination

`make range-sweep` runs the dco bench's band runs at the 48 combinations of tt, ss and ff devices, -10 and 105 °C, 0.665 and 0.735 V, and rscale and cscale of 0.8 and 1.2 each (schematic, `benches/range_sweep.py`, three points at once). The range is designed to 2.85 GHz at the bottom and 4.2 GHz at the top of the range at every point. The table gives the sweep on commit 80a1e30, the design as it stands (5,881 CPU-s, every point ran), beside the same sweep on commit 8ee0d72, before the bias was changed (4,812 CPU-s).

| Devices | Temp (°C) | Supply (V) | rscale | cscale | fmin (GHz) | fmax (GHz) | Overlap (steps) | fmin, fmax before (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt | -10 | 0.665 | 0.8 | 0.8 | 2.865 | 6.169 | 1.535 | 2.979, 6.388 |
| tt | -10 | 0.665 | 0.8 | 1.2 | 2.337 | 6.188 | 0.7466 | 2.432, 6.408 |
| tt | -10 | 0.665 | 1.2 | 0.8 | 2.084 | 4.615 | 1.608 | 2.143, 4.732 |
| tt | -10 | 0.665 | 1.2 | 1.2 | 1.693 | 4.632 | 0.8103 | 1.741, 4.749 |
| tt | -10 | 0.735 | 0.8 | 0.8 | 2.862 | 6.159 | 1.841 | 2.981, 6.389 |
| tt | -10 | 0.735 | 0.8 | 1.2 | 2.344 | 6.18 | 0.9595 | 2.443, 6.409 |
| tt | -10 | 0.735 | 1.2 | 0.8 | 2.09 | 4.623 | 1.848 | 2.151, 4.746 |
| tt | -10 | 0.735 | 1.2 | 1.2 | 1.704 | 4.641 | 0.9751 | 1.754, 4.763 |
| tt | 105 | 0.665 | 0.8 | 0.8 | 2.783 | 5.789 | 1.57 | 2.928, 6.054 |
| tt | 105 | 0.665 | 0.8 | 1.2 | 2.284 | 5.801 | 0.7593 | 2.406, 6.067 |
| tt | 105 | 0.665 | 1.2 | 0.8 | 2.066 | 4.428 | 1.615 | 2.141, 4.574 |
| tt | 105 | 0.665 | 1.2 | 1.2 | 1.686 | 4.439 | 0.7954 | 1.748, 4.585 |
| tt | 105 | 0.735 | 0.8 | 0.8 | 2.801 | 5.835 | 1.78 | 2.956, 6.12 |
| tt | 105 | 0.735 | 0.8 | 1.2 | 2.305 | 5.848 | 0.9189 | 2.435, 6.133 |
| tt | 105 | 0.735 | 1.2 | 0.8 | 2.081 | 4.463 | 1.798 | 2.161, 4.617 |
| tt | 105 | 0.735 | 1.2 | 1.2 | 1.702 | 4.474 | 0.9248 | 1.768, 4.628 |
| ss | -10 | 0.665 | 0.8 | 0.8 | 2.944 | 6.53 | 0.9325 | 3.079, 6.794 |
| ss | -10 | 0.665 | 0.8 | 1.2 | 2.374 | 6.547 | 0.3236 | 2.484, 6.811 |
| ss | -10 | 0.665 | 1.2 | 0.8 | 2.156 | 4.923 | 1.045 | 2.228, 5.072 |
| ss | -10 | 0.665 | 1.2 | 1.2 | 1.73 | 4.938 | 0.4027 | 1.788, 5.087 |
| ss | -10 | 0.735 | 0.8 | 0.8 | 2.946 | 6.532 | 1.231 | 3.089, 6.815 |
| ss | -10 | 0.735 | 0.8 | 1.2 | 2.384 | 6.551 | 0.5307 | 2.502, 6.833 |
| ss | -10 | 0.735 | 1.2 | 0.8 | 2.16 | 4.929 | 1.276 | 2.236, 5.085 |
| ss | -10 | 0.735 | 1.2 | 1.2 | 1.739 | 4.946 | 0.5664 | 1.801, 5.102 |
| ss | 105 | 0.665 | 0.8 | 0.8 | 2.82 | 6.033 | 0.9991 | 2.985, 6.338 |
| ss | 105 | 0.665 | 0.8 | 1.2 | 2.291 | 6.043 | 0.3632 | 2.429, 6.349 |
| ss | 105 | 0.665 | 1.2 | 0.8 | 2.107 | 4.655 | 1.073 | 2.2, 4.837 |
| ss | 105 | 0.665 | 1.2 | 1.2 | 1.7 | 4.664 | 0.414 | 1.776, 4.847 |
| ss | 105 | 0.735 | 0.8 | 0.8 | 2.85 | 6.107 | 1.218 | 3.031, 6.446 |
| ss | 105 | 0.735 | 0.8 | 1.2 | 2.32 | 6.118 | 0.5107 | 2.472, 6.458 |
| ss | 105 | 0.735 | 1.2 | 0.8 | 2.125 | 4.697 | 1.243 | 2.223, 4.892 |
| ss | 105 | 0.735 | 1.2 | 1.2 | 1.718 | 4.707 | 0.5322 | 1.799, 4.903 |
| ff | -10 | 0.665 | 0.8 | 0.8 | 2.73 | 5.707 | 2.373 | 2.821, 5.879 |
| ff | -10 | 0.665 | 0.8 | 1.2 | 2.26 | 5.728 | 1.333 | 2.337, 5.9 |
| ff | -10 | 0.665 | 1.2 | 0.8 | 1.976 | 4.25 | 2.439 | 2.022, 4.338 |
| ff | -10 | 0.665 | 1.2 | 1.2 | 1.631 | 4.267 | 1.361 | 1.668, 4.356 |
| ff | -10 | 0.735 | 0.8 | 0.8 | 2.723 | 5.69 | 2.705 | 2.818, 5.869 |
| ff | -10 | 0.735 | 0.8 | 1.2 | 2.264 | 5.712 | 1.571 | 2.345, 5.892 |
| ff | -10 | 0.735 | 1.2 | 0.8 | 1.98 | 4.255 | 2.72 | 2.028, 4.35 |
| ff | -10 | 0.735 | 1.2 | 1.2 | 1.641 | 4.274 | 1.546 | 1.68, 4.367 |
| ff | 105 | 0.665 | 0.8 | 0.8 | 2.691 | 5.439 | 2.371 | 2.809, 5.652 |
| ff | 105 | 0.665 | 0.8 | 1.2 | 2.238 | 5.452 | 1.323 | 2.339, 5.665 |
| ff | 105 | 0.665 | 1.2 | 0.8 | 1.989 | 4.143 | 2.393 | 2.048, 4.252 |
| ff | 105 | 0.665 | 1.2 | 1.2 | 1.647 | 4.154 | 1.353 | 1.696, 4.263 |
| ff | 105 | 0.735 | 0.8 | 0.8 | 2.7 | 5.465 | 2.645 | 2.825, 5.69 |
| ff | 105 | 0.735 | 0.8 | 1.2 | 2.253 | 5.479 | 1.515 | 2.359, 5.704 |
| ff | 105 | 0.735 | 1.2 | 0.8 | 2.001 | 4.169 | 2.617 | 2.063, 4.285 |
| ff | 105 | 0.735 | 1.2 | 1.2 | 1.661 | 4.181 | 1.505 | 1.713, 4.297 |

| Worst point | Before (commit 8ee0d72) | Commit f10a3f3 | Now (commit 80a1e30) |
|---|---|---|---|
| Highest fmin | 3.089 GHz (ss, -10 °C, 0.735 V, rscale and cscale 0.8) | 2.845 GHz (ss, -10 °C, 0.665 V, rscale and cscale 0.8) | 2.946 GHz (ss, -10 °C, 0.735 V, rscale and cscale 0.8) |
| Lowest fmax | 4.252 GHz (ff, 105 °C, 0.665 V, rscale 1.2, cscale 0.8) | 4.010 GHz (the same point) | 4.143 GHz (the same point) |
| Least overlap | 0.312 steps (ss, -10 °C, 0.665 V, rscale 0.8, cscale 1.2) | 0.333 steps (the same point) | 0.324 steps (the same point) |

The beta multiplier now runs in weak inversion, so its current goes as n·Vt·ln 8 / R1 instead of rising as the mobility falls. On commit f10a3f3 the reference was 11% below the old one (R1 10.2k, R2 10.8k), and the bottom of the range was within 2.85 GHz at every point that ran, but the thermometer bench's worst seed then read 4.04 MHz against 4.0 (`signoff sim`, commit d2d8f2c). The design takes R1 9.75k and R2 10.35k, 7% below the old reference, which holds the thermometer step (3.90 MHz) and `range_low_crossing` (2.946 GHz against 3.0). The aims of the sweep are missed at both ends. The bottom is over 2.85 GHz at four points, all at -10 °C with rscale and cscale 0.8 (2.862 and 2.865 GHz with tt devices, 2.944 and 2.946 GHz with ss devices), and the top is under 4.2 GHz at four points, all ff devices at 105 °C with rscale 1.2 (4.143 to 4.181 GHz). The resistors' spread moves the current by about 1.56 times from rscale 0.8 to 1.2, because both the beta multiplier and the Vgs/R leg go as 1/R, so the current that moves one end moves the other. A coarse bank of MOS varactors that follows the fine bank met both aims at the points that set them (trial copies, failure notes, Oscillator margin) but is not committed. The sweep on commit f10a3f3 lost two points (ss at 105 °C and ff at -10 °C, both 0.735 V, rscale 1.2, cscale 0.8) to the bench's start check after time-step collapses, and on commit 80a1e30 every point ran.

## Mismatch in the detector and the output buffer

The TDC's eight decision points and the clock's duty cycle depend on matched pairs, in the StrongARM flops and in the output buffer's level restorer. `make detector-mismatch` measures both at tt over 8 fixed seeds of threshold mismatch (schematic, commit 34ee02a). Each seed draws a threshold shift of 10 mV sigma (`delvtrand`) for every device of the bias, the oscillator with its header, banks and thermometer, the reference buffer, the dither delay, the eight flops and the output buffer, from the seed and the instance's place in the macro. The same deck without mismatch is the reference. The counter and the retime are left out of the deck, so their load on p0, p2 and ref_tdc is missing in both.

Each decision point is found by bisection of the reference phase rather than by the whole sweep, which takes about an hour of CPU a seed. A run places one reference edge near each of the eight octant boundaries, three ring cycles apart, after a warm-up that fits the ring's period, as the sweep does. The advance of an edge is how far ref_tdc precedes the crossing of its ring pair, read off the waveform, and the TDC word read before the next edge says on which side of the boundary the flops decided. Five runs halve a window of 16 ps around 7.5 ps for every boundary at once, each read aimed to make up for the same boundary's miss in the run before, and the decision point is the middle of what is left (within 0.29 ps at every boundary and seed). Without mismatch the flops decide 8.25 to 8.29 ps ahead of the crossing at coarse 4, fine 0, thermometer 7 (4.07 GHz). The offsets below are each seed's decision points less those, in ps and in LSB of the seed's own period at that code (the period over 8).

| Seed | Ring | LSB | Edge 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Duty, 4 / 3 GHz code | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 101 | 3.62 GHz | 34.6 ps | +0.01 | +0.51 | -0.99 | -0.48 | -1.48 | -0.98 | +0.52 | +0.52 | 50.87 / 50.76 % | 594 s |
| 202 | 2.91 GHz | 42.9 ps | -1.43 | +0.60 | -0.81 | -0.28 | +0.26 | -1.17 | -1.12 | -0.54 | 49.21 / 49.29 % | 762 s |
| 303 | 5.51 GHz | 22.7 ps | -0.50 | -0.37 | -0.38 | +1.11 | +1.12 | +0.12 | +1.63 | +0.12 | 51.38 / 51.22 % | 664 s |
| 404 | 2.09 GHz | 59.9 ps | -0.81 | -1.22 | +1.83 | -1.97 | +0.75 | +0.42 | -2.76 | +1.16 | 49.77 / 49.68 % | 1141 s |
| 505 | 2.58 GHz | 48.4 ps | +0.11 | +0.70 | +1.28 | -1.60 | -0.41 | -1.95 | -2.41 | +0.83 | 49.02 / 49.28 % | 938 s |
| 606 | 3.50 GHz | 35.7 ps | +0.01 | +0.03 | -0.45 | -0.43 | +0.59 | -1.40 | +0.09 | +0.57 | 49.90 / 49.91 % | 660 s |
| 707 | 2.49 GHz | 50.3 ps | -1.37 | -1.26 | +0.37 | -1.00 | +0.65 | +0.80 | -1.72 | -0.46 | 45.33 / 45.74 % | 911 s |
| 808 | 2.57 GHz | 48.6 ps | -2.40 | +0.23 | -0.14 | -0.02 | +2.41 | -0.30 | -1.87 | -1.23 | 47.83 / 48.22 % | 856 s |
| none | 4.07 GHz | 30.7 ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49.98 / 49.98 % | 529 s |

Edge offsets are in ps, and the ring is the frequency at the code of the decision points.

| Figure, over the 8 seeds | Value |
|---|---|
| Largest offset in ps | 2.76 ps (seed 404, edge 6), 0.046 LSB |
| Largest offset in LSB | 0.072 LSB (seed 303, edge 6), 1.63 ps |
| rms offset of the 64 decision points | 1.12 ps, 0.026 LSB |
| Duty cycle at the 4 GHz code, mean, sigma, worst | 49.16 %, 1.90 %, 45.33 % (seed 707) |
| Duty cycle at the 3 GHz code, mean, sigma, worst | 49.26 %, 1.70 %, 45.74 % (seed 707) |

The offsets agree with the design review's estimate of 1 to 3 ps and stay under 0.1 LSB. The duty cycle is read at the codes that give 4 and 3 GHz without mismatch (4, 4, 7 and 9, 10, 7, from the dco bench at tt), with the clock into 40 fF. The worst seed comes within 0.33 points of the project row's lower limit of 45%.

Mismatch also moves the ring's frequency at one code much further than the thermometer bench's 14%, which leaves the bias without mismatch. At coarse 4, fine 0 the seeds run at 2.09 to 5.51 GHz against 4.07 GHz, so the LSB of a seed is 22.7 to 59.9 ps, and at the 4 GHz code the rings of the seeds run at 2.05 to 5.41 GHz. With every bank off five of the eight seeds would stay below 4 GHz, by the dco bench's 5.35 GHz at tt scaled with each seed's ratio to the run without mismatch (estimate), so the range under mismatch is not met.

The target ran the deck without mismatch and the 8 seeds, three at a time, in 7,056 CPU-s, 6,527 of them for the seeds (109 CPU-minutes). The slow seeds cost the most, because their runs hold more time for the same ring cycles.

## Supply ripple

The ripple rows take one figure, from the behavioural ripple run on the fit of the probe, the spread and the FCW 16 lock run. The model bench and the ripple bench both make exactly these runs, so at tt they print the same value, and `ripple_jitter_typical` repeats `ripple_jitter` there. The ripple bench also holds the FCW 16 lock code on transistors with the 20 MHz, 5 mV peak-to-peak ripple on VDD and fits a 20 MHz sine to the cycle-by-cycle frequency. That transfer, in MHz per mV of ripple amplitude, is printed beside the same transfer from the fit's ring supply model.

| Corner | Ripple jitter (model) | Transfer on transistors | Transfer of the fit | Run |
|---|---|---|---|---|
| tt | 9.78 ps | 0.251 MHz/mV, −10.9° | 0.282 MHz/mV, −0.7° | ripple bench, `.ci/run` on a clean clone of commit 0a1fd77 |
| ss | 10.11 ps | 0.308 MHz/mV, +4.6° | 0.484 MHz/mV, −0.8° | ripple bench, `signoff sim` of commit 83e42c9 |
| ff | 10.36 ps | 0.348 MHz/mV, −32.6° | 0.265 MHz/mV, −0.6° | ripple bench, `signoff sim` of commit 83e42c9 |
| sc | 11.59 ps | 0.571 MHz/mV, −5.0° | 0.624 MHz/mV, −0.4° | model bench, `signoff sim` of commit 4824067 |
| ff, rscale and cscale 1.2 | 8.26 ps | 0.099 MHz/mV, −6.1° | 0.179 MHz/mV, −0.8° | model bench, `signoff sim` of commit cce9fb7 |

The fit's transfer lies from 24% below to 81% above the transistors'. The fit takes its supply coefficient and header conductance from ±1% supply steps read 0.6 ns after the step, inside the ring supply's overshoot, which is the likely cause (not verified). The ripple row is therefore an estimate of about that accuracy, and it holds with more than 20 ps of margin at every corner.

## Power

The analog macro and the logic draw their power from 0.70 V supplies. The figures are at FCW 16 (4 GHz) for the macro and at the worse of FCW 16 and 12 for the logic.

| Block | tt | ss | ff | Source and run |
|---|---|---|---|---|
| Analog macro (bias, header, ring and banks, reference buffer, dither delay, TDC, counter, retime, output buffer into 40 fF) | 1.67 mW | 1.38 mW | 2.13 mW | schematic, loop bench transistor run at 4 GHz, mean over the reference cycles after the phase step |
| Logic at 250 MHz | 0.825 mW | – | – | routed netlist with its extracted parasitics at the TT libraries, activity from a zero-delay replay of a locked run (flow bench) |
| Total | 2.50 mW | – | – | |

The macro's and the logic's figures in this table come from the `.ci/run` on a clean clone of commit 07d64a1. The loop bench measures the macro as one supply, and the split by block below comes from a run of its own. The specification's limit of 30 mW applies at tt.

The split by block is measured outside CI by `make power-blocks` (schematic). It runs the whole analog macro at a fixed code, with the reference through the kit's line driver and 200 Ω, the dither code written just after every reference edge as the logic writes it, so that the edges of the measured cycles are delayed by codes 7, 52 and 18, and the clock output into 40 fF. A first run at each corner reads four fine codes of the corner's 4 GHz band with the reference held low, and the code nearest 4 GHz is interpolated in period from them. The power run then reads the ring with the reference running and must be within one fine step of 4 GHz. Each block's figure is VDD times the mean current into its VDD pins over three whole reference cycles, after one cycle that settles the flops, the retime and the dither ramp. The currents come from ngspice's probes on the pins (`.probe`), so the bench places the macro's own instances at the top of its deck, read from the macro's netlist with the oscillator's instances in place of its own. The netlist is not edited, and no source stands between blocks. The header feeds the ring, so the power that the ring takes at its vring pin is counted as the ring's, and the header keeps the rest of its current's power (the drop across it). The blocks add up to the macro's own supply in the same run to better than one part in a million at every corner.

| Block | tt | ss | ff |
|---|---|---|---|
| Bias and header | 0.636 mW | 0.485 mW | 0.882 mW |
| Ring, banks and thermometer | 0.844 mW | 0.710 mW | 1.054 mW |
| Reference buffer | 0.9 µW | 0.8 µW | 1.1 µW |
| Dither delay | 50.0 µW | 54.6 µW | 45.4 µW |
| TDC, 8 flops | 4.4 µW | 4.0 µW | 4.8 µW |
| Counter | 23.2 µW | 19.5 µW | 28.7 µW |
| Retime | 10.6 µW | 8.8 µW | 13.3 µW |
| Output buffer into 40 fF | 0.112 mW | 0.113 mW | 0.111 mW |
| Sum of the blocks | 1.6805 mW | 1.3949 mW | 2.1401 mW |
| Macro supply, same run | 1.6805 mW | 1.3949 mW | 2.1401 mW |
| Code (coarse, fine, thermometer) | 4, 3, 7 | 2, 3, 7 | 8, 2, 7 |
| Ring with the reference running | 4.002 GHz | 4.001 GHz | 4.007 GHz |
| Distance from 4 GHz | 0.10 fine step | 0.08 fine step | 0.32 fine step |
| CPU of the run | 405 s | 313 s | 512 s |

The runs are `make power-blocks` on commit 29b0ff9 at tt and ss and on commit 9d81dbc at ff, with the same deck and measurement. At ff the first reference edge comes at 2.13 ns instead of 2.0 ns, because the time step collapsed at every step from 2 down to 1.4 ps, the last time at 2.03 ns at a coarse bank's plate, just after the first edge. The totals agree with the loop bench's transistor runs within 1.1% (1.67, 1.38 and 2.13 mW). The reference driver, a kit cell on a supply of its own outside the macro, takes 0.2 to 0.3 µW more. The blocks' input currents from the code lines are not counted, because the logic drives them, and they are static except for the dither code.

The logic's activity is that of its own nets. The flow bench records the logic bench's cold starts at FCW 16 and 12 around its reference-cycle model of the macro (2,642 and 2,708 cycles), replays their inputs into the routed netlist in Icarus with the kit's behavioural cells at zero delay, checks every output against the RTL's on every edge, and dumps the last 2,000 cycles, all of them in lock. OpenSTA reads that VCD with every one of the 44,454 pins annotated. At FCW 12 the logic takes 0.505 mW internal, 0.319 mW switching and 1 µW leakage, of which 0.268 mW is in the flops and 0.212 mW in the clock tree. Zero delay counts no glitches, so the switching power is a floor. The flow's default activity read 13.3 mW for this logic in the design review (R63), which is not a figure.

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
| ref_clk | in | reference clock |
| rst_n | in | asynchronous reset with synchronous release. It must stay low for at least 100 µs after VDD is within its range, about seven time constants of the header's gate filter at ss (13.8 µs each), so that the header current and the ring have settled before the band search. An earlier release can end in cal_fail. |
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

Drawn by `make wake-plot WAKE_RUN=build/signoff/atarin/spec/model/tt` from the model bench at tt in the `.ci/run` on a clean clone of commit 07d64a1 (model, 638 s of CPU). Cycle 0 is the reference edge that the standby write follows, and each row gives the first edge after which the logic's trace shows the phase.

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
| hold within one LSB starts | 84 (+20 °C), 77 (-20 °C) | 16 | relock of 35 and 28 cycles from the wake write |
| lock flag | 100 (+20 °C), 93 (-20 °C) | | asserted after the 16-cycle hold |

The PI resumes on cycle 77, 29 cycles after the wake write, whatever the drift, unless the fine step would pass an end of the bank. Coarse is then stepped and the fine search runs again, which takes longer. The specification's relock limit is 128 cycles.

## Tuning curves

![Tuning curves](tuning_curves.png)

Drawn by `make dco-plot` from `signoff sim` runs of the dco bench on this design, one corner each (schematic). The left panel gives both ends of every coarse band and the right one the fine steps around the 4 GHz code.

## Lock transient and step response

![Lock transient](lock_transient.png)

![Phase-step response](step_response.png)

Both were drawn by `python3 -m atarin.plots --run build/signoff/atarin/spec/loop/tt --label ... --out doc` (`make plots` runs the same on a `signoff sim` folder) from the loop bench at tt in the `.ci/run` on a clean clone of commit 0a1fd77 (734 s of CPU), the run of the results table, and each names that run along its foot. The lock transient is the behavioural settle at FCW 16 from preset codes, with a 16 LSB step of the reference phase at cycle 7 (model). The thermometer clamps at 0, and after 4 cycles beyond 4 LSB the logic re-acquires (shaded) from the integral kept before the step. Tracking resumes at cycle 37, the 16-cycle hold within one LSB starts at cycle 39 (`settle_lock_cycle`), and the lock flag follows when the hold is complete. The step response is the phase error at the reference edges from the ring waveform after the small step of -4 LSB in lock, for the transistor loop (schematic) and the fitted model (model), the comparison behind `model_agreement`. Every reference edge of both runs is shifted by 0.25 LSB, which puts the model's read at the preset farthest from a TDC threshold (`reference_shift_lsb`).

## Random jitter by source

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the budget (`atarin/budget.py`) combines the ring's impulse sensitivity from 24 charge kicks in one transient, device noise from `.noise` at 24 instants of the cycle, the header's output current noise with the bias connected, the quantization of the thermometer and of the TDC, and the dither delay, each shaped by the loop's transfer at the normalized gains and integrated from 10 kHz to 100 MHz.

| Source, ps rms at FCW 12 (the worse FCW at every corner) | tt | ss | ff | sc |
|---|---|---|---|---|
| TDC quantization, T/8, white with the dither | 2.97 | 3.01 | 3.01 | 2.98 |
| Header and bias current noise, after the gate filter | 1.24 | 1.12 | 1.44 | 1.03 |
| Ring devices, thermal and flicker | 0.77 | 0.96 | 0.65 | 0.60 |
| Thermometer quantization after the sigma-delta | 0.55 | 0.51 | 0.61 | 0.35 |
| Dither delay left after the subtraction | 0.05 | 0.10 | 0.03 | 0.13 |
| Reference path and dither delay edges | 0.03 | 0.08 | 0.02 | 0.08 |
| Total, FCW 12 (`rj_ps`) | 3.36 | 3.39 | 3.46 | 3.21 |
| Total, FCW 16 | 3.39 | 3.05 | 4.06 | 3.08 |
| Seeded behavioural run sized from the budget, before it started at lock | 4.81 | 5.71 | 6.40 | 2.79 |
| Seeded behavioural run from the lock state, rms of four windows (`rj_model_ps`) | 2.49 | 2.75 | 2.20 | 2.55 |
| Budget's figure for that run (`rj_model_budget_ps`) | 2.15 | 2.08 | 2.21 | 1.96 |

All figures are estimates from the model bench. The header and total rows come from the `.ci/run` on a clean clone of commit 28942a7, with the gate filter's resistor at 96k, and the other rows from the CI run above, before it (2.44, 1.82, 3.22 and 1.95 ps for the header and 3.95, 3.68, 4.50 and 3.64 ps in all then).

The free-running phase noise of the ring at its FCW 12 code (about 3 GHz), from the same budget inputs in the `.ci/run` of commit 28942a7 (estimate), in dBc/Hz:

| Offset, source | tt | ss | ff | sc |
|---|---|---|---|---|
| 1 MHz, ring devices | -97.5 | -95.3 | -98.6 | -99.6 |
| 1 MHz, header and bias | -91.0 | -92.9 | -88.5 | -92.7 |
| 1 MHz, both | -90.1 | -90.9 | -88.1 | -91.9 |
| 10 MHz, ring devices | -117.6 | -115.4 | -118.7 | -119.7 |
| 10 MHz, header and bias | -116.0 | -115.6 | -116.5 | -117.7 |
| 10 MHz, both | -113.7 | -112.5 | -114.5 | -115.6 |

Before the gate filter's resistor went from 12k to 96k, the budget gave -82.9 dBc/Hz at 1 MHz and -113.5 dBc/Hz at 10 MHz at tt. The ring's figure of merit, L(1 MHz) less 20 log(f0/1 MHz) plus 10 log(P/1 mW), with P taken as 0.88 of the loop bench's macro power (the share of the ring, banks, bias and header in `make power-blocks` at tt), is about -158 dB at tt, -160 dB at ss and -155 dB at ff (estimate). The bound for a ring of inverters of that power is about -165 dB at room temperature, from the minimum phase noise derived in "Phase Noise and Jitter in CMOS Ring Oscillators" (A. A. Abidi, IEEE Journal of Solid-State Circuits, 2006), in its section on the minimum phase noise of a ring. The seeded behavioural run at FCW 16 checks the loop shaping: its oscillator carries seeded ring and header noise sized from the budget, and the run's timing at the reference edges is compared with the budget's figure for the same noise, band and quantizers.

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

The ratio now has a mean of 0.99 and a standard deviation of 0.064, so three standard deviations span 0.80 to 1.18. The row's limits of 0.55 and 1.6 still come from the scatter before the sense model was mended, and have not been drawn again. The `.ci/run` of commit 07d64a1, with the re-centred retime, reads 1.16 at tt, 1.32 at ss, 1.00 at ff and 1.30 at sc. The tt figure lies within that span, and ss and sc lie outside it, so the budget's figure at the slow devices, or the scatter there, needs a look before the limits are tightened.

The plot below was drawn by `python3 -m atarin.jitter_plot --run build/signoff/atarin/spec/model/tt` (`make jitter-plot` runs the same on a `signoff sim` folder) from the model bench at tt in the `.ci/run` on a clean clone of commit 07d64a1, the run of the wake-up timing above and of the table (estimate). Its totals are 3.95 ps at FCW 12 and 3.39 ps at FCW 16.

![Phase noise by source at tt](random_jitter_tt.png)

## Layout

The logic is placed and routed by the stock ORFS flow on the ASAP7 RVT cells (`flow/`, bench `flow`). It takes 1,478 µm² of cells (12,650 cells, without fill, decap and tap cells) in a core of 2,928 µm² and a die of 58.3 × 58.3 µm (3,397 µm²), with no routing or antenna violation. Timed from the routed database with the flow's extracted parasitics, one corner at a time with a 5% derate, it has +0.280 ns of setup slack (slow libraries) and +0.027 ns of hold slack (fast libraries), the worst of both corners, and the reset's recovery and removal read +1.855 and +0.043 ns at their worst (flow bench in the `.ci/run` on a clean clone of commit 07d64a1, 2738 CPU-s). The flow's own final report, with both corners in one session, agrees within 1 ps.

![Routed logic](layout.png)

Drawn by `make layout-plot` from the `6_final.gds` of `make flow` with the klayout module, metals 3 to 7 in the platform's colours.

The analog macro is not drawn, so its area is an estimate from the schematic (`make area`, `atarin/area.py`). Each fin of a transistor takes one fin pitch (27 nm) by one contacted gate pitch (54 nm), from the ASAP7 PDK Design Rule Manual (sections 3.3 and 3.4), and a 40 nm device takes two gate pitches a fin, because the kit's gate is 20 nm long. We multiply this by 2.5 for wells, contacts, diffusion breaks and spacing, an assumption between the kit's INVx1 (about 5 times its fins) and a long multi-finger device (about 1.7 times). The header's 2 pF decoupling and the varactors of the banks and the thermometer are transistors and are counted in their fins.

The header's 100 pF gate filter is taken as a PMOS capacitor to vdd. At the header's source-gate voltage of 0.265 V a 20 nm fin gives 0.044 fF in the kit model at tt (`make mos-cap`), which is 12.1 fF/µm² with the same overhead. The bank and dither capacitors must be linear, so they are taken as MOM capacitors at an assumed 2 fF/µm², because the kit has no capacitor device to take a density from. The estimated wire loads and the five bias resistors (1.28 MΩ in all) are left out, because the kit has no resistor device.

| Block | Transistors | Fins | Device area (µm²) | Capacitance (pF) | Capacitor area (µm²) | Total (µm²) |
|---|---:|---:|---:|---:|---:|---:|
| bias | 11 | 253 | 1.8 | 100.000 | 8,284.1 | 8,285.9 |
| header | 2 | 23,840 | 173.8 | 0.000 | 0.0 | 173.8 |
| ring | 36 | 7,156 | 51.2 | 0.000 | 0.0 | 51.2 |
| banks | 368 | 2,952 | 18.9 | 1.068 | 534.0 | 552.9 |
| thermometer | 102 | 3,750 | 27.2 | 0.000 | 0.0 | 27.2 |
| refbuf | 4 | 62 | 0.2 | 0.000 | 0.0 | 0.2 |
| ref_dither | 135 | 501 | 1.8 | 0.477 | 238.5 | 240.3 |
| TDC (strongarm) | 200 | 608 | 2.2 | 0.000 | 0.0 | 2.2 |
| counter | 121 | 271 | 1.0 | 0.000 | 0.0 | 1.0 |
| retime | 194 | 268 | 1.0 | 0.000 | 0.0 | 1.0 |
| outbuf | 12 | 186 | 0.7 | 0.000 | 0.0 | 0.7 |
| **Macro** | 1,185 | 39,847 | 279.9 | 101.545 | 9,056.6 | 9,336.5 |

The macro comes to about 9,340 µm², 2.7 times the logic's die. The gate filter takes 8,284 µm² of it (89%), and every transistor together takes 280 µm². The gate filter is therefore the block to revisit if area matters: a larger resistor with a smaller capacitor keeps the corner frequency, but the capacitor is sized for the filter's own kT/C noise.
