# Held-code drift with the real bias

## What was seen
With band 7 and vctrl 0.824 V held at the tt process, the oscillator on ptat_bias ran at 5172.5 MHz at -40 °C and 4827.4 MHz at 105 °C (runs of 30 and 15 ns, settled to under 1 MHz). That is -345 MHz, or -476 ppm/K, about ten band steps over the temperature range. The same deck with the oscillator bench's ideal 20 µA bias sources gave 5025.6 and 4925.4 MHz, or -100 MHz and -139 ppm/K, close to the -97 MHz that the oscillator bench reports at tt.

## Cause
ptat_bias makes the oscillator's tail current proportional to absolute temperature, which grows by a factor of 1.6 from -40 to 105 °C. The larger tail current at the hot end raises the swing, and the nonlinear device capacitances of the tank grow with it, so the frequency falls a further 245 MHz beyond what the devices' own temperature coefficients give.

## Fix
We measured how much the tail current itself moves the frequency, with ideal sources in place of ptat_bias (held runs of 30 ns, band 7 at 0.824 V, tt and 1.8 V):

| ib_vco | -40 °C | 105 °C |
|---|---|---|
| 16 uA | 5119.7 MHz | 5001.8 MHz |
| 20 uA | 5026.5 MHz | 4925.4 MHz |
| 24 uA | 4952.8 MHz | 4862.1 MHz |

That is about -20 MHz per uA, or -400 MHz for a doubling, while the buffer and divider references moved the frequency by less than 4 MHz when raised from 20 to 28 uA. The oscillator therefore needs a tail reference that is flat over temperature, and the buffer and divider references can keep a PTAT share.

ib_vco is now the sum of a PTAT share (5.5 uA at tt) and a Vbe share (14.5 uA), which at tt moves by less than 2% from -40 to 105 °C (doc/notes/bias-design.md). Held runs of 34 ns on ptat_bias at tt and 1.8 V, band 7 at 0.824 V, give 5030.8 MHz at -40 °C and 4932.4 MHz at 105 °C, or -98.4 MHz and -136 ppm/K, the devices' own. The vco bench, which now feeds the oscillator from ptat_bias, reports drift_mhz = -94.4 at tt, -96.5 at ss and -89.7 at ff (`signoff sim signoff/rambist.toml vco --corner C --samples 0`).

The flat reference costs varactor headroom when hot (doc/notes/vco-cv-min-clamp.md).

## Status
Mended in ptat_bias. The model bench and its parameter files in tests/cases/ were not rerun with the new bias here, so tuning_drift_ppm_k there still carries the PTAT drift until `make model-params` is run.
