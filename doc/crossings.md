# Crossings

The CI corners pair ss with 105 °C and 1.71 V and ff with -40 °C and 1.89 V. We ran each block's shortest bench once at four crossings that those corners do not reach, outside CI:

| crossing | process | supply | temperature | resistors and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 105 °C | low |
| ss_passive_low | ss | 1.71 V | 105 °C | low |
| ff_passive_high | ff | 1.89 V | -40 °C | high |

The corners are defined in `crossings/crossings.toml`, which includes the project's configuration and is not in `signoff/`, so CI does not run it. The run was

    make crossings CROSSINGS_BENCHES="vco pump filter detector divider bias model" CROSSINGS_JOBS=4

on commit 78604a9 (extracted oscillator core with the low-threshold NMOS pair, every other block from its schematic), which calls `signoff sim crossings/crossings.toml BENCH ... --corner ss_cold,ff_hot,ss_passive_low,ff_passive_high --samples 0 -j 4`. It ended with exit status 2, from the rows missed below and the filter bench that could not run. The bias bench keeps its own points at -40 and 105 °C and 1.71 and 1.89 V, so at the crossings it ran sixteen points with the process and passives of each crossing. The model bench fits its loop at each crossing from the blocks at that crossing, with its own second file at the other end of -40 to 105 °C. The loop bench was not run at the crossings.

## Results

| bench | figure | ss_cold | ff_hot | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|
| vco | lowest frequency (GHz) | 4.721 | 4.680 | 4.792 | 4.670 | ≤ 4.85 |
| vco | highest frequency (GHz) | 5.472 | 5.128 | 5.259 | 5.391 | ≥ 5.10 |
| vco | least band overlap (steps) | 1.24 | 2.30 | 2.65 | 0.97 | ≥ 0.25 |
| vco | mean band step (MHz) | 42.9 | 24.2 | 24.9 | 42.0 | |
| pump | reference spur (dBc) | -66.4 | -56.2 | -53.4 | -67.0 | ≤ -40 |
| pump | static phase error (ps) | 32.2 | -16.4 | 13.0 | 0.7 | |
| pump | Icp mismatch over 0.3 to 1.1 V (%) | 1.47 | 8.41 | 1.89 | 0.55 | |
| pump | clamp (V) | 1.060 | 1.080 | 1.090 | 1.090 | |
| detector | threshold, side with least margin (ps) | 85.8 | 59.3 | 77.9 | 62.8 | 40 to 100 |
| divider | release latency (ns) | 0.294 | 0.182 | 0.258 | 0.159 | ≤ 1 |
| divider | divides by 32 and 64 | yes | yes | yes | yes | |
| bias | outputs against tt, four points | 0.76 to 0.98 | 1.01 to 1.31 | 0.99 to 1.30 | 0.77 to 0.99 | 0.7 to 1.4 |
| bias | settling from en, worst point (us) | 0.27 | 0.20 | 0.27 | 0.22 | ≤ 0.36 |
| bias | held frequency spread, worst point (MHz) | 0.16 | 0.15 | 0.16 | 0.14 | ≤ 2 |
| bias | C-V minimum above the clamp, worst point (mV) | 114 | 126 | 197 | 16 | ≥ 50 |
| model | cold lock (us) | 3.67 | 3.90 | 3.75 | 3.89 | ≤ 8 |
| model | relock after a 1 us gap (us) | 1.58 | 1.09 | 1.07 | 1.37 | ≤ 3 |
| model | phase margin, worst band (deg) | 61.7 | 60.5 | 57.9 | 62.9 | ≥ 55 |
| model | bandwidth, worst band (MHz) | 3.36 | 2.68 | 3.21 | 3.51 | 3 to 5 |
| model | random jitter, an estimate (ps rms) | 1.18 | 1.50 | 0.69 | 2.58 | ≤ 1.5 at ss |
| model | 1% error to freq_err (us) | 10.30 | 10.30 | 10.30 | 10.30 | ≤ 13.2 |
| model | monitor flags in lock | 0 | 0 | 0 | 0 | 0 |
| model | out-of-bank targets ending in cal_fail | 2 | 2 | 2 | 2 | 2 |
| model | held code from 27 °C, up to / down to (°C) | 92 / -18 | 62 / -13 | 77 / -40 | 62 / -23 | ≥ 67 / ≤ -13 |
| model | locked point at the pfd pins (ps) | 29.8 | -16.7 | 12.3 | -1.5 | |
| model | comparator threshold at the pfd pins, fb late / fb early (ps) | 66.6 / 75.1 | 76.8 / 35.4 | 76.2 / 53.2 | 63.8 / 58.1 | |
| model | vctrl past the varactor's turn-over in cold starts (V) | 0.01 | 0.14 | 0.06 | 0.10 | |

The jitter row is set at the slow corner, so only ss_cold and ss_passive_low hold it; the ff crossings are given for information.

## Failures

- **The bandwidth falls below 3 MHz at ff_hot.** The model bench gives 2.68 MHz on band 5, against 3 to 5 MHz. At 105 °C and 1.71 V with low resistors R1 is about 11.9 kohm (pump bench's estimate) and the oscillator's gain on the hot bands 3 to 5 is 107 to 126 MHz/V, so Icp·R1·Kvco is at its least. The CI's ff corner (-40 °C, 1.89 V) gives 3.25 MHz, and the pump bench's linear estimate at ff_hot, at its own lock band, 3.73 MHz. This stands open in `signoff/pending` (crossings); no change was made for it.
- **The C-V minimum comes within 16 mV of the clamp at ff with high passives.** At ff_passive_high, 105 °C and 1.89 V the minimum lies 16 mV above the clamp, and 34 mV above it at 1.71 V, against at least 50 mV. With high MIM the minimum falls by some 70 mV against the CI's ff corner, while the clamp rises by about 20 mV with the high resistors. Before the low-threshold NMOS pair it lay 2 mV below the clamp there. This stands open in `signoff/pending` (crossings).
- **The pump's locked offset reaches 30 ps at ss_cold.** The locked point at the pfd pins is 29.8 ps at ss_cold and -16.7 ps at ff_hot, against the architecture's budget of 20 ps; the comparator keeps 36.8 and 18.7 ps of margin there, and no locked wide read was seen. It is the pump's switching charge (doc/notes/pump-hot-ff-offset.md), and it stands open in `signoff/pending` (comparator_centre).
- **The filter bench did not run.** It reads the committed parameter file of its corner's process, and `make model-params` writes none for these crossings (the bench stopped with "params_ss_cold_m40c.txt is missing"). The filter's own values at the crossings come from the pump bench's linear estimate: 58.8 to 62.3 deg and 3.63 to 4.45 MHz, and from the model bench's fit above.
- **model_hold_high misses at ff_hot and ff_passive_high** (62 °C), as it does at the CI's tt and ff corners; it stands out of reach in `signoff/pending` (doc/notes/model-held-span.md).

The oscillator, which stopped at ss_cold on the earlier core with the standard-threshold NMOS pair (commit 64e7ce4), now starts and sweeps every band there (doc/notes/vco-ss-cold-start.md).
