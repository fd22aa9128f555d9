# Tracking path and pump code: state of the build

## Design
We follow the plan. The new oscillator core drifts by only -9, -27 and +4 MHz from -40 to 105 C with its code held (vco bench, drift_mhz, run Q), so a calibrated band alone keeps lock over the range at the CI target. It does not keep the loop inside its window for every target, because the search leaves the lock point anywhere within a band step below vsearch. `loop_model run` on the committed parameter files of the core of 0908608, with the target swept over one band step either side of nominal and a 20 us ramp from 105 C to -40 C, ends with vctrl at 0.19 V at ss for a target 30 MHz low, and the same ramp over 1 ms takes the linear loop's bandwidth to 2.0 MHz, although lock never falls. So the tracking path still has work to do, but it only needs a range of about ±45 MHz, not the 140 to 200 MHz of the earlier core.

## Built
- vco_track (5-bit resistor string and a 10 us RC) and vint_window (two continuous comparators at 0.95 and 0.45 V), with their decks and rows (doc/tracking.md).
- vco_core's tracking varactors on vtrack, nine units a side on vgp and vgn.
- pll_ctl's tracking code, track_end, TRACK and ICP registers and the icp code from the band (doc/pll_ctl.md), its Icarus testbench and the flow.
- The loop model's DAC, filter, tracking pull, window comparators and pump code, the held span of a locked loop with its linear loop at every point (held_kept, held_end_c, held_bandwidth_*, held_phase_margin_deg), tests worked by hand, and the model bench's 1 ms ramps from 27 C and from either end.
- Controller cases of the tracking path, and the drift cases' new rule.

## Not yet done
- spice/rambist.spice does not yet place vco_track and vint_window or bring out track, icp, vint_hi and vint_lo, and the loop bench's decks do not drive them.
- The pump's current code is built (doc/notes/pump-current-code.md: ratios 0.758, 0.874 to 0.884 and 1.110 to 1.127 of code 2 over the corners, code 2 unchanged), but its eight mismatch samples at tt have not been run through signoff, and no bench has yet driven the code from pll_ctl.
- The core with nine tracking units a side (drawn, vco_core SIGNOFF PASS) misses the code step at ss (4.74 MHz against 4, doc/notes/vco-tracking-code-step.md), and with vtrack held by an ideal source in the vco bench its held-code drift grew to -17, -43 and -5 MHz and its supply pushing to -120, -252 and -217 MHz/V at tt, ss and ff (from -9, -27 and +4 MHz and +33, -84 and -51 MHz/V), because vb now reaches the frequency through both sets of varactors. The tracking varactor's bias must be reworked before the core can replace the one on main.
- `make model-params` has not been run, so the committed parameter files lack the tracking keys and `make logic` cannot read them.
- ICP_BAND_LOW and ICP_BAND_HIGH (5 and 10) are not yet chosen from data. On synthetic tracking figures (100 MHz/V, 29 mV a code) added to the parameter files of 0908608, a ramp from 105 C to -40 C at ss with the target 30 MHz low held vctrl at 0.44 to 0.47 V through 9 tracking steps, but code 1 on band 5 took the bandwidth to 2.95 MHz there.
