# Filter refit on the extracted oscillator

## What was seen
With the extracted core in the model bench (`signoff sim signoff/rambist.toml model --corner ss,ff -j 2`, before the refit), the worst band gave 56.1 deg of phase margin at ss and 3.02 MHz of bandwidth at ff, 0.02 MHz above the specification's 3 MHz.

## Cause
The extracted varactor wiring raised C3, the whole vctrl node, from 0.28 to 0.34 pF at tt, which lowered the third pole and cost phase margin. The extracted oscillator's gain at the bands that hold the target also spreads by more between ff and ss than the schematic's did.

## Fix
R3 went from 2 to 1.65 kohm, so R3·C3 stays near its earlier value, C2 from 0.15 to 0.1 pF for phase margin at ss, and R1 from 13.8 to 14.0 kohm to centre the bandwidth between ff and ss. R3 alone gave 0.24 deg at ss, and R1 alone cost phase margin at ss, because the C2 pole moves down with R1. The clean-clone CI run of 1f04b3d gives 56.9, 61.2 and 61.6 deg and 4.87, 3.82 and 3.38 MHz at ss, tt and ff. The bandwidth's spread of 1.44 between ff and ss leaves 0.13 MHz to either bound, which only a flatter gain over the band or an Icp scaled by band would widen.
