# Phase-error comparator with an RC delay

phase_det sets wide when the pfd's error pulse (up and dn apart) is wider than a delay. Two XNORs on up and dn open on the same pfd edge. The fast one (the single-stage AOI22 of edge-xor.md, then err) follows the error at once. The slow one discharges its output errs through a poly resistor into a gate capacitor, and a sense inverter on errs gives errd. The set stack pulls the latch only while err and errd are both high, so a pulse sets it only when it outlasts the RC delay plus the latch's set time. The latch is cleared after the falling ref edge, two kit flip-flops capture and hold it on that edge, and wide is the OR of the two (edge-starved-delay.md, doc/pll_ctl.md). This replaces the starved XNOR of edge-threshold-slow.md, whose six minimum starve devices near threshold spread the threshold from 10.8 to 137.4 ps over the mismatch samples (edge-starve-mismatch.md).

| port | direction | use |
|---|---|---|
| up, dn | in | pfd outputs, also the pump's switch gates |
| ref | in | clears the latch and clocks the capture flops on its falling edge |
| wide | out | OR of the last two captures, read by pll_ctl |
| ib_det | in | ptat_bias output, ends in a diode and sets nothing |

## Delay

These parts set the delay, and none of them runs near threshold:

- xrd, res_high_po 1.41 um by 4 um, about 1.2 kohm with its head.
- xcd, an nfet of 3.6 um by 1.2 um with its gate on errs, about 35 fF. errs stays above 0.9 V until the sense stage trips, so the channel stays inverted.
- xs_n1 to xs_n4, 6 um switches in two stacks, with the opening device on top for either sign. By estimate they add about 150 ohm to xrd.
- xdo_p and xdo_n, the sense inverter (3 um and 2 um wide, 0.3 um long), which trips near mid-rail.

The precharge pfets restore errs after the pulse. The delay takes no bias current, so it does not follow ib_det.

We sized the parts by area from the kit's mismatch coefficients (threshold sigma of 3.36 mV·um over the root of W·L for nfet_01v8, with its length and width factors, and 5.86 mV·um for pfet_01v8):

| part | sigma | effect on the threshold |
|---|---|---|
| earlier starve device, 0.42 um by 0.15 um | 55 mV of threshold, near threshold | current by a large factor |
| xrd, body and head | 14 ohm of 1.2 kohm | about 0.5 ps |
| xdo trip point | 4.4 mV | about 0.3 ps at 14 mV/ps on errs |
| xcd | 1.8 mV of threshold | none while inverted |
| XNOR devices, 2 um by 0.15 um | 11 mV of threshold, full-swing gates | well under 1 ps each |

The MIM capacitor was tried first and dropped, because it follows the cap corner together with the resistor (edge-rc-spread.md). The gate capacitance does not, which leaves about 1.6 between the thresholds at ss and ff, against 1.8 to 2 with MIM. The skew resistor on dn (xrdn) of the starved design is gone too, for the same spread.

## Results

Detector bench on the schematic, `signoff sim signoff/rambist.toml detector --samples 0 -j 3` for tt, ss and ff, and `signoff sim signoff/rambist.toml detector --corner ss --at temp=-40 --samples 0` for the slow-cold crossing:

| figure | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|
| threshold, fb late (ps) | 61.5 | 76.5 | 47.1 | 73.0 |
| threshold, fb early (ps) | 70.6 | 86.8 | 53.8 | 84.0 |
| threshold_ps, side printed | 61.5, fb late | 86.8, fb early | 47.1, fb late | 84.0, fb early |
| reset overlap (ps) | 303.8 | 423.0 | 216.0 | 428.8 |
| locked false sets | 0 | 0 | 0 | 0 |
| hits missed, doubled (of 6) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| CPU of the bench (s) | 85 | 85 | 98 | 95 |

The fast-hot crossing at low supply (`signoff sim signoff/rambist.toml detector --corner ff --at temp=105 --at vdd=1.71 --samples 0`) gives 61.4 / 65.9 ps, 269.3 ps of reset overlap and no missed or doubled hit.

Both sides lie within the architecture's 45 to 90 ps at every corner and at both crossings, and far above the pump's static phase error (9.1 ps at ss, `signoff sim signoff/rambist.toml pump --samples 0 -j 3`). The margins to the budget are small. Scratch runs of the bench's trial deck with 5 ps steps and 2 ps brackets give 62.6 / 72.2 ps at tt, 75.3 / 89.4 ps at ss and 46.0 / 51.7 ps at ff, so the bench, with its 5 ps bracket, reads within 2.6 ps of them.

The second pass now runs at 10 ps steps where it ran at 20 ps (edge-bench.md). At tt its run has 15,352 time points against 5,886, and the bench takes 85 to 98 s of CPU a corner where the starved design took 54 s at tt on the same quiet host. Over the eleven runs of CI this adds about 6 to 7 CPU-minutes.

The eight mismatch samples at tt (`signoff sim signoff/rambist.toml detector --corner tt --samples 8 -j 3`) give the figures below. The last line is the starved design, run the same way from an export of commit 1fe5be1.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | sigma |
|---|---|---|---|---|---|---|---|---|---|
| fb late (ps) | 67.3 | 59.6 | 65.4 | 64.5 | 66.7 | 61.4 | 66.9 | 62.1 | 2.87 |
| fb early (ps) | 76.9 | 73.1 | 73.6 | 73.4 | 72.0 | 74.2 | 72.4 | 71.6 | 1.64 |
| threshold_ps | 76.9 | 59.6 | 65.4 | 64.5 | 66.7 | 61.4 | 66.9 | 62.1 | |
| starved design, threshold_ps | 75.8 | 110.0 | bench stopped | 137.4 | 32.2 | 42.9 | no set up to 160 ps | 10.8 | |

The bench's bracket is about 5 ps wide, which alone gives about 1.5 ps of sigma. The rows detector_threshold_up_sigma and detector_threshold_dn_sigma (at most 5 ps) hold these two figures, and share the eight sample runs of detector_threshold_mismatch. Each sample takes 69 to 79 s of CPU, because samples skip the hit run. In the starved design sample 3 stopped the bench because the flag was set below an error that did not set it.

## At the pfd pins

The model bench (`signoff sim signoff/rambist.toml model --corner C --samples 0 -j 1`, schematic) refers the thresholds to the pfd's input pins:

| figure | tt | ss | ff |
|---|---|---|---|
| pfd_offset_ps | 1.3 | 2.8 | -8.1 |
| comparator_up_ps | 73.7 | 87.2 | 51.4 |
| comparator_dn_ps | 45.5 | 68.6 | 39.8 |
| fb late side from lock (ps) | 72.4 | 84.3 | 59.5 |
| fb early side from lock (ps) | 46.8 | 71.4 | 31.7 |
| cold_lock_us | 3.59 | 3.67 | 3.64 |
| relock_us | 1.26 | 1.40 | 0.91 |
| locked_wide_reads | 0 | 0 | 0 |

From these figures, a comparator centred on the locked point at the pins would read 23 to 35 ps higher on the fb-early side than on the fb-late side at the pfd outputs, where the detector bench measures. With 1.6 between ss and ff, the detector bench's 40 to 100 ps cannot hold on both sides with that skew, so the fb-early side at ff lies 31.7 ps from the locked point, under the 40 ps that edge-comparator-centre.md aimed at. No locked cycle of the model reads wide at any corner.
