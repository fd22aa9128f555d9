# Cascode gate of ptat_bias

## What was seen
The bias outputs moved by 5 to 6% between 1.71 and 1.89 V when hot (ib_vco 23.19 to 24.55 uA and ib_cp 19.81 to 20.80 uA at tt and 105 °C), which put ib_vco at 1.42 times its tt value at ff, 105 °C and 1.89 V and lifted the pump clamp by some 90 mV over the supply range (doc/notes/vco-cv-min-clamp.md).

## Cause
DC operating points of ptat_bias with the pump (ngspice under the signoff header, schematic) showed the cascodes in triode when hot. Their gate was the Vbe copy, about 0.64 V at 105 °C, while the mirror gate sat 0.45 V below vdd, so xmc1 had 20 to 40 mV across it. xmp1's drain then followed the mirror gate, a source-gate voltage below vdd, while xmp2's drain sat on the follower gate, a Vbe and a gate-source voltage above ground. The pair saw 0.42 and 0.53 V at 1.71 V and 0.44 and 0.70 V at 1.89 V, and its ratio followed the supply.

Two changes on a copy did not help. Cascoding the Vbe share of every output left the hot supply term at 5.8%, and an lvt cascode on the follower xmn2 left it at 5.9%.

## Fix
Every mirror device, both pair devices, the CTAT diode and every output share is cascoded from casg, a pfet diode below vdd into res_xhigh_po. The window for casg that keeps both cascode and mirror saturated runs from about vdd - 0.86 V to vdd - 0.5 V hot, and from about 0.9 to 1.0 V at 1.71 V and -40 °C, so the gate must follow vdd. An nfet follower from the mirror gate gave a level too low by 0.4 V when cold.

A 1.7 uA branch (w = 2, l = 2, 660 kohm) settled the bias in 0.58 us at ss, -40 °C and 1.71 V, because the cascodes' gate charge kicked casg by 0.4 V when the core started. At 20 uA (w = 24, l = 2, 48 kohm) it settles in 0.27 us. The output widths were scaled by 1 to 5% to keep the tt currents.

## Result
From the bias bench (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff -j 4`, schematic, 12 points): ib_vco moves by 2% between 1.71 and 1.89 V at 105 °C, every output lies within 0.76 to 1.31 times its tt value, and the settling is at most 0.274 us.
