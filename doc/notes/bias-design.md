# PTAT bias

The core is a Delta-Vbe cell. Two lvt nfet followers (w = 40 um, l = 2 um) put the emitter of one PNP and the top of a 4.2 kohm res_high_po resistor at the same voltage, and an lvt pfet mirror forces equal currents into the two sides. The second side has eight PNPs (pnp_05v5_W3p40L3p40), so the core current is Vt ln 8 over the resistor, about 11.5 uA at tt. A third lvt follower at the same density copies the Vbe of the unit PNP onto a 59 kohm resistor of the same type for the CTAT current, about 13 uA at tt.

The pfet mirrors run at W/L = 32 (w = 32 um, l = 1 um). The wide mirror keeps its source-gate voltage low enough that the core follower stays saturated above a cold Vbe at 1.71 V, and the short length keeps the mirror gate fast enough for the bias to settle in under 0.3 us from en. The mirror diode and every PTAT output have a cascode whose gate is the Vbe copy, so their drains sit a Vbe and a source-gate voltage below the supply, about where the drain of the mirror copy xmp2 sits on the follower gate. Without them the diode saw 0.7 V and xmp2 0.2 V when cold, and the ratio of the pair moved with the supply.

Every output is the sum of a PTAT copy and a Vbe copy, both lvt pfets sourced into the pin. The PTAT core current rises about 1.9 times from -40 to 105 °C and the Vbe current falls by about a quarter, so the split sets the temperature coefficient of each output:

- ib_vco takes 60% PTAT and rises about 1.3 times from -40 to 105 °C at tt. A pure PTAT tail pulled a held band code by -476 ppm/K, and this one by about -270 ppm/K (doc/notes/fit-held-code-drift.md). A flat mix gave the devices' own -136 ppm/K but starved the tail at the ss corner, where the loop then lost its phase margin and bandwidth (doc/notes/bias-vco-share-loop.md).
- ib_cp takes 32% PTAT. The pump mirrors ib_cp into its sources and into its clamp reference, and this split keeps ib_cp within 0.3% of its earlier values and the clamp at 1.120, 1.130 and 1.130 V at tt, ss and ff, so Icp times R1 does not move at the corners.
- ib_buf and ib_cml take 40% PTAT, which keeps them within 0.85 to 1.29 of their tt values at every crossing.
- ib_det takes 70% PTAT, because the comparator delay in phase_det needs the extra current at ss (doc/notes/bias-detector-share.md).

| pin | direction | current at tt | share of PTAT at tt |
|---|---|---|---|
| en | in | none | high enables; low pulls both mirror gates to vdd and the follower gates to vss |
| ib_vco | out | 20.6 uA | 60% |
| ib_buf | out | 19.9 uA | 40% |
| ib_cml | out | 20.1 uA | 40% |
| ib_det | out | 10.2 uA | 70% |
| ib_cp | out | 20.1 uA | 32% |
| vdd, vss | supply | 0.13 mA in all | |

The start-up branch senses core current. A copy of the PTAT mirror lifts a sense node against a 2.4 uA bleed. While sense is low, a pfet sources tens of uA from vdd into the follower gates, which turns the core pair on and pulls the mirror gate down with it. The kick stops once the copy wins, and a header holds it off while en is low.

## Crossings

Each output at the twelve crossings, as a ratio to its own value at tt, 1.8 V and 27 °C. The figures come from DC operating points of the schematic with each pin loaded by the input diode of the block it feeds (ngspice under the signoff header, ngbehavior=hsa). ss has high R and C, ff low R and C.

| process | temp | vdd | ib_vco | ib_buf | ib_cml | ib_cp | ib_det |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.87 | 0.95 | 0.95 | 0.98 | 0.83 |
| tt | -40 | 1.89 | 0.92 | 0.99 | 0.99 | 1.02 | 0.87 |
| tt | 105 | 1.71 | 1.12 | 1.03 | 1.03 | 0.99 | 1.17 |
| tt | 105 | 1.89 | 1.19 | 1.08 | 1.08 | 1.04 | 1.25 |
| ss | -40 | 1.71 | 0.79 | 0.85 | 0.85 | 0.87 | 0.75 |
| ss | -40 | 1.89 | 0.82 | 0.88 | 0.88 | 0.91 | 0.77 |
| ss | 105 | 1.71 | 0.97 | 0.89 | 0.89 | 0.86 | 1.01 |
| ss | 105 | 1.89 | 1.03 | 0.94 | 0.94 | 0.90 | 1.07 |
| ff | -40 | 1.71 | 1.01 | 1.10 | 1.10 | 1.14 | 0.97 |
| ff | -40 | 1.89 | 1.06 | 1.16 | 1.16 | 1.19 | 1.02 |
| ff | 105 | 1.71 | 1.34 | 1.23 | 1.23 | 1.17 | 1.42 |
| ff | 105 | 1.89 | 1.42 | 1.29 | 1.29 | 1.23 | 1.50 |

Every output stays within 0.75 to 1.34 of tt except at ff, 105 °C: there ib_vco reaches 1.42 at 1.89 V, and ib_det 1.42 at 1.71 V and 1.50 at 1.89 V. Both keep a large PTAT share for the blocks they feed, and the PTAT core current still rises faster than a Vt/R law when hot.

The outputs move 3 to 6% over the supply range. At ss, -40 °C and 1.71 V the core runs at 7.6 uA with 0.16 and 0.19 V on the drains of the mirror pair, where it ran at 5.5 uA with a pair ratio of 0.84 before the cascodes.

## Enable

After en rises every output comes within 0.25% of its final value in 108 to 293 ns, the longest at ss, -40 °C and 1.71 V (transient of ptat_bias with the block input diodes and the oscillator's tail mirror, gear integration). 0.25% of ib_vco is worth about 1 MHz of oscillator frequency (about -20 MHz per uA at band 7). An oscillator held at band 7 and 0.824 V comes within 1 MHz of its final frequency 190 ns after en at tt, 224 ns at ss, 105 °C and 1.71 V, and 232 ns at tt, -40 °C and 1.71 V. Twice the slowest bias settling is 0.59 us. At ss, -40 °C and 1.71 V the oscillator does not start from a small signal at all (doc/notes/vco-ss-cold-start.md).
