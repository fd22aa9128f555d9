# Tuning table through the varactor minimum

## What was seen
On transistors at tt, vctrl peaked at 1.34 V after the release and stayed near 1.2 to 1.3 V for tens of ns, against a varactor C-V minimum at 1.257 V where the gain falls to zero and turns over. The settling run's oscillator was a quadratic through 0.55 V, 0.95 V and the preset, which kept rising past 1.26 V. The settling run therefore pulled in faster than the transistors could.

## Fix
The settling run's oscillator now follows the preset band's measured curve from 0 V to the supply. One staircase run of the band (tuning_curve in benches/loop.py) holds 16 vctrl levels, 0.15 V apart at the ends and 0.1 V apart from 0.6 to 1.5 V, for 0.6 ns of settling and 1.2 ns of measurement each, after 8 ns at the first level. A natural cubic spline through the 16 frequencies becomes `.func ftune(v)` in the settling deck, so the gain is continuous and changes sign at the peak.

The same run gives the charge that the vctrl port takes at each level with the tank running. Its spline becomes `.func qwells(v)`, which the behavioural block turns into a capacitor with that C(v), in place of one small-signal value.

The loop model's fit will produce the same table for the band; tuning_curve is the only function that would change.

## Result
`signoff sim signoff/rambist.toml loop --corner tt`, schematic, band 7:

| vctrl (V) | 0.6 | 0.817 (preset) | 1.0 | 1.2 | 1.263 | 1.4 | 1.8 |
|---|---|---|---|---|---|---|---|
| frequency (GHz) | 4.9488 | 4.97664 | 4.9969 | 5.0101 | 5.0110 (peak) | 5.0073 | 4.9692 |
| gain (MHz/V) | 129 | 121 | | 28 | 0 | -51 | |

The 930 ps start error drives vctrl to 1.47 V in the settling run and 1.52 V on transistors within five cycles. From there the oscillator can run at most 34 MHz above the target, so the error falls by about 40 ps a cycle in both runs and not faster (loop-slew-settling.md).
