# Range at ff, 105 °C and 1.71 V on ptat_bias

## What failed
Run once at the fast and hot crossing with low supply, the vco bench on ptat_bias misses the range_high row: the highest frequency inside the vctrl window is 5.054 GHz against the row's 5.10 GHz (`signoff sim signoff/rambist.toml vco --corner ff --at temp=105 --at vdd=1.71 --samples 0`). range_low (4.610 GHz), band_overlap (2.04 steps) and the gain sign are met there. At tt, ss and ff every range row is met (doc/notes/bias-design.md has the corner figures).

## Cause
ptat_bias gives the oscillator 27.8 uA at that crossing, 1.34 times its tt value, because ib_vco keeps a 60% PTAT share for the loop at the hot ss corner (doc/notes/bias-vco-share-loop.md) and ff has the low resistors. At about -20 MHz per uA of tail reference, the 7.8 uA over the bench's earlier ideal 20 uA source cost about 150 MHz at the top of the range. A pure PTAT tail would have given 1.46 times tt there and done worse.

## Status
Open, and listed here for the crossings. A tail reference that stays near its tt value at ff and hot, without falling at the hot ss corner, needs a share that rises at the slow process, which no voltage over a poly resistor gives.
