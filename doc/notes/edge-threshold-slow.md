# Threshold above the limit at the slow corner

After the asymmetry and starve-current fixes the bench gave these thresholds:

| corner | fb late (ps) | fb early (ps) | threshold_ps |
|---|---|---|---|
| tt | 72.3 | 81.7 | 81.7 |
| ss | 84.9 | 102.2 | 102.2 |

The ss figure is over the 100 ps limit, and tt is 20 ps above the 60 ps aim. The cause is that the delay from err to errd is now set mostly by plain CMOS stages (err rising, the tail switch, the errd inverter and its load) and not by the starve current. Going from twelve to twenty starve devices moved that delay from 114 ps to 110 ps only. A low-threshold (lvt) pfet or a longer nfet in the errd inverter made it slower, because the larger gate loads errs.

The next step is to take the errd inverter off the starved node's load and to shorten the fixed part, for example by driving the set stack directly from a small, high-threshold stage on errs, and then to trim the delay with the number of starve devices. The dn drivers are also still slower than up, which leaves fb early about 10 ps (tt) and 17 ps (ss) above fb late.

## Starved XNOR

The third design takes every CMOS stage out of the delayed path. The delayed copy is now a second XNOR on up and dn whose pull-down runs through the starve devices, so the starved node (errs) starts to fall on the pfd edge itself instead of after the XNOR, the err inverter and a tail switch. The errd inverter and the set stack are unchanged, and err still comes from the fast XNOR, so its own inverter delay now widens the window instead of adding to the delay.

The changes are:

- eight starve devices instead of twenty, with drains on errs and sources on a shared tail
- two switch stacks (up with dnn, dn with upn) of 6 um nfets below tail, the opening device on top for either sign (see edge-tail-degeneration.md for why they are wide)
- a precharge stack of 0.42 um pfets on errs in place of the err-driven pfet
- the local inverters for upn and dnn raised to 4 um and 2 um, because they also drive the wide switches

The precharge stack is not mirrored. While up leads, its inner node hangs on errs and slows the fall, which raises the fb-late threshold by about 10 ps in the phase_det alone and offsets the slower dn edge from the pfd.

With ideal, equal drivers the phase_det alone now gives a lower threshold at ss than at tt, because the PTAT current on ib_det rises with temperature (10.3 uA at tt, 11.5 uA at ss and 105 C, 9.2 uA at ff and -40 C) and the delay follows it. The bench gave:

| corner | fb late (ps) | fb early (ps) | threshold_ps | locked_false_sets | hits missed, doubled |
|---|---|---|---|---|---|
| tt | 68.1 | 65.2 | 68.1 | 0 | 0, 0 |
| ss | 53.6 | 60.2 | 60.2 | 0 | 0, 0 |
| ff | 68.3 | 69.1 | 69.1 | 0 | 0, 0 |

Every corner is now inside the 45 to 90 ps budget and the two signs agree within 7 ps. The tt figure is still 8 ps above the 60 ps aim. Ten starve devices would lower it by a few ps, at the cost of the same at ss.

Because the delay now follows ib_det, the slow-cold crossing is the risk. A DC sweep of ptat_bias into the 0.42 um diode gives only 3.8 uA at ss and -40 C (7.0 uA at tt and -40 C), so the threshold there is expected to be well above the corner figures. The crossings have not been run on this design yet. The eight mismatch samples at tt fail the row (see edge-starve-mismatch.md):

| sample | fb late (ps) | fb early (ps) | threshold_ps | locked_false_sets |
|---|---|---|---|---|
| 1 | 12.4 | 23.9 | 23.9 | 2 |
| 2 | no set up to 160 ps | | | |
| 3 | 80.1 | 83.9 | 83.9 | 0 |
| 4 | 34.9 | 39.3 | 39.3 | 0 |
| 5 | 75.0 | 86.4 | 86.4 | 0 |

Samples 6 to 8 did not simulate, because the pump and filter ports changed while they were queued.
