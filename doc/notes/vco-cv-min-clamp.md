# Varactor minimum against the pump clamp at the crossings

## What was seen
The loop must never push vctrl past the varactor's C-V minimum, where the gain changes sign, so the pump clamp must stay at least 50 mV below it. At tt, ss and ff that margin is 149, 108 and 138 mV (vco bench cv_min_v of 1.269, 1.238 and 1.268 V on ptat_bias against the pump bench's clamp_v of 1.120, 1.130 and 1.130 V). At three hot crossings it is not met:

| process | temp | vdd | cv_min (V) | clamp (V) | margin (mV) |
|---|---|---|---|---|---|
| tt | 27 | 1.8 | 1.268 | 1.120 | 148 |
| tt | -40 | 1.71 | 1.300 | 1.030 | 270 |
| tt | -40 | 1.89 | 1.316 | 1.120 | 196 |
| tt | 105 | 1.71 | 1.217 | 1.160 | 57 |
| tt | 105 | 1.89 | 1.244 | 1.260 | -16 |
| ss | -40 | 1.71 | 1.338 | 1.020 | 318 |
| ss | -40 | 1.89 | 1.347 | 1.100 | 247 |
| ss | 105 | 1.71 | 1.251 | 1.130 | 121 |
| ss | 105 | 1.89 | 1.277 | 1.220 | 57 |
| ff | -40 | 1.71 | 1.252 | 1.040 | 212 |
| ff | -40 | 1.89 | 1.271 | 1.130 | 141 |
| ff | 105 | 1.71 | 1.195 | 1.200 | -5 |
| ff | 105 | 1.89 | 1.227 | 1.300 | -73 |

cv_min here is the peak of band 8's frequency over vctrl (0.9 to 1.5 V in 0.1 V steps, 3 ns a level after a 12 ns start, parabola through the best three points) in the oscillator on ptat_bias with its buffer and divider input. It agrees with the vco bench within 1 mV at tt. The clamp is the vctrl where the held-on up current of cp on its own ptat_bias falls to 1% of its value at 0.7 V, in a DC sweep with 10 mV steps, which is how the pump bench measures clamp_v.

## Cause
Both ends move the wrong way when hot. The varactor minimum follows the tank common mode, which is the NMOS pair's gate voltage, and the NMOS threshold and the varactor threshold both fall when hot and at ff. ib_vco, which rises 1.3 times from -40 to 105 °C at tt (doc/notes/fit-held-code-drift.md), makes up for part of it. Raising ib_vco from 20 to 26 uA lifts the minimum by about 9 mV per uA at ff, 105 °C and 1.71 V (1.127 to 1.180 V on ideal sources), and each uA more at 105 °C than at -40 °C costs about 20 MHz of held-code drift.

The clamp rises with the supply by 80 to 100 mV between 1.71 and 1.89 V when hot. About 60% of that is ib_cp, which moves 5% over the supply range at 105 °C (doc/notes/bias-design.md), and the rest lies in cp's clamp reference. At 1.71 V and -40 °C the clamp lies at 1.02 to 1.04 V, because there the up source runs out of compliance before the comparator trips.

A PTAT ib_vco does not meet it either. On ideal sources the oscillator needs about 34 uA at ff, 105 °C and 1.71 V and about 40 uA at 1.89 V to clear these clamp levels by 50 mV, more than the 1.4 times tt (28 uA) that any bias output may give.

## Attempt on the pump reference
The clamp is ib_cp copied through a pfet at l = 0.5 um into 64 kohm of res_high_po. ib_cp stays within 2% over temperature at tt, so the clamp takes the resistor's +514 ppm/K, and the copy adds some 3% over the supply because its drain sits 0.6 to 0.8 V below vdd while its diode's does not. A copy of the netlist with ib_cp at 20% PTAT (4 uA PTAT and 15.8 uA Vbe share, in place of 32%) was run through the bias bench at the twelve points (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff --samples 0`, schematic). The clamp at tt and 1.89 V then rose by 52 mV from -40 to 105 °C, against 139 mV, and the margin became 14, 24 and -29 mV at tt 105 °C 1.89 V, ff 105 °C 1.71 V and ff 105 °C 1.89 V, 66 mV at the two other hot points that missed, and at least 76 mV elsewhere. What is left is the supply: from 1.71 to 1.89 V at 105 °C the clamp still rises by 87 mV, 4.6% from ib_cp's own supply sensitivity and about 3% from the copy. The change also moves Icp by about -6% at ss and +5% at ff, and it still misses the row, so the netlist was not changed. The next steps are a cascoded clamp copy and a bias core with less supply sensitivity.

## Fix
Two changes move the clamp with the minimum. The clamp resistor is res_xhigh_po, whose kit model is flat over temperature (about 1 ppm/K measured, 9 um long) where res_high_po gave +514 ppm/K, and the clamp copy has a cascode from vcasp like the main up source, so its drain no longer follows vdd. The supply term of ib_cp itself came from the cascodes of ptat_bias, which ran in triode when hot (doc/notes/bias-cascode-gate.md). The clamp now sits at 1.10 V at tt, 1.11 V at ss and 1.07 V at ff (pump bench).

The bias bench (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff -j 4`, schematic, 12 points) gives these margins in mV:

| process | -40 °C, 1.71 V | -40 °C, 1.89 V | 105 °C, 1.71 V | 105 °C, 1.89 V |
|---|---|---|---|---|
| tt | 213 | 201 | 113 | 98 |
| ss | 192 | 179 | 119 | 102 |
| ff | 216 | 189 | 105 | 86 |

The lower clamp when hot costs some held span at ss, because a held code drifts down in frequency and its vctrl rises towards the clamp as the die warms (doc/notes/model-held-span.md).

## Status
Mended. vsearch in cp stays at 0.854 V at tt.
