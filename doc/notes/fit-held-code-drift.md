# Held-code drift with the real bias

## What was seen
With band 7 and vctrl 0.824 V held at the tt process, the oscillator on ptat_bias ran at 5172.5 MHz at -40 °C and 4827.4 MHz at 105 °C (runs of 30 and 15 ns, settled to under 1 MHz). That is -345 MHz, or -476 ppm/K, about ten band steps over the temperature range. The same deck with the oscillator bench's ideal 20 µA bias sources gave 5025.6 and 4925.4 MHz, or -100 MHz and -139 ppm/K, close to the -97 MHz that the oscillator bench reports at tt.

## Cause
ptat_bias makes the oscillator's tail current proportional to absolute temperature, which grows by a factor of 1.6 from -40 to 105 °C. The larger tail current at the hot end raises the swing, and the nonlinear device capacitances of the tank grow with it, so the frequency falls a further 245 MHz beyond what the devices' own temperature coefficients give.

## Status
Open. The model bench measures -469 ppm/K at tt and -423 ppm/K at ff with its 13 ns runs (at ss the cold run does not settle, see fit-ss-cold-oscillator.md). The loop model carries this drift in each process's parameter files at -40 and 105 °C, between which it interpolates (doc/model.md), so the model's cases with a code calibrated at one end of the temperature range and run at the other see it, and the model bench's held span measures it (model-held-span.md). A held code cannot follow ten band steps, so lock at the other end depends on recalibration. A bias whose oscillator share has a smaller temperature coefficient, or a tail that is less sensitive to its current, would bring the drift back towards the devices' own 140 ppm/K.
