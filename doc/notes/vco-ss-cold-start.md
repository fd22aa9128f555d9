# No small-signal start at ss, -40 °C and 1.71 V

## What failed
Every oscillator bench run starts from unequal tank voltages (.ic 1.0 and 0.8 V), which gives the tank a large swing at once. Started instead from 1 mV of differential voltage, with band 7 at 0.824 V on ptat_bias, the oscillator reached its full amplitude within 5 ns at eleven of the twelve crossings. At ss, -40 °C and 1.71 V the swing decayed from 12 mV at 5 ns to 1.8 mV at 39 ns. These runs used an earlier output mix of ptat_bias, which gave the oscillator 16.4 uA at that crossing, where the final one gives 16.3 uA. An ideal 20 uA source did no better: the swing decayed from 16 mV to 0.8 mV over 55 ns. Started from ptat_bias's en with the tank at rest, the oscillator at that crossing never ran in 360 ns.

In the vco bench's bank sweep at that crossing the extracted core with 14 pair units per side lost its swing after band 4 switched to band 12 at vctrl 0.7 V, 122 ns into the run (`signoff sim crossings/crossings.toml vco --corner ss_cold --samples 0`: "the oscillator stopped between 1.22e-07 and 1.227e-07 s (0.0932 V of swing)").

## Cause
The pairs have no headroom left at that crossing. At the quiescent operating point the tail is fully on, with 12 mV across it, and the tank sits at 0.84 V. The PMOS pair then has 0.857 V of source-gate voltage against a threshold of 0.921 V, and the NMOS pair a threshold of 0.79 V, so the two thresholds add up to the supply. Both pairs work in weak inversion, the core draws 0.335 mA instead of about 1.7 mA, and the small-signal loop gain stays below one. With the tail node tied to vdd the swing grew, but only by 1.4 times every 5 ns, so no tail or bias can buy a reliable start.

In weak inversion the transconductance of both pairs is set by the quiescent current alone, so any change that raises that current at ss and -40 °C helps. The same change must not lower the tank common mode when hot, because the varactor's C-V minimum follows it and must stay 50 mV above the pump's clamp (doc/notes/vco-cv-min-clamp.md).

## Study
We used a scratch copy of the vco bench's oscillator deck (ptat_bias on ib_vco, coil, buffer and divider loads) with band and vctrl held. Each run starts from its own DC point with 1 mV across the tank (.ic at the quiescent common mode ±0.5 mV) and records the peak differential swing in 5 ns windows. The header and cells came from `signoff sim crossings/crossings.toml vco --corner ss_cold --samples 0` on the extracted core. Candidates were tried on the extracted core by swapping the pair devices in its netlist, with the wiring left as drawn. The tank common mode of each candidate was taken from the same deck started at 0.2 V, band 8 at 0.7 V, as the mean over 10 to 15 ns, at tt, ss, ff and at ff with 105 °C and 1.89 V, where the clamp margin is least. Rows marked schematic ran on the schematic core and are compared with it.

| pair change | start at ss, -40 °C, band 15 | common mode change, tt / ss / ff / ff 105 °C (mV) |
|---|---|---|
| none | decays, 15 mV to 0.16 mV in 20 ns (0.3 V) | 0 (0.920, 1.011, 0.849, 1.010 V) |
| PMOS pair pfet_01v8_lvt, w = 30, l = 0.35 (schematic) | full swing within 5 ns (band 7 at 0.824 V) | +61 / +45 / +21 / not run, and band 8 700 MHz lower |
| PMOS pair pfet_01v8_lvt, w = 16, l = 0.35 | full swing within 5 ns (0.3 V) | +34 / +23 / +2 / +28 |
| NMOS pair nfet_01v8_lvt, w = 8, l = 0.15 (schematic) | full swing within 10 ns (0.3 V) | -75 / -81 / -40 / not run |
| NMOS pair nfet_01v8_lvt, w = 7, l = 0.15 | full swing at 12 ns (0.3 V) | -43 / -37 / -16 / -56 |
| NMOS pair nfet_01v8_lvt, w = 6, l = 0.15 | full swing at 42 ns (0 V), growth 1.5 times in 5 ns | +11 / +13 / +21 / -2 |
| NMOS pair nfet_01v8_lvt, w = 8, l = 0.2 | full swing at 12 ns (0 V) | -26 / not run / not run / +2 |
| NMOS pair nfet_01v8_lvt, w = 8, l = 0.22 | full swing at 12 ns (0 V) | -4 / 0 / +15 / +32 |
| NMOS pair nfet_01v8_lvt, w = 8, l = 0.23 | full swing at 14 ns (0 V) | +7 / +11 / +22 / +47 |
| NMOS pair nfet_01v8_lvt, w = 8, l = 0.25 | full swing at 17 ns (0 V) | +30 / not run / not run / +84 |

The low-threshold PMOS pair starts at once, but it raises the common mode towards the tail, which costs 19% of the amplitude at ss and 30% at ff and 105 °C, and it needs a new pair unit at 0.35 um. The low-threshold NMOS pair at minimum length lowers the hot common mode unless it is made so narrow that it barely starts. In these runs a longer channel raised the hot common mode far more than it slowed the cold start, so l = 0.22 um keeps the common mode where it was and still starts within 15 ns.

## Fix
xn1 and xn2 are nfet_01v8_lvt, w = 8 um, l = 0.22 um, nf = 2. The unit keeps its 4 um fingers, and the lvt generator puts its source contacts at x = 0.51 um instead of 0.48 um. DRC, LVS and the layout fault pass (`signoff run signoff/vco_core.toml -j 1`: SIGNOFF PASS, core_range_high 5.287, 5.282 and 5.289 GHz at tt, ss and ff).

On the drawn core at ss, -40 °C and 1.71 V the quiescent common mode is 0.798 V and the core draws 0.49 mA. From 1 mV the swing reaches full amplitude within 15 ns at every point tried:

| band, vctrl | swing over 0 to 5, 5 to 10 and 10 to 15 ns (V) | final swing |
|---|---|---|
| 15, 0 V | 0.066, 0.27, 1.15 | 0.95 V |
| 15, 0.3 V | 0.068, 0.28, 1.15 | 0.95 V |
| 12, 0.7 V | 0.12, 1.14, 1.21 | 1.02 V |
| 7, 0.824 V | 0.36, 1.29, 1.20 | 1.12 V |
| 0, 1.1 V | 1.40, 1.40, 1.30 | 1.26 V |

At tt, ss and ff, band 15 at 0 V and band 8 at 0.7 V reach full swing within 10 ns. In the bank sweep at ss_cold the least peak swing in any 0.5 ns block is 0.58 V, 2 ns after the switch from band 4 to band 12, and the vco bench meets its rows there (`signoff sim crossings/crossings.toml vco --corner ss_cold --samples 0`): 4.721 to 5.472 GHz, 1.24 steps of overlap, gain sign 1, C-V minimum 1.292 V.

The vco bench on the extracted core before and after (`signoff sim signoff/rambist.toml vco --corner CORNER --samples 0`, the base run from commit bf312a8):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lowest frequency, at most 4.85 GHz | 4.720 | 4.721 | 4.609 | 4.596 | 4.777 | 4.779 |
| highest frequency, at least 5.10 GHz | 5.282 | 5.286 | 5.271 | 5.280 | 5.285 | 5.287 |
| least overlap, at least 0.25 steps | 1.54 | 1.58 | 1.45 | 1.44 | 1.60 | 1.64 |
| gain sign | 1 | 1 | 1 | 1 | 1 | 1 |
| C-V minimum (V) | 1.267 | 1.265 | 1.229 | 1.238 | 1.271 | 1.287 |
| amplitude, band 8 (V) | 1.183 | 1.162 | 0.848 | 0.807 | 1.459 | 1.437 |
| held-code drift (MHz) | -152.7 | -147.0 | -151.7 | -146.7 | -148.4 | -143.8 |
| lock points (band at V) | 7 at 0.50, 8 at 0.77, 9 at 1.05 | 7 at 0.47, 8 at 0.74, 9 at 1.03 | 6 at 0.55, 7 at 0.81 | 6 at 0.51, 7 at 0.77, 8 at 1.10 | 8 at 0.47, 9 at 0.73, 10 at 1.02 | 8 at 0.46, 9 at 0.72, 10 at 0.99 |

The range moves by 13 MHz at most and the lock points fall by 10 to 45 mV, so the band plan stands. At ss band 8 now also reaches the target, at 1.10 V, where its gain is only 68 MHz/V (vco.kvco_min_mhz_v, 133 MHz/V before), so a search that ends there locks with a low gain. The amplitude falls by 2% at tt and ff and 5% at ss.

The bias bench at ff (`signoff sim signoff/rambist.toml bias --corner ff --samples 0`, before on bf312a8) puts the C-V minimum above the clamp by these margins in mV (row bias_cv_margin, at least 50):

| ff | -40 °C, 1.71 V | -40 °C, 1.89 V | 105 °C, 1.71 V | 105 °C, 1.89 V |
|---|---|---|---|---|
| before | 241 | 202 | 102 | 86 |
| after | 251 | 217 | 129 | 126 |

On the new core alone the least margins at tt and ss are 123 and 114 mV, both at 105 °C and 1.89 V (`signoff sim signoff/rambist.toml bias --corner tt --samples 0`, then ss), and every other bias row is met. The vco bench also meets its rows at the ff_hot and ff_passive_high crossings (`signoff sim crossings/crossings.toml vco --corner ff_hot --samples 0`, then ff_passive_high): 4.680 to 5.128 GHz with 2.30 steps of overlap, and 4.670 to 5.390 GHz with 0.97 steps.

## Status
Mended on the extracted core. The model and loop benches, and the pump, detector and filter benches, were not rerun on the new core.
