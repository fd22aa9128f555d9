.subckt vco_buffer inp inn clk_p clk_n dp dn ib_buf vdd vss

* BIAS
xbias ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 20 uA input
xrtop vdd vb vss sky130_fd_pr__res_xhigh_po_0p35 l=1.4 $ gate bias divider, about 25 uA
xrbot vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10.2 $ puts vb near 1.55 V, so the follower outputs sit near 0.9 V
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF keeps vb quiet

* CLOCK FOLLOWERS
xccp inp gcp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF coupling, 20x the bootstrapped gate
xccn inn gcn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xccp
xrcp gcp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 20 kOhm, corner near 40 MHz
xrcn gcn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ matched to xrcp
xfcp vdd gcp clk_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low vt leaves headroom at ss
xfcn vdd gcn clk_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to xfcp
xscp clk_p ib_buf vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.5 nf=5 ad=3.306 as=3.306 pd=24.54 ps=24.54 $ about 460 uA, enough for 0.25 V into 70 fF at tt
xscn clk_n ib_buf vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.5 nf=5 ad=3.306 as=3.306 pd=24.54 ps=24.54 $ matched to xscp

* DIVIDER FOLLOWERS
xcdp inp gdp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF coupling
xcdn inn gdn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcdp
xrdp gdp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 20 kOhm
xrdn gdn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ matched to xrdp
xfdp vdd gdp dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as the clock followers
xfdn vdd gdn dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to xfdp
xsdp dp ib_buf vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ about 600 uA, the falling edge into the divider is slew limited
xsdn dn ib_buf vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ matched to xsdp

* WIRE LOADS
cw_clk_p clk_p vss 20f $ 200 um route to the clock output
cw_clk_n clk_n vss 20f $ 200 um route to the clock output
cw_dp dp vss 5f $ 50 um route to the divider
cw_dn dn vss 5f $ 50 um route to the divider
.ends vco_buffer
