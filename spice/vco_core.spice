* BAND UNIT
* One differential step of the band bank. The series switch sees half the swing of a shunt
* switch, and the weak pull-ups hold the floating plates at vdd when off to keep the junctions reverse biased.
.subckt vco_bank_unit p n sel vdd vss
xcp p a sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45 $ about 26 fF, sets the band step. Grown from 3.3 um to widen the range below band 8 on the extracted core
xcn n b sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45 $ matched to xcp
xsw a sel b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 60 ohm on, keeps the unit Q near 40
xdna a sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc path to ground when on, weak to spare Q
xdnb b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xdna
xupa a sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xupb b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xupa
.ends vco_bank_unit

.subckt vco_core outp outn vctrl vtrack band3 band2 band1 band0 ib_vco en fast vdd vss

* TAIL BIAS
xbias ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 uA input, long for matching
xmirror mir ib_vco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5x, 100 uA into the pmos diodes
xmirror_2 mir ib_vco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ a second 100 uA, so the tail is 8.5x the reference branch and the branch's own noise reaches it at half the power
xenable pdio en mir vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ opens the mirror branch when en is low
xpdio pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ one tail unit, 100 uA
xpdio_2 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ matched to xpdio
xoff pdio en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror diode to vdd when disabled

* TAIL FILTER
* The mirror and ptat_bias set the jitter through the tail current, so the tail gates sit behind
* a 130 kHz low-pass. pll_ctl holds fast high through the start, which shorts the resistor so the
* tail settles in nanoseconds, and drops it before the first band trial.
xfilter pdio tail_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ about 260 kohm, with the gates and xcfilt about 5 pF
xcfilt tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF to vdd, so supply noise moves gate and source together
xbypass pdio fast tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos, the gates sit near 0.7 V where a pfet would be off

* TAIL
xtail_1 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 17 units on 2 diode units, 1.7 mA, 3x minimum length against flicker noise, wide for a small vdsat at ss
xtail_2 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 2 of 17, as xtail_1
xtail_3 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 3 of 17, as xtail_1
xtail_4 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 4 of 17, as xtail_1
xtail_5 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 5 of 17, as xtail_1
xtail_6 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 6 of 17, as xtail_1
xtail_7 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 7 of 17, as xtail_1
xtail_8 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 8 of 17, as xtail_1
xtail_9 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 9 of 17, as xtail_1
xtail_10 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 10 of 17, as xtail_1
xtail_11 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 11 of 17, as xtail_1
xtail_12 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 12 of 17, as xtail_1
xtail_13 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 13 of 17, as xtail_1
xtail_14 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 14 of 17, as xtail_1
xtail_15 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 15 of 17, as xtail_1
xtail_16 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 16 of 17, as xtail_1
xtail_17 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 17 of 17, as xtail_1
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF shunts the tail noise near twice the oscillation frequency

* CROSS-COUPLED PAIRS
* The pmos pair was 14 units a side. Its gate capacitance, swept through cutoff, saturation and
* triode by the swing, carried most of the frequency's pull by the tail current.
xp1_1 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 3 units a side, the least that starts at ss, -40 C and 1.71 V with the tail out of triode
xp1_2 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 2 of 3, as xp1_1
xp1_3 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 3 of 3, as xp1_1
xp2_1 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to xp1
xp2_2 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 2 of 3, as xp2_1
xp2_3 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 3 of 3, as xp2_1
xn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.22 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ wide, so the common mode drops to about 0.75 V and the smaller pmos pair keeps the tail its headroom. lvt for the cold start at ss
xn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.22 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ matched to xn1

* VARACTOR BIAS
* The varactor gates sit on vb through the coupling capacitors, not on the tank's common mode.
* vb is a copy of the filtered tail current into xhigh_po. It rises by about 1.5 mV/K, as the
* tank's common mode did, which keeps the C-V minimum above the pump's clamp when hot. A flat vb
* let the minimum fall onto the clamp at 105 C.
xvbcopy vb tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ one tail unit, 100 uA
xvbres vb vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.4 $ about 10 kohm, vb 1.04 V at tt, 0.90 to 1.15 V over the corners and -40 to 105 C
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds vb against the swing coupled through xrbp and xrbn

* VARACTORS
xccp vgp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, some nine times the varactors and tracking units on its gates, since a smaller swing on them raises their AM-FM conversion. Bottom plate on the tank
xrbp vgp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 $ about 9 kohm, so vgp follows a change of swing within 20 ns. Costs the tank 3% of its Q
xvarp_1 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 9 units set the gain, about 120 MHz/V. Eight gave 9% less once the tracking units shared the gates
xvarp_2 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 9, as xvarp_1
xvarp_3 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 9, as xvarp_1
xvarp_4 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 9, as xvarp_1
xvarp_5 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 9, as xvarp_1
xvarp_6 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 9, as xvarp_1
xvarp_7 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 9, as xvarp_1
xvarp_8 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 9, as xvarp_1
xvarp_9 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 9 of 9, as xvarp_1
xccn vgn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to xccp
xrbn vgn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 $ matched to xrbp
xvarn_1 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xvarp
xvarn_2 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 9, as xvarn_1
xvarn_3 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 9, as xvarn_1
xvarn_4 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 9, as xvarn_1
xvarn_5 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 9, as xvarn_1
xvarn_6 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 9, as xvarn_1
xvarn_7 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 9, as xvarn_1
xvarn_8 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 9, as xvarn_1
xvarn_9 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 9 of 9, as xvarn_1

* TRACKING VARACTORS
* The tracking DAC drives vtrack between 0.25 and 1.15 V. These units match the varactors above and
* share their gates, so the frequency rises with vtrack as with vctrl, and vb reaches it through both sets.
xtrackp_1 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 9 units give 94 to 115 MHz over the DAC's range, 46 MHz or more each side of mid-scale. Fewer miss 45 MHz at ff, more raise the code step at ss
xtrackp_2 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 9, as xtrackp_1
xtrackp_3 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 9, as xtrackp_1
xtrackp_4 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 9, as xtrackp_1
xtrackp_5 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 9, as xtrackp_1
xtrackp_6 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 9, as xtrackp_1
xtrackp_7 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 9, as xtrackp_1
xtrackp_8 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 9, as xtrackp_1
xtrackp_9 vtrack vgp vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 9 of 9, as xtrackp_1
xtrackn_1 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xtrackp
xtrackn_2 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 9, as xtrackn_1
xtrackn_3 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 9, as xtrackn_1
xtrackn_4 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 9, as xtrackn_1
xtrackn_5 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 9, as xtrackn_1
xtrackn_6 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 9, as xtrackn_1
xtrackn_7 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 9, as xtrackn_1
xtrackn_8 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 9, as xtrackn_1
xtrackn_9 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 9 of 9, as xtrackn_1

* FIXED CAPACITANCE
* Accumulation pfets take the place of the removed pair units. Their oxide moves the other way from
* the mim bank between the process corners, which holds the band edges within 0.3% at ss and ff,
* where mim alone moved them by 4%. One unit per instance keeps their body resistance, and Q, as it was.
xpadp_1 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 35 units of about 11 fF. A row of seven a side made room for the tracking varactors' capacitance
xpadp_2 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 35, as xpadp_1
xpadp_3 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 35, as xpadp_1
xpadp_4 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 35, as xpadp_1
xpadp_5 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 35, as xpadp_1
xpadp_6 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 35, as xpadp_1
xpadp_7 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 35, as xpadp_1
xpadp_8 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 35, as xpadp_1
xpadp_9 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 9 of 35, as xpadp_1
xpadp_10 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 10 of 35, as xpadp_1
xpadp_11 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 11 of 35, as xpadp_1
xpadp_12 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 12 of 35, as xpadp_1
xpadp_13 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 13 of 35, as xpadp_1
xpadp_14 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 14 of 35, as xpadp_1
xpadp_15 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 15 of 35, as xpadp_1
xpadp_16 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 16 of 35, as xpadp_1
xpadp_17 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 17 of 35, as xpadp_1
xpadp_18 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 18 of 35, as xpadp_1
xpadp_19 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 19 of 35, as xpadp_1
xpadp_20 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 20 of 35, as xpadp_1
xpadp_21 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 21 of 35, as xpadp_1
xpadp_22 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 22 of 35, as xpadp_1
xpadp_23 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 23 of 35, as xpadp_1
xpadp_24 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 24 of 35, as xpadp_1
xpadp_25 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 25 of 35, as xpadp_1
xpadp_26 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 26 of 35, as xpadp_1
xpadp_27 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 27 of 35, as xpadp_1
xpadp_28 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 28 of 35, as xpadp_1
xpadp_29 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 29 of 35, as xpadp_1
xpadp_30 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 30 of 35, as xpadp_1
xpadp_31 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 31 of 35, as xpadp_1
xpadp_32 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 32 of 35, as xpadp_1
xpadp_33 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 33 of 35, as xpadp_1
xpadp_34 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 34 of 35, as xpadp_1
xpadp_35 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 35 of 35, as xpadp_1
xpadn_1 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xpadp
xpadn_2 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 35, as xpadn_1
xpadn_3 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 35, as xpadn_1
xpadn_4 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 35, as xpadn_1
xpadn_5 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 35, as xpadn_1
xpadn_6 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 35, as xpadn_1
xpadn_7 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 35, as xpadn_1
xpadn_8 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 35, as xpadn_1
xpadn_9 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 9 of 35, as xpadn_1
xpadn_10 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 10 of 35, as xpadn_1
xpadn_11 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 11 of 35, as xpadn_1
xpadn_12 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 12 of 35, as xpadn_1
xpadn_13 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 13 of 35, as xpadn_1
xpadn_14 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 14 of 35, as xpadn_1
xpadn_15 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 15 of 35, as xpadn_1
xpadn_16 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 16 of 35, as xpadn_1
xpadn_17 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 17 of 35, as xpadn_1
xpadn_18 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 18 of 35, as xpadn_1
xpadn_19 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 19 of 35, as xpadn_1
xpadn_20 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 20 of 35, as xpadn_1
xpadn_21 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 21 of 35, as xpadn_1
xpadn_22 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 22 of 35, as xpadn_1
xpadn_23 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 23 of 35, as xpadn_1
xpadn_24 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 24 of 35, as xpadn_1
xpadn_25 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 25 of 35, as xpadn_1
xpadn_26 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 26 of 35, as xpadn_1
xpadn_27 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 27 of 35, as xpadn_1
xpadn_28 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 28 of 35, as xpadn_1
xpadn_29 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 29 of 35, as xpadn_1
xpadn_30 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 30 of 35, as xpadn_1
xpadn_31 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 31 of 35, as xpadn_1
xpadn_32 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 32 of 35, as xpadn_1
xpadn_33 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 33 of 35, as xpadn_1
xpadn_34 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 34 of 35, as xpadn_1
xpadn_35 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 35 of 35, as xpadn_1
xcfp outp vss sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 $ trims band 8 onto the target at tt, 0.69 V, with vtrack at mid-scale
xcfn outn vss sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 $ matched to xcfp

* BAND BANK
xb3a outp outn band3 vdd vss vco_bank_unit
xb3b outp outn band3 vdd vss vco_bank_unit
xb3c outp outn band3 vdd vss vco_bank_unit
xb3d outp outn band3 vdd vss vco_bank_unit
xb3e outp outn band3 vdd vss vco_bank_unit
xb3f outp outn band3 vdd vss vco_bank_unit
xb3g outp outn band3 vdd vss vco_bank_unit
xb3h outp outn band3 vdd vss vco_bank_unit
xb2a outp outn band2 vdd vss vco_bank_unit
xb2b outp outn band2 vdd vss vco_bank_unit
xb2c outp outn band2 vdd vss vco_bank_unit
xb2d outp outn band2 vdd vss vco_bank_unit
xb1a outp outn band1 vdd vss vco_bank_unit
xb1b outp outn band1 vdd vss vco_bank_unit
xb0a outp outn band0 vdd vss vco_bank_unit

.ends vco_core
