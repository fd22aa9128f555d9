# Crossings

The CI corners pair ss with 105 °C and 1.71 V and ff with -40 °C and 1.89 V. We ran each block's shortest bench once at four crossings that those corners do not reach, outside CI:

| crossing | process | supply | temperature | resistors and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 105 °C | low |
| ss_passive_low | ss | 1.71 V | 105 °C | low |
| ff_passive_high | ff | 1.89 V | -40 °C | high |

The corners are defined in `crossings/crossings.toml`, which includes the project's configuration and is not in `signoff/`, so CI does not run it. The run was

    make crossings CROSSINGS_JOBS=3

on c51b75c (the oscillator core with the tracking varactors, extracted, every other block from its schematic). It calls `signoff sim crossings/crossings.toml vco pump filter detector divider model vco_track vint_window --corner ss_cold,ff_hot,ss_passive_low,ff_passive_high --samples 0 -j 3`, and it ended with exit status 2: the filter bench could not run (below) and some own rows missed. The bias bench was not rerun on this core. Its figures at the crossings, on the core of 0908608 before the tracking varactors, are in the last table.

## Results

| bench | figure | ss_cold | ff_hot | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|
| vco | lowest frequency (GHz) | 4.571 | 4.827 | 4.815 | 4.581 | ≤ 4.85 |
| vco | highest frequency (GHz) | 5.371 | 5.425 | 5.400 | 5.374 | ≥ 5.10 |
| vco | least band overlap (steps) | 0.74 | 1.77 | 1.84 | 0.56 | ≥ 0.25 |
| vco | mean band step (MHz) | 46.5 | 33.4 | 32.4 | 46.6 | |
| vco | held-code drift, -40 to 105 °C (MHz) | -42.7 | -12.7 | -29.6 | -14.5 | |
| vco | supply pushing (MHz/V) | -208 | -238 | -343 | -275 | |
| vco | tail headroom (V) | 0.22 | 0.25 | 0.14 | 0.50 | |
| vco | tracking code step (MHz) | 4.05 | 4.13 | 4.22 | 3.88 | ≤ 4 (own row) |
| vco | tracking range (MHz) | 106.3 | 104.0 | 106.0 | 101.6 | ≥ 90 (own row) |
| vco | mid-scale to code 0 / to code 31 (MHz) | -49.6 / +56.7 | -54.2 / +49.9 | -52.9 / +53.0 | -44.7 / +56.9 | ≥ 45 in size (own rows) |
| pump | reference spur (dBc) | -69.6 | -56.5 | -55.2 | -66.9 | ≤ -40 |
| pump | static phase error (ps) | 32.1 | -12.2 | 14.3 | 0.6 | |
| pump | clamp (V) | 1.060 | 1.080 | 1.090 | 1.090 | |
| pump | up and down mismatch over 0.3 to 1.1 V, code 2 (%) | 1.47 | 8.41 | 1.89 | 0.55 | |
| pump | the same at codes 0, 1 and 3 (%) | 1.09, 1.12, 1.42 | 9.73, 10.79, 11.86 | 3.28, 5.80, 6.34 | 0.46, 0.50, 0.52 | ≤ 2.5 (own rows) |
| pump | codes 0, 1 and 3 against code 2 | 0.758, 0.873, 1.109 | 0.759, 0.883, 1.122 | 0.759, 0.876, 1.109 | 0.757, 0.884, 1.129 | own rows |
| detector | threshold, side with least margin (ps) | 85.8 | 59.3 | 77.9 | 62.8 | 40 to 100 |
| divider | release latency (ns) | 0.294 | 0.182 | 0.258 | 0.159 | ≤ 1 |
| model | cold lock (us) | 3.85 | 3.84 | 3.73 | 3.85 | ≤ 8 |
| model | relock after a 1 us gap (us) | 1.78 | 0.90 | 1.32 | 1.36 | ≤ 3 |
| model | phase margin, worst band (deg) | 62.0 (band 7) | 57.1 (11) | 57.4 (11) | 61.3 (7) | ≥ 55 |
| model | bandwidth, worst band (MHz) | 3.17 (band 6) | 4.62 (11) | 4.83 (11) | 3.05 (6) | 3 to 5 |
| model | random jitter, an estimate (ps rms) | 0.60 | 0.62 | 0.63 | 0.59 | ≤ 1.5 |
| model | tail gain (MHz/mA) | -109 | -90 | -28 | -158 | stretch ±70 |
| model | oscillator figure of merit at 1 MHz (dBc/Hz) | -174.3 | -166.6 | -180.4 | -167.8 | stretch ≤ -180 |
| model | 1% error to freq_err (us) | 10.30 | 10.30 | 10.30 | 10.30 | ≤ 13.2 |
| model | monitor flags in lock | 0 | 0 | 0 | 0 | 0 |
| model | out-of-bank targets ending in cal_fail | 2 | 2 | 2 | 2 | 2 |
| model | held code from 27 °C, up to / down to (°C) | 105 / -40 | 105 / -40 | 105 / -40 | 105 / -40 | ≥ 105 / ≤ -40 |
| model | held code from -40 °C up to, from 105 °C down to (°C) | 105, -40 | 105, -40 | 105, -40 | 105, -40 | ≥ 105, ≤ -40 |
| model | bandwidth on the held ramps (MHz) | 3.45 to 4.27 | 3.81 to 4.59 | 3.47 to 4.67 | 4.03 to 4.85 | 3 to 5 |
| model | least phase margin on the held ramps (deg) | 56.8 | 57.2 | 57.7 | 59.0 | ≥ 55 |
| model | tracking steps on the held ramps, most | 0 | 0 | 4 | 0 | |

Every row of the specification is met at every crossing, and so are the held-span rows. The bandwidth comes within 0.17 MHz of its upper bound at ss_passive_low and within 0.05 MHz of its lower bound at ff_passive_high. Low passives put ss on band 11, which the pump table gives code 3, and high passives put ff on band 6, which it gives code 1 (doc/notes/pump-code-by-band.md). Since the band marks the process and the passives together, the table works against itself at those two crossings.

The tracking blocks vco_track and vint_window meet their rows at all four crossings, from their schematics. Their figures are in doc/tracking.md.

| bias bench, core of 0908608 | ss_cold | ff_hot | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|
| outputs against tt, four points | 0.76 to 0.98 | 1.01 to 1.31 | 0.99 to 1.30 | 0.77 to 0.99 | 0.7 to 1.4 |
| settling from en, worst point (us) | 0.27 | 0.21 | 0.28 | 0.21 | ≤ 0.36 |
| held frequency spread, worst point (MHz) | 1.11 | 0.44 | 1.67 | 1.10 | ≤ 2 |
| C-V minimum above the clamp, worst point (mV) | 139 | 166 | 202 | 97 | ≥ 50 |

These come from `signoff sim crossings/crossings.toml bias --corner ss_cold,ff_hot,ss_passive_low,ff_passive_high --samples 0 -j 4 --out build/crossings_bias` on 6aa079e.

## Open

- **The filter bench did not run.** It reads the committed parameter file of its corner's process, and `make model-params` writes none for these crossings ("params_ss_cold_m40c.txt is missing"). The filter's own values at the crossings come from the model bench's fit above.
- **The tracking code step misses its own row** at ss_cold, ff_hot and ss_passive_low (4.05 to 4.22 MHz against 4), as it does at ss, and **mid-scale to code 0 reaches only 44.7 MHz at ff_passive_high** against 45 (doc/notes/vco-tracking-code-step.md).
- **The pump's codes other than 2 miss their mismatch rows at ff_hot and ss_passive_low** (9.7 to 11.9% and 3.3 to 6.3% against 2.5%). Code 2 itself reaches 8.4% at ff_hot, which was already so on the earlier core and has no row. Both crossings run at 1.71 V and 105 °C with low passives or ff devices.
- **The pump's locked offset reaches 32 ps at ss_cold**, against the architecture's budget of 20 ps (comparator_centre in `signoff/pending`).
- **The tail keeps only 0.14 V of headroom at ss_passive_low**, where the supply pushing reaches -343 MHz/V with band and vctrl held.
- **The tail-gain and figure-of-merit stretch rows miss at three crossings each**, as they do at the CI corners.
- **The bias bench was not rerun** on the core with the tracking varactors.

## Run on the kit cells as drawn

`make crossings` ran again from a fresh clone of 95d7552, with the kit cells from their extraction and div8's own flops, on a host shared with a CI run. The divider divides by 32 and 64 at all four crossings, with a release latency of 0.20 to 0.37 ns (ss_cold). The model bench meets every row of the specification and the held-span rows at ss_cold, ff_hot and ff_passive_high: cold lock 3.81 to 3.85 us, relock 0.90 to 2.05 us (ss_cold), phase margin 57.1 to 61.9 deg, bandwidth 3.05 to 4.62 MHz and jitter 0.63 to 0.74 ps. Still open:

- The model bench at ss_passive_low did not finish within signoff's 30 minutes, so none of its rows has a value there.
- The detector bench stops at ss_cold, because the comparator's hits fell on one parity of the reference only. Its reset overlap there is 679 ps.
- The static phase error of the pump bench reaches 54.1 ps at ss_cold.
- The own rows missed on c51b75c miss again: the tracking step (up to 4.22 MHz at ss_passive_low), mid-scale to code 0 at ff_passive_high (-44.7 MHz) and the pump codes' mismatch at ff_hot (up to 11.9%).
- The filter bench still has no parameter file at the crossings.

`make crossings` ran once more from a fresh clone of 2876858, whose circuits are those of 95d7552, beside `make signoff` and `make loop` in two other clones (a load of 12 to 20 on 8 cores), and took 75 minutes. The model bench did not finish within 30 minutes at any of the four crossings, so none of its rows has a value from that run. The other benches repeat the run above: release latency 0.20 to 0.37 ns, the detector's stop at ss_cold, a static phase error of 54.1 ps at ss_cold, the tracking step up to 4.22 MHz, mid-scale to code 0 at -44.7 MHz at ff_passive_high and the pump codes' mismatch up to 11.9% at ff_hot.
