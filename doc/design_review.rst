Design review findings
======================

The plan was reviewed before design work started, and a second reading of the plan added three cases on the monitor and the comparator. Each row below gives the failing case, its severity, the fix and the test or run that covers it. Where the covering part is not built yet, the row says so plainly, and the part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A third-order filter sized from separated poles, with C3 above C2 and the varactor wells on vctrl, leaves 41 to 47 degrees of phase margin.
     - serious
     - Size on the exact transfer function with C3 as the whole vctrl node and below C2 (16 kohm, 40 pF, 0.35 pF, 2 kohm, 0.3 pF at 500 uA).
     - ``pump`` bench: an .ac run of loop_filter loaded by the oscillator's measured vctrl port, and the exact loop gain from the measured Kvco and Icp through the model's linear loop (60.6 deg and 4.18 MHz at tt). ``model`` bench: phase_margin_deg and bandwidth_mhz, the worst over every band whose window holds the target (61.3, 57.9 and 61.4 deg, 3.80, 4.76 and 3.40 MHz at tt, ss and ff, CI run of e2b3244), with C1 now 16 pF (doc/notes/filter-c1-wander.md). The transistor step comparison is the loop bench's model_agreement.
   * - R2
     - div_rst released fb_half low, biasing the band-search race by half a period and putting the first feedback edge 180 degrees off.
     - serious
     - div8 holds the state just before fb and fb_half rise, the race counts whole fb_half periods from the first edge after release, and the release-to-edge latency is held to 1 ns and carried in the model.
     - ``divider`` bench: release_latency_ns at every corner, over six release phases (0.198, 0.258 and 0.159 ns at tt, ss and ff). ``model`` bench: the oscillator at the target ±0.25% gives opposite decisions at tt, ss and ff (decision_opposite = 1), and over a sweep of ±3 band steps the decision threshold lies 0.050%, 0.081% and 0.042% from the target, within 0.3 of a band step. ``logic`` bench: cold starts at the nominal target at every corner, at four targets across the bank, and at targets a tenth of a step from the edges of bands 4, 7, 8 and 11 end on the band that the rule gives.
   * - R3
     - A truncating search at the window centre leaves the lock point outside a 2.5-step band's reach.
     - serious
     - Hold vctrl at vsearch, half a band step above the window centre, during the search. hold also drives vint to vsearch, so the filter's C1 node does not pull vctrl down at the first trial.
     - ``model`` bench: nine targets over two band steps at every corner all lock with the lock vctrl inside the window (sweep_unlocked = 0, sweep_outside_window = 0), at most 0.13, 0.17 and 0.12 V from the window centre at tt, ss and ff (CI run of e2b3244). ``pump`` bench: vsearch_v (0.854 V at tt).
   * - R4
     - The first monitor window spans the calibration and flags a locked loop.
     - serious
     - Restart the window with a fresh baseline at arming, after every div_rst, on monitor_en and on the reference's return, and compare only full windows.
     - pll_ctl holds the window at its start while the monitor is disarmed, monitor_en is clear, div_rst is high or the reference has just returned (doc/pll_ctl.md, Monitor). ``model`` bench: monitor_false_flags = 0 at tt, ss and ff, the rises of freq_err and phase_err over 150 us from a cold start with both cleared every 6 us, and the last window reads 512 (``signoff sim signoff/rambist.toml model --corner tt``, then ss and ff, of a340176, model fitted to the schematic). ``logic`` bench: monitor_locked_tt, _ss and _ff (no flag over 150 us), monitor_auto_recal_tt and monitor_auto_recal_low_ss (a 3% error flagged 3.01 us after its onset starts the recalibration on the same edge, and the window that spans it raises no second flag), monitor_off_tt and monitor_enable_tt (no flag with monitor_en clear, and the window that restarts on monitor_en flags a 1% error 6.61 us after it is set) (``signoff sim signoff/rambist.toml logic`` of 1004c6b, 53 cases, 0 failures).
   * - R5
     - A reference gap freezes clk_ctl, corrupts the window and, with auto_recal, discards the held codes.
     - serious with auto_recal
     - A reference-loss detector in the fb_half domain sets ref_lost, drops lock with every code held, and holds auto_recal off for 4 us.
     - ``model`` bench: relock_us, the worst of 1 us gaps at eight phases of clk_ctl with the codes held and auto_recal clear (1.18, 1.25 and 1.16 us at tt, ss and ff, clean-clone CI run of 67e0033). ``logic`` bench: a 1 us gap at tt, a 1 us gap at ss with auto_recal set and a 20 us gap at ff, each relocking on the band found at the start with one search. The monitor window restarts on the reference's return: monitor_gap_window_tt (1 us) and monitor_gap_window_ff (20 us), each inside a window, raise no freq_err, and the last window reads 512 (``signoff sim signoff/rambist.toml logic`` of 1004c6b). A 1 us gap whose start was swept over the last eight cycles of a window at tt raised no flag either (doc/pll_ctl.md, model).
   * - R6
     - vctrl crosses the varactor's C-V minimum, the loop gain changes sign and the loop latches at a rail, and nothing times out.
     - serious
     - A clamp in the pump below the measured minimum at every corner, and a 4 us lock time-out. The clamp watches the filter's C1 node, because the pump output carries kicks of up to Icp·R1 that would block acquisition.
     - ``vco`` bench: cv_min_v (1.24 to 1.29 V, clean-clone CI run of 67e0033) and kvco_sign from a 0 V to supply sweep at every corner. ``pump`` bench: clamp_v (1.10 V at tt). The model carries the measured tuning table past the turn-over, and in its cold starts vctrl peaks at 1.36, 1.34 and 1.42 V at tt, ss and ff, past the turn-over by up to 0.11 V at ff for a few ns, and every start and all nine sweep targets still lock. ``logic`` bench: timeout_pump_off_ff (pump held off, one retry, then cal_fail and nothing else). The ``bias`` bench holds the minimum 50 mV above the clamp at tt, ss and ff at both ends of the temperature and supply ranges (row bias_cv_margin), met at every point since the clamp moved to res_xhigh_po, with 114 mV at the worst (clean-clone CI run of 67e0033). At the crossing ff_passive_high, 105 C and 1.89 V it lies only 16 mV above the clamp (doc/crossings.md), listed under crossings in ``signoff/pending``.
   * - R7
     - Kvco spread across bands breaks the 3 to 5 MHz window.
     - moderate
     - Report Kvco at every band's lock point and scale Icp by band if needed.
     - ``vco`` bench: kvco_band<N>_mhz_v, kvco_min_mhz_v and kvco_max_mhz_v at every corner. ``model`` bench: the bandwidth row at the worst band, 3.44 to 4.45 MHz over the corners with one Icp for every band, so the band-dependent Icp code was not needed.
   * - R8
     - A plain CMOS delay puts the comparator threshold above 100 ps at ss, and the pfd's reset overlap with pump mismatch gives up to 35 ps of static error.
     - moderate
     - Set the comparator delay with a poly resistor into gate capacitance, sized by area, and hold pump mismatch within 2.5%. A delay biased from ib_det through minimum starve devices failed over mismatch (doc/notes/edge-starve-mismatch.md, doc/notes/edge-rc-comparator.md).
     - ``detector`` bench: threshold_ps at every corner, the side with the least margin (61.5, 86.8 and 47.1 ps at tt, ss and ff, the other side 70.6, 76.5 and 53.8 ps), and over eight mismatch samples 60.7 to 65.8 ps, with a sigma of 1.9 and 2.2 ps on the two sides (CI run of e2b3244) (rows detector_threshold_up_sigma and detector_threshold_dn_sigma). ``model`` bench: pfd_offset_s with ref through ref_buf and fb through div8's output stage (1.1, 4.5 and -9.5 ps) and the comparator thresholds referred to the pfd's pins (39.8 to 87.5 ps). ``pump`` bench: static_phase_error_ps (4.4 ps at tt), icp_mismatch_pct (1.3%) and reset_overlap_ps.
   * - R9
     - The wide latch is set and sampled on the same reference edge, so a wide pulse can be lost.
     - moderate
     - A kit flip-flop captures and clears the latch on the falling edge of ref.
     - ``detector`` bench: single 110 ps hits on even and odd edges at three positions, hits_missed and hits_doubled (0 and 0 at tt, ss and ff). ``logic`` bench: one wide read after lock in an even and in an odd reference cycle, each counted once.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - phase_det rewrites its capture flop on every falling edge of ref, but pll_ctl reads it on every second reference edge, so a single wide pulse in the unread cycle is lost and phase_err is never set.
     - serious
     - A second kit flip-flop keeps the previous capture, and wide is the OR of the two, so every capture is seen by exactly one read.
     - ``detector`` bench: single hits on even and on odd reference edges, read on rising clk_ctl from ref_buf, each seen exactly once at every corner (hits_missed, hits_doubled). ``logic`` bench: cases wide_even_tt and wide_odd_ff (one read, phase_err set, lock kept), wide_three_kept_ss (three reads in sixteen cycles keep lock), wide_fourth_drops_ss and wide_burst_tt (four reads in sixteen cycles drop lock).
   * - S2
     - A band calibrated at one temperature end can run out of tuning range at the other with the code held, and an error well under 1% never starts auto_recal.
     - moderate
     - Let lock lost and not regained within 4 us start auto_recal too. The held-code drift is measured, and recalibration is the remedy, because it exceeds the vctrl window.
     - ``vco`` bench: drift_mhz from -40 to 105 C with the code and vctrl held, at every corner (-77 to -107 MHz, about three band steps). ``logic`` bench: a band calibrated at -40 C and run at 105 C, and the reverse, over a 20 us ramp: with the code held the loop ends where the band's reach allows, and with auto_recal it recalibrates and relocks on the band that the rule gives at the final temperature (also over a 200 us ramp and a step). The model takes each process's parameter files at -40 and 105 C (and 27 C at tt) and interpolates every value linearly in temperature between them (doc/model.md), and the ``model`` bench prints the span of a held code from a lock at 27 C (hold_high_c, hold_low_c).
   * - S3
     - Every CLEAR write restarts the monitor window, so a host clearing phase_err every 6 us hides a 1% error, and one CLEAR late in a window delays the flag past 13.2 us.
     - serious
     - CLEAR clears the selected sticky bits only and leaves the window running.
     - ``logic`` bench: monitor_clear_6us_high_tt and monitor_clear_6us_low_ss (phase_err cleared every 6 us, flag 10.30 and 8.66 us after a 1% error of each sign, each at its sign's latest onset phase), monitor_clear_11us_high_ff and monitor_clear_11us_low_tt (freq_err and phase_err cleared 11 us after the onset, first flag at 10.30 and 8.66 us, and the running window flags again) (``signoff sim signoff/rambist.toml logic`` of 1004c6b). ``model`` bench: monitor_detect_us 10.30 us at tt, ss and ff, the worst of eight onset phases and both signs, against 13.2 us (``signoff sim signoff/rambist.toml model --corner tt``, then ss and ff, of a340176, model fitted to the schematic).

Findings on the first closed loop
---------------------------------

The first closed loop and its CI run were reviewed in the same way. Each row gives the run that shows the fault mended, or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - F1
     - In CI's settling run at ff the locked error rose by about 0.5 ps a cycle until the run ended (12.8 ps of wander against 10 ps), and the same creep set 36 and 49 ps of locked error at tt and ss.
     - serious
     - The slow node is the filter's C1 node, not the pump (an open-loop run of pfd, pump and filter over 1 us at ff, doc/notes/loop-ff-creep.md). The filter was re-centred with the pump's output capacitance counted (doc/notes/filter-recentre.md), C1 later went to 48 pF (doc/notes/filter-c1-relock.md), and then to 16 pF so that the pull-in's tail decays before the lock flag (doc/notes/filter-c1-wander.md).
     - ``loop`` bench, settling run on the final netlists: the error settles at every corner and pll_ctl declares lock at 0.95, 0.60 and 0.95 us after release. The wander row is met at every corner: 4.24, 8.14 and 0.42 ps in the clean-clone CI run of 67e0033 on the extracted core (before: 3.08, 7.28 and 1.41 ps in the CI run of 1f04b3d, on the core with the standard-threshold pair and R1 at 14.0 kohm) (doc/notes/loop-wander-window.md, doc/notes/filter-c1-wander.md, doc/notes/loop-settling-tolerance.md). ``make loop-whole``, the whole transistor loop until it settles outside CI: wander 0.9 and 5.5 ps at ff and ss over the last 32 of 140 cycles, and 1.2 ps at tt over the last 32 of 200 cycles (doc/runs/).
   * - F2
     - The transistor run and the settling run started from different phase steps (1011 and 807 ps at tt), because the behavioural divider's first edge used the grid latency, and the transistor oscillator was still drifting before release.
     - moderate
     - Both runs release on the same clk_ctl edge after the oscillator has settled, through the same controller delay, with the behavioural divider's first edge at the transistor divider's measured release latency (doc/notes/loop-same-step.md). The model gets the same preset and step.
     - ``loop`` bench: the transistor cycles, the settling run and the model start from the same step (928, 1120 and 810 ps at tt, ss and ff), and the model follows the settling run within 19.7, 8.0 and 10.2% of it and the transistor cycles within 2.9, 8.2 and 4.0% (clean-clone CI run of 67e0033, extracted core) (step_error_pct, row model_agreement). The tt figure, 0.3 points inside the row, comes while the pump slews vctrl_cp past the varactor's C-V minimum, where the model's error falls more slowly than in the settling run and the whole transistor loop; the model's tuning past the turn-over is the likely cause, not checked.
   * - F3
     - The locked phase error (36, 49 and 10 ps) used up the comparator's margin (threshold 68, 60 and 69 ps), so lock could drop in a locked loop.
     - serious
     - fb and ref reach the pfd with matched fast edges (div8's nor2_1, inv_2 and inv_8, ref_buf's inv_4 and inv_12), and dn reached phase_det through a 508 ohm resistor that centred the comparator on the locked point (doc/notes/edge-pfd-input-edges.md, doc/notes/edge-comparator-centre.md). The RC comparator has no such resistor, because its delay spreads by about 1.6 between ff and ss, so its fb-early side lies 31.7 ps from the locked point at ff (doc/notes/edge-rc-spread.md, open in ``signoff/pending`` as comparator_centre).
     - ``model`` bench and the seven files of ``make model-params`` on 78604a9: the locked point at the pfd pins lies between -13.9 ps (ff, 105 C) and 31.7 ps (ss, -40 C), with at least 23.3 ps to the nearer comparator threshold at every end and no wide read in lock (clean-clone CI run of 67e0033, extracted core). The ss end at -40 C is past the 20 ps budget (comparator_centre in ``signoff/pending``, finding D3). ``logic`` bench: locked_100us_tt, _ss and _ff, each corner's measured threshold and offset, 100 us in lock with no wide read. ``pump`` bench: static_phase_error_ps 11.4, 18.0 and 0.0 ps at tt, ss and ff (CI run of 67e0033).
   * - F4
     - The linear estimates at ss gave 54.5 deg and 5.26 MHz with Kvco 140 MHz/V.
     - serious
     - The filter was re-centred on every band with the pump's output capacitance (R1 13.8 kohm, C2 0.15 pF, R3 2 kohm, C3 0.1 pF), so one Icp serves every band.
     - ``model`` bench: the worst band gives 57.9 deg and 4.82 MHz at ss, 61.0 deg and 3.67 MHz at tt, 60.6 deg and 3.26 MHz at ff (clean-clone CI run of 67e0033, extracted core, R1 at 13.0 kohm). At the crossing of ff, 105 C and 1.71 V with low passives the bandwidth is 2.68 MHz (doc/crossings.md, open under crossings).
   * - F5
     - vctrl ran past the varactor's C-V minimum during acquisition, where the behavioural oscillator did not turn over.
     - serious
     - The settling run's oscillator and the model follow the preset band's measured tuning curve from 0 V to the supply, through the turn-over (doc/notes/loop-tuning-turnover.md, doc/notes/fit-turn-over.md).
     - ``model`` bench: vctrl peaks 0.08, 0.08 and 0.11 V past the turn-over at tt, ss and ff during cold starts, and every cold start and sweep target still locks (sweep_unlocked = 0, clean-clone CI run of 67e0033, extracted core), so acquisition does not stall there. The vctrl window was therefore not lowered.
   * - F6
     - CI used 449 CPU-minutes and up to 87 minutes, with mismatch samples repeating oscillator runs and searches in coarse long steps.
     - serious
     - Oscillator bands in one transient, shorter holds, two-point zero-charge searches, coarser detector steps, mismatch samples that run only what their row reads, KLU, each bench's CPU time in the CI log, the loop bench first, the bank fault caught by a check of the bank's capacitance against its code in place of three vco runs, the R1 fault caught by the filter bench's own row (two AC runs a corner) in place of three model runs, every simulation off the loop bench's chain at a lower priority, and the loop bench's band search in two rounds of side-by-side runs (doc/notes/ci-cost.md, doc/notes/loop-runtime.md).
     - ``.ci/bench_times.py`` after each sign-off run, which prints every run's CPU and wall time, longest first. The clean-clone CI runs of ba2a1ed and a452222 took 25.6 and 26.9 minutes and 147.6 and 151.8 CPU-minutes, where the runs of 3657d3d and 0c78d77 took 46.8 and 40.4, with the figures of the datasheet in both. Later runs of d8d650c and 3faa474 took 38.7 and 36.7 minutes and 213.8 and 205.7 CPU-minutes while the host ran 1.7 to 2.3 times as slow, so a slow host is recorded in doc/notes/ci-cost.md. The clean-clone CI runs of 6793771 and e2b3244, with the bias bench's twelve points, took 14.4 and 13.1 minutes and 91.6 and 84.6 CPU-minutes. In the run of e2b3244 the loop bench took 8.6 to 11.2 CPU-minutes a corner, within its budget of 20 (doc/notes/ci-cost.md).
   * - F7
     - detector.threshold_ps printed the larger threshold, hiding a low side from the 40 ps bound.
     - moderate
     - The bench prints the side with the least margin to either bound, with threshold_side, chosen by ``measure worst``, which has tests with unequal values in both orders.
     - ``detector`` bench: 51.5 ps fb late at ss is printed where the fb-early side is 83.7 ps. ``make test``: the measure tests of ``worst``.
   * - F8
     - ``bash .ci/setup && make loop`` printed nothing for 25 minutes and then ended in an error, because model_agreement gave no value.
     - moderate
     - The loop bench prints each run's name and the simulated time of the long runs on stderr as it goes, and model_agreement is built.
     - ``make loop`` at tt printed each run's name and progress as it went and ended with the loop rows; it then exited non-zero because the wander row missed at tt. With every loop row now met at every corner (``signoff sim ... loop --corner tt,ss,ff``), ``make loop`` was not rerun on the final netlists.

Findings on the controller and the model
----------------------------------------

A reading of pll_ctl against its rules, of the model against its equations, and of the bias, oscillator, pump and comparator netlists against their notes found five faults between the bias, the oscillator, the comparator and the model that no row caught. Each row gives the run that shows it mended, or says what stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - G1
     - A loop calibrated at 27 C lost lock after about 15 K of warm-up (lost at 45 C and -20 C at tt, between 35 and 40 C at ff, with the code held), because ib_vco was PTAT and the held code drifted by -476 ppm/K on ptat_bias, against the devices' own -139 ppm/K on an ideal source.
     - serious
     - Every output of ptat_bias now adds a PTAT share and a Vbe share. A flat oscillator share (28% PTAT) brought the drift to the devices' own -136 ppm/K but starved the tail at the hot ss corner, where the loop lost its phase margin (54.6 deg, doc/notes/bias-vco-share-loop.md), so ib_vco keeps 60% PTAT (doc/notes/fit-held-code-drift.md). The vco bench now runs the oscillator on ptat_bias. vsearch stays at 0.854 V, because the drift is near symmetric about the window centre. Every mirror of ptat_bias is cascoded from a gate below vdd, so the bias no longer follows the supply when hot (doc/notes/bias-cascode-gate.md).
     - ``vco`` bench on ptat_bias: drift_mhz -179, -179 and -178 MHz at tt, ss and ff, against -345 MHz before at tt. ``model`` bench: hold_high_c 47, 62 and 42 C and hold_low_c -28, -23 and -18 C at tt, ss and ff, on parameter files at both ends of the temperature range (``signoff sim`` runs of a59f785, run J of the datasheet). hold_low_c <= -13 is met. hold_high_c >= 67 is missed and open in ``signoff/pending`` with three recorded attempts (doc/notes/model-held-span.md).
   * - G2
     - At ss, 1.71 V and -40 C ptat_bias gave 3.8 uA on ib_det against 10 uA at tt, and the oscillator's frequency swung between 5150 and 5275 MHz with a period of 8 ns.
     - serious
     - The mirror was starved of headroom, which put the core follower in triode, and the mirror pair then lost its ratio. The mirror is now W/L 32, the followers twice as wide, and cascodes hold the mirror's drains together (doc/notes/bias-cold-collapse.md). Their gate first came from the Vbe copy, which left them in triode when hot, so the outputs moved by 5 to 6% over the supply and ib_vco reached 1.42 times tt. The gate now sits a pfet diode below vdd (doc/notes/bias-cascode-gate.md). The kick is a pfet from vdd into the follower gates (doc/notes/bias-enable-settling.md). The swing came from the starved tail against the tail capacitor, and stops above 12 uA (doc/notes/fit-ss-cold-oscillator.md).
     - ``bias`` bench at tt, ss and ff, at -40 and 105 C and 1.71 and 1.89 V (run J): every output lies within 0.76 to 1.31 times its tt value, the held spread is at most 0.71 MHz, the settling is at most 0.274 us, and the C-V minimum lies at least 86 mV above the clamp, the least at ff, 105 C and 1.89 V (row bias_cv_margin). The clamp resistor is now res_xhigh_po, flat over temperature, and its copy is cascoded, so the clamp no longer rises when hot while the minimum falls (doc/notes/vco-cv-min-clamp.md). The oscillator does not start from a small signal at ss, -40 C and 1.71 V, because its pair thresholds add up to the supply (doc/notes/vco-ss-cold-start.md, vco_cold_start in ``signoff/pending``). ``detector`` bench at ss and -40 C: 73.0 and 84.0 ps (run H of the datasheet).
   * - G3
     - The comparator's eight mismatch samples spread from 10.8 to 137.4 ps, because the starved delay ran minimum devices near threshold. A sample at 11 ps reads wide every cycle at ff and never locks.
     - serious
     - The delayed copy discharges through res_high_po into the gate capacitance of an nfet, sensed at mid-rail, so the threshold takes no bias current and its sigma is about 1 ps from the kit's mismatch coefficients (doc/notes/edge-rc-comparator.md). MIM moved the threshold by 2 times between ff and ss, gate capacitance by 1.6 times (doc/notes/edge-rc-spread.md).
     - ``detector`` bench: the eight samples at tt lie within 59.6 to 76.9 ps, with a sigma of 2.9 ps on the fb-late side and 1.6 ps on the fb-early side (rows detector_threshold_mismatch, detector_threshold_up_sigma and detector_threshold_dn_sigma), and the thresholds lie within 45 to 90 ps at tt, ss, ff and ss at -40 C. ``logic`` bench: locked_100us_tt, _ss and _ff with each corner's new thresholds and offset. The fb-early side lies 31.7 ps from the locked point at the pfd pins at ff (comparator_centre in ``signoff/pending``).
   * - G4
     - The model saw each corner at one temperature. A case's temperature scaled only the tuning table, so drift_cold_to_hot_held_ss ran at -40 C with the pump, comparator and filter of 105 C.
     - serious
     - ``make model-params`` writes each process's files at -40 and 105 C, and tt at 27 C too, and the model interpolates every parameter linearly in temperature between the files of the case's process (doc/model.md). The model bench measures the pump, the oscillator and the filter at the other end of the range in the same run for its held span.
     - ``make test``: test_process, two files with known differences whose values at a middle temperature match hand-worked figures, and a missing, garbled or mismatched second file, which fails. ``logic`` bench: the drift cases on the new files. drift_hot_to_cold_slow_auto_ff ended on band 6 where the rule gives 7 or 8 until the bias stopped following the supply; on the files of run J it ends on band 7 and passes.
   * - G5
     - pll_ctl waited 0.5 us from bias_en and then searched, with ib_vco still rising. An oscillator 30 MHz high through the MSB trial flips code 8's decision, and lock comes at 10.0 us after a time-out (model at tt).
     - serious
     - BIAS_WAIT is 56 cycles (0.72 us), twice the bias bench's slowest settling, and the bench's row holds the settling to half of it (doc/notes/ctl-bias-wait.md).
     - ``bias`` bench: settle_us at most 0.274 us at the twelve points (row bias_start_settling, at most 0.36 us, run J). ``logic`` bench: bias_offset_tt, with the oscillator 1 MHz high through the first trial, ends on the rule's band. ``model`` bench: cold lock 3.80, 3.87 and 3.85 us at tt, ss and ff with the longer wait (run J).

Findings on the drawn core and the closing blocks
-------------------------------------------------

The oscillator core was drawn and extracted, the loop was refitted on it, and the monitor, the flow, the jitter estimate and the crossings were added. Each row gives the run that shows it mended, or says what stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - D1
     - The first extraction put 243 fF of wiring on each tank node against the 15 fF that the schematic carried, and the core reached only 4.73 GHz against 5.10.
     - serious
     - Metal1 only over the via end of each source and drain strip, 14 pair units in place of 16, 3 fixed capacitors per side in place of 15, and bank MIM units of 3.45 um (doc/notes/layout-tank-wiring.md, doc/notes/layout-pair-units.md).
     - ``signoff run signoff/vco_core.toml``: DRC and LVS clean, core_range_high 5.287, 5.282 and 5.289 GHz. ``vco`` bench on the extraction: 4.596 to 5.287 GHz over the corners with an overlap of at least 1.44 steps (clean-clone CI run of 67e0033). 169 and 171 fF remain on outp and outn.
   * - D2
     - On the extracted gain the phase margin at ss fell to 56.1 deg and the bandwidth at ff to 3.02 MHz, 0.02 MHz above its bound, because the varactor wiring raised C3 by a fifth.
     - serious
     - R1 14.0 kohm, C2 0.1 pF and R3 1.65 kohm, refitted on the extraction.
     - ``model`` bench: 57.9, 61.0 and 60.6 deg and 4.82, 3.67 and 3.26 MHz at ss, tt and ff (clean-clone CI run of 67e0033). The bandwidth's spread of 1.48 between ff and ss leaves 0.18 MHz to the upper bound.
   * - D3
     - The pump's switching charge moves the locked point from -13.9 ps at ff and 105 C to 31.7 ps at ss and -40 C; the wider up-side enable in cp brought ff and 105 C from -26.7 ps, past the fb-early threshold, to 23.3 ps inside it (doc/notes/pump-hot-ff-offset.md). The ss end stays open under comparator_centre.
     - serious
     - Not mended. The pump's switching charge at the hot ff corner is the cause (pump bench at ff, 105 C: zero-charge offset -18.9 ps with 1.6% of DC mismatch at the lock point).
     - ``logic`` bench: drift_hot_to_cold_auto_ff, _slow_auto_ff and _step_auto_ff are listed misses, and comparator_centre stays open in ``signoff/pending``.
   * - D4
     - The jitter bench sorted the core's noise sources by device name, and the extraction numbers its devices, so the tank and the tail mirror dropped out of the sum (0.036 ps for the oscillator at ss).
     - serious
     - The bench groups the core's devices by their model and nets, and reads the tail's gain from a step into the tail node (doc/jitter.md). A second tail diode and mirror unit lower the tail mirror's own noise (doc/notes/noise-tail-filter.md).
     - ``model`` bench: 1.31 ps rms at ss, 0.72 ps of it from the oscillator, 0.92 ps from ptat_bias through the tail and 0.57 ps from the pump, an estimate (clean-clone CI run of 67e0033). The stretch row's 1.2 ps is missed.
   * - D5
     - The first monitor compared each window on its last clk_ctl edge and missed setup at ss by 1.55 ns.
     - moderate
     - The count is compared one edge later, from FCOUNT (doc/notes/ctl-monitor-compare-timing.md).
     - ``flow`` bench: 0.37 ns of setup and 0.09 ns of hold slack at the slow and fast corners with a 5% derate, the fb_half domain at 84 MHz with 8.45 ns of slack and every crossing held to one fb_half period (doc/flow.md).
   * - D6
     - At ss, -40 C and 1.71 V the oscillator stops at band 12 in the vco bench's sweep, and at ff with high passives, 105 C and 1.89 V the C-V minimum falls onto the clamp. The CI corners reach neither.
     - serious
     - Not mended.
     - ``make crossings`` on 78604a9 (doc/crossings.md): the oscillator now starts at ss and -40 C; the bandwidth at ff, 105 C, 1.71 V with low passives and the C-V margin at ff with high passives stay open under crossings in ``signoff/pending``.

Findings on the built specification
-----------------------------------

Every row of the specification was met at tt, ss and ff on the clean-clone CI run of ceb38a2. A second reading of the netlists, the notes and the parameter files found eight faults between the corners and beyond them. Each row gives the run that shows it mended, or says what stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - H1
     - A code calibrated at -40 C kept lock only up to -10, 5 and -15 C at tt, ss and ff, and one calibrated at 105 C only down to 50, 65 and 60 C, because the held code drifted by 140 to 200 MHz over the range, more than one band tunes inside the window.
     - serious
     - The drift came mostly from ib_vco's PTAT share through the frequency's pull by the tail current, and the rework for H2 cut it below a band step. The tracking path of the plan is built: nine tracking varactors a side in vco_core on vtrack, vco_track (a 5-bit resistor string with a 10 us filter), vint_window (comparators at about 0.95 and 0.45 V on vint) and pll_ctl's tracking code, which steps after 26.3 us off centre, returns to 16 at every search, holds while the reference is lost and ends in track_end (doc/tracking.md, doc/pll_ctl.md).
     - ``model`` bench on c51b75c: calibrated at 27, -40 and 105 C, the held code keeps lock to both ends of -40 to 105 C at tt, ss and ff over 1 ms ramps (rows model_hold_high, model_hold_low, model_hold_from_cold, model_hold_from_hot), with the linear loop at 3.41 to 4.80 MHz and at least 56.6 degrees at every temperature visited (rows model_held_bandwidth_min and _max, model_held_phase_margin), doc/tracking.md. ``logic`` bench: the drift cases and the tracking cases pass, one listed miss (track_clear_ss). ``vco`` bench: the tracking code step is 4.74 MHz at ss against its own row of 4 MHz (rambist:spec:track_step in ``signoff/pending``).
   * - H2
     - The jitter estimate met its row at ss alone: 2.49, 1.31 and 2.83 ps at tt, ss and ff. The frequency fell by 221, 151 and 226 MHz/mA of tail current, and through that gain the low-frequency noise of ptat_bias and the tail mirror set the jitter.
     - serious
     - The two paths were measured (make pushing-split): 40 to 55% of the pull came through the common mode and the rest at a fixed common mode, and both lived mostly in the 14-unit pmos pair. The pair is now 3 units a side with a 16 um nmos pair, the varactor gates sit on their own bias through mim, the removed capacitance is back as accumulation pfets, and the tail gates sit behind a 130 kHz filter that pll_ctl bypasses through the bias wait (doc/notes/vco-tail-pushing.md, doc/notes/vco-tail-filter-start.md).
     - ``model`` bench, extracted core: jitter_ps 0.49, 0.61 and 0.45 ps at tt, ss and ff (row jitter_every_corner, at most 1.5 ps at every corner, and its stretch row at 1.0 ps), tail_gain_mhz_ma -75, -41 and -96 MHz/mA (stretch row at 70, missed at tt and ff) and osc_fom_dbc -177.0, -181.4 and -173.0 dBc/Hz (stretch row at -180) (run Q of doc/datasheet.md). The first trial sees the oscillator 0.04 and 0.33 MHz from its final frequency at tt and at ss, -40 C and 1.71 V, in a start run outside CI (doc/notes/vco-tail-filter-start.md; start_from_rest in signoff/pending).
   * - H3
     - The pump current by band was planned and never built. The bandwidth falls to 2.68 MHz at ff, 105 C and 1.71 V with low passives.
     - serious
     - cp takes a 2-bit current code (0.75, 0.875, 1 and 1.125 of the nominal current, doc/notes/pump-current-code.md), and pll_ctl sets it from the band at calibration through the table ICP_TABLE: code 1 for band 6, where ss locks high on its steep Kvco, code 3 from band 10 up and code 2 elsewhere (doc/notes/pump-code-by-band.md). A rule monotonic in the band missed either the bandwidth or the phase margin at ss.
     - ``model`` bench on c51b75c: bandwidth 3.36 to 3.90 MHz and phase margin 56.0 to 62.3 degrees over every band that locks at tt, ss and ff, and 3.41 to 4.80 MHz on the held ramps (doc/tracking.md). ``loop`` bench at tt, ss and ff with the code of the preset band (2, 1 and 3): every loop row met. The crossings are in doc/crossings.md.
   * - H4
     - The clamp does not follow the varactor's turn-over. At ff with high passives, 105 C and 1.89 V the C-V minimum came within 16 mV of the clamp.
     - serious
     - The replica clamp is not built. In the oscillator rework a flat varactor bias let the minimum fall onto the clamp at 105 C, so vb now rises by about 1.5 mV/K, as the tank's common mode did (doc/notes/vco-varactor-bias-temperature.md).
     - ``bias`` bench: cv_margin_v at least 139 mV at the twelve points (row bias_cv_margin, run Q of doc/datasheet.md), and at least 97 mV at the sixteen crossing points (doc/crossings.md).
   * - H5
     - The comparator window is not centred on the locked point, which reaches 49.2 ps at ss and -40 C with the kit cells as drawn.
     - serious
     - Not built here.
     - Open: comparator_centre in ``signoff/pending``.
   * - H6
     - The model followed the settling run within 19.75% of the step at tt, against 20%.
     - serious
     - Not built here.
     - ``loop`` bench: step_error_pct 7.0, 9.9 and 12.4% at tt, ss and ff (run Q of doc/datasheet.md), once the whole transistor deck kept the tail filter bypassed (doc/notes/loop-tail-filter-deck.md). The 10% row and the model's cause are not built.
   * - H7
     - monitor_detect is the worst of eight onset phases.
     - moderate
     - Not built here.
     - ``model`` bench: 10.30 us at every corner over the eight phases (run Q of doc/datasheet.md).
   * - H8
     - Neither the jitter estimate nor the spur bench moves the supply, and the tail kept 0.19 V of headroom at ss.
     - serious
     - The vco bench steps every supply of the oscillator deck by 20 mV at the lock point nearest the window centre, and prints the pushing and the tail's headroom. doc/jitter.md gives the white supply noise at which the supply would add 0.3 ps at tt.
     - ``vco`` bench: supply_pushing_mhz_v 33, -84 and -51 MHz/V and tail_headroom_v 0.31, 0.20 and 0.38 V at tt, ss and ff (run Q of doc/datasheet.md).
   * - H9
     - div8 divided by 40 to 52 at ss and 1.71 V with the kit flops as drawn.
     - serious
     - Own static flops, and every bench takes the extracted kit cells.
     - ``divider_count`` row and ``make divider-sweep``.
   * - H10
     - At ss the lock rows were judged before the error had settled.
     - moderate
     - The settling run goes on 128 cycles after the lock flag.
     - ``loop`` bench, run S of doc/datasheet.md: 1.17, 3.79, 1.61 ps at tt, ss, ff.
