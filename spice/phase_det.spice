.subckt phase_det up dn ref wide ib_det vdd vss

* BIAS
xbias_d ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode for the 10 uA from ptat_bias, short for a high current density
xbias_c ib_det vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF holds the bias against the starve gates' kickback

* SKEW
* dn reaches the gates below through a resistor. Without it the fb-early threshold lay
* 20 to 45 ps nearer the locked point than the fb-late one, from the skew between the
* pfd's up and dn drivers.
xrdn dn dnl vss sky130_fd_pr__res_high_po_1p41 l=1 $ 510 ohm at tt, 590 at ss, 430 at ff

* LOCAL COMPLEMENTS
xupn_p upn up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both XNORs and the wide switch
xupn_n upn up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
xdnn_p dnn dnl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both XNORs and the wide switch
xdnn_n dnn dnl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter

* ERROR WINDOW
* Single-stage XNOR (AOI22), because the kit xor2 swallows pulses near 100 ps.
xx_n1 xn up xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, fast falling edge
xx_n2 xa dnn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_n3 xn dnl xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_n4 xb upn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
* The pull-up is split into two halves with the input pairs stacked in opposite
* order, so the closing edge of the pulse sees the same stack for either sign.
xx_p1 xc up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matched to the pull-down
xx_p2 xc dnn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_p3 xn dnl xc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_p4 xn upn xc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_p5 xd dnl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xx_p6 xd upn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xx_p7 xn up xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xx_p8 xn dnn xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xerr_p err xn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the set stack
xerr_n err xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter

* STARVED XNOR
* The delayed copy is a second XNOR on up and dn whose pull-down runs through the
* starve devices, so no CMOS stage sits between the pfd and the starved node.
* Six single devices as narrow as the diode carry its current density. Fingers
* and wider devices give far less current per width in these models. Seven left the
* fb-late threshold at 45 ps at ss once xrdn was added.
xdl_t1 errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 12 uA each, diode geometry
xdl_t2 errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve device
xdl_t3 errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve device
xdl_t4 errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve device
xdl_t5 errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve device
xdl_t6 errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve device
* The starve devices run close to threshold, so even 90 mV on tail halves their
* current. The switches are wide to hold tail near 30 mV.
xs_n1 tail up sa vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opening device on top for either sign
xs_n2 sa dnn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide switch, low tail voltage
xs_n3 tail dnl sb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opening device on top for either sign
xs_n4 sb upn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide switch, low tail voltage
* The precharge is one stack, not mirrored. Its inner node loads errs while up
* leads, which lowers the fb-early threshold that the slower dn edge raises.
xs_p1 sc up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge only, small drains on errs
xs_p2 sc dnn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xs_p3 errs dnl sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xs_p4 errs upn sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xdo_p errd errs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, turns early on the slow edge
xdo_n errd errs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only resets errd after the pulse

* COINCIDENCE AND LATCH
xset_a hitb err hs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 $ set stack, strong against the keeper
xset_b hs errd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 $ set stack
xclr hitb clrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear, stronger than the keeper nfet
xhit_p hit hitb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch forward inverter
xhit_n hit hitb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ latch forward inverter
xkeep_p hitb hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, the set stack overrides it
xkeep_n hitb hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, the clear pfet overrides it

* CLEAR PULSE AFTER THE FALLING REF EDGE
xclk ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_2
xc1 refb vss vss vdd vdd c1 sky130_fd_sc_hd__inv_1
xc2 c1 vss vss vdd vdd c2 sky130_fd_sc_hd__inv_1
xc3 c2 vss vss vdd vdd c3 sky130_fd_sc_hd__inv_1
xc4 c3 vss vss vdd vdd c4 sky130_fd_sc_hd__inv_1
xc5 c4 vss vss vdd vdd c5 sky130_fd_sc_hd__inv_1
xc6 c5 vss vss vdd vdd c6 sky130_fd_sc_hd__inv_1
xc7 c6 vss vss vdd vdd c7 sky130_fd_sc_hd__inv_1
xclr_g c2 c7 vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_1

* CAPTURE AND HOLD ON THE FALLING REF EDGE
xcap refb hit vss vss vdd vdd cap1 sky130_fd_sc_hd__dfxtp_1
xhold refb cap1 vss vss vdd vdd cap2 sky130_fd_sc_hd__dfxtp_1
xout cap1 cap2 vss vss vdd vdd wide sky130_fd_sc_hd__or2_1
cw_wide wide vss 10f $ 100 um route to the controller
.ends
