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

RESULTS

The sweep's rows are our own. `tdc_count_errors` counts decoded phase steps that are 4 LSB or more off the waveform's, `tdc_illegal_codes` counts TDC words that are not a Johnson code, and `tdc_undecided_bits` counts TDC and count bits between 20% and 80% of the supply when the logic reads them. `tdc_aperture` is the mean delay, over the swept edges, from the reference crossing half supply to the ring state that the flops decide on, and `tdc_f_ghz` is the ring frequency at the swept code.

### Aperture of the TDC

The aperture is the delay from the TDC clock (the dither delay's output, `ref_tdc`) crossing half supply to the ring state that the StrongARM flops decide on. The behavioural sense model decides at a fixed `tdc_aperture` of 7.5 ps. We measured it with the reference-phase sweep at fine 0 and thermometer 7 on a code near 4 GHz, where the quarter period is shortest. Edges 0 and 4 are the rising and falling crossings of pair 1. The count steps at edge 0, and the logic switches from the p6 capture to the p2 capture at edge 4. Each edge is swept in 1 ps steps over ±4 ps around the planned centre, and the aperture is the midpoint between the last point decoded in the octant below and the first decoded in the octant above.

APERTURE_TABLE

At ss the flops decide 3.6 ps later than the 7.5 ps of tt, on both edges and at both temperatures, and the sweep centred on 7.5 ps found the decision between its last two points. At ff they decide 1.5 ps earlier, at 6.0 ps on edge 0, well inside the sweep. The sweep is now centred at 11.0 ps for ss and 6.0 ps for ff. The rerun at ss on that centre is in the table, and a rerun at ff on its own centre was not made. The sense model's single 7.5 ps is therefore 3.6 ps early at ss and 1.5 ps late at ff. Count errors, illegal codes and undecided bits were 0 in every sweep. The tt figure comes from a sweep of the macro before the dither delay, whose reference edges were taken at ref, which then clocked the flops. It was not rerun on this macro.

### Misses and failures

Every row of the specification that the dco, ripple and model benches print is met at the three crossings where they ran. The closest is `range_low` at ss_rc_low, where the slowest band runs at 2.985 GHz against 3 GHz. The small capacitors shrink the banks' reach, and the low resistors raise the bias current. At every corner the margin is 0.18 GHz or more, so the crossing binds, and `range_low_rc_low` in `signoff/atarin.toml` now holds the dco bench there in every run.

The same crossing takes the header's headroom. The fitted header conductance is 1.5 mS against 0.21 to 0.49 mS at the other crossings, the ring follows the supply (fit supply coefficient 3.5 against 1.0 to 2.1), and pushing reads 0.219 %/%. The ripple jitter rises to 19.8 ps on the ripple bench and 20.8 ps on the model bench. That meets `ripple_jitter` (35 ps) but misses the stretch row at 20 ps, which gates nothing. It is the case named in the design facts, where low resistors at slow devices take the most headroom from a current-source header, and it is not mended here.

At ff_rc_high the model and ripple benches stop before any loop figure, with "spread1: code (5, 0, 7) has 1 whole cycles of 2" (design review R55). The segment's window is planned from a guessed frequency, while the ring runs normally there (the dco bench reads 1.68 to 4.37 GHz and meets every row). That repair is planned separately, so the loop, ripple and TDC rows at this crossing are open.

The commit column gives the head of the tree when each run started. The dco, ripple and model benches, the circuits and the model are the same from commit ae37202 through every commit in the table, and the changes between them are in the sweep, the crossings script and the documents. `+changes` marks a run that started with uncommitted edits, which were in the sweep alone.
