* BAND UNIT
* One differential step of the band bank. The series switch sees half the swing of a shunt
* switch, and the weak pull-ups hold the floating plates at vdd when off to keep the junctions reverse biased.
.subckt vco_bank_unit p n sel vdd vss
xcp p a sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ about 24 fF, sets the band step
xcn n b sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ matched to xcp
xsw a sel b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 60 ohm on, keeps the unit Q above 40
xdna a sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc path to ground when on, weak to spare Q
xdnb b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xdna
xupa a sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up when off
xupb b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xupa
.ends vco_bank_unit

.subckt vco_core outp outn vctrl band3 band2 band1 band0 ib_vco en vdd vss

* TAIL BIAS
xbias ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 uA input, long for matching
xmirror mir ib_vco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5x, 100 uA into the pmos diode
xenable pdio en mir vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ opens the mirror branch when en is low
xpdio pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ one tail unit, 100 uA
xoff pdio en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the tail gate to vdd when disabled
* The tail stays at l = 0.5 um: at l = 1 um its 18 pF of gate held the bias node's time
* constant near 20 ns and the frequency crept for 30 ns after every start.
xtail tail pdio vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 m=17 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 17x xpdio, 1.7 mA, 3x minimum length against flicker noise, wide for a small vdsat at ss
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF shunts the tail noise near twice the oscillation frequency

* CROSS-COUPLED PAIRS
xp1 outp outn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 m=16 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide, body on the tail, for a low vsg that leaves the tail its headroom
xp2 outn outp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 m=16 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to xp1
xn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ narrow, so its vgs lifts the tank common mode and the varactor minimum
xn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xn1

* VARACTORS
xvarp vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the gain, about 110 MHz/V
xvarn vctrl outn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xvarp

* FIXED CAPACITANCE
* The kit model puts a fixed body resistance in every instance whatever its nf, so the
* capacitors are built from narrow single-finger devices with m, which keeps their Q near 100.
xpadp vss outp vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ accumulation cap, its tox corner offsets the mim bank
xpadn vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xpadp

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

* WIRE LOADS
cw_outp outp vss 15f $ 150 um route to the coil
cw_outn outn vss 15f $ 150 um route to the coil
cw_tail tail vss 5f $ 50 um tail strap
.ends vco_core
