# Tracking DAC switches at ss and -40 °C

## What failed
The first vco_track had its tap tree built of standard transmission gates (nfet_01v8 and pfet_01v8, each 1 um by 0.15 um). The levels and steps were right at every corner, but at ss_cold (ss, 1.71 V, -40 °C, high passives) the filter's time constant, taken from the phase of the supply ripple at vtrack at 10 kHz in the vco_track deck, rose far past the 20 us bound near the top of the range:

| code | 0 | 16 | 20 | 22 | 24 | 25 | 26 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|
| time constant (us) | 11.8 | 12.3 | 13.8 | 18.2 | 33.4 | 40.1 | 35.4 | 20.9 | 14.4 |

The one-code step of the bench (code 15 to 16, 0.68 V) gave 12.3 us there, so only a sweep over every code shows it.

## Cause
Near 0.95 V at 1.71 V and -40 °C neither half of a gate conducts. The nfet has 0.76 V of gate drive against a threshold raised by the body effect, and the pfet has 0.95 V against its cold threshold. DC points of one gate with 1 mV across it, in 25 mV steps, gave a peak of 0.48 Mohm near 0.93 V at ss_cold. The five gates on the path all sit at the tap's voltage, since no DC current flows, so they added about 2.4 Mohm to the 0.93 Mohm of xrf. At ss and 105 °C the same gate stays below 20 kohm.

## Fix
Both halves are lvt: nfet_01v8_lvt 1 um by 0.15 um and pfet_01v8_lvt 1 um by 0.35 um, the kit's shortest lvt pfet. The worst gate at ss_cold is now 19 kohm near 0.94 V, so five in series stay near a tenth of xrf. The time constant at ss_cold is 11.8 to 13.1 us over the 32 codes, and 7.6 to 13.6 us over every CI corner and crossing (doc/tracking.md). The bench now takes the time constant at every code, and the row track_time_constant holds the least and the most of them.
