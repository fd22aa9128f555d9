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

That is about -20 MHz per uA, or -400 MHz for a doubling, while the buffer and divider references moved the frequency by less than 4 MHz when raised from 20 to 28 uA. The drift follows the temperature coefficient of ib_vco alone, and the buffer and divider references can keep a PTAT share.

A flat mix (28% PTAT) gave 5030.8 MHz at -40 °C and 4932.4 MHz at 105 °C in held runs of 34 ns on ptat_bias at tt and 1.8 V, band 7 at 0.824 V, or -98.4 MHz and -136 ppm/K, the devices' own. It starved the tail at the ss corner, where the model bench then missed its phase margin and bandwidth rows (doc/notes/bias-vco-share-loop.md). ib_vco is therefore 60% PTAT (12.4 uA PTAT and 8.2 uA Vbe share at tt), and rises about 1.3 times from -40 to 105 °C at tt instead of 1.6 times. The same held runs then give 5059.0 MHz at -40 °C and 4864.3 MHz at 105 °C, or -194.7 MHz and -270 ppm/K. The vco bench, which now feeds the oscillator from ptat_bias, reports drift_mhz = -195.9 at tt (band 7), -167.2 at ss (band 6) and -205.4 at ff (band 8) (`signoff sim signoff/rambist.toml vco --corner C --samples 0`).

## Status
Partly mended. The drift is about -270 ppm/K at tt (-263 ppm/K in the model bench) against -476 ppm/K, about six band steps over the range instead of ten. The devices' own -136 ppm/K needs a tail whose current does not have to rise at the hot ss corner.

A band spans about 2.4 steps (78 MHz at tt) over the vctrl window, so a lock point in the middle of it has about 39 MHz of tuning each way. At -1.34 MHz/K that holds a calibrated code for about 29 K on either side of the calibration temperature, short of the -13 to 67 °C that the architecture asks for after a calibration at 27 °C. The drift needs 105 MHz of tuning upwards to 105 °C and 90 MHz downwards to -40 °C, close to symmetric, so the middle of the band is already the best place for the lock point and vsearch was not moved. The loop model carries the drift in each process's parameter files at -40 and 105 °C, between which it interpolates (doc/model.md), and the model bench's held span measures it (model-held-span.md).
