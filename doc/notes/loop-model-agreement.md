# Loop model against the transistor runs

## Method
The loop bench fits the loop model at its own corner with the model bench's script (model.fit) and gives the model the step that both transistor runs were given. The fit measures the pump, filter, drift, detector and divider at the lock point of the preset band, as the model bench does. The oscillator is not measured again. The band comes from the bench's own band search and its tuning row and vctrl port capacitance from the bench's own staircase of that band, so the file holds one band. Its header says which runs gave which values.

The model runs with the preset and with the step timed as on transistors:

| option | value | taken from |
|---|---|---|
| --preset BAND:VCTRL | preset band and vctrl | band search and staircase |
| --step-ps | first fb edge after the last ref edge at the pfd before the release | transistor run |
| --grid-latency-ps | grid of the later fb edges, from the oscillator's cycle count | transistor run |
| --clk-ctl-delay-ps | clk_ctl after that ref edge | transistor run |
| --controller-delay-ps | release (div_rst at mid-rail) after that clk_ctl edge | transistor run |

On transistors the ref edge before the release has already set up when cp_en rises, so the model keeps the pfd's state through the release in this mode instead of starting it cleared (doc/model.md, preset step).

## Comparison
Each side's phase errors are keyed by reference cycle, the ref edge at or before the release being cycle 1. For each run, every cycle from 1 to the run's last must be in both the run and the model, and a missing cycle or two errors in one cycle stop the bench. The difference is model minus run, and its largest magnitude is taken as a share of the step:

| figure | run compared | cycles |
|---|---|---|
| step_error_settling_pct | settling run | all of it, to 32 cycles after lock |
| step_error_transistor_pct | whole transistor loop | ten |
| step_error_pct | the worse of the two | |

The row model_agreement is step_error_pct at most 20%.
