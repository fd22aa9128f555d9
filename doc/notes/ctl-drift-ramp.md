# Recalibration during a fast temperature ramp

## What was seen
With C1 at 80 pF, in the logic bench's case drift_hot_to_cold_auto_ff (ff parameters, calibrated at 105 C, auto_recal set, the temperature ramped to -40 C over 20 us from 8 us), the loop ended in cal_fail on band 7, where the rule gives band 10 or 11 at -40 C. Its two sister cases, cold to hot at tt with auto_recal and both held-code cases, passed.

## Cause
The held-code drift at ff is about -420 ppm/K (tuning_drift_ppm_k in the model bench), so the ramp moves the oscillator by about 15 MHz/us. The loop tracks that ramp with a standing error near -110 ps, past the comparator's threshold, and vctrl runs down to the bottom of the window within 4 us. Lock drops at 8.6 us, and the search that auto_recal starts at 12.7 us picks band 3 for the temperature of that moment (about 72 C). The temperature keeps moving, the loop does not lock within the time-out, and the retry at 18.9 us picks band 7 for about 14 C. That one also times out, so pll_ctl sets cal_fail after its one retry, as its rules say.

A ramp of 145 C in 20 us is about a thousand times faster than any die can heat or cool. The same ramp over 200 us ends in lock on band 10 after six searches, and a step at 8 us ends in lock on band 10 after two searches (logic bench, cases drift_hot_to_cold_slow_auto_ff and drift_hot_to_cold_step_auto_ff, parameter files of make model-params).

## Fix
Nothing in pll_ctl changed. The ramp case failed with C1 at 80 pF, whose slow tail held the tracking error past the comparator's threshold for most of each 4 us time-out. With C1 at 48 pF (filter-c1-relock.md) the loop tracks the same ramp with a smaller standing error and holds lock until 11.3 us. The search that auto_recal starts at 15.4 us locks on band 5 at 19.8 us, lock drops again at 21.2 us as the temperature keeps falling, and the next search locks on band 10 at 28.8 us (make model-params on the final netlists, then the logic bench). Each search that ends in lock starts a fresh time-out with its own retry, so cal_fail is not reached. The case now passes with its expectations unchanged.

## On the final netlists
With the extracted core's lower held-code drift (about -200 ppm/K) and the parameter files of `make model-params` on 78604a9, drift_hot_to_cold_auto_ff and drift_hot_to_cold_slow_auto_ff no longer end in cal_fail but on band 7, where the case's rule gives band 8 or 9 at -40 °C (logic bench, `build/bin/logic_bench tests/cases/CASE.case`). In the 20 us ramp, lock drops at 14.2 us (about 60 °C) and the search that auto_recal starts locks on band 7 at 21.4 us (about 8 °C); in the 200 us ramp the last search locks on band 7 at about -1 °C. Band 7 then keeps lock all the way to -40 °C with vctrl at 0.279 V, 21 mV under the 0.3 V window that the rule uses, so no loss of lock starts another search. drift_hot_to_cold_step_auto_ff, which searches at -40 °C, ends on band 9 and passes.

The cause is in the controller's rule, not in the loop: pll_ctl searches again only on a lasting loss of lock or a frequency flag, and has no view of vctrl, so a band that still holds lock below the window is kept. Nothing was changed; the two cases stay listed misses in `signoff/pending`. A window comparator on vctrl feeding pll_ctl would close it; it is not in the architecture's ports.
