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
     - ``pump`` bench: an .ac run of loop_filter loaded by the oscillator's measured vctrl port, and the exact loop gain from the measured Kvco and Icp (linear_phase_margin_deg, linear_bandwidth_mhz) at every corner. The model's rows and the transistor step comparison come with the model.
   * - R2
     - div_rst released fb_half low, biasing the band-search race by half a period and putting the first feedback edge 180 degrees off.
     - serious
     - div8 holds the state just before fb and fb_half rise, and the release-to-edge latency is held to 1 ns.
     - ``divider`` bench: release_latency_ns at every corner, over six release phases. The loop bench also measures the latency in its transistor run. The controller's decision cases come with pll_ctl.
   * - R3
     - A truncating search at the window centre leaves the lock point outside a 2.5-step band's reach.
     - serious
     - Hold vctrl at vsearch, half a band step above the window centre, during the search.
     - The pump bench prints vsearch_v. The model sweep of the target comes with the model.
   * - R4
     - The first monitor window spans the calibration and flags a locked loop.
     - serious
     - Restart the window with a fresh baseline at arming, after every div_rst, on monitor_en and on the reference's return, and compare only full windows.
     - Comes with pll_ctl and the model (doc/pll_ctl.md holds the rule).
   * - R5
     - A reference gap freezes clk_ctl, corrupts the window and, with auto_recal, discards the held codes.
     - serious with auto_recal
     - A reference-loss detector in the fb_half domain sets ref_lost, drops lock, restarts the window and holds auto_recal off for 4 us.
     - Comes with pll_ctl and the model.
   * - R6
     - vctrl crosses the varactor's C-V minimum, the loop gain changes sign and the loop latches at a rail, and nothing times out.
     - serious
     - A clamp in the pump below the measured minimum at every corner, and a 4 us lock time-out. The clamp watches the filter's C1 node, because the pump output carries kicks of up to Icp·R1 that would block acquisition.
     - ``vco`` bench: cv_min_v (1.23 to 1.26 V) and kvco_sign from a 0 V to supply sweep at every corner. ``pump`` bench: clamp_v (1.12 to 1.13 V) at every corner. The minimum falls to 1.12 V at ff, 105 C and 1.71 V (a crossing outside CI), where the margin is gone; that stays open in ``signoff/pending``. The time-out comes with pll_ctl.
   * - R7
     - Kvco spread across bands breaks the 3 to 5 MHz window.
     - moderate
     - Report Kvco at every band's lock point and scale Icp by band if needed.
     - ``vco`` bench: kvco_band<N>_mhz_v, kvco_min_mhz_v and kvco_max_mhz_v at every corner. The bandwidth row comes with the model.
   * - R8
     - A plain CMOS delay puts the comparator threshold above 100 ps at ss, and the pfd's reset overlap with pump mismatch gives up to 35 ps of static error.
     - moderate
     - Bias the comparator delay from ib_det and hold pump mismatch within 2.5%.
     - ``detector`` bench: threshold_ps at every corner (68, 60 and 69 ps) and over 8 mismatch samples, which still fail and stay open. ``pump`` bench: static_phase_error_ps, icp_mismatch_pct and reset_overlap_ps at every corner. The overlap is 220 to 430 ps and the mismatch below 1.9%, but the locked error is 20 to 45 ps against the 20 ps budget, which stays open.
   * - R9
     - The wide latch is set and sampled on the same reference edge, so a wide pulse can be lost.
     - moderate
     - A kit flip-flop captures and clears the latch on the falling edge of ref.
     - ``detector`` bench: single 110 ps hits on even and odd edges at three positions, hits_missed and hits_doubled, at every corner.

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
     - ``detector`` bench: single hits on even and on odd reference edges, read on rising clk_ctl from ref_buf, must be seen exactly once (hits_missed, hits_doubled). The logic case comes with pll_ctl.
   * - S2
     - A band calibrated at one temperature end can run out of tuning range at the other with the code held, and an error well under 1% never starts auto_recal.
     - moderate
     - Measure the held-code drift and budget it in the vctrl window, and let lock lost and not regained within 4 us start auto_recal too.
     - ``vco`` bench: drift_mhz from -40 to 105 C with the code and vctrl held, at every corner. It is -77 to -107 MHz, about three band steps, so the case holds and stays open. The model cases calibrated at one end and run at the other come with the model; the trigger rule is in doc/pll_ctl.md.
   * - S3
     - Every CLEAR write restarts the monitor window, so a host clearing phase_err every 6 us hides a 1% error, and one CLEAR late in a window delays the flag past 13.2 us.
     - serious
     - CLEAR clears the selected sticky bits only and leaves the window running.
     - Comes with the monitor in pll_ctl and the model; the rule is in doc/pll_ctl.md.
