# PTAT bias

The core is a Delta-Vbe cell. Two lvt nfet followers (w = 40 um, l = 2 um) put the emitter of one PNP and the top of a 4.2 kohm res_high_po resistor at the same voltage, and an lvt pfet mirror forces equal currents into the two sides. The second side has eight PNPs (pnp_05v5_W3p40L3p40), so the core current is Vt ln 8 over the resistor, about 11.5 uA at tt. A third lvt follower at the same density copies the Vbe of the unit PNP onto a 59 kohm resistor of the same type for the CTAT current, about 13 uA at tt.

The pfet mirrors run at W/L = 32 (w = 32 um, l = 1 um). The wide mirror keeps its source-gate voltage low enough that the core follower stays saturated above a cold Vbe at 1.71 V, and the short length keeps the mirror gate fast enough for the bias to settle in under 0.3 us from en. Both pair devices, the CTAT diode and both shares of every output have a cascode whose gate casg sits a pfet diode below vdd, so every mirror drain sits at the same level at any supply and temperature (doc/notes/bias-cascode-gate.md).

Every output is the sum of a PTAT copy and a Vbe copy, both lvt pfets sourced into the pin. The PTAT core current rises about 1.9 times from -40 to 105 °C and the Vbe current falls by about a quarter, so the split sets the temperature coefficient of each output:

- ib_vco takes 60% PTAT and rises about 1.3 times from -40 to 105 °C at tt. A pure PTAT tail pulled a held band code by -476 ppm/K, and this one by about -270 ppm/K (doc/notes/fit-held-code-drift.md). A flat mix gave the devices' own -136 ppm/K but starved the tail at the ss corner, where the loop then lost its phase margin and bandwidth (doc/notes/bias-vco-share-loop.md).
- ib_cp takes 32% PTAT, which keeps it within 3% over temperature at each corner. The pump mirrors ib_cp into its sources and into its clamp reference.
- ib_buf and ib_cml take 40% PTAT, which keeps them within 0.85 to 1.29 of their tt values at every crossing.
- ib_det takes 40% PTAT, as the buffer does, because the comparator's delay is now a resistor into gate capacitance and its current only ends in a diode.

| pin | direction | current at tt | share of PTAT at tt |
|---|---|---|---|
| en | in | none | high enables; low pulls both mirror gates to vdd and the follower gates to vss |
| ib_vco | out | 20.7 uA | 60% |
| ib_buf | out | 20.0 uA | 40% |
| ib_cml | out | 20.0 uA | 40% |
| ib_det | out | 10.5 uA | 40% |
| ib_cp | out | 19.9 uA | 32% |
| vdd, vss | supply | 0.15 mA in all, 20 uA of it in the cascode gate | |

The start-up branch senses core current. A copy of the PTAT mirror lifts a sense node against a 2.4 uA bleed. While sense is low, a pfet sources tens of uA from vdd into the follower gates, which turns the core pair on and pulls the mirror gate down with it. The kick stops once the copy wins, and a header holds it off while en is low.

## Crossings

Each output at the twelve crossings, as a ratio to its own value at tt, 1.8 V and 27 °C, from the bias bench (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff -j 4`, schematic, with the cascode gate of doc/notes/bias-cascode-gate.md). ss has high R and C, ff low R and C.

| process | temp | vdd | ib_vco | ib_buf | ib_cml | ib_cp | ib_det |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.87 | 0.95 | 0.95 | 0.99 | 0.95 |
| tt | -40 | 1.89 | 0.91 | 0.99 | 0.99 | 1.02 | 0.98 |
| tt | 105 | 1.71 | 1.09 | 1.00 | 1.00 | 0.97 | 1.01 |
| tt | 105 | 1.89 | 1.11 | 1.02 | 1.02 | 0.98 | 1.03 |
| ss | -40 | 1.71 | 0.76 | 0.84 | 0.84 | 0.87 | 0.83 |
| ss | -40 | 1.89 | 0.80 | 0.87 | 0.87 | 0.90 | 0.87 |
| ss | 105 | 1.71 | 0.96 | 0.88 | 0.88 | 0.85 | 0.89 |
| ss | 105 | 1.89 | 0.98 | 0.90 | 0.90 | 0.87 | 0.91 |
| ff | -40 | 1.71 | 1.01 | 1.11 | 1.11 | 1.15 | 1.10 |
| ff | -40 | 1.89 | 1.06 | 1.15 | 1.15 | 1.19 | 1.14 |
| ff | 105 | 1.71 | 1.29 | 1.18 | 1.18 | 1.14 | 1.19 |
| ff | 105 | 1.89 | 1.31 | 1.20 | 1.20 | 1.15 | 1.21 |

Every output stays within 0.76 to 1.31 of tt. ib_vco spans the most, because it keeps a 60% PTAT share for the loop's gain at the hot ss corner. When hot the outputs move by 1 to 2% over the supply range, and when cold by up to 5%, where the mirror has the least headroom.

## Enable

After en rises every output comes within 0.25% of its final value in 108 to 293 ns, the longest at ss, -40 °C and 1.71 V (transient of ptat_bias with the block input diodes and the oscillator's tail mirror, gear integration). 0.25% of ib_vco is worth about 1 MHz of oscillator frequency (about -20 MHz per uA at band 7). An oscillator held at band 7 and 0.824 V comes within 1 MHz of its final frequency 190 ns after en at tt, 224 ns at ss, 105 °C and 1.71 V, and 232 ns at tt, -40 °C and 1.71 V. Twice the slowest bias settling is 0.59 us. At ss, -40 °C and 1.71 V the oscillator does not start from a small signal at all (doc/notes/vco-ss-cold-start.md).
