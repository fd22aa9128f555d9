# Comparator threshold on a mixed ib_det

## What failed
With ib_det mixed like the buffer and divider references (40% PTAT at tt), the detector bench at ss gave a fb-early threshold of 109.3 ps, over the row's 100 ps (`signoff sim signoff/rambist.toml detector --corner ss --samples 0`). It had been 83.7 ps.

## Cause
The starved delay of phase_det scales with the inverse of ib_det. The pure PTAT ib_det gave 11.4 uA at ss (105 °C, 1.71 V, high R), 1.12 times its tt value, which made up for the slow devices. The 40% mix gave 8.9 uA there, and 83.7 ps times 11.4 over 8.9 is 108 ps, close to what the bench found.

## Fix
ib_det takes 70% PTAT (7.1 uA PTAT and 3.1 uA Vbe share at tt), which gives 10.3 uA at ss. The detector bench then gives 58.5 and 93.0 ps at ss, 75.2 and 91.0 ps at tt as before, and 64.7 and 78.0 ps at ff against 71.1 and 78.0 ps before (fb late and fb early, `signoff sim signoff/rambist.toml detector --corner C --samples 0`). The margin at ss to the 100 ps bound is 7.0 ps, against 16.3 ps with the pure PTAT ib_det.

The price is the window of 0.7 to 1.4 times tt: ib_det gives 1.42 at ff, 105 °C and 1.71 V and 1.50 at 1.89 V. A comparator delay that needs no PTAT bias, or a PTAT core current that rises less than 1.9 times over the temperature range, would remove the conflict.
