.subckt ptat_bias en ib_vco ib_buf ib_cml ib_cp ib_det vdd vss

* ENABLE
xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, no speed needed
xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xoffp ptat en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the PTAT mirror while en is low
xoffc ctat en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the CTAT mirror while en is low
xoffn gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the follower gates while en is low

* DELTA-VBE CORE
xmp1 ptat ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA unit mirror, long for output resistance
xmp2 gate ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xmp1
xmn1 gate gate emit1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt keeps the gate low enough for xmp2 to stay saturated, long against offset
xmn2 ptat gate deg vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to xmn1
xrptat deg emit8 vss sky130_fd_pr__res_high_po_0p69 l=8.9 $ 4.2 kohm sets 10 uA from Vt ln 8 and the pair offset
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
xsmir sense ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA copy raises sense once the core runs
xsbld sense en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.4 uA bleed pulls sense low while the core is off, w=0.42 hits a bad ss model bin
xshdr kickp enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter header, off while disabled
xsinp kick sense kickp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xsinn kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xsoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps kick low while disabled
xskick ptat kick gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects current into the core while kick is high

* VBE CURRENT
xmn3 ctat gate vbe vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ follower at the core density, copies Vbe of xq1
xrctat vbe vss vss sky130_fd_pr__res_high_po_0p69 l=124 $ 59 kohm, about 12 uA from Vbe
xmp3 ctat ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CTAT mirror diode

* OUTPUTS
xovco ib_vco ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA
xobuf ib_buf ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA
xocml ib_cml ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA
xodet ib_det ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA
xocpp ib_cp ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.95 l=2 nf=2 ad=0.718 as=1.435 pd=5.53 ps=11.06 $ PTAT share of the pump reference, 6 uA
xocpc ib_cp ctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.75 l=2 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66 $ Vbe share of the pump reference, 14 uA, the split that keeps the clamp level flat over corners

.ends ptat_bias
