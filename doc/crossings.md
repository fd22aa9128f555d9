# Crossings

The CI corners pair ss with 105 °C and 1.71 V and ff with -40 °C and 1.89 V. We ran each block's shortest bench once at four crossings that those corners do not reach, outside CI:

| crossing | process | supply | temperature | resistors and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 105 °C | low |
| ss_passive_low | ss | 1.71 V | 105 °C | low |
| ff_passive_high | ff | 1.89 V | -40 °C | high |

The corners are defined in `crossings/crossings.toml`, which includes the project's configuration and is not in `signoff/`, so CI does not run it. The run was

    make crossings CROSSINGS_BENCHES="vco pump filter detector divider bias" CROSSINGS_JOBS=3

on commit 64e7ce4 (extracted oscillator core, every other block from its schematic), which calls `signoff sim crossings/crossings.toml BENCH ... --corner ss_cold,ff_hot,ss_passive_low,ff_passive_high --samples 0`. The bias bench keeps its own points at -40 and 105 °C and 1.71 and 1.89 V, so at the crossings it ran sixteen points with the process and passives of each crossing. The loop model's files of `make model-params` already cover ss at -40 °C and 1.71 V and ff at 105 °C and 1.89 V, and the logic bench runs its cases on them.

## Results

| bench | figure | ss_cold | ff_hot | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|
| vco | lowest frequency (GHz) | stopped | 4.671 | 4.782 | 4.670 | ≤ 4.85 |
| vco | highest frequency (GHz) | stopped | 5.113 | 5.241 | 5.386 | ≥ 5.10 |
| vco | least band overlap (steps) | stopped | 2.19 | 2.57 | 0.98 | ≥ 0.25 |
| vco | mean band step (MHz) | stopped | 24.1 | 24.5 | 41.7 | |
| pump | reference spur (dBc) | -64.4 | -53.6 | -50.7 | -64.8 | ≤ -40 |
| pump | static phase error (ps) | 27.6 | -23.1 | 5.6 | -7.1 | |
| pump | Icp mismatch over 0.3 to 1.1 V (%) | 1.48 | 8.38 | 1.92 | 0.55 | |
| pump | clamp (V) | 1.060 | 1.080 | 1.090 | 1.090 | |
| detector | threshold, side with least margin (ps) | 88.9 | 61.3 | 76.9 | 60.6 | 40 to 100 |
| divider | release latency (ns) | 0.294 | 0.182 | 0.258 | 0.159 | ≤ 1 |
| divider | divides by 32 and 64 | yes | yes | yes | yes | |
| bias | outputs against tt, four points | 0.76 to 0.98 | 1.01 to 1.31 | 0.99 to 1.30 | 0.77 to 0.99 | 0.7 to 1.4 |
| bias | settling from en, worst point (us) | 0.27 | 0.21 | 0.28 | 0.22 | ≤ 0.36 |
| bias | held frequency spread, worst point (MHz) | 0.76 | 0.59 | 1.07 | 0.91 | ≤ 2 |
| bias | C-V minimum above the clamp, worst point (mV) | 100 | 88 | 181 | -2 | ≥ 50 |

## Failures

- **The oscillator stops at ss_cold.** In the vco bench's bank sweep the tank lost its swing at band 12 and vctrl 0.7 V, 122 ns into the run (0.09 V of swing left, build/crossings/spec/vco/ss_cold). The held run of the bias bench at band 8 and 0.7 V keeps oscillating at the same point. Band 12 switches in twelve bank units with their series switches, which load the tank most, and at ss and -40 °C the pairs run with the least overdrive. The pair was cut from 16 to 14 units per side to re-centre the extracted core (doc/notes/layout-pair-units.md). This stands open in `signoff/pending` (vco_cold_start), together with the small-signal start at the same crossing.
- **The C-V minimum falls onto the clamp at ff with high passives.** At ff_passive_high, 105 °C and 1.89 V the minimum lies 2 mV below the clamp, and 20 mV above it at 1.71 V. With high MIM the minimum falls by some 70 mV against the CI's ff corner, while the clamp rises by 20 mV with the high resistors. This stands open in `signoff/pending` (crossings).
- **The pump's locked offset grows at the hot ff crossing.** The up and down currents agree within 1.6% at the lock point, but the mismatch reaches 8.4% at 0.3 V and the zero-charge point moves to -23 ps. With the comparator's fb-early side at 26 ps at the pfd pins, the model's files at ff and 105 °C never declare lock (comparator_centre and three listed cases in `signoff/pending`).
- **The filter bench did not run.** It reads the committed parameter file of its corner's process, and `make model-params` writes none for these crossings (the bench stopped with "params_ss_cold_m40c.txt is missing"). The filter's own values at the crossings come from the pump bench's linear estimate: 59.3 to 62.7 deg and 3.65 to 4.52 MHz.

The model and loop benches were not run at these crossings.
