.subckt vco_track track4 track3 track2 track1 track0 vtrack vdd vss

* The DAC is a resistor string with a tree of transmission gates. Every tap lies above the one
* below it, so the code is monotonic at any mismatch, corner or switch resistance. A five-bit
* R-2R ladder would need its halves matched to 1/64 including the on-resistance of the inverters
* that drive it, and that differs between pfet and nfet and across the corners. The tree carries
* no DC current, so its switches only add to the filter's resistance.
* The levels are fixed fractions of vdd, so a 5% supply step moves vtrack by 5% of its level
* (36 mV at code 16, 1.2 codes), through the filter.

* BIT COMPLEMENTS
xinvp4 trackb4 track4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter, no speed needed
xinvn4 trackb4 track4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
xinvp3 trackb3 track3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter, no speed needed
xinvn3 trackb3 track3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
xinvp2 trackb2 track2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter, no speed needed
xinvn2 trackb2 track2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
xinvp1 trackb1 track1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter, no speed needed
xinvn1 trackb1 track1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
xinvp0 trackb0 track0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter, no speed needed
xinvn0 trackb0 track0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter

* STRING
xrbot vss tap0 vss sky130_fd_pr__res_high_po_1p41 l=107.18 $ 25.0 kohm puts code 0 at 0.25 V
xru0 tap0 tap1 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ 2.90 kohm unit, 29 mV a code at 10 uA
xru1 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru2 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru3 tap3 tap4 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru4 tap4 tap5 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru5 tap5 tap6 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru6 tap6 tap7 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru7 tap7 tap8 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru8 tap8 tap9 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru9 tap9 tap10 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru10 tap10 tap11 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru11 tap11 tap12 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru12 tap12 tap13 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru13 tap13 tap14 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru14 tap14 tap15 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru15 tap15 tap16 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru16 tap16 tap17 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru17 tap17 tap18 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru18 tap18 tap19 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru19 tap19 tap20 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru20 tap20 tap21 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru21 tap21 tap22 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru22 tap22 tap23 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru23 tap23 tap24 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru24 tap24 tap25 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru25 tap25 tap26 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru26 tap26 tap27 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru27 tap27 tap28 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru28 tap28 tap29 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru29 tap29 tap30 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xru30 tap30 tap31 vss sky130_fd_pr__res_high_po_1p41 l=11.38 $ unit
xrtop tap31 vdd vss sky130_fd_pr__res_high_po_1p41 l=280.59 $ 65.0 kohm puts code 31 at 1.15 V

* TAP SELECTION TREE
* Each level selects on one bit, track0 nearest the string.
xm0_0 tap0 tap1 track0 trackb0 m0_0 vdd vss vco_track_mux
xm0_1 tap2 tap3 track0 trackb0 m0_1 vdd vss vco_track_mux
xm0_2 tap4 tap5 track0 trackb0 m0_2 vdd vss vco_track_mux
xm0_3 tap6 tap7 track0 trackb0 m0_3 vdd vss vco_track_mux
xm0_4 tap8 tap9 track0 trackb0 m0_4 vdd vss vco_track_mux
xm0_5 tap10 tap11 track0 trackb0 m0_5 vdd vss vco_track_mux
xm0_6 tap12 tap13 track0 trackb0 m0_6 vdd vss vco_track_mux
xm0_7 tap14 tap15 track0 trackb0 m0_7 vdd vss vco_track_mux
xm0_8 tap16 tap17 track0 trackb0 m0_8 vdd vss vco_track_mux
xm0_9 tap18 tap19 track0 trackb0 m0_9 vdd vss vco_track_mux
xm0_10 tap20 tap21 track0 trackb0 m0_10 vdd vss vco_track_mux
xm0_11 tap22 tap23 track0 trackb0 m0_11 vdd vss vco_track_mux
xm0_12 tap24 tap25 track0 trackb0 m0_12 vdd vss vco_track_mux
xm0_13 tap26 tap27 track0 trackb0 m0_13 vdd vss vco_track_mux
xm0_14 tap28 tap29 track0 trackb0 m0_14 vdd vss vco_track_mux
xm0_15 tap30 tap31 track0 trackb0 m0_15 vdd vss vco_track_mux
xm1_0 m0_0 m0_1 track1 trackb1 m1_0 vdd vss vco_track_mux
xm1_1 m0_2 m0_3 track1 trackb1 m1_1 vdd vss vco_track_mux
xm1_2 m0_4 m0_5 track1 trackb1 m1_2 vdd vss vco_track_mux
xm1_3 m0_6 m0_7 track1 trackb1 m1_3 vdd vss vco_track_mux
xm1_4 m0_8 m0_9 track1 trackb1 m1_4 vdd vss vco_track_mux
xm1_5 m0_10 m0_11 track1 trackb1 m1_5 vdd vss vco_track_mux
xm1_6 m0_12 m0_13 track1 trackb1 m1_6 vdd vss vco_track_mux
xm1_7 m0_14 m0_15 track1 trackb1 m1_7 vdd vss vco_track_mux
xm2_0 m1_0 m1_1 track2 trackb2 m2_0 vdd vss vco_track_mux
xm2_1 m1_2 m1_3 track2 trackb2 m2_1 vdd vss vco_track_mux
xm2_2 m1_4 m1_5 track2 trackb2 m2_2 vdd vss vco_track_mux
xm2_3 m1_6 m1_7 track2 trackb2 m2_3 vdd vss vco_track_mux
xm3_0 m2_0 m2_1 track3 trackb3 m3_0 vdd vss vco_track_mux
xm3_1 m2_2 m2_3 track3 trackb3 m3_1 vdd vss vco_track_mux
xm4_0 m3_0 m3_1 track4 trackb4 dac vdd vss vco_track_mux

* FILTER
* The resistor is res_high_po although xhigh_po would be shorter, because the kit gives the
* xhigh_po body as an expression of its voltage, which ngspice treats as noiseless. With it
* .noise reads the filter's thermal noise more than 30 dB low.
xrf dac vtrack vss sky130_fd_pr__res_high_po_0p35 l=932 $ 0.93 Mohm, 10 us with xcf and the 0.5 pF of the varactor wells
xcf vtrack vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, large beside the load so the time constant hardly depends on it

.ends vco_track

.subckt vco_track_mux a b sel selb out vdd vss

* OUT IS B WHILE SEL IS HIGH
* Both halves of each gate are lvt. With standard devices neither half conducted near 0.95 V
* at ss and -40 C, and the time constant reached 40 us at code 25. The worst gate is now
* 19 kohm, so five in series add about a tenth of xrf.
xna a selb out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the low taps
xpa a sel out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the high taps, shortest lvt pfet of the kit
xnb b sel out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xna
xpb b selb out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
.ends vco_track_mux
