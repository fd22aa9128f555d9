# Bias start-up bench

The bias bench (benches/bias.py) measures ptat_bias on the blocks that it feeds at the corner, temperature and supply that signoff gives it. It makes four runs:

| run | what it gives | CPU at tt |
|---|---|---|
| band 0 staircase, vctrl 1.45 down to 1.05 V in 0.1 V steps, on ptat_bias (blocks.tuning_run) | cv_min_v, from a parabola through the highest point and its neighbours | 10 s |
| pump DC run (blocks.pump_dc) | clamp_v, the clamp level on vint | 5 s |
| the oscillator deck of the model bench (blocks.oscillator_deck, band 8, vctrl 0.7 V) with a sensing source on every bias output, started at its DC point with en high, 28 ns | the output currents and their ratios to tt, the final frequency, the spread of the 0.6 ns windows over the last 8 ns (spread_mhz) and the oscillator's own settling to 1 MHz (oscillator_settle_us) | 13 s |
| ptat_bias alone with diode loads, 10 us from an en edge driven by a kit inverter, with gear | bias_alone_settle_us, when ib_vco, ib_buf and ib_cml stay within 0.1% of their final values | 3 s |

settle_us is the sum of bias_alone_settle_us and oscillator_settle_us. In the product pll_ctl enables the oscillator only after its bias wait, so the oscillator never runs on a bias that is still rising, and at tt the frequency moves by about 4 MHz for 1% of ib_vco, so 0.1% is some 0.4 MHz. The tt output currents (ib_vco 20.64 uA, ib_buf 19.86 uA, ib_cml 20.06 uA, ib_cp 19.81 uA, ib_det 10.50 uA) are constants of the bench, from its own run at tt, 1.8 V and 27 C on the mixed bias. Band 0 is used for the C-V minimum because it turns over lowest (1.248 V at tt, against 1.277 V in band 8).

An earlier version ran the oscillator from the en edge at 4 ps steps until the bias had settled and took 3.4 CPU-minutes a point on the old bias (29 s to 417 s), over the minute a point that twelve points in CI allow. The sum above takes about 30 s a point.

## Pitfalls

- The bias alone first ran with trap at 0.5 ns steps. The output currents rang by ±0.25% from one step to the next, and the ringing took microseconds to die away, so the outputs looked as if they crept towards their final values for 1 to 10 us. With gear the same run settles at tt within 0.1% 0.50 us after en.
- `signoff sim signoff/rambist.toml bias --corner tt` runs the bench at the four crossings of its rows, side by side. The nominal point needs `--at temp=27 --at vdd=1.8`, and `-j 1` keeps it to one run at a time.

## Results

On the mixed bias, in the clean-clone CI run of e2b3244 (`signoff run signoff/rambist.toml`, schematic), the worst point of each corner:

| corner | ratio_low | ratio_high | settle_us | spread_mhz | cv_margin_v |
|---|---|---|---|---|---|
| tt | 0.872 | 1.189 | 0.262 | 0.73 | -0.016 |
| ss | 0.788 | 1.027 | 0.331 | 0.67 | 0.046 |
| ff | 1.008 | 1.418 | 0.229 | 0.37 | -0.070 |

The cv margin misses at ff 105 C 1.89 V (-70 mV), tt 105 C 1.89 V (-16 mV), ff 105 C 1.71 V (-10 mV), tt 105 C 1.71 V (42 mV) and ss 105 C 1.89 V (46 mV) (doc/notes/vco-cv-min-clamp.md). The twelve points took 7.4 CPU-minutes.

## The bench on the earlier bias

The table below was measured with the earlier, pure PTAT bias and the earlier start-up run from the en edge (`signoff sim signoff/rambist.toml bias --corner C --at temp=T --at vdd=V --samples 0 -j 1`):

| corner | temp (C) | vdd (V) | ratio_low | ratio_high | settle_us | spread_mhz | cv_min_v | clamp_v | cv_margin_v | bias alone (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 1.000 | 1.000 | 0.464 | 0.11 | 1.248 | 1.120 | 0.128 | 0.49 | 244 |
| tt | -40 | 1.71 | 0.550 | 0.899 | not measured | not measured | 1.205 | 0.951 | 0.254 | 1.93 | 30 |
| tt | -40 | 1.89 | 0.758 | 1.022 | 0.800 | 0.12 | 1.252 | 1.110 | 0.142 | 0.82 | 343 |
| tt | 105 | 1.71 | 0.970 | 1.267 | 0.347 | 0.11 | 1.225 | 1.142 | 0.083 | 0.40 | 209 |
| tt | 105 | 1.89 | 1.014 | 1.361 | 0.319 | 0.10 | 1.272 | 1.228 | 0.043 | 0.36 | 207 |
| ss | -40 | 1.71 | 0.410 | 0.748 | not measured | not measured | 1.378 | 0.888 | 0.490 | 5.47 | 29 |
| ss | -40 | 1.89 | 0.655 | 0.900 | not measured | not measured | 1.266 | 1.089 | 0.177 | 1.62 | 31 |
| ss | 105 | 1.71 | 0.858 | 1.121 | 0.377 | 0.05 | 1.254 | 1.124 | 0.130 | 0.44 | 251 |
| ss | 105 | 1.89 | 0.895 | 1.202 | 0.332 | 0.13 | 1.300 | 1.206 | 0.095 | 0.38 | 241 |
| ff | -40 | 1.71 | 0.670 | 1.069 | 0.918 | 0.06 | 1.155 | 0.982 | 0.172 | 0.93 | 417 |
| ff | -40 | 1.89 | 0.890 | 1.189 | 0.532 | 0.12 | 1.222 | 1.125 | 0.098 | 0.55 | 290 |
| ff | 105 | 1.71 | 1.125 | 1.464 | 0.321 | 0.14 | 1.203 | 1.157 | 0.046 | 0.37 | 206 |
| ff | 105 | 1.89 | 1.181 | 1.585 | 0.302 | 0.14 | 1.249 | 1.250 | -0.000 | 0.34 | 203 |

Where the start-up run was not made, the run from the DC point gives final_spread_mhz: 14.98 MHz at ss, -40 C and 1.71 V, where the tank swings as in fit-ss-cold-oscillator.md, and 0.09 and 0.17 MHz at ss, -40 C, 1.89 V and tt, -40 C, 1.71 V. The twelve crossings took 41 CPU-minutes in all, 3.4 a point on average.

## What the bench found

- The PTAT outputs fall to 0.41 times their tt value at ss, -40 C and 1.71 V, and to 0.55 to 0.76 at the other cold crossings except ff at 1.89 V (0.89). At ff and 105 C they rise to 1.46 and 1.58 times. ib_cp, with its Vbe share, stays within 0.75 to 1.18.
- From the en edge the bias alone takes 5.5 us at ss, -40 C and 1.71 V. The start-up branch pulls kick to vdd at once, but the kick nfet's source sits on the follower gate near 1 V, so with body effect it is barely on at ss and -40 C. The follower gate then charges from 0.9 to 1.35 V over 5 us before the core takes over (ptat_bias alone with gear, schematic).
- Where the start-up run was made, the oscillator comes within 1 MHz of its final frequency 0.30 to 0.92 us after en, and takes longest where the bias is weakest (0.80 us at tt, -40 C, 1.89 V and 0.92 us at ff, -40 C, 1.71 V).
- The clamp level follows ib_cp from 0.89 to 1.25 V over the crossings, while band 0's turn-over moves from 1.16 to 1.38 V. The C-V margin is 46 mV at ff, 105 C, 1.71 V, 43 mV at tt, 105 C, 1.89 V and -0.4 mV at ff, 105 C, 1.89 V.
- The held spread after the start-up stays at or below 0.14 MHz at every crossing where it was measured.

## Status
The bias no longer collapses, and its settling row is met at every point against half of the 0.72 us BIAS_WAIT (doc/notes/ctl-bias-wait.md). bias_output_high misses at ff, 105 C and 1.89 V and bias_cv_margin at five hot points, and both stand in signoff/pending.
