# Locked offset of the pump at ff and 105 C

At ff and 105 °C the model's file put the locked point at -26.4 ps at the pfd pins, while the comparator's fb-early threshold there sits at 26.1 ps, so phase_det read wide on every locked cycle and the three hot-to-cold drift cases at ff ended in cal_fail. The DC currents agree within 1.6% at the lock point, so the offset is switching charge.

## Cause

We took the pump bench's lock deck into scratch runs (2 ps steps, the bench's 60 ps source edges) and split the offset into its parts at each corner. Three effects add up.

- The up current reaches out later than the down current. With both switch pairs driven by the same ideal waveforms (90 ps ramps crossing at mid-rail), the up current at out rose 38 ps after its gate crossing and the down current 19 ps after it at ff and 105 °C. The up path runs through xpuo, the node upo and the series enable xpuoe, whose lvt gate sees only about 0.8 V of drive, so upo steps by 0.12 to 0.2 V at every pulse.
- Because dn leads, out dips by about 70 mV during each pulse, and pcas, ncas and upo follow it while the switches face out. Their charge is put back from the dump side after the pulse, so it reads as extra up charge. With a 100 pF capacitor on vctrl_cp the ideal-drive offset at ff and 105 °C fell from -30 ps to -7 ps, and 100 fF added to ncas or upo moved it by -10 ps. A follower in place of the dump buffer changed nothing.
- Each switch pair steers like a differential pair, and its tail node (pcas or ncas) follows the gate crossing. The pfd crosses the up pair low at the start of a pulse and near mid-rail at its end, and the dn pair low at the start and high at the end. The tail therefore stores and returns a different charge on the two edges, and how much depends on the switch thresholds. This is the part that moves with process and temperature. It added +11 ps at ff and 105 °C and +38 ps at ss and -40 °C against the ideal drive.

| corner | real pfd (ps) | ideal drive (ps) | pfd part (ps) |
|---|---|---|---|
| ss, -40 C | 27.8 | -10.3 | +38.1 |
| ss, 105 C | 8.7 | -19.5 | +28.2 |
| tt, 27 C | 3.6 | -22.2 | +25.8 |
| ff, -40 C | -7.0 | -23.6 | +16.6 |
| ff, 105 C | -19.1 | -30.2 | +11.1 |

Zero-charge offsets of the scratch lock runs at the pump bench's lock vctrl, schematic, main's netlists.

## Attempts

| change | ss -40 C | ss | tt | ff | ff 105 C | what stopped it |
|---|---|---|---|---|---|---|
| main's netlists | 27.8 | 8.7 | 3.6 | -7.0 | -19.1 | |
| xpuoe and xpude twice as wide | | 18.6 | 11.6 | 0.0 | -8.1 | kept |
| enable devices moved to the source side of each pair | | 37.4 | | | 5.3 | spread grew |
| dn chain a copy of the up chain, 120 fF on dn and dnb | 2.2 | 0.0 | -2.8 | -5.6 | -11.6 | phase_det window moved |
| the same with xpuoe twice as wide | 6.1 | 7.0 | 2.7 | -1.1 | -4.1 | phase_det window moved |
| 600 ohm and 60 fF on the dn gates inside cp | -25.6 | -23.7 | | | -32.7 | phase_det window moved |
| weaker upb pull-up, stronger dnb drive, wide xpuoe | 4.4 | 16.1 | -0.9 | -20.2 | -26.0 | phase_det window moved |

Pump-bench style zero-charge offsets in ps from the scratch runs, except the last line, which comes from the detector step below. Empty cells were not run.

Matching the two pfd chains and their loads shrank the spread over the corners from 47 ps to 14 ps, because both pairs then cross alike on both edges. phase_det, however, takes up and dn from the same nodes as the pump's switch gates. Every change to the dn edge that the pump sees moved the comparator's window with it. With the matched chains the fb-late threshold fell to 20 ps at ff and 105 °C and to 9 ps at tt. A change to the crossings therefore needs its own drivers for the switch gates, apart from the nodes that phase_det reads, and that was not done here.

## Fix

xpuoe and its dump copy xpude are twice as wide (96 um, eight fingers). The drop across the series enable falls, so upo steps less at every pulse and the up current reaches out sooner. The pfd and every node that phase_det reads are unchanged, so the comparator's thresholds at the pins stay where they were. The DC currents, the clamp and the replica are untouched. The pump's output gains the drain and half the channel of the wider device, about 50 fF on vctrl_cp.

## Results

Pump bench, `signoff sim signoff/rambist.toml pump --corner C [--at temp=T] --samples 0`, schematic:

| corner | zero_charge_offset_ps before | after | ref_spur_dbc before | after | icp_mismatch_pct after | clamp_v after |
|---|---|---|---|---|---|---|
| ff (-40 C) | -6.1 | 0.2 | -61.0 | -63.9 | 0.49 | 1.070 |
| ff, 105 C | -19.5 | -8.5 | -56.1 | -59.6 | 7.84 | 1.120 |
| tt | 3.9 | 11.7 | -57.9 | -61.6 | 1.26 | 1.100 |
| ss (105 C) | 8.4 | 17.9 | -53.3 | -57.4 | 1.81 | 1.110 |
| ss, -40 C | 27.1 | 32.2 | -61.2 | -65.4 | 1.47 | 1.060 |

Locked point and comparator thresholds at the pfd pins (ps), the model bench's detector step at each corner's lock vctrl. The ff 105 C line is `MODEL_PARAMS_RUNS=ff:105 make model-params MODEL_PARAMS_JOBS=1` on the final netlists. The other lines come from scratch runs of the same step (blocks.detector with the run's header and the schematic netlists, 250 fF port), which gave main's parameter files within 0.4 ps before the change.

| corner | lock vctrl (V) | locked before | after | fb-late threshold before | after | fb-early threshold before | after |
|---|---|---|---|---|---|---|---|
| ff, 105 C | 0.84 | -26.4 | -15.9 | 71.6 | 69.5 | 26.1 | 28.7 |
| ff, -40 C | 0.83 | -10.1 | -2.3 | 54.1 | 51.9 | 39.6 | 38.8 |
| tt, 27 C | 0.85 | 0.4 | 8.3 | 75.1 | 71.8 | 44.0 | 55.0 |
| ss, 105 C | 0.63 | 4.7 | 13.5 | 87.6 | 79.7 | 68.0 | 71.0 |
| ss, -40 C | 0.74 | 25.8 | 31.8 | 74.2 | 71.7 | 72.8 | 76.5 |

The mismatch figures agree with main within 0.03 points, the clamp within 1 mV, and Icp is unchanged.

The filter bench (`signoff sim signoff/rambist.toml filter --corner C --samples 0`) sees the added output capacitance in C2:

| corner | c2_pf before | after | linear_phase_margin_deg before | after | params_difference_pct after |
|---|---|---|---|---|---|
| tt | 0.350 | 0.401 | 61.2 | 60.4 | 14.7 |
| ss | 0.361 | 0.408 | 56.9 | 56.0 | 12.8 |
| ff | 0.265 | 0.288 | 61.6 | 61.3 | 8.8 |

Every parameter file except ff at 105 °C still holds the old C2 and must be made again with `make model-params` before filter_params_current is met.

The thresholds are bracketed to 8 ps, so a few ps of their change is the search. The detector bench at ff (`signoff sim signoff/rambist.toml detector --corner ff --samples 0`) gives 49.9 and 50.6 ps after the change against 47.2 and 53.8 ps before, with no missed, doubled or false hits.

With the new ff file at 105 °C the logic bench (`signoff sim signoff/rambist.toml logic`) passes drift_hot_to_cold_auto_ff and drift_hot_to_cold_step_auto_ff. drift_hot_to_cold_slow_auto_ff now locks but ends in band 7 where the case expects band 8 or 9.

## Open

- The offset still spreads by about 40 ps over process and temperature, and the change moves every corner by +5 to +11 ps. It leaves the locked point at 13.5 ps at ss and 105 °C and at 31.8 ps at ss and -40 °C, outside the ±12 ps that the comparator budget asks for, and brings the fb-late side at ss and -40 °C to 40 ps from lock. At ff and 105 °C the lock lies 12.7 ps inside the fb-early threshold.
- The spread comes from the switch-pair crossings. Matched up and dn chains fix it in the pump, but they need the switch gates driven apart from the nodes that phase_det reads.
- The slow hot-to-cold case at ff picks band 7 after the drift.
