# Varactor minimum against the pump clamp at the crossings

## What was seen
The loop must never push vctrl past the varactor's C-V minimum, where the gain changes sign, so the pump clamp must stay at least 50 mV below it. At tt, ss and ff that margin is 142, 74 and 153 mV (vco bench cv_min_v of 1.262, 1.204 and 1.283 V on ptat_bias against clamp_v of 1.120, 1.130 and 1.130 V). At the hot crossings it is not met:

| process | temp | vdd | cv_min (V) | clamp (V) | margin (mV) |
|---|---|---|---|---|---|
| tt | 27 | 1.8 | 1.261 | 1.120 | 141 |
| tt | -40 | 1.71 | 1.310 | 0.980 | 330 |
| tt | -40 | 1.89 | 1.333 | 1.100 | 233 |
| tt | 105 | 1.71 | 1.177 | 1.160 | 17 |
| tt | 105 | 1.89 | 1.197 | 1.260 | -63 |
| ss | -40 | 1.71 | 1.338 | 0.940 | 398 |
| ss | -40 | 1.89 | 1.358 | 1.060 | 298 |
| ss | 105 | 1.71 | 1.221 | 1.130 | 91 |
| ss | 105 | 1.89 | 1.236 | 1.220 | 16 |
| ff | -40 | 1.71 | 1.267 | 1.020 | 247 |
| ff | -40 | 1.89 | 1.288 | 1.130 | 158 |
| ff | 105 | 1.71 | 1.150 | 1.200 | -50 |
| ff | 105 | 1.89 | 1.171 | 1.290 | -119 |

cv_min here is the peak of band 8's frequency over vctrl (0.9 to 1.5 V in 0.1 V steps, 3 ns a level after a 12 ns start, parabola through the best three points) in the oscillator on ptat_bias with its buffer and divider input. It agrees with the vco bench within 1 mV at tt. The clamp is the vctrl where the held-on up current of cp on its own ptat_bias falls to 1% of its value at 0.7 V, in a DC sweep with 10 mV steps, which is how the pump bench measures clamp_v.

## Cause
Both ends move the wrong way when hot. The varactor minimum follows the tank common mode, which is the NMOS pair's gate voltage, and the NMOS threshold and the varactor threshold both fall when hot and at ff. With ib_vco flat over temperature (doc/notes/fit-held-code-drift.md) nothing makes up for that. Raising ib_vco from 20 to 26 uA lifts the minimum by about 9 mV per uA at ff, 105 °C and 1.71 V (1.127 to 1.180 V on ideal sources), and it costs about 20 MHz per uA of held-code drift.

The clamp rises with the supply by 80 to 100 mV between 1.71 and 1.89 V when hot. About 60% of that is ib_cp, which moves 5% over the supply range at 105 °C (doc/notes/bias-design.md), and the rest lies in cp's clamp reference. At 1.71 V and -40 °C the clamp lies at 0.94 to 1.02 V, because there the up source runs out of compliance before the comparator trips.

The earlier PTAT ib_vco did not meet it either. On ideal sources the oscillator needs about 34 uA at ff, 105 °C and 1.71 V and about 40 uA at 1.89 V to clear these clamp levels by 50 mV, more than the 1.4 times tt (28 uA) that any bias output may give.

## Status
Open. vsearch in cp was left at 0.854 V at tt, because the held-code drift is back to the devices' own -98 MHz for which it was placed. The clamp needs a reference that falls with temperature like the varactor minimum, or a bias core with less supply sensitivity, and neither was done here.
