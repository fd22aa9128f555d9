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

.subckt vco_core outp outn vctrl band3 band2 band1 band0 ib_vco en vdd vss

* TAIL BIAS
xbias ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 uA input, long for matching
xmirror mir ib_vco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5x, 100 uA into the pmos diodes
xmirror_2 mir ib_vco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ a second 100 uA, so the tail is 8.5x the reference branch and the branch's own noise reaches it at half the power
xenable pdio en mir vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ opens the mirror branch when en is low
xpdio pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ one tail unit, 100 uA
xpdio_2 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ matched to xpdio
xoff pdio en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the tail gate to vdd when disabled
* The tail stays at l = 0.5 um: at l = 1 um its 18 pF of gate held the bias node's time
* constant near 20 ns and the frequency crept for 30 ns after every start.
xtail_1 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 17 units on 2 diode units, 1.7 mA, 3x minimum length against flicker noise, wide for a small vdsat at ss
xtail_2 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 2 of 17, as xtail_1
xtail_3 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 3 of 17, as xtail_1
xtail_4 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 4 of 17, as xtail_1
xtail_5 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 5 of 17, as xtail_1
xtail_6 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 6 of 17, as xtail_1
xtail_7 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 7 of 17, as xtail_1
xtail_8 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 8 of 17, as xtail_1
xtail_9 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 9 of 17, as xtail_1
xtail_10 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 10 of 17, as xtail_1
xtail_11 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 11 of 17, as xtail_1
xtail_12 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 12 of 17, as xtail_1
xtail_13 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 13 of 17, as xtail_1
xtail_14 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 14 of 17, as xtail_1
xtail_15 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 15 of 17, as xtail_1
xtail_16 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 16 of 17, as xtail_1
xtail_17 tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ unit 17 of 17, as xtail_1
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF shunts the tail noise near twice the oscillation frequency

* CROSS-COUPLED PAIRS
xp1_1 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide, body on the tail, for a low vsg that leaves the tail its headroom. 14 units, not 16, leave room on the tank for the drawn wiring
xp1_2 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 2 of 14, as xp1_1
xp1_3 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 3 of 14, as xp1_1
xp1_4 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 4 of 14, as xp1_1
xp1_5 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 5 of 14, as xp1_1
xp1_6 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 6 of 14, as xp1_1
xp1_7 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 7 of 14, as xp1_1
xp1_8 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 8 of 14, as xp1_1
xp1_9 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 9 of 14, as xp1_1
xp1_10 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 10 of 14, as xp1_1
xp1_11 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 11 of 14, as xp1_1
xp1_12 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 12 of 14, as xp1_1
xp1_13 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 13 of 14, as xp1_1
xp1_14 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 14 of 14, as xp1_1
xp2_1 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to xp1
xp2_2 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 2 of 14, as xp2_1
xp2_3 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 3 of 14, as xp2_1
xp2_4 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 4 of 14, as xp2_1
xp2_5 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 5 of 14, as xp2_1
xp2_6 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 6 of 14, as xp2_1
xp2_7 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 7 of 14, as xp2_1
xp2_8 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 8 of 14, as xp2_1
xp2_9 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 9 of 14, as xp2_1
xp2_10 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 10 of 14, as xp2_1
xp2_11 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 11 of 14, as xp2_1
xp2_12 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 12 of 14, as xp2_1
xp2_13 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 13 of 14, as xp2_1
xp2_14 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit 14 of 14, as xp2_1
xn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.22 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ narrow, so its vgs lifts the tank common mode and the varactor minimum. lvt so the core starts from noise at ss, -40 C and 1.71 V, and 0.22 um long to keep the hot common mode of the regular device
xn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.22 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xn1, low threshold and 0.22 um as xn1

* VARACTORS
xvarp_1 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the gain, about 110 MHz/V
xvarp_2 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 8, as xvarp_1
xvarp_3 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 8, as xvarp_1
xvarp_4 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 8, as xvarp_1
xvarp_5 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 8, as xvarp_1
xvarp_6 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 8, as xvarp_1
xvarp_7 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 8, as xvarp_1
xvarp_8 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 8, as xvarp_1
xvarn_1 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xvarp
xvarn_2 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 8, as xvarn_1
xvarn_3 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 8, as xvarn_1
xvarn_4 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 4 of 8, as xvarn_1
xvarn_5 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 5 of 8, as xvarn_1
xvarn_6 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 6 of 8, as xvarn_1
xvarn_7 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 7 of 8, as xvarn_1
xvarn_8 vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 8 of 8, as xvarn_1

* FIXED CAPACITANCE
* The kit model puts a fixed body resistance in every instance whatever its nf, so the
* capacitors are built from narrow single-finger devices with m, which keeps their Q near 100.
xpadp_1 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ accumulation cap, its tox corner offsets the mim bank. 3 units, not 15, since the drawn wiring carries the rest
xpadp_2 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 3, as xpadp_1
xpadp_3 vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 3, as xpadp_1
xpadn_1 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xpadp
xpadn_2 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 2 of 3, as xpadn_1
xpadn_3 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit 3 of 3, as xpadn_1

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
