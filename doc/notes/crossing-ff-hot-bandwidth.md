# Bandwidth below 3 MHz at the fast and hot crossing

## What was seen
`make crossings` on 78604a9 (doc/crossings.md, extracted core) gave the model bench's worst-band bandwidth as 2.68 MHz at ff_hot (ff, 105 °C, 1.71 V, low resistors and MIM), against 3 to 5 MHz. The CI's ff corner (-40 °C, 1.89 V) gives 3.26 MHz in the clean-clone CI run of 67e0033, and the other three crossings 3.21 to 3.51 MHz.

## Cause
The loop's gain goes as Icp·R1·Kvco. At ff_hot all three sit low together: the low resistors take R1 to about 11.9 kohm (pump bench's estimate there), and the hot bands 3 to 5 that the search picks have 107 to 126 MHz/V against 88 to 109 at the CI's ff corner on higher bands, but the model's worst band (band 5) lies where the gain is least. The pump reference is a bandgap-like voltage over res_high_po, so Icp·R1 stays near its value over the corners; what is left is the spread of Kvco over bands and temperature.

## Fix
None yet; the row stands open under crossings in `signoff/pending`. R1 was set at 13.0 kohm to centre the bandwidth between ff (3.26 MHz) and ss (4.82 MHz) at the CI corners, so a larger R1 would take ss towards its bound of 5 MHz. A fix needs less Kvco spread over the bands (a finer bank step or a varactor share that tracks the bank), not a retuned filter.
