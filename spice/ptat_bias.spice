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
* core fell to 40% of its current.
xmp1 ptat ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 12 uA unit mirror, wide for headroom, l = 1 um keeps the node fast
xmp2 gate ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ matched to xmp1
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
* and divider keep 40% PTAT, the most that stays within 0.7 to 1.4 of tt at every crossing.
* ib_det keeps 70% PTAT: at 40% the comparator threshold at ss rose from 84 to 109 ps.
xovco_p ib_vco ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.94 l=1 nf=4 ad=4.776 as=7.164 pd=18.63 ps=27.95 $ 12.4 uA PTAT share of the oscillator tail
xovco_c ib_vco ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.87 l=1 nf=2 ad=2.881 as=5.762 pd=10.52 ps=21.03 $ 8.2 uA Vbe share
xobuf_p ib_buf ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.18 l=1 nf=3 ad=4.095 as=4.095 pd=15.28 ps=15.28 $ 8 uA PTAT share of the buffer
xobuf_c ib_buf ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.77 l=1 nf=4 ad=4.172 as=6.257 pd=15.54 ps=23.32 $ 12 uA Vbe share
xocml_p ib_cml ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.18 l=1 nf=3 ad=4.095 as=4.095 pd=15.28 ps=15.28 $ 8 uA PTAT share of the CML divider
xocml_c ib_cml ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.77 l=1 nf=4 ad=4.172 as=6.257 pd=15.54 ps=23.32 $ 12 uA Vbe share
xodet_p ib_det ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.93 l=1 nf=2 ad=2.745 as=5.49 pd=10.05 ps=20.09 $ 7.1 uA PTAT share of the comparator delay
xodet_c ib_det ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.36 l=1 nf=1 ad=2.134 as=2.134 pd=15.3 ps=15.3 $ 3.1 uA Vbe share
xocp_p ib_cp ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.53 l=1 nf=2 ad=2.542 as=5.084 pd=9.345 ps=18.69 $ 6.7 uA PTAT share of the pump reference
xocp_c ib_cp ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.52 l=1 nf=4 ad=4.57 as=6.856 pd=16.92 ps=25.38 $ 13.3 uA Vbe share, the split that keeps the clamp level of the three corners where it was

.ends ptat_bias
