# No band reaches the target at ff and 105 °C

## What was seen
`make model-params` measures the ff process at 105 °C (`signoff sim signoff/rambist.toml model --corner ff --at temp=105`). In its tuning table band 0, the fastest, peaks at 4.964 GHz at 1.3 V, 12.6 MHz short of 4.97664 GHz, and gives 4.945 GHz at vsearch (0.904 V). No band reaches the target anywhere in the vctrl window, so the bench measured the detector and filter at the window's top (1.1 V) in band 0, and its drift runs give -520 ppm/K there.

In the logic bench, the three ff cases that calibrate at 105 °C and ramp or step to -40 °C with auto_recal set (drift_hot_to_cold_auto_ff, drift_hot_to_cold_slow_auto_ff, drift_hot_to_cold_step_auto_ff) now end in cal_fail on band 0 after one search. With the single ff file and its drift coefficient they passed, because the coefficient measured at -40 °C (-423 ppm/K) moved band 0 at vsearch only to 5.004 GHz at 105 °C, above the target.

## Cause
The held-code drift of the oscillator on ptat_bias (fit-held-code-drift.md), which at ff and the hot end is steeper than the linear coefficient from the cold end suggested. The bank covers 4.78 to 5.36 GHz at ff and -40 °C, and band 0's peak falls by 7.3% from -40 to 105 °C.

## Status
Open, and listed as misses in signoff/pending under the three case names. pll_ctl does as its rules say: a search with no band that reaches sets cal_fail, and auto_recal acts only after a lock that was lost. The oscillator's bias and tail are being redesigned, after which `make model-params` and the logic bench are run again.
