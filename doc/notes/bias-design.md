# PTAT bias

The core is a Delta-Vbe cell. Two lvt nfet followers (w = 40 um, l = 2 um) put the emitter of one PNP and the top of a 4.2 kohm res_high_po resistor at the same voltage, and an lvt pfet mirror forces equal currents into the two sides. The second side has eight PNPs (pnp_05v5_W3p40L3p40), so the core current is Vt ln 8 over the resistor, about 12 uA at tt. A third lvt follower at the same density copies the Vbe of the unit PNP onto a 59 kohm resistor of the same type for the CTAT current, about 13 uA at tt.

The pfet mirrors run at W/L = 32 (w = 32 um, l = 1 um). The wide mirror keeps its source-gate voltage low enough that the core follower stays saturated above a cold Vbe at 1.71 V, and the short length keeps the mirror gate fast enough for the bias to settle in about 0.2 us from en.

Every output is the sum of a PTAT copy and a Vbe copy, both lvt pfets sourced into the pin. The PTAT core current rises about 2.2 times from -40 to 105 °C and the Vbe current falls by about a quarter, so the split sets the temperature coefficient of each output:

- ib_vco takes 60% PTAT and rises about 1.35 times from -40 to 105 °C at tt. A pure PTAT tail pulled a held band code by -476 ppm/K, and this one by about -285 ppm/K (doc/notes/fit-held-code-drift.md). A flat mix (28% PTAT) gave the devices' own -136 ppm/K but starved the tail at the ss corner, where the loop then lost its phase margin and bandwidth (doc/notes/bias-vco-share-loop.md).
- ib_cp takes 33% PTAT. The pump mirrors ib_cp into its sources and into its clamp reference, and this split keeps the clamp at 1.120, 1.130 and 1.130 V at tt, ss and ff and ib_cp within 0.1% of its earlier values there, so Icp times R1 does not move at the corners.
- ib_buf and ib_cml take 40% PTAT, the most that keeps them within 0.7 to 1.4 times their tt value at every crossing.
- ib_det takes 70% PTAT, because the comparator delay in phase_det needs the extra current at ss (doc/notes/bias-detector-share.md). It leaves that window at three crossings.

| pin | direction | current at tt | share of PTAT at tt |
|---|---|---|---|
| en | in | none | high enables; low pulls both mirror gates to vdd and the follower gates to vss |
| ib_vco | out | 20.6 uA | 60% |
| ib_buf | out | 19.7 uA | 40% |
| ib_cml | out | 20.0 uA | 40% |
| ib_det | out | 10.2 uA | 70% |
| ib_cp | out | 20.1 uA | 33% |
| vdd, vss | supply | 0.13 mA in all | |

The start-up branch senses core current. A copy of the PTAT mirror lifts a sense node against a 2.4 uA bleed. While sense is low, a pfet sources tens of uA from vdd into the follower gates, which turns the core pair on and pulls the mirror gate down with it. The kick stops once the copy wins, and a header holds it off while en is low.

## Crossings

Each output at the twelve crossings, as a ratio to its own value at tt, 1.8 V and 27 °C. The figures come from DC operating points of the schematic with each pin loaded by the input diode of the block it feeds (ngspice under the signoff header, ngbehavior=hsa). ss has high R and C, ff low R and C.

| process | temp | vdd | ib_vco | ib_buf | ib_cml | ib_cp | ib_det |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.80 | 0.89 | 0.89 | 0.93 | 0.75 |
| tt | -40 | 1.89 | 0.90 | 0.98 | 0.98 | 1.00 | 0.85 |
| tt | 105 | 1.71 | 1.10 | 1.02 | 1.02 | 0.99 | 1.16 |
| tt | 105 | 1.89 | 1.17 | 1.07 | 1.07 | 1.04 | 1.23 |
| ss | -40 | 1.71 | 0.67 | 0.76 | 0.76 | 0.79 | 0.61 |
| ss | -40 | 1.89 | 0.76 | 0.84 | 0.84 | 0.87 | 0.70 |
| ss | 105 | 1.71 | 0.96 | 0.88 | 0.88 | 0.86 | 0.99 |
| ss | 105 | 1.89 | 1.02 | 0.93 | 0.93 | 0.91 | 1.05 |
| ff | -40 | 1.71 | 0.97 | 1.07 | 1.07 | 1.10 | 0.93 |
| ff | -40 | 1.89 | 1.08 | 1.16 | 1.16 | 1.19 | 1.04 |
| ff | 105 | 1.71 | 1.31 | 1.21 | 1.21 | 1.17 | 1.39 |
| ff | 105 | 1.89 | 1.39 | 1.27 | 1.27 | 1.23 | 1.47 |

ib_buf, ib_cml and ib_cp stay within 0.76 to 1.27 of tt. ib_vco falls to 0.67 and ib_det to 0.61 at ss, -40 °C and 1.71 V, and ib_det rises to 1.47 at ff, 105 °C and 1.89 V, because both keep a large PTAT share for the blocks they feed.

The outputs move about 7% over the supply range at -40 °C and 5% at 105 °C. Most of it is the core mirror: the diode xmp1 sees about 0.7 V and its copy xmp2 only the supply less a Vbe and a follower gate voltage, 0.2 to 0.4 V when cold, so the ratio of the pair moves with the supply through the drain-induced barrier lowering of the 1 um lvt devices. At ss, -40 °C and 1.71 V the core runs at 5.5 uA instead of the 9 uA that Vt ln 8 over the resistor would give, for that reason, and the outputs with the larger Vbe shares hold up best there. A core whose mirror pair sees equal drain voltages would keep the PTAT share near a true PTAT law when cold and bring ib_vco and ib_det inside the window.

## Enable

After en rises every output comes within 0.25% of its final value in 107 to 228 ns, the longest at ss, -40 °C and 1.71 V (transient of ptat_bias with the block input diodes and the oscillator's tail mirror, gear integration). 0.25% of ib_vco is worth about 1 MHz of oscillator frequency (about -20 MHz per uA at band 7). An oscillator held at band 7 and 0.824 V comes within 1 MHz of its final frequency 152 ns after en at tt, and 182 ns after en at ss, 105 °C, 1.71 V and at ss, -40 °C, 1.89 V, the slowest crossings where it starts. pll_ctl's bias wait of 0.5 us covers twice the slowest bias settling (228 ns). At ss, -40 °C and 1.71 V the oscillator does not start from a small signal at all (doc/notes/vco-ss-cold-start.md).
