# Oscillator amplitude swinging at ss and -40 °C

## What was seen
The model bench's cold drift run at the ss corner (ss devices, 1.71 V, high R and C, with .temp -40) never settled. Over a 34 ns run of band 4 with vctrl held at 0.561 V, the frequency in 0.6 ns windows swung between 5150 and 5275 MHz with a period of about 8 ns, and the swing did not decay. In the other drift runs the last two 0.6 ns windows agree within 1 MHz at tt and ff, and within the bench's 3 MHz test at ss and 105 °C.

## Cause
Not yet found. The swing looks like a slow amplitude oscillation (squegging) of the tank and its tail. A likely cause is the bias: with ptat_bias in the deck the tail current at -40 °C is about 0.6 times that at 105 °C, and the slow devices have the least gain to spare at that crossing. The oscillator bench's bias is an ideal 20 µA source, which does not fall when cold.

## Status
Open. The drift runs rerun an unsettled run for 28 ns and average the frequency over its last 16 ns, two periods of the swing, and print the spread of the 0.6 ns windows that went into the drift (drift_window_spread_mhz). The averaged drift at ss (-298 ppm/K, about 215 MHz over the range) is therefore uncertain by several MHz. Those runs now serve only `make model-params` and the loop bench's fit. In a signoff run the model bench takes its drift, and its held span, from a tuning staircase at -40 °C, whose 0.6 ns windows sample the swing at whatever phase each step ends on. In the run of `signoff sim signoff/rambist.toml model --corner ss --samples 0` on the final netlists, band 0 at -40 °C jumps by 72 and 182 MHz between the grid points at 0.25, 0.45 and 0.65 V and falls and rises again above 1 V, and band 15 at -40 °C lies within 40 MHz of its values at 105 °C where the other corners' runs give some 7% more. The ss held span (doc/notes/model-held-span.md) rests on that table, so it carries the same uncertainty.
