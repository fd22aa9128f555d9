# Hold path on vint in the loop model

## What the model lacked
cp holds vint at its own divider (vsearch_int) through a second hold gate while hold is high (doc/notes/pump-hold-vint.md). The loop model held only vctrl_cp, through pump_hold_ohm, so in the model C1 followed vsearch through R1 alone, with a time constant (R1 + R_hold) C1 of 200 to 370 ns over the parameter files. At the first trial of a cold start (the first paired reference cycle, 0.90 µs) the model's vctrl stood below vsearch by 8.4 mV at tt, 17.3 mV at ss and 2.8 mV at ff with the regenerated files, where the circuit holds it at vsearch.

## Measurement
The pump's DC bench (pump_dc in benches/blocks.py) steps vint over 0.75 to 0.95 V with hold high and cp_en low, in the same way as it steps vctrl_cp for the first path. It writes the level and source resistance of the vint path as pump_vsearch_vint_v and pump_hold_vint_ohm.

Both paths are now read in the same way. Previously the vctrl_cp level was the intercept of a straight line through five points, and that intercept lay several millivolts high because the hold gates' resistance rises towards the level. At tt the intercept was 0.8589 V, while the current is zero at 0.8543 V. At ss and -40 °C the two were 0.8356 V and 0.8082 V. The zero-current level is the one that an operating point of the pump and filter gives (0.854 V at tt in doc/notes/pump-hold-vint.md), and the loop bench's hold_level run takes it that way. Each path is now stepped at nine levels, and a polynomial of the fifth degree in the level is fitted to the current (residual about 10 nA). The level is its zero and the source resistance is the inverse of its slope there. A cubic left up to 0.5 µA of residual on vint and put the vint level 0.4 mV above the vctrl_cp level in both files at -40 °C.

The committed parameter files (make model-params, schematic blocks with the extracted oscillator core) give:

| file | vsearch before (V) | vsearch (V) | vsearch_vint (V) | R_hold before (kΩ) | R_hold (kΩ) | R_hold_vint (Ω) | (R1 + R_hold) C1 (ns) | R_hold_vint C1 (ns) |
|---|---|---|---|---|---|---|---|---|
| params_tt_27c | 0.8589 | 0.8543 | 0.8543 | 3.19 | 3.16 | 903 | 276 | 14 |
| params_tt_m40c | 0.8616 | 0.8514 | 0.8515 | 3.33 | 3.13 | 910 | 269 | 15 |
| params_tt_105c | 0.8590 | 0.8574 | 0.8575 | 3.18 | 3.19 | 888 | 287 | 14 |
| params_ss_105c | 0.8171 | 0.8138 | 0.8139 | 4.06 | 3.90 | 1149 | 367 | 20 |
| params_ss_m40c | 0.8356 | 0.8082 | 0.8083 | 6.43 | 4.58 | 1531 | 358 | 27 |
| params_ff_m40c | 0.8953 | 0.8937 | 0.8938 | 2.40 | 2.45 | 664 | 202 | 9 |
| params_ff_105c | 0.9043 | 0.9040 | 0.9040 | 2.64 | 2.68 | 727 | 218 | 10 |

The two levels agree within 0.2 mV in every file. R_hold_vint includes the gate (xtin, xtip), so it lies above the 620 Ω of the divider alone. With C1 at 14 to 18 pF after the filter refit, C1 now charges with a time constant of 9 to 27 ns.

## Change
The model reads both new keys, blends them with temperature like pump_hold_ohm, and adds hold/R_hold_vint to the vint diagonal of G and hold · vsearch_vint / R_hold_vint to the vint entry of b (doc/model.md, Loop filter). With the vint path the model's vctrl at the first trial lies within 0.1 mV of vsearch at tt, ss and ff (`loop_model run tests/cases/params_CORNER.txt --dump FILE` for params_tt_27c, params_ss_105c and params_ff_m40c, against scratch copies with pump_hold_vint_ohm set to 1e12 Ω).

## Results
Before is bf312a8 and after is 44c9909 (this change with the regenerated parameter files), each with `signoff sim signoff/rambist.toml logic` and `signoff sim signoff/rambist.toml model --corner tt --samples 0`. To tell the two changes apart, we also ran logic_bench on scratch copies of the new files with pump_hold_vint_ohm set to 1e12 Ω, which opens the vint path (the middle column).

The logic bench passes the same 53 cases before and after (failures = 0, with the same three listed ff misses). These figures moved:

| case | figure | before | new files, vint path open | after |
|---|---|---|---|---|
| edge_below_band8_ss | band | 7 | 7 | 8 |
| edge_below_band8_ss | cold_lock_us | 3.940 | 3.940 | 3.707 |
| force_band_ss | cold_lock_us | 1.777 | 1.777 | 1.340 |
| force_band_ss | vctrl_peak_v | 0.932 | 0.932 | 1.150 |
| drift_cold_to_hot_auto_tt | cold_lock_us | 3.771 | 3.758 | 3.758 |
| drift_cold_to_hot_auto_tt | wide_reads_after_lock | 953 | 952 | 956 |
| auto_recal_after_loss_tt | wide_reads_after_lock | 491 | 493 | 493 |

Besides these, cold_lock_us rose by 1 ns in six cases and wide_reads_after_lock moved by one read in three, both with the lower vsearch. vctrl_peak_v fell by 1 to 5 mV in 45 cases, mostly with the lower vsearch, and the vint path moves it by at most 1 mV outside the two cases above.

- edge_below_band8_ss puts the target a tenth of a band step (3.7 MHz, 0.08%) below band 8 at vsearch. With vctrl 17.3 mV low at ss, band 8 ran about 2.3 MHz slow in the first trial (133 MHz/V), which with the race's own decision threshold was enough for the MSB decision to reject it, and the search ended on band 7. It now ends on band 8 and locks 0.23 µs sooner. Both bands satisfy the case's rule.
- In force_band_ss, hold is high for the first clk_ctl cycles of the bias wait, until the model's write of CTRL sets force_band. In those cycles the vint path now brings C1 most of the way to vsearch, so the loop closes with vctrl at 0.60 V instead of 0.07 V and locks 0.44 µs sooner. The pull-in peaks at 1.150 V, 0.10 V below band 6's turn-over at ss (1.250 V).

At tt the model bench's loop figures do not move. cold_lock_us (3.912), cold_band (7), relock_us (1.218), decision_threshold_pct (0.050), hold_high_c (77) and hold_low_c (-8) are the same. The first-trial offset at tt (8.4 mV, about 0.02% of the target at 114 MHz/V) turns no decision in these runs, and the relock and the held ramps run with the code held. These figures moved, all with the re-measured vsearch (the model bench's loop_model runs give the same figures with the vint path open):

| figure | before | after |
|---|---|---|
| vsearch_v | 0.85892 | 0.85426 |
| hold_kohm | 3.1924 | 3.1575 |
| vsearch_vint_v | | 0.85434 |
| hold_vint_kohm | | 0.90309 |
| operating_vctrl_v | 0.84137 | 0.84113 |
| phase_margin_deg | 61.210 | 61.213 |
| bandwidth_mhz | 3.8185 | 3.8100 |
| sweep_centre_distance_v | 0.12377 | 0.12363 |
| vctrl_peak_v | 1.3761 | 1.3730 |
| turn_over_margin_v | -0.0958 | -0.0926 |
| jitter_ps | 2.4713 | 2.4742 |
| pfd_offset_ps | 0.328 | 0.331 |
| comparator_up_ps, comparator_dn_ps | 75.116, 44.089 | 75.085, 44.095 |

Every other figure of the bench moved by less than 1.5%, apart from cpu_s. The model bench was not run at ss or ff, where the first trial saw the largest offset.
