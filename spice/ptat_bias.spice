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
* core fell to 40% of its current. Both pair devices, the CTAT diode and every output are
* cascoded from casg, so every mirror drain sits at the same level at any supply. With the
* cascode gates on the Vbe copy the cascodes ran in triode when hot, xmp2's drain sat on the
* follower gate, and the outputs moved by 5 to 6% between 1.71 and 1.89 V.
xmp1 drain1 ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 12 uA unit mirror, wide for headroom, l = 1 um keeps the node fast
xmp2 drain2 ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ matched to xmp1
xmc1 ptat casg drain1 drain1 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ cascode
xmc2 gate casg drain2 drain2 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ matched to xmc1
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

* CASCODE GATE
* casg sits a pfet diode below vdd, which keeps every cascode saturated from 1.71 to 1.89 V and
* from -40 to 105 C. A gate on the Vbe copy was too low when hot. The branch runs 20 uA because
* the cascodes' gate charge held a 1.7 uA branch off its level for 300 ns after en.
xcdio casg casg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ about 0.9 V below vdd
xrcas casg vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.5 $ about 48 kohm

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
xmp3 drain3 ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ CTAT mirror diode
xmc3 ctat casg drain3 drain3 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ cascode

* OUTPUTS
* Each output adds a PTAT share and a Vbe share. The oscillator takes 60% PTAT. A pure PTAT tail
* pulled a held code by -476 ppm/K and a flat one (28%) by the devices' own -136 ppm/K, but the
* flat one starved the tail at ss and the loop there lost its phase margin and bandwidth. The pump
* reference takes the split that keeps the clamp level where it was at tt, ss and ff. The buffer
* and divider keep 40% PTAT, which stays within 0.85 to 1.29 of tt at every crossing. So does
* ib_det, because the comparator's delay is now a resistor into gate capacitance and its 10 uA
* only ends in a diode.
xovco_p cas_vco ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35.331 l=1 nf=4 ad=5.123 as=7.684 pd=18.826 ps=28.238 $ 12.4 uA PTAT share of the oscillator tail
xovco_pc ib_vco casg cas_vco cas_vco sky130_fd_pr__pfet_01v8_lvt w=35.331 l=1 nf=4 ad=5.123 as=7.684 pd=18.826 ps=28.238 $ cascode
xovco_c cbe_vco ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.175 l=1 nf=2 ad=2.925 as=5.851 pd=10.668 ps=21.335 $ 8.2 uA Vbe share
xovco_cc ib_vco casg cbe_vco cbe_vco sky130_fd_pr__pfet_01v8_lvt w=20.175 l=1 nf=2 ad=2.925 as=5.851 pd=10.668 ps=21.335 $ cascode
xobuf_p cas_buf ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.133 l=1 nf=3 ad=4.472 as=4.472 pd=16.582 ps=16.582 $ 8 uA PTAT share of the buffer
xobuf_pc ib_buf casg cas_buf cas_buf sky130_fd_pr__pfet_01v8_lvt w=23.133 l=1 nf=3 ad=4.472 as=4.472 pd=16.582 ps=16.582 $ cascode
xobuf_c cbe_buf ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=29.772 l=1 nf=4 ad=4.317 as=6.475 pd=16.046 ps=24.069 $ 12 uA Vbe share
xobuf_cc ib_buf casg cbe_buf cbe_buf sky130_fd_pr__pfet_01v8_lvt w=29.772 l=1 nf=4 ad=4.317 as=6.475 pd=16.046 ps=24.069 $ cascode
xocml_p cas_cml ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.133 l=1 nf=3 ad=4.472 as=4.472 pd=16.582 ps=16.582 $ 8 uA PTAT share of the CML divider
xocml_pc ib_cml casg cas_cml cas_cml sky130_fd_pr__pfet_01v8_lvt w=23.133 l=1 nf=3 ad=4.472 as=4.472 pd=16.582 ps=16.582 $ cascode
xocml_c cbe_cml ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=29.772 l=1 nf=4 ad=4.317 as=6.475 pd=16.046 ps=24.069 $ 12 uA Vbe share
xocml_cc ib_cml casg cbe_cml cbe_cml sky130_fd_pr__pfet_01v8_lvt w=29.772 l=1 nf=4 ad=4.317 as=6.475 pd=16.046 ps=24.069 $ cascode
xodet_p cas_det ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.855 l=1 nf=2 ad=1.719 as=3.438 pd=6.508 ps=13.015 $ 4 uA PTAT share of the comparator's input
xodet_pc ib_det casg cas_det cas_det sky130_fd_pr__pfet_01v8_lvt w=11.855 l=1 nf=2 ad=1.719 as=3.438 pd=6.508 ps=13.015 $ cascode
xodet_c cbe_det ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.257 l=1 nf=2 ad=2.212 as=4.425 pd=8.208 ps=16.417 $ 6 uA Vbe share, as the buffer's split
xodet_cc ib_det casg cbe_det cbe_det sky130_fd_pr__pfet_01v8_lvt w=15.257 l=1 nf=2 ad=2.212 as=4.425 pd=8.208 ps=16.417 $ cascode
xocp_p cas_cp ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.434 l=1 nf=2 ad=2.673 as=5.346 pd=9.797 ps=19.594 $ 6.3 uA PTAT share of the pump reference
xocp_pc ib_cp casg cas_cp cas_cp sky130_fd_pr__pfet_01v8_lvt w=18.434 l=1 nf=2 ad=2.673 as=5.346 pd=9.797 ps=19.594 $ cascode
xocp_c cbe_cp ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.571 l=1 nf=4 ad=4.868 as=7.302 pd=17.945 ps=26.918 $ 13.5 uA Vbe share, keeps ib_cp within 3% over temperature
xocp_cc ib_cp casg cbe_cp cbe_cp sky130_fd_pr__pfet_01v8_lvt w=33.571 l=1 nf=4 ad=4.868 as=7.302 pd=17.945 ps=26.918 $ cascode

.ends ptat_bias
