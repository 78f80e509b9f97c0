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

APERTURE

### Misses and failures

FAILURES
