# Loop model

The loop model (`build/bin/loop_model`, sources in `src/model/`) runs the closed loop from reset to lock and beyond with the Verilated pll_ctl in it. It is event driven and deterministic. Between events it advances the loop filter exactly and integrates the oscillator's phase, and at each event it updates the pfd, phase_det, the divider and the controller. Every analog figure comes from parameter files that the model bench measures, one for each temperature of a process, so the model's results are model figures fitted to the schematic at that process and supply. The loop bench writes its own file with the same script for its step comparison (doc/notes/loop-model-agreement.md).

## Equations

**Loop filter.** The state is v = (vctrl_cp, vint, vctrl) on C2, C1 and C3. R1 joins vctrl_cp to vint and R3 joins vctrl_cp to vctrl. The pump has two hold paths. While hold is high, R_hold (pump_hold_ohm) joins vctrl_cp to vsearch (pump_vsearch_v), and R_hold_vint (pump_hold_vint_ohm) joins vint to vsearch_vint (pump_vsearch_vint_v), the level of the pump's second divider. With C = diag(C2, C1, C3) and hold as 0 or 1,

    C dv/dt = -G v + b

        | 1/R1 + 1/R3 + hold/R_hold   -1/R1                       -1/R3 |
    G = | -1/R1                        1/R1 + hold/R_hold_vint     0    |
        | -1/R3                        0                           1/R3 |

    b = (I_pump + hold * vsearch / R_hold, hold * vsearch_vint / R_hold_vint, 0)

C^-1/2 G C^-1/2 is symmetric, so we diagonalise it once for hold low and once for hold high. For a constant b each mode advances exactly, z(t + h) = exp(-λh) z + h (1 - exp(-λh)) / (λh) β. Without hold the slowest rate is zero, because the network keeps its charge.

**Pump.** With cp_en high (and bias_en high), the current into vctrl_cp is

    I_pump = leak(vctrl_cp) + up * [vint <= clamp] * I_up(vctrl_cp) - dn * I_dn(vctrl_cp)

The current is held over a sub-step, which lasts at most 10 ps while up or dn is on, 40 ps otherwise, and 1 ns while both the oscillator and the pump are off. With cp_en low only the hold paths act. The option `--hold-pump-off` keeps the pump off with cp_en high.

**Locked offset.** The transistor pump carries dynamic charge at its switching edges that its DC tables do not hold. We add a fixed charge Q to vctrl_cp at every pfd reset, so that the net charge per cycle is zero at e = pfd_offset_s. With T_r = pfd_reset_s, e0 = pfd_offset_s and the tables taken at pump_vsearch_v,

    Q = -(I_up (e0 + T_r) - I_dn T_r + I_leak T_ref)          for e0 >= 0
    Q = -(I_up T_r - I_dn (T_r - e0) + I_leak T_ref)          for e0 < 0

The tables change little over the window, so the loop settles within a fraction of a picosecond of pfd_offset_s (0.35 ps in a model run with a parameter file made from the README's tt figures). Q is computed once for the run's reference frequency.

**Oscillator.** Each band's tuning curve is a monotone piecewise-cubic Hermite curve through the measured points (Fritsch and Butland slopes). It never overshoots, so the turn-over past the varactor's C-V minimum stays a flat maximum. Outside the grid the end values are held. A band missing from the file takes 1/f² interpolated linearly in the code between the nearest measured bands, because the bank's capacitance adds unit by unit. The frequency is

    f = f_band(vctrl) * (1 + tuning_drift_ppm_k * 1e-6 * (T - temp_c))

with one parameter file. With several, the frequency is blended between the two files around T as described under Temperature, and the drift coefficient is not used. The phase is integrated by Simpson's rule over each sub-step, with vctrl taken from the filter's exact solution at the start, middle and end. The oscillator runs while osc_en and bias_en are both high.

**Divider.** div_rst high holds the divider with fb and fb_half low. The first rising edges of fb and fb_half come divider_latency_s after div_rst falls. After that fb rises every 32 oscillator cycles and fb_half toggles every 32, measured from the phase at the first edge. An edge is placed inside its sub-step by integrating the quadratic frequency through the three Simpson points, not by rounding to a step.

**Preset step.** With `--preset` the filter nodes stay at the preset until cp_en rises, and the controller is forced to the preset band. `--step-ps` alone clears the pfd at the release and puts the first fb edge S after the next reference edge, which gives a clean phase step for tests against the linear loop. With `--grid-latency-ps` as well, the step is taken as the transistor loop takes it. The pfd keeps the reference edge that came before the release, so up is already set when cp_en rises, the first fb edge comes S after that reference edge, and the later fb edges come when the oscillator has run 32 cycles plus G times the target frequency from the release, then every 32 cycles.

**Reference and clk_ctl.** The reference rises at 1 ns plus whole periods of divide / target. A gap removes every cycle whose rising edge falls inside it, so clk_ctl stops too. clk_ctl toggles 300 ps after every reference rising edge, or after the sum of `--clk-ctl-delay-ps` and `--controller-delay-ps` when either is given. pll_ctl's flops are ideal in the model, so a delay of its outputs is the same as a later clock edge.

**pfd and phase_det.** A reference edge sets up, an fb edge sets dn, and when both are set they clear pfd_reset_s later. Edges that arrive while a flag is set or the reset is pending are lost. During a gap the fb edges set dn and nothing clears it. A cycle is a hit when e > comparator_up_s or -e > comparator_dn_s, and also when one flag stays alone longer than its threshold. On every falling reference edge cap2 takes cap1, cap1 takes the hit, and wide = cap1 | cap2.

**Controller.** The Verilated pll_ctl is evaluated at every clk_ctl edge, every fb_half edge and every change of rst_n, and its outputs act at once. rst_n is low from 0 to 50 ns. After every release the model writes BAND and CTRL on the register port (at clk_ctl falling edges, for the following rising edge), with monitor_en always set and auto_recal and force_band as asked. Between writes the port addresses STATUS, which is read back after every evaluation, and every rise of freq_err and phase_err read there is counted. FCOUNT is read through the combinational port at the end of the run. The model has no window comparators yet, so vint_hi and vint_lo stay low and the tracking code stays at 16, and it leaves track and icp unused, with the pump at its nominal current.

**Frequency error.** From a given time after the first lock, the oscillator runs at the target times (1 + P/100), whatever the band and vctrl, until cp_en next falls, that is until the next calibration starts. This puts an exact and lasting error between fb_half and clk_ctl, as an oscillator that has left the loop's reach would, and a recalibration ends it.

## Temperature

A process is given as one parameter file or as several, each measured at its own temperature (`temp_c`). The first file named is the home file, whose temperature is the default one. With one file every value stays at that file's temperature and only the oscillator moves, by tuning_drift_ppm_k.

With several files, every value at a temperature T is linear in T between the two files whose temperatures lie on either side of it, with the weight w = (T - T_low) / (T_high - T_low) on the upper file:

- Scalars (clamp, the level and resistance of both hold paths, R1, C1, C2, R3, C3, pfd reset and offset, divider latency and both comparator thresholds) are blended directly.
- The pump tables are blended point by point. When the grids differ, the upper file's table is first resampled onto the lower file's grid through its own curve.
- The tuning table is evaluated on each file's own curve at the band and vctrl, and the two frequencies are blended. At a grid point shared by both files this is the point-by-point blend, and the frequency is continuous in time during a ramp.

A temperature outside the files' range stops the run, because nothing would stand behind an extrapolation. The files of a process must agree on corner, supply, reference, divide ratio, window and the set of bands given, and no two may share a temperature. During a ramp the run takes every value other than the frequency afresh each time the temperature has moved by 0.02 K, and decomposes the filter again. The filter's node voltages carry over.

### Where the files come from

`make model-params` runs the model bench through signoff once at each corner's own temperature and once with `--at temp=-40` (tt, ss) and `--at temp=105` (tt, ff), and writes each bench's parameter file to `tests/cases/params_PROCESS_TEMPc.txt` (m for minus, so params_ss_m40c.txt is ss at -40 °C) with the command in its first line. Every value in those files comes from block simulations at that process, supply and temperature. The bench runs with MODEL_PARAMS_ONLY=1 there, so it stops once its file is written and searches the comparator thresholds over eight passes. One run takes 2 to 3.5 CPU-minutes, so the seven runs take about 20 minutes with `MODEL_PARAMS_JOBS=1` (one run at a time). A run that fails leaves its file as it was, and the target fails at the end and names it.

| file | corner run | temperature |
|---|---|---|
| params_tt_27c.txt, params_tt_m40c.txt, params_tt_105c.txt | tt, 1.8 V | 27, -40, 105 °C |
| params_ss_105c.txt (params_ss_m40c.txt not made yet) | ss, 1.71 V | 105 °C |
| params_ff_m40c.txt, params_ff_105c.txt | ff, 1.89 V | -40, 105 °C |

The ss run at -40 °C has no comparator threshold to give today (doc/notes/fit-cold-comparator.md), so the ss cases still name their one file at 105 °C and move only by its drift coefficient.

Within a run the model bench also needs its process at the other end of -40 to 105 °C, for the held span below, and it measures that end itself so that the figure rests on the same run's simulations. At each other end it measures only what temperature moves and the held span uses:

| measured again at the other end | left at the corner's temperature |
|---|---|
| pump tables, clamp, both hold levels and resistances (pump_dc) | pfd reset and locked offset, comparator thresholds (detector runs) |
| oscillator bands 0, 8 and 15 on the corner's vctrl grid, the rest from the 1/f² fit in the code | divider latency |
| loop filter with the pump and the oscillator port at the corner's lock vctrl | |

The detector runs take about 50 s of CPU at tt, more than the pump, oscillator and filter at one other end together (about 35 s). In the held ramps the loop tracks with a phase error of a few picoseconds (2.3 ps on the way to 42 °C and -5.3 ps on the way to 7 °C at tt, with the committed files), well inside the comparator thresholds, so lock is lost where the band runs out of reach, which the tuning table, the clamp and the pump set. The divider latency acts only at a release. The bench writes these end files beside its own as params_TEMPc.txt in its run folder, and their header says which values were copied. In a signoff run, tuning_drift_ppm_k in the bench's files is the chord from the coldest to the hottest tuning table at the operating band and vctrl. The committed files and the loop bench's fit keep the pair of held runs at -40 and 105 °C for it. Only a process given as one file uses it.

## Held span

The model bench prints hold_high_c and hold_low_c at each corner. The loop starts cold at 27 °C with the process's files, locks, and from 8 µs the temperature ramps over 20 µs to a target that steps by 5 K from 27 °C (32, 37 and so on up to 102 and then 105, and 22 down to -38 and then -40). Lock holds when it came before the ramp, never fell, and stands at 32 µs after one band search, with auto_recal clear. The figure is the last target in each direction at which lock holds, and the steps in a direction stop at the first that loses lock. The runs take about 2 s of CPU a corner.

## Monitor

The model bench prints monitor_detect_us, the worst time from the onset of a 1% frequency error to the rise of freq_err, over both signs and eight onset phases. Each run locks from a cold start with the bench's own parameter file, and the error starts (1 + (k + 0.5)/8) windows after the first lock for k from 0 to 7, because the monitor's windows start at lock. monitor_detect_high_us and monitor_detect_low_us give each sign. monitor_false_flags counts the rises of freq_err and phase_err over 150 µs from a cold start with no error, with both bits cleared every 6 µs so that every flag counts. This run uses the corner's own comparator thresholds and locked offset. The seventeen runs take about 3.5 s of CPU a corner.

## Linear loop

    Z(s) = (1 + s a) / (s Q(s)),   a = R1 C1,   b = R3 C3
    Q(s) = C2 a b s² + (C2 (a + b) + C1 b + C3 a) s + C1 + C2 + C3
    G(s) = Icp / 2π * Z(s) * 2π Kvco / s / N * exp(-s τ),   τ = T_ref / 2 + divider_latency_s

Z(s) is the transimpedance from the pump current to vctrl. Kvco is the slope of the tuning curve at the band's lock vctrl and Icp the mean of I_up and I_dn there. |G| falls monotonically, so the unity-gain frequency is bracketed and bisected. The phase margin is atan(ωa) - atan2(Q1 ω, Q0 - Q2 ω²) - ωτ, taken from the factors so that no phase unwrapping is needed. The pump bench calls the same code with explicit values.

## Parameter file

One `name = value [value ...]` entry a line, `#` starts a comment. Every key is required once, except that tuning_band_N_hz appears once for each measured band. An unknown, repeated or missing key, a word where a number belongs, a wrong count, a non-increasing grid or a non-positive R, C or frequency stops the model with the file and line named.

| key | values | meaning |
|---|---|---|
| corner | word | corner name |
| temp_c | 1 | temperature of the tables (°C) |
| vdd_v | 1 | supply (V) |
| f_ref_hz | 1 | reference frequency |
| divide | 1 | oscillator periods per fb period |
| window_v | 2 | vctrl window, low and high (V) |
| tuning_vctrl_v | K ≥ 4 | vctrl grid of the tuning table, increasing (V) |
| tuning_band_N_hz | K | frequency of band N (0 to 15) on that grid |
| tuning_drift_ppm_k | 1 | frequency change per kelvin with band and vctrl held, used only when a process has one file |
| pump_vctrl_v | J ≥ 4 | vctrl_cp grid of the pump tables, increasing (V) |
| pump_up_a | J | up current into vctrl_cp |
| pump_dn_a | J | down current out of vctrl_cp (positive) |
| pump_leak_a | J | net current into vctrl_cp with up and dn off (signed) |
| pump_clamp_v | 1 | vint above which the up current is dumped |
| pump_vsearch_v | 1 | level that hold drives vctrl_cp to (V) |
| pump_hold_ohm | 1 | source resistance of the hold path on vctrl_cp |
| pump_vsearch_vint_v | 1 | level that hold drives vint to (V) |
| pump_hold_vint_ohm | 1 | source resistance of the hold path on vint |
| filter_r1_ohm, filter_c1_f, filter_c2_f, filter_r3_ohm, filter_c3_f | 1 each | loop filter |
| pfd_reset_s | 1 | up and dn overlap at zero phase error |
| pfd_offset_s | 1 | locked phase error (fb after ref) at zero net charge |
| divider_latency_s | 1 | div_rst release to the first fb and fb_half edge |
| comparator_up_s, comparator_dn_s | 1 each | narrowest fb-late and fb-early error that sets wide |

## Command line

    loop_model run PARAMS... [options]
    loop_model linear PARAMS... [--band N] [--target-hz F] [--temp-c T]
    loop_model linear --icp-a I --kvco-hz-v K --r1-ohm R1 --c1-f C1 --c2-f C2 --r3-ohm R3 --c3-f C3
                      --f-ref-hz F --divide N --delay-s D

PARAMS are the files of one process, the home file first. `linear` takes the values at `--temp-c` (default the home file's temperature). In the explicit form `--delay-s` is the divider latency, and T_ref/2 from `--f-ref-hz` is added to it. Without `--band`, `linear` takes every band whose window holds the target and prints the least phase margin and the bandwidth nearest either end of 3 to 5 MHz, each with its band, lock vctrl, Kvco and Icp.

| option of run | meaning |
|---|---|
| --target-hz F | oscillator target, the reference is F / divide (default f_ref_hz × divide) |
| --stop-us T | simulated time; without it the run stops once the figures are decided |
| --auto-recal | CTRL.auto_recal set after every reset |
| --force-band N | BAND written with N and CTRL.force_band set after every reset |
| --force-icp N | ICP written with its force bit and code N after every reset, so the next calibration takes that pump code |
| --gap AT:LENGTH | no reference from AT for LENGTH (µs), repeatable |
| --temp-c T | temperature at reset (default the home file's temp_c) |
| --temp-ramp AT:TO:OVER | linear ramp to TO °C starting at AT, lasting OVER (µs), repeatable |
| --preset BAND:VCTRL | every filter node held at VCTRL until the loop closes, with BAND forced |
| --step-ps S | with --preset, the first fb edge comes S after a reference edge and the pfd starts cleared |
| --grid-latency-ps G | with --step-ps, the step as on transistors: the pfd keeps its state through the release and the later fb edges follow the oscillator from the release on a grid at G |
| --clk-ctl-delay-ps D | clk_ctl after each reference edge (default 300) |
| --controller-delay-ps C | pll_ctl's outputs after its clk_ctl edge (default 0) |
| --hold-pump-off | pump never drives |
| --wide-after-lock N | a hit in reference cycle N after the first lock (cycle 0 is the first reference edge after it), repeatable |
| --reset-at-us T | rst_n low for 20 ns at T, repeatable |
| --write AT:ADDR:DATA | register write at the first clk_ctl edge after AT (µs), ADDR 0 to 15, repeatable |
| --write-after-lock AT:ADDR:DATA | as --write, with AT counted from the first lock, repeatable |
| --clear-every PERIOD:BITS | CLEAR written with BITS every PERIOD (µs) from the first lock |
| --freq-error P:AFTER | the oscillator runs P% off the target from AFTER (µs) after the first lock until the next calibration |
| --ref-step AT:F | the target becomes F at AT (µs) |
| --dump FILE | one line per paired reference cycle |

Without `--stop-us` a run ends 2 µs after the last stimulus once lock has held for 2 µs or cal_fail for 1 µs, and in any case 40 µs after the last stimulus. The dump has a header line and the columns time_s, phase_error_s, vctrl_v, band, lock and wide, one line for every reference edge that has an fb edge within half a period. The phase error is that of the nearest fb edge, as the measurement tool pairs them.

| figure | meaning |
|---|---|
| band, searches | band at the end, band searches started (a search counts at its first trial) |
| lock, cal_done, cal_fail, lost_lock, ref_lost, freq_err, phase_err | STATUS at the end |
| pump_on, hold | cp_en and hold at the end |
| cold_lock_us | last reset release to the first lock |
| lock_us | last reset release to the rise of the lock held at the end |
| lock_falls | falls of lock after the first lock |
| div_release_us | last fall of div_rst |
| relock_us | end of a gap to the next lock, the worst over the gaps |
| vctrl_peak_v | highest vctrl from each loop close to the following lock |
| vctrl_lock_v, vctrl_final_v, vint_final_v | vctrl at the first lock, and the nodes at the end |
| wide_reads_after_lock | clk_ctl reads of wide = 1 after the first lock |
| freq_flags, phase_flags | rises of freq_err and phase_err read in STATUS |
| fcount | FCOUNT at the end |
| freq_onset_us, freq_flag_us | start of the frequency error, and the time from it to the next rise of freq_err |
| recal_after_flag_us | first rise of freq_err to the next fall of cp_en |
| phase_error_final_ps, phase_error_mean_ps, phase_wander_ps | last paired cycle, and mean and peak-to-peak over the last 32 |
| temp_final_c, osc_final_hz, target_hz, stop_us | conditions at the end |

A figure that cannot be defined in a run (cold_lock_us without a lock, relock_us when lock never returns) is left out, so a bench that needs it fails.

## What is not modelled

- Noise of any kind. The jitter estimate is separate and uses the loop's transfer functions (doc/jitter.md).
- Metastability. Verilator resolves every crossing the same way each run, so the controller's synchronisers are exercised but never see a late sample.
- Oscillator start-up and amplitude settling, and bias start-up. The oscillator runs at its table frequency as soon as osc_en and bias_en are high.
- The divider's first period after release, which the divider bench measures at 0.24 ns short to 0.56 ns long. Only the fixed release latency is carried, unless a preset step gives the grid latency.
- The pump's switching transients, apart from the fixed charge that places the locked offset.
- Temperature effects other than the oscillator's drift when a process has one file, and the supply. With several files, every value is linear in temperature between them.

## Logic bench

`build/bin/logic_bench` runs case files through the same model and checks what each file expects. `make model` builds it with loop_model and the Verilated pll_ctl (Verilator from `rtl/*.sv` into `build/verilated`, two jobs, no threads), and `make logic` runs it over every case. `benches/logic.py` (the `logic` command bench) compiles and runs the Icarus reset test of pll_ctl into its run folder, runs logic_bench over every `tests/cases/*.case`, and prints reset_unknown_outputs, failures (failed checks over all cases) and cases. A case that fails stays in and is counted.

A case file holds `key = value` lines for the stimulus and `expect` lines for the outcome:

| key | value |
|---|---|
| params | the process's parameter files, relative to the case file, the home file first |
| target | `nominal`, a frequency, or `band B X`: band B's frequency at vsearch plus X mean band steps |
| temp_c, temp_ramp, gap, reset_at_us, wide_after_lock, stop_us | as the run options, in µs and °C |
| auto_recal, hold_pump_off | 0 or 1 |
| force_band | a code, or `rule` for the band the search would pick |
| ref_step | AT_US followed by a target |
| freq_error | PERCENT AFTER_LOCK_US, as --freq-error |
| clear_every | PERIOD_US BITS, as --clear-every |
| write_after_lock | AT_US ADDR DATA, as --write-after-lock, repeatable |

`expect NAME = V`, `<= V`, `>= V` and `in V...` compare a printed figure. `lock_by_us = T` means cold_lock_us ≤ T. `only = BITS` means that those STATUS bits are set and no others, and with cal_fail among them also that the pump is off, hold is high and vctrl sits within 20 mV of vsearch. The value `rule` for band is the largest code whose frequency at vsearch is at or above the target, for the final target and temperature. `start_rule` takes the starting target and temperature instead, and `forced` the forced code. Any band that the rule gives for the target moved by up to ±0.25% is accepted, which covers the restart alignment and the divider latency. `lock = reach` expects lock when the band in use reaches the target between 0 V and the clamp at the final temperature and no lock otherwise, and fails as undecided within a tenth of a step of that edge.

Band edges are thus taken from the parameter file at run time, and no case depends on one file's numbers.

## Tests

`make test` runs the model's tests (tests/model) after the measurement tool's. They use the synthetic loop in `tests/cases/model_test_params.txt`, whose bands rise by 110 MHz/V.

- Linear loop: with C3 negligible and no delay the margin is atan(ωa) - atan(ωτp) at a unity-gain frequency set by Icp, and the model must match it to 1e-4 degree. A delay must cost ωτ of margin and leave the bandwidth alone, and the full third-order result must match the filter computed as a network of impedances.
- Phase step: a preset at band 6's lock point with the first edge 30 ps beyond the offset, in both directions, against the linear closed loop's step response integrated on a fine grid. The linear loop lumps the pfd's sampling into the T_ref/2 delay, which the event model does not have, so the first 30 cycles may differ by 15% of the step (they differ by 12.7%), later cycles by 1.5%, and the undershoot by 0.02 of the step. Half the pump current misses by 31%.
- Step timed as on transistors: with the pump off at band 6's lock point, the first error is the step and every later one is the release delay plus the grid latency, for a grid latency of either sign, to 0.05 ps. A step whose first fb edge would come before the release, and clk_ctl and controller delays that add up to half a reference period or more, each fail.
- Locked offset: the loop settles at pfd_offset_s within 0.1 ps, and within 0.5 ps with 4% pump mismatch and a leak that alone would put it 27 ps away.
- Filter: charge kept under a constant current, C1 and C3 charging from a stiff node, charge shared between C2 and C1, each hold path alone (vctrl_cp with R_hold C2, vint with R_hold_vint C1, each to its own level), both together against the DC solution through R1, and one step against two.
- Tuning: the curve passes its points, keeps a straight line, keeps a turn-over flat and never overshoots. A band between measured ones follows 1/f², and the drift scales the frequency.
- Parameter file: a missing, repeated, unknown, garbled, miscounted or non-increasing entry each fails and names its line.
- Temperature: two files at -40 and 60 °C, the hot one with 600 µA of up current against 500, R1 of 20k against 16k, the clamp at 1.02 V against 1.12, the vint hold path at 800 Ω against 620, the fb-late threshold at 80 ps against 60, the divider latency at 0.3 ns against 0.2 and every band 100 MHz lower. At 10 °C the values must be the hand-worked midpoints (550 µA, 18k, 1.07 V, 710 Ω, 70 ps, 0.25 ns, 4.94 GHz for band 6 at 0.7 V), at 35 °C the three-quarter points, and the search rule picks band 6 at -40 °C and band 5 at 10 °C, as a run and a case file with both files do. A missing, garbled or incomplete second file, one at the same temperature, one of another corner or with another set of bands, and a ramp past the files each fail. The command line rejects bad options, and `linear` picks the worse band with the steep band either way round.
