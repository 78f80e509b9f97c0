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

The table below holds every row of the specification and of the project, with its limit, its figure at each corner, and the worst margin (distance to the nearer limit, in the row's unit, negative when missed). The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, resistors and capacitors 20% high), ff (0.735 V, -10 °C, both 20% low) and sc (ss devices, 0.665 V, -10 °C, resistors 20% low and capacitors 20% high). The last column says whether a figure comes from the schematic, the model or an estimate. A blank cell is a corner where the row is not held (the transistor loop runs at tt, ss and ff, and the thermometer rows, power and the logic at tt).

RESULTS_TABLE

The logic's flow rows (violations, setup and hold slack) are not measured yet, because the flow bench is not built.

## Doubled wire loads

Nothing analog is drawn, so range, band overlap and pushing are rerun with every wire load doubled (`wire = 2`). Each cell gives the margin with the wire loads as estimated, the margin with them doubled, and the move.

WIRE_TABLE

The thermometer step with doubled wire loads is a make target outside CI (`make therm-wire2`).

## Random jitter by source

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the budget (`atarin/budget.py`) combines the ring's impulse sensitivity from 24 charge kicks in one transient, device noise from `.noise` at 24 instants of the cycle, the header's output current noise with the bias connected, the quantization of the thermometer and of the TDC, and the dither delay, each shaped by the loop's transfer at the normalized gains and integrated from 10 kHz to 100 MHz.

JITTER_TABLE

![Phase noise by source at tt](random_jitter_tt.png)

## Tuning curves

![Tuning curves](tuning_curves.png)

## Power

The analog macro draws its power from one 0.70 V supply. The figure in the results table is the mean supply power of the whole analog macro on transistors over 8 reference cycles at 4 GHz in the loop bench's transistor run. The logic's share comes from the flow, which is not built yet.
