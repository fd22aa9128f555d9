# Tracking varactor

## Design
The tracking path tunes the oscillator through a second set of varactors on vtrack, so that one calibration can hold lock from -40 to 105 °C. The tracking DAC drives vtrack from 0.25 V at code 0 to 1.15 V at code 31, 29 mV a code, with mid-scale (code 16) at 0.7145 V.

- xtrackp and xtrackn are nine pfet_01v8 units a side, the varactor unit (w = 3 um, l = 0.5 um), with source, drain and body on vtrack and their gates on vgp and vgn. The frequency rises with vtrack as with vctrl. vtrack's own C-V minimum lies at 1.35 V at ss, the corner where vctrl's is lowest, 0.2 V above the DAC's top code (held runs of 8 ns at vtrack 1.05 to 1.45 V in 0.1 V steps, band 6 at 0.77 V, extracted core, with the start of the bench's tracking runs).
- The gates now carry twice the varactor capacitance behind the same 1.9 pF coupling MIMs, which cost the vctrl gain about 9%. A ninth vctrl varactor a side gives it back.
- With vtrack at mid-scale the tracking units and the ninth varactor add about as much tank capacitance as seven accumulation units, so one row of seven a side was taken out (42 to 35 a side). The trim MIMs went from 5.6 to 5.25 um, which puts band 8 on the target at 0.69 V at tt.

Every bench that instantiates vco_core or rambist holds vtrack at mid-scale (blocks.TRACK_MID), except the vco bench's tracking runs.

## Results
From `signoff sim signoff/rambist.toml vco --corner tt` (then ss and ff) on the extracted core of this drawing. The figures before the tracking varactors are those of run Q (doc/datasheet.md), on the extracted core of 0908608.

| figure | tt | ss | ff | before, tt / ss / ff |
|---|---|---|---|---|
| lowest frequency in the window, at most 4.85 GHz | 4.698 | 4.547 | 4.816 | 4.677 / 4.530 / 4.792 |
| highest frequency in the window, at least 5.10 GHz | 5.373 | 5.337 | 5.400 | 5.335 / 5.302 / 5.358 |
| least band overlap, at least 0.25 steps | 1.10 | 1.12 | 1.22 | 1.28 / 1.09 / 1.47 |
| Kvco at the lock points (MHz/V) | 124, 124 | 84, 159, 125 | 94, 113, 105 | 111 to 126 / 137 to 141 / 91 to 110 |
| lock points (band at V) | 8 at 0.69, 9 at 0.98 | 5 at 0.40, 6 at 0.77, 7 at 1.10 | 10 at 0.52, 11 at 0.80, 12 at 1.05 | |
| held-code drift, -40 to 105 °C (MHz) | -17.2 | -43.2 | -5.2 | -9.1 / -27.0 / +4.1 |
| supply pushing (MHz/V) | -120 | -252 | -217 | +33 / -84 / -51 |
| tail headroom (V) | 0.31 | 0.19 | 0.38 | 0.31 / 0.20 / 0.38 |
| core current (mA) | 1.87 | 1.76 | 1.98 | 1.87 at tt |
| tracking gain about mid-scale (MHz/V) | 137 | 164 | 121 | |
| code step, at most 4 MHz | 3.99 | 4.74 | 3.52 | |
| range over the DAC, at least 90 MHz | 103.6 | 114.7 | 94.5 | |
| mid-scale to code 0, at least 45 MHz in size | -48.5 | -53.1 | -45.9 | |
| mid-scale to code 31, at least 45 MHz | +55.0 | +61.6 | +48.6 | |

The drift and tracking figures are taken at the lock point nearest the window centre (band 8 at tt, 6 at ss and 11 at ff). The code step misses its row at ss and sits on it at tt (doc/notes/vco-tracking-code-step.md). The core bench gives 5.381, 5.347 and 5.410 GHz for core_range_high, and `signoff run signoff/vco_core.toml` ends SIGNOFF PASS (doc/vco_core_layout.md). The bias bench meets its rows at the four points of tt (`signoff sim signoff/rambist.toml bias --corner tt --samples 0`), with the C-V minimum 156 to 185 mV above the clamp.

The held-code drift and the supply pushing grew, because vb now reaches the frequency through both sets of varactors while vtrack stays put. vb rises by about 1.5 mV/K and moves with the supply through the common mode and the coupling MIMs. At ss, 43 MHz of drift adds to the 46 MHz band step that the tracking must cover. The model bench, the jitter estimate and `make model-params` have not been run on this core, and the committed parameter files are still those of 0908608.

## What we tried
The trials ran in scratch decks outside the repository: the vco bench's oscillator deck on the extracted core of 0908608, with tracking units added to its netlist and accumulation units taken out, and the schematics of the other blocks.

1. Eight units a side and five accumulation units a side fewer, from the bench's usual start, measured over 12 to 16 ns: code step 4.26 MHz and range 103.9 MHz at ss (band 5, 0.61 V), 3.24 MHz and 86.5 MHz at ff (band 10, 0.70 V). The code step at ss was already over its row while ff fell short of the range.
2. Fourteen units a side at l = 0.15 um: 11 MHz over the DAC's range at ss and 7 MHz at ff. Most of a short unit's gate capacitance is overlap, which vtrack does not move.
3. One unit's capacitance at the fundamental, with its gate driven by a 5 GHz sine at each corner's vb and gate swing (0.995 ± 0.53 V at tt, 1.117 ± 0.40 V at ss, 0.895 ± 0.66 V at ff, read from the oscillator) and vtrack stepped through the bench's levels. The rows ask for a least half-range of 45 MHz with a code step of at most 4 MHz, a ratio of 11.25. No unit reached it:

| unit | least half-range over the largest code step |
|---|---|
| pfet_01v8, w = 3, l = 0.5 | 10.2 |
| pfet_01v8, l = 0.8, 1 and 2 | 10.5 to 10.6 |
| pfet_01v8, l = 0.35 and 0.25 | 9.2 and 7.9 |
| pfet_01v8_hvt, l = 0.5 | 10.4 |
| pfet_01v8_lvt, l = 0.5 | negative, its C-V minimum lies inside the DAC's range |

4. Nine units a side with seven accumulation units a side fewer: code steps of 3.90, 4.67 and 3.53 MHz and ranges of 102, 115 and 94 MHz at tt, ss and ff, but the vctrl gain at the lock points fell to 68 to 98 MHz/V at ff, against 91 to 110 MHz/V before. Point sweeps at tt put band 8's gain at 107 and 115 MHz/V over 0.5 to 0.7 and 0.7 to 0.9 V, against 116 and 128 MHz/V on the core of 0908608, and at 119 and 127 MHz/V with a ninth vctrl unit a side.
5. On the drawing, trim MIMs of 5.9 um with eight vctrl units put band 8 at 0.82 V at tt. 5.6 um with nine units left it at 0.82 V, and 5.25 um put it at 0.69 V.

## The bench's tracking runs
The vco bench runs four held runs of 8 ns at its drift point, with vtrack at 0.25 V, 0.6855 V, 0.7435 V and 1.15 V, and measures each over its last 3 ns. Mid-scale is the mean of the two code runs. Each level has a run of its own, because a step of vtrack moves the varactor gates through the tracking units and they take some 50 ns to come back through the gate resistors and vb.

From the bench's usual start, with the tank at 1.0 and 0.8 V, the common mode falls by 0.09 to 0.16 V as the oscillation builds, and the coupling MIMs carry that fall onto the gates. The tracking curve then reads as if shifted along vtrack for tens of nanoseconds, and after 8 ns the high side at ff read 42.5 MHz against 49.3 MHz after 60 ns. The tracking runs therefore start with the tank's common mode where the supply-step run found it over 12 to 16 ns. Against runs of 60 ns from the same start, the code step at ss reads 4.71 MHz after 8 ns and 4.91 MHz at the end, about 4% low, and the high side at ff reads 48.5 MHz after 8 ns and 49.6 MHz after 16 ns.

The four runs took 48, 69 and 67 s of CPU of the bench's 555, 609 and 599 s at tt, ss and ff, 9.5 to 13% more than the bench without them, on a host shared with other runs. They add 32 ns to the 315 ns that the bench simulated before.
