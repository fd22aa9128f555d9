.subckt ptat_bias en ib_vco ib_buf ib_cml ib_cp ib_det vdd vss

* ENABLE
xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, no speed needed
xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xoffp ptat en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the PTAT mirror while en is low
xoffc ctat en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the CTAT mirror while en is low
xoffn gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the follower gates while en is low

* DELTA-VBE CORE
* The mirror runs at W/L = 32 so that its source-gate voltage leaves the core follower
* saturated above a cold Vbe at 1.71 V. At W/L = 4 the follower sat in triode there and the
* core fell to 40% of its current. The cascodes on the diode and on every PTAT output keep
* their drains a Vbe and a source-gate voltage down, the level of xmp2's drain, because with
* 0.7 V on the diode and 0.2 V on xmp2 the pair ratio fell to 0.84 at 1.71 V and -40 C.
xmp1 drain1 ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 12 uA unit mirror, wide for headroom, l = 1 um keeps the node fast
xmp2 gate ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ matched to xmp1
xmc1 ptat vbe drain1 drain1 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ cascode from the Vbe copy holds xmp1's drain near the follower gate, where xmp2's drain sits
xmn1 gate gate emit1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9 $ lvt and wide keep the gate low enough for xmp2, long against offset
xmn2 ptat gate deg vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9 $ matched to xmn1
xrptat deg emit8 vss sky130_fd_pr__res_high_po_0p69 l=8.9 $ 4.2 kohm sets 12 uA from Vt ln 8 and the pair offset
xq1 vss vss emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
xq8a vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units, ratio 8
xq8b vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
xq8c vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
xq8d vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
xq8e vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
xq8f vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
xq8g vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
xq8h vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8

* START-UP
* The kick sources into the follower gates, which turns the core pair on and pulls the mirror
* gate down with it. A kick from the mirror gate alone let the core stall near 40% for 1 us.
xsmir sense ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 12 uA copy raises sense once the core runs
xsbld sense en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.4 uA bleed pulls sense low while the core is off, w=0.42 hits a bad ss model bin
xshdr kickp enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, off while disabled
xskick gate sense kickp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA into the gates while sense is low, off once the copy wins

* VBE CURRENT
xmn3 ctat gate vbe vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9 $ follower at the core density, copies Vbe of xq1
xrctat vbe vss vss sky130_fd_pr__res_high_po_0p69 l=124 $ 59 kohm, about 13 uA from Vbe
xmp3 ctat ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ CTAT mirror diode

* OUTPUTS
* Each output adds a PTAT share and a Vbe share. The oscillator takes 60% PTAT. A pure PTAT tail
* pulled a held code by -476 ppm/K and a flat one (28%) by the devices' own -136 ppm/K, but the
* flat one starved the tail at ss and the loop there lost its phase margin and bandwidth. The pump
* reference takes the split that keeps the clamp level where it was at tt, ss and ff. The buffer
* and divider keep 40% PTAT, which stays within 0.85 to 1.29 of tt at every crossing. So does
* ib_det, because the comparator's delay is now a resistor into gate capacitance and its 10 uA
* only ends in a diode.
xovco_p cas_vco ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34.5 l=1 nf=4 ad=5.002 as=7.504 pd=18.41 ps=27.62 $ 12.4 uA PTAT share of the oscillator tail
xovco_pc ib_vco vbe cas_vco cas_vco sky130_fd_pr__pfet_01v8_lvt w=34.5 l=1 nf=4 ad=5.002 as=7.504 pd=18.41 ps=27.62 $ cascode
xovco_c ib_vco ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.7 l=1 nf=2 ad=2.856 as=5.713 pd=10.43 ps=20.86 $ 8.2 uA Vbe share
xobuf_p cas_buf ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.3 l=1 nf=3 ad=4.311 as=4.311 pd=16.03 ps=16.03 $ 8 uA PTAT share of the buffer
xobuf_pc ib_buf vbe cas_buf cas_buf sky130_fd_pr__pfet_01v8_lvt w=22.3 l=1 nf=3 ad=4.311 as=4.311 pd=16.03 ps=16.03 $ cascode
xobuf_c ib_buf ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.7 l=1 nf=4 ad=4.161 as=6.242 pd=15.51 ps=23.27 $ 12 uA Vbe share
xocml_p cas_cml ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.3 l=1 nf=3 ad=4.311 as=4.311 pd=16.03 ps=16.03 $ 8 uA PTAT share of the CML divider
xocml_pc ib_cml vbe cas_cml cas_cml sky130_fd_pr__pfet_01v8_lvt w=22.3 l=1 nf=3 ad=4.311 as=4.311 pd=16.03 ps=16.03 $ cascode
xocml_c ib_cml ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.7 l=1 nf=4 ad=4.161 as=6.242 pd=15.51 ps=23.27 $ 12 uA Vbe share
xodet_p cas_det ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.15 l=1 nf=2 ad=1.617 as=3.234 pd=6.15 ps=12.3 $ 4 uA PTAT share of the comparator's input
xodet_pc ib_det vbe cas_det cas_det sky130_fd_pr__pfet_01v8_lvt w=11.15 l=1 nf=2 ad=1.617 as=3.234 pd=6.15 ps=12.3 $ cascode
xodet_c ib_det ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.35 l=1 nf=2 ad=2.081 as=4.162 pd=7.76 ps=15.5 $ 6 uA Vbe share, as the buffer's split
xocp_p cas_cp ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.67 l=1 nf=2 ad=2.562 as=5.124 pd=9.415 ps=18.83 $ 6.3 uA PTAT share of the pump reference
xocp_pc ib_cp vbe cas_cp cas_cp sky130_fd_pr__pfet_01v8_lvt w=17.67 l=1 nf=2 ad=2.562 as=5.124 pd=9.415 ps=18.83 $ cascode
xocp_c ib_cp ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.18 l=1 nf=4 ad=4.666 as=6.999 pd=17.25 ps=25.87 $ 13.5 uA Vbe share, the split that keeps the clamp level of the three corners where it was

.ends ptat_bias
