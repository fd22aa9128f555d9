# Filter refit on the extracted oscillator

## What was seen
With the extracted core in the model bench (`signoff sim signoff/rambist.toml model --corner ss,ff -j 2`, before the refit), the worst band gave 56.1 deg of phase margin at ss and 3.02 MHz of bandwidth at ff, 0.02 MHz above the specification's 3 MHz.

## Cause
The extracted varactor wiring raised C3, the whole vctrl node, from 0.28 to 0.34 pF at tt, which lowered the third pole and cost phase margin. The extracted oscillator's gain at the bands that hold the target also spreads by more between ff and ss than the schematic's did.

## Fix
R3 went from 2 to 1.65 kohm, so R3·C3 stays near its earlier value, C2 from 0.15 to 0.1 pF for phase margin at ss, and R1 from 13.8 to 14.0 kohm to centre the bandwidth between ff and ss. R3 alone gave 0.24 deg at ss, and R1 alone cost phase margin at ss, because the C2 pole moves down with R1. The clean-clone CI run of 1f04b3d gives 56.9, 61.2 and 61.6 deg and 4.87, 3.82 and 3.38 MHz at ss, tt and ff. The bandwidth's spread of 1.44 between ff and ss leaves 0.13 MHz to either bound, which only a flatter gain over the band or an Icp scaled by band would widen.

## After the low-threshold NMOS pair
The core's NMOS pair moved to nfet_01v8_lvt (doc/notes/vco-ss-cold-start.md), which lowered the lock points at ss by 10 to 45 mV and raised the worst band's gain there to 155 MHz/V. The model bench on that core, with the old filter, gave 5.13 MHz of bandwidth at ss, over the 5 MHz bound (`signoff sim signoff/rambist.toml model --corner tt,ss,ff --samples 0 -j 3` after `make model-params`, extracted core, 56.9, 61.3 and 61.7 deg and 5.13, 4.16 and 3.46 MHz at ss, tt and ff).

R1 went from 14.0 to 13.0 kohm (l 59.6 to 55.4 um). In the model's linear loop, on those parameter files with R1 scaled, a lower R1 lowers the bandwidth at every corner and gains phase margin at ss, because the C2 pole moves up with it. The pump's wider up-side enable (doc/notes/pump-hot-ff-offset.md) adds about 50 fF to C2. With both, the linear loop of the regenerated parameter files gives 57.9, 61.0 and 60.6 deg and 4.82, 3.67 and 3.25 MHz at ss, tt and ff (`loop_model linear` on `tests/cases/params_ss_105c.txt`, `params_tt_27c.txt` and `params_ff_m40c.txt` of `make model-params`).
