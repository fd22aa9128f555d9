# Pump current code

The pump takes a 2-bit current code on icp1 and icp0, so that pll_ctl can give the high bands, which have less Kvco, more current. Code 2 (icp1 high, icp0 low) is the pump as it was. Codes 0, 1 and 3 scale the up and the down current to 0.75, 0.875 and 1.125 of code 2. The bits are static CMOS inputs and change only at calibration.

## Circuit

At code 2 the gates of the up source (xpus and its replica xprs) and of the fixed sink (xnds and xnrs) are connected to pbias and ib_cp through closed nfet switches, and the scaled reference draws no current. The other codes connect them to a second reference instead:

- Six, seven or nine 10 uA units from ib_cp run into eight 4.4 um fingers of pfet diode, the finger of xppd. The up source then carries 6/8, 7/8 or 9/8 of its code 2 current, and its replica follows because it shares the gate.
- A pfet of twelve fingers on the same gate feeds an nfet diode of eight 2 um fingers, the finger of xnref, less 40 uA from ib_cp at every code and 30 uA more at codes 0 and 1. The finger current of that diode is 0.25, 0.44 and 1.19 times that of xnref at codes 0, 1 and 3, and it sets the fixed sink.

The trim device takes up whatever the fixed sink leaves, so the fixed sink only sets how the down current is shared between the two. A nand of icp1 and the inverse of icp0 gives the select lines. The new devices are placed at the end of the subcircuit, so the mismatch draws of the pump's other devices are the same as before.

## Code 2 not exact with a shared reference

The first circuit had no select switches. The up source hung on a reference of eight fingers fed by 6 + icp0 + 2 icp1 units, and the fixed sink on a diode fed from it. At tt code 2 matched the pump without the code within 0.06 uA. At ss and ff the up current moved by -0.32% and +0.36%. The corner models shift a device by an amount that depends on its size, so a six-finger leg and a two-finger leg do not add up to an eight-finger copy of xnpd (0.34 mV on the gate at ss and ff, none at tt). The fixed sink's diode also sat 1.0 to 1.6 mV below ib_cp, and the mismatch at tt moved from 1.257% to 1.215%.

Fix: the select switches put the old gate voltages back at code 2. They carry no DC current, so code 2 gives the same DC currents to the last printed digit.

## Mismatch at the bottom of the window

With the fixed sink scaled with the code, codes 0 and 1 reached 2.95% and 2.72% of mismatch at ss, against 1.81% at code 2, and 0.60% and 0.53% at ff, against 0.49%. The worst point was 0.3 V at ss. There the down cascode is close to triode, and the down current follows the voltage on its drain. In the replica that node (nrcas) sits 10 mV below the main one (ncas) at code 2, from the replica amplifier's offset and from the larger drop of the replica's single narrow switches. The amplifier's offset moves with its output level, which follows the trim current. At code 0 the trim current was smaller, and the replica node sat 21 mV below out at 0.3 V, against 3 mV at code 2.

Fix: codes 0 and 1 cut the fixed sink further than the code. The trim device then carries more of the down current (250 uA at ss and code 0, against 164 to 190 uA at code 2), the amplifier's output sits higher, and nrcas comes within 1 to 7 mV of ncas at 0.3 V at ss. We tried several finger currents for the fixed sink (DC sweeps of the pump bench's two-pump deck, schematic, worst mismatch over 0.3 to 1.1 V in %, on a 10 mV grid for the first line and a 50 mV grid for the others):

| code | finger current against xnref | tt | ss | ff |
|---|---|---|---|---|
| 0 | 0.69 | 1.15 | 2.74 | 0.58 |
| 0 | 0.50 | 0.93 | 1.98 | 0.51 |
| 0 | 0.25 (built) | 0.53 | 0.54 | 0.41 |
| 0 | 0.13 | 0.29 | 0.92 | 0.36 |
| 1 | 0.75 | 1.06 | 2.05 | 0.51 |
| 1 | 0.56 | 0.67 | 0.79 | 0.48 |
| 1 | 0.44 (built) | 0.41 | 0.53 | 0.46 |
| 3 | 1.00 | 0.54 | 1.85 | 0.46 |
| 3 | 1.19 (built) | 0.99 | 1.07 | 0.45 |
| 3 | 1.38 | 1.39 | 1.54 | 0.44 |

Too little fixed sink turns the sign at 0.3 V at ss (code 0 at 0.13), and code 3 with the fixed sink of code 2 overshoots there as well. The trim device carries up to 341 uA at ff at codes 0 and 1, against 207 to 219 uA at code 2. Lock decks of the pump bench (pfd, pump and filter, schematic) over 16 cycles at each code and corner held a steady net charge per cycle, within 0.7 fC from cycle to cycle, so the replica loop stays stable with the larger trim current.

## False root of the clamp resistor

Mismatch sample 4 at ss failed its zero-charge search, with the new devices still in the middle of the subcircuit. The net charge stayed near -130 fC per cycle at offsets from 25 to 500 ps. The operating point before the transient had vclamp at -2.9 kV, so the clamp comparator had tripped and the up current went to dump for the whole run. One point of a DC sweep at tt and code 1 showed the same, with vclamp at -16.7 kV. The body resistance of the xhigh_po model falls with the voltage across it and turns negative past about 120 V, so the resistor fed by the clamp's current source has a second solution far below ground.

Fix: a reverse-biased n+ diode of 1 um square (xdcl) from vss to vclamp. It leaves the clamp level unchanged and removes the false root. The same lock deck with the seed of that sample then starts with vclamp at 1.00 V, and the eight seeds at tt give a net charge that rises with the fb offset.

## Results

Pump bench, `signoff sim signoff/rambist.toml pump --corner C --samples 0`, pump schematic with the lock point on the extracted core:

| code | icp1, icp0 | tt up / down (uA) | ss up / down (uA) | ff up / down (uA) | against code 2, tt / ss / ff | mismatch, tt / ss / ff (%) |
|---|---|---|---|---|---|---|
| 0 | low, low | 376.05 / 376.36 | 332.51 / 333.81 | 430.62 / 428.87 | 0.7577 / 0.7582 / 0.7575 | 0.53 / 0.54 / 0.41 |
| 1 | low, high | 436.25 / 436.57 | 383.93 / 385.51 | 502.46 / 500.18 | 0.8790 / 0.8741 / 0.8835 | 0.41 / 0.53 / 0.45 |
| 2 | high, low | 496.31 / 496.87 | 438.56 / 441.03 | 568.86 / 566.13 | 1 | 1.26 / 1.81 / 0.49 |
| 3 | high, high | 554.79 / 555.38 | 486.91 / 489.49 | 641.05 / 638.20 | 1.1178 / 1.1099 / 1.1273 | 0.99 / 1.07 / 0.45 |

The ratio is the up or the down current, whichever lies further from its nominal. The mismatch at codes 0, 1 and 3 is taken in 50 mV steps up to 0.5 V and 0.1 V steps above, where code 2 reads 1.78% at ss against 1.81% in the 10 mV steps of its own sweep. The clamp level is the same at every code (1.0999, 1.1099 and 1.0699 V at tt, ss and ff, scratch DC sweeps in 10 mV steps past the clamp).

Code 2 against the pump without the code, same command:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ref_spur_dbc | -62.58 | -62.59 | -56.03 | -56.03 | -63.57 | -63.53 |
| static_phase_error_ps | 10.72 | 10.79 | 13.87 | 13.89 | 0.06 | 0.19 |
| zero_charge_offset_ps | 10.93 | 11.00 | 14.07 | 14.09 | 0.30 | 0.41 |
| icp_up_ua / icp_dn_ua | 496.31 / 496.87 | 496.31 / 496.87 | 438.56 / 441.04 | 438.56 / 441.03 | 568.86 / 566.13 | 568.86 / 566.13 |
| icp_mismatch_pct | 1.257 | 1.257 | 1.809 | 1.809 | 0.487 | 0.487 |
| clamp_v | 1.0999 | 1.0999 | 1.1099 | 1.1099 | 1.0699 | 1.0699 |
| reset_overlap_ps | 308.7 | 308.7 | 431.2 | 431.2 | 224.0 | 224.8 |
| current_ma | 0.938 | 0.938 | 0.828 | 0.828 | 1.084 | 1.084 |

The zero-charge search stops within 1.5 ps of the zero, so the offsets agree within its step. The detector bench at tt (`signoff sim signoff/rambist.toml detector --corner tt --samples 0`) gives thresholds of 61.19 and 70.79 ps before and 61.20 and 70.78 ps after. The filter bench at tt gives C2 of 0.2976 pF before and 0.2975 pF after, and params_difference_pct rises from 0.001 to 0.03.

## Cost

The pump's DC solutions are slower. Every sweep point of the old pump already ends in gmin stepping, and the new circuit needs 14%, 13% and 29% more iterations at tt, ss and ff, most of them from the select switch on ib_cp, on top of the cost of 27 more devices. Back to back, the pump bench's code 2 sweep took 35.6, 23.0 and 56.2 s of CPU before and 47.5, 34.0 and 83.0 s after. The code sweep adds 15.3, 12.9 and 27.7 s. Against the bench's 174.9, 181.1 and 250.9 s at tt, ss and ff, that is 16%, 13% and 22% at a corner. The eight mismatch samples at tt run neither sweep, so the pump bench's share of a CI run grows by about 5%. Every other bench that solves the pump's operating point pays the same slower DC solution.

## Open

- pll_ctl does not drive the code yet, and rambist ties icp1 to vdd and icp0 to vss.
- The loop model and its parameter files know only code 2.
