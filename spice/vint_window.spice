.subckt vint_window vint vint_hi vint_lo vdd vss

* LEVELS
* Both levels are taps of one divider, so they are fixed ratios of vdd (0.528 and 0.250) and hold
* at every process and temperature. A 5% supply step moves them by 47 and 22 mV. Each output
* shorts a short resistor at one end of the divider to pull its own level back by about 6 mV,
* which is the hysteresis. The end resistors are res_high_po. A short xhigh_po there let the
* operating point at ss with low passives settle with about -127 V inside the divider, because
* the kit's xhigh_po body turns negative at some 50 V across a device this short.
xrht vdd htb vss sky130_fd_pr__res_high_po_0p35 l=11 $ 11.9 kohm, shorted while vint_lo is high
xrtop htb ref_hi vss sky130_fd_pr__res_xhigh_po_1p41 l=279.67 $ 413 kohm, 1.41 um wide against mismatch
xrmid ref_hi ref_lo vss sky130_fd_pr__res_xhigh_po_1p41 l=171.69 $ 254 kohm between the taps
xrbot ref_lo hbt vss sky130_fd_pr__res_xhigh_po_1p41 l=147.46 $ 218 kohm
xrhb hbt vss vss sky130_fd_pr__res_high_po_0p35 l=5.4 $ 6.3 kohm, shorted while vint_hi is high
xhyst_hi hbt vint_hi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 to 0.6 kohm on, a tenth of xrhb
xhyst_lo htb lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 to 1 kohm on, a twelfth of xrht

* BIAS
xrb vdd nb vss sky130_fd_pr__res_xhigh_po_0p35 l=170 $ 1.25 Mohm, 0.9 uA at tt, 0.7 to 1.1 uA over the corners
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 um fingers, the unit of every nfet mirror
xpbn pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xnbd into the pfet reference
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um unit of every pfet mirror

* UPPER COMPARATOR
* vint drives the diode side of each pair, so the swing of the output node kicks the divider
* tap and not the loop filter.
xut ut nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 0.9 uA tail, stays saturated with vint at 0.9 V at ss and -40 C
xu1 ud vint ut vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 48 um2 for about 1.5 mV of offset, weak inversion
xu2 uo ref_hi ut vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matched to xu1
xul1 ud ud vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror, low gm beside the pair
xul2 uo ud vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xul1
xucs us uo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xul1, carries exactly xucl's current at balance
xucl us nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.45 uA, half the tail
xuip vint_hi us vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static output inverter
xuin vint_hi us vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static output inverter

* LOWER COMPARATOR
xlt lt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.9 uA tail
xl1 ld vint lt lt sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ lvt in its own well, so the tail keeps 0.5 V at 1.71 V and -40 C; 64 um2 against offset
xl2 lo ref_lo lt lt sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ matched to xl1
xll1 ld ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror, low gm beside the pair
xll2 lo ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xll1
xlcs ls lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xll1, carries exactly xlcl's current at balance
xlcl ls pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.45 uA, half the tail
xlip lo_b ls vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter, drives xhyst_lo
xlin lo_b ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
xlop vint_lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static output inverter
xlon vint_lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static output inverter

.ends vint_window
