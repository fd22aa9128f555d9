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
| step_error_settling_pct | settling run | all of it, to 128 cycles after lock |
| step_error_transistor_pct | whole transistor loop | ten |
| step_error_pct | the worse of the two | |

The row model_agreement is step_error_pct at most 20%.

## Results
`signoff sim signoff/rambist.toml loop --corner C` (tt through `make loop`), schematic, with the matched fb and ref output stages:

| figure | tt | ss | ff |
|---|---|---|---|
| step (first fb edge after ref, ps) | 926.8 | 1120.0 | 809.0 |
| step_error_settling_pct, at cycle | 6.82, 19 | 5.00, 9 | 4.84, 12 |
| step_error_transistor_pct, at cycle | 3.78, 10 | 4.60, 8 | 5.24, 10 |
| step_error_pct | 6.82 | 5.00 | 5.24 |
| settling run cycles | 163 | 111 | 163 |
| lock flag, settling run and model (us) | 0.836, 0.906 | 0.502, 0.507 | 0.836, 0.880 |
| pfd_offset_s of the fit (ps) | -0.7 | 2.4 | -12.9 |

At tt and ff, where vctrl runs past the top of the tuning curve during the slew, the model pulls in more slowly than the settling run, and its worst cycle comes late in the slew (63 ps behind at cycle 19 at tt, 39 ps at cycle 12 at ff). At ss vctrl stays on the rising part of the curve and the model runs ahead, by 56 ps at cycle 9. After pull-in the model's tail at tt runs up to 16 ps below the settling run's. Against the ten transistor cycles the worst differences are 35.0 ps at tt, -51.5 ps at ss and 42.4 ps at ff. Note that the transistor oscillator runs 1.6 to 2.0 MHz above the staircase that the model and the settling run both use (table_offset_mhz, loop-same-step.md).

Before the matched output stages the same comparison gave 7.2% at tt (67.3 ps at cycle 19 of the settling run, 43.0 ps at cycle 10 of the transistor run) and 4.9% at ss.
