# Tracking path and pump code

## Design
We followed the plan: a share of the varactor in vco_core on vtrack, a resistor DAC with a filter far below the loop bandwidth (vco_track), two comparators on vint (vint_window), and pll_ctl stepping the code while vint stays off centre. The core rework against the tail's pull had already cut the held-code drift below a band step, so the path needs a range of about ±45 MHz rather than the 140 to 200 MHz of the earlier core. It still has work to do, because the search leaves the lock point anywhere within a band step, and at ss the drift is -43 MHz on the core with the tracking units.

The pump code is set from the band at calibration by a table (doc/notes/pump-code-by-band.md). rambist places vco_track and vint_window and brings out track4 to track0, icp1 and icp0, vint_hi and vint_lo for pll_ctl. The loop bench's ten transistor cycles drive code 16 and the pump code of their preset band, and its settling run takes icp from the Verilated pll_ctl.

## Results
Held lock over temperature and the bandwidth on the ramps are in doc/tracking.md, with the run that made them. The loop bench at tt, ss and ff met every loop row with pump codes 2, 1 and 3 (`signoff sim signoff/rambist.toml loop --corner C` on the integration of this path, schematic blocks and extracted core).

## Faults found on the way
- The loop bench's cell list lacked vco_track and vint_window, so its transistor deck failed on an unknown subcircuit, and the bench reported "No child processes" from its clean-up instead. The cells are listed, and the clean-up no longer hides the first error.
- The model bench's window levels came from a DC sweep that lost convergence at the hysteresis (doc/notes/window-dc-sweep.md), and its DAC noise deck gave ngspice's noise analysis an input source without an AC value.
- The transistor oscillator now runs 9.8, 6.4 and 15.3 MHz above the loop bench's staircase at tt, ss and ff (table_offset_mhz), against 1.6 to 2.0 MHz on the core without tracking units. At ff the DAC's code 16 sits 36 mV above the staircase's vtrack, which accounts for about 4.5 MHz. We have not isolated the rest. A likely part is the slow settling of the varactor gates, which now carry twice the varactor capacitance (doc/notes/vco-tracking-varactor.md). The model still follows both runs within 7 to 10% of the step.

## Open
- The tracking code step is 4.74 MHz at ss against its row of 4 MHz (doc/notes/vco-tracking-code-step.md). Three ways were tried: the unit count, other units and lengths, and gates of their own biased from a share of vdd (doc/notes/vco-tracking-gate-bias.md). A six-bit DAC would halve the step and has not been tried.
- The tracking units share their gates with the vctrl varactors, so vb moves the frequency through both. The supply pushing grew from +33, -84 and -51 to -120, -252 and -217 MHz/V at tt, ss and ff, and the held-code drift from -9, -27 and +4 to -17, -43 and -5 MHz (vco bench, extracted core). The stretch rows on the tail's pull and the figure of merit moved the same way. Gates of their own cut the pushing by 30 to 50% in a schematic trial but lost the half-ranges.
- The bias bench fails at three of its twelve points on this core (ss at -40 °C with 1.71 and 1.89 V, ss at 105 °C with 1.89 V, clean-clone CI of 993a909). Its 28 ns run from the DC point ends with the frequency still drifting, by 2.2 to 3.1 MHz over the last 8 ns. A scratch copy of that run at ss, -40 °C and 1.71 V taken to 150 ns reads 4919 MHz at 20 ns and 4890 MHz at 150 ns, still falling by about 1 MHz each 10 ns. We take it to be the varactor gates and vb settling after the oscillation's common-mode step, which the tracking units made larger, but we have not isolated it. Whether the first race at 0.82 us sees a settled oscillator on this core is not run. The five bias rows stand in signoff/pending.
