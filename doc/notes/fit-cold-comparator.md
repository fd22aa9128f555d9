# Comparator thresholds past 120 ps at -40 °C

## What was seen
`make model-params` runs the model bench with `--at temp=-40` at tt and ss, and both runs stopped in the detector's threshold search ("comparator threshold not bracketed within 8 ps in 3 passes"). After its three passes the tt run had seen the first hit on the fb-late side between 125.6 and 132.9 ps and none on the fb-early side up to 115.6 ps. The ss run had seen no hit up to 144.9 ps late and 110.4 ps early. At the corners' own temperatures the same search brackets both sides within its first pass or two (tt 81.6 and 66.8 ps, ss 58.9 and 60.8 ps, ff 80.2 and 72.0 ps, fb late and fb early).

With eight passes the tt run at -40 °C gives 129.2 ps fb late and 123.8 ps fb early, over the row's 40 to 100 ps. The ss run at -40 °C found a 204.7 ps error that set a hit below a 219.3 ps error that did not, so it has no threshold to give.

## Cause
phase_det's delay is starved by ib_det from ptat_bias, and that current falls cold (3.8 µA at ss and -40 °C against 10 µA at tt, see the crossings row of signoff/pending). The slower window lets wider errors through before a hit is captured, and at ss the window has become so slow that the capture is no longer monotonic in the error.

## Fix
The model bench's parameter-only runs for `make model-params` search the thresholds over eight passes (PARAMS_TRIAL_PASSES in benches/model.py), so that the tt file at -40 °C holds the measured thresholds. The comparator itself is being redesigned beside this work. Until then there is no ss file at -40 °C, and the ss process stays on its one file at 105 °C (cases and logic bench), with the drift coefficient for the oscillator.

## Status
Open, with the comparator and ptat_bias.
