# Comparator not centred on the locked point

## What was seen
phase_det sets wide on a cycle whose phase error passes its threshold on either side. What matters in the loop is how far each threshold lies from the locked point, the pump's zero-charge offset, with ref and fb referred to the pfd's input pins. The detector bench measures the thresholds at the pfd's outputs (dn rising minus up rising) and found them nearly equal, but referred to the pins the two sides were not. With main's netlists the model bench gave:

| corner | pfd offset (ps) | fb late threshold (ps) | fb early threshold (ps) | fb late side from lock (ps) | fb early side from lock (ps) |
|---|---|---|---|---|---|
| tt | -24.8 | 57.4 | 75.5 | 82.2 | 50.7 |
| ss | -46.1 | 18.9 | 89.1 | 65.0 | 43.0 |
| ff | -23.6 | 64.8 | 67.7 | 88.4 | 44.1 |

The tt line is a scratch run of the bench's detector step, and ss and ff are the model bench itself. The fb-early side sat 20 to 45 ps nearer the locked point than the fb-late side, because the pfd's up and dn outputs reach phase_det with a skew of their own. Both sides must lie 40 to 100 ps from the locked point, and the detector bench's row (40 to 100 ps at the outputs) must hold as well.

## Fix
dn now reaches phase_det's gates through a resistor (xrdn, res_high_po 1.41 um wide and 1 um long). That delays dn against up inside phase_det only, so the pump's edges and its charge balance are untouched. The delay raises the fb-early threshold and lowers the fb-late one. Because it lowers the fb-late threshold at ss towards 45 ps at the outputs, the starved XNOR runs on six starve devices instead of eight, which lengthens the window at every corner.

The resistor measures 508 ohm at tt, 587 ohm at ss and 434 ohm at ff (operating point of the kit model, scratch run).

## Attempts
Each line has the new div8 and ref_buf output stages (edge-pfd-input-edges.md). The detector bench columns are fb late / fb early in ps as it prints them (signoff sim detector, schematic). The distances from lock are pin-referred, from scratch runs of the model bench's detector step with fb from the whole div8 in place of the bench's nor2_2. Empty cells were not run.

| attempt | starve devices | xrdn | detector tt | detector ss | detector ff | from lock tt | from lock ss | from lock ff |
|---|---|---|---|---|---|---|---|---|
| drivers only | 8 | none | | | | 80.5 / 47.1 | 60.3 / 43.8 | 84.0 / 42.3 |
| 1 | 7 | 508 ohm | | 44.7 / 78.0 | | | | |
| 2 | 7 | 508 ohm, errd pull-up halved | 57.8 / 80.8 | 44.7 / 78.0 | | | | |
| 3 | 6 | 508 ohm | 75.0 / 91.8 | 51.4 / 83.3 | 71.1 / 81.3 | 82.1 / 74.2 | 61.4 / 63.8 | 86.9 / 65.9 |
| 4 | 6 | 371 ohm (2.85 um wide, 2 um long) | 76.6 / 97.9 | 53.5 / 81.2 | 77.4 / 80.3 | | | |

- With the new drivers alone the fb-early side stayed 42 to 47 ps from lock, too close to the 40 ps bound.
- Seven starve devices with 508 ohm put the fb-late threshold at ss on 44.7 ps at the outputs, under the detector bench's 45 ps margin. Halving errd's pull-up did not move it.
- Six devices with 508 ohm met every bound. In finer scratch trials of the detector bench's deck at tt (3 ps steps) its thresholds were 68.8 and 94.0 ps.
- 371 ohm was tried to move the fb-early side at tt further from 100 ps. The finer trials gave 74.7 and 89.1 ps at tt, 52.6 and 79.7 at ss and 79.1 and 85.8 at ff, but the detector bench itself printed 97.9 ps on the fb-early side at tt. Its search steps are coarse (20 ps time step in the last pass), and here they moved the printed figure by 9 ps. We went back to 508 ohm, which the bench prints at least 8 ps inside its row at every corner.

## Results
Final netlists, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| detector bench, fb late (ps) | 75.0 | 51.4 | 71.1 |
| detector bench, fb early (ps) | 91.8 | 83.3 | 81.3 |
| detector bench, hits missed and doubled | 0, 0 | 0, 0 | 0, 0 |
| detector bench, locked_false_sets | 0 | 0 | 0 |
| fb late side from lock, pin-referred (ps) | 82.1 | 61.4 | 86.9 |
| fb early side from lock, pin-referred (ps) | 74.2 | 63.8 | 65.9 |

The detector bench figures come from signoff sim detector at each corner on the final netlists, and they repeat attempt 3's exactly. The pin-referred figures come from the scratch detector-step runs of attempt 3, which has the same netlists.

A scratch copy of the model bench whose lock deck drives fb through div8's output stage (nor2_1, inv_2, inv_8) instead of its nor2_2 gives, on the final netlists:

| figure | tt | ss | ff |
|---|---|---|---|
| pfd_offset_s (ps) | -0.5 | 1.5 | -12.8 |
| comparator_up_s (ps) | 82.2 | 64.9 | 81.2 |
| comparator_dn_s (ps) | 72.2 | 60.6 | 76.2 |
| fb late side from lock (ps) | 82.7 | 63.4 | 93.9 |
| fb early side from lock (ps) | 71.7 | 62.2 | 63.4 |
| relock_us (at most 3) | 2.75 | 3.15 | 1.85 |
| cold_lock_us (at most 8) | 3.32 | 3.42 | 4.27 |
| phase_margin_deg (at least 55) | 69.0 | 63.8 | 73.0 |
| bandwidth_mhz (3 to 5) | 4.05 | 4.54 | 3.42 |
| out_of_bank_failures | 2 | 2 | 2 |
| locked_wide_reads | 0 | 0 | 0 |

Relock at ss still misses its row, at 3.15 us against 3.10 us with main's netlists. A model dump of that relock shows that the comparator is no longer the cause. After the reference returns, the phase error decays from 250 ps with a time constant of 1.45 us (R1 C1 of the re-centred filter at ss), the last wide cycle comes 2.72 us after the return, when the error falls under the 65 ps threshold, and the lock count adds 0.41 us. A faster slow tail in the filter, or a fb-late threshold at ss at least 6 ps further from lock, would bring it under 3 us. This is open.

The window is now wider than the architecture's budget for it (60 ps at tt, 45 to 90 ps at the corners). The fb-early side at tt is 1.8 ps over 90 ps as the bench prints it and 4 ps over in the finer trials, while the row's 40 to 100 ps holds at every corner. A shorter window at tt would bring the fb-late side at ss under 45 ps again, so this is left open.

The model bench itself still drives fb through its own nor2_2 and does not see div8's new output stage (edge-pfd-input-edges.md). Its comparator figures are therefore not the loop's until its lock deck is changed. As it stands it gives comparator_up_s and comparator_dn_s of 40.0 and 115.0 ps at tt and 53.1 and 101.0 ps at ff, with pfd_offset_s at -43.6 and -37.5 ps, and at ss it stops in its zero-charge search.
