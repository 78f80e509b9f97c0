## Crossings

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
| ripple | ripple_jitter_typical (tt row) | at most 35 ps | 8.466 | 11.35 | 19.79 |  |
| model | random_jitter | at most 5 ps | 3.736 | 4.264 | 3.867 |  |
| model | ripple_jitter | at most 35 ps | 6.979 | 8.004 | 20.84 |  |
| model | relock | at most 128 cycles | 31 | 32 | 28 |  |
| model | bandwidth | 3 to 8 MHz | 5.09 | 5.039 | 4.968 |  |
| model | ripple_jitter_stretch (stretch) | at most 20 ps | 6.979 | 8.004 | 20.84 (missed) |  |
| model | cold_lock (stretch) | at most 3 us | 1.498 | 1.406 | 1.374 |  |
| model | supply_step_relock | at most 128 cycles | 0 | 70 | 42 |  |
| model | random_jitter_model_check | 0.55 to 1.6 | 1.313 | 1.07 | 1.129 |  |
| tdc | tdc_count_errors | at most 0 | 0 |  | 0 |  |
| tdc | tdc_illegal_codes | at most 0 | 0 |  | 0 |  |
| tdc | tdc_undecided_bits | at most 0 | 0 |  | 0 |  |
| tdc | tdc_aperture |  | 11 |  | 11.45 |  |
| tdc | tdc_f_ghz |  | 4.199 |  | 4.018 |  |

| Crossing | Bench | CPU-s | Result | Commit | Command |
|---|---|---|---|---|---|
| ss_cold | dco | 151 | ran | 31dea34 | `signoff sim -j 1 --out build/crossings/ss_cold/dco signoff/atarin.toml dco --corner ss --at temp=-10 --at wire=1` |
| ff_hot_low | dco | 157 | ran | 31dea34 | `signoff sim -j 1 --out build/crossings/ff_hot_low/dco signoff/atarin.toml dco --corner ff --at temp=105 --at vdd=0.665 --at wire=1` |
| ss_rc_low | dco | 161 | ran | 31dea34 | `signoff sim -j 1 --out build/crossings/ss_rc_low/dco signoff/atarin.toml dco --corner ss --at rscale=0.8 --at cscale=0.8 --at wire=1` |
| ff_rc_high | dco | 283 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ff_rc_high/dco signoff/atarin.toml dco --corner ff --at rscale=1.2 --at cscale=1.2 --at wire=1` |
| ss_cold | ripple | 270 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ss_cold/ripple signoff/atarin.toml ripple --corner ss --at temp=-10` |
| ff_hot_low | ripple | 292 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ff_hot_low/ripple signoff/atarin.toml ripple --corner ff --at temp=105 --at vdd=0.665` |
| ss_rc_low | ripple | 290 | ran | 02b966d | `signoff sim -j 1 --out build/crossings/ss_rc_low/ripple signoff/atarin.toml ripple --corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_rc_high | ripple | 175 | ripple: spread1: code (5, 0, 7) has 1 whole cycles of 2 | 02b966d+changes | `signoff sim -j 1 --out build/crossings/ff_rc_high/ripple signoff/atarin.toml ripple --corner ff --at rscale=1.2 --at cscale=1.2` |
| ss_cold | model | 687 | ran | ae37202 | `signoff sim -j 1 --out build/crossings/ss_cold/model signoff/atarin.toml model --corner ss --at temp=-10` |
| ff_hot_low | model | 698 | ran | 910a635+changes | `signoff sim -j 1 --out build/crossings/ff_hot_low/model signoff/atarin.toml model --corner ff --at temp=105 --at vdd=0.665` |
| ss_rc_low | model | 691 | ran | 0803b95 | `signoff sim -j 1 --out build/crossings/ss_rc_low/model signoff/atarin.toml model --corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_rc_high | model | 180 | model: spread1: code (5, 0, 7) has 1 whole cycles of 2 | 0803b95 | `signoff sim -j 1 --out build/crossings/ff_rc_high/model signoff/atarin.toml model --corner ff --at rscale=1.2 --at cscale=1.2` |
| ss_cold | tdc | 1205 | ran | ec5eda4 | `/root/.pyenv/versions/3.11.7/bin/python3 benches/tdc_sweep.py --corner ss --edges 0,4 --coarse 2 --out build/crossings/ss_cold/tdc --temp -10` |
| ff_hot_low | tdc | | not run | | |
| ss_rc_low | tdc | 1387 | ran | 08af1a7 | `/root/.pyenv/versions/3.11.7/bin/python3 benches/tdc_sweep.py --corner ss --edges 0,4 --coarse 9 --out build/crossings/ss_rc_low/tdc --rscale 0.8 --cscale 0.8` |
| ff_rc_high | tdc | | not run | | |

Total CPU of the runs: 6627 s. With the two sweeps at ff devices, by estimate, the whole target takes about 12,400 CPU-s, a little over an hour on three cores.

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

At ss the flops decide 3.6 ps later than the 7.5 ps of tt, on both edges and at both temperatures, and the sweep centred on 7.5 ps found the decision between its last two points. At ff they decide 1.5 ps earlier, at 6.0 ps on edge 0, well inside the sweep. The sweep is now centred at 11.0 ps for ss and 6.0 ps for ff. The rerun at ss on that centre is in the table, and a rerun at ff on its own centre was not made. The sense model's single 7.5 ps is therefore 3.6 ps early at ss and 1.5 ps late at ff. Count errors, illegal codes and undecided bits were 0 in every sweep. The tt figure comes from a sweep of the macro before the dither delay, whose reference edges were taken at ref, which then clocked the flops. It was not rerun on this macro.

### Misses and failures

Every row of the specification that the dco, ripple and model benches print is met at the three crossings where they ran. The closest is `range_low` at ss_rc_low, where the slowest band runs at 2.985 GHz against 3 GHz. The small capacitors shrink the banks' reach, and the low resistors raise the bias current. At every corner the margin is 0.18 GHz or more, so the crossing binds, and `range_low_rc_low` in `signoff/atarin.toml` now holds the dco bench there in every run.

The same crossing takes the header's headroom. The fitted header conductance is 1.5 mS against 0.21 to 0.49 mS at the other crossings, the ring follows the supply (fit supply coefficient 3.5 against 1.0 to 2.1), and pushing reads 0.219 %/%. The ripple jitter rises to 19.8 ps on the ripple bench and 20.8 ps on the model bench. That meets `ripple_jitter` (35 ps) but misses the stretch row at 20 ps, which gates nothing. It is the case named in the design facts, where low resistors at slow devices take the most headroom from a current-source header, and it is not mended here.

At ff_rc_high the model and ripple benches stop before any loop figure, with "spread1: code (5, 0, 7) has 1 whole cycles of 2" (design review R55). The segment's window is planned from a guessed frequency, while the ring runs normally there (the dco bench reads 1.68 to 4.37 GHz and meets every row). That repair is planned separately, so the loop and ripple rows at this crossing are open.

The sweeps at ff_hot_low and ff_rc_high were not run. A sweep at ff devices takes about 170 CPU-s a simulated nanosecond against 50 to 90 at ss, so edges 0 and 4 take about 2900 CPU-s each by estimate from the ff sweep on edge 0 (1889 CPU-s for 16 ns of warm-up and sweep), which did not fit in this round. The TDC at ff devices is covered by that sweep alone.

The commit column gives the head of the tree recorded with each run. The dco, ripple and model benches, the circuits and the model are the same from commit ae37202 through every commit in the table, and the changes between them are in the sweep, the crossings script and the documents. `+changes` marks a run recorded with uncommitted edits, which were in the sweep and the documents.
