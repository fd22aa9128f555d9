# Loop model with osc_en in the bias wait

## What was seen
After osc_en moved to the middle of the bias wait, the loop bench stopped at every corner with "band 0 is not in the tuning table" from `loop_model run --preset`. The logic bench's 53 cases gave the same results as before.

## Cause
The oscillator now runs through the second half of the bias wait on band 0, the code pll_ctl holds until the first trial. The model integrated its phase there and looked band 0 up in the table. The loop bench fits the preset band alone, so its table has no band 0. The parameter files of make model-params hold every band, so the cases did not notice.

## Fix
While div_rst holds the divider nothing reads the oscillator's phase, so the model gives it no frequency there. The logic bench's output is the same to the figure before and after, and a model test runs a preset step on a table of one band (loop_step_with_one_band_in_the_table), which fails on the earlier model.
