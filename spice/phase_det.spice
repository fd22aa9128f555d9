.subckt phase_det up dn ref wide ib_det vdd vss

* BIAS
xbias_d ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode for the 10 uA from ptat_bias
xbias_c ib_det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the bias against the starve gate's kickback

* ERROR PULSE
xerr up dn vss vss vdd vdd err sky130_fd_sc_hd__xor2_1

* STARVED DELAY
xdl_p errs err vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast precharge after the pulse
xdl_t errs ib_det tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 times the diode, about 80 uA while switching
xdl_n tail err vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch below the starve device keeps charge sharing small
xdl_o errs vss vss vdd vdd errd sky130_fd_sc_hd__inv_1

* COINCIDENCE AND LATCH
xand err errd vss vss vdd vdd setb sky130_fd_sc_hd__nand2_1
xlat_s setb clrb_q vss vss vdd vdd hit sky130_fd_sc_hd__nand2_1
xlat_r hit clrb vss vss vdd vdd clrb_q sky130_fd_sc_hd__nand2_1

* CLEAR PULSE AFTER THE FALLING REF EDGE
xclk ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_2
xc1 refb vss vss vdd vdd c1 sky130_fd_sc_hd__inv_1
xc2 c1 vss vss vdd vdd c2 sky130_fd_sc_hd__inv_1
xc3 c2 vss vss vdd vdd c3 sky130_fd_sc_hd__inv_1
xc4 c3 vss vss vdd vdd c4 sky130_fd_sc_hd__inv_1
xc5 c4 vss vss vdd vdd c5 sky130_fd_sc_hd__inv_1
xclr c2 c5 vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_1

* CAPTURE AND HOLD ON THE FALLING REF EDGE
xcap refb hit vss vss vdd vdd cap1 sky130_fd_sc_hd__dfxtp_1
xhold refb cap1 vss vss vdd vdd cap2 sky130_fd_sc_hd__dfxtp_1
xout cap1 cap2 vss vss vdd vdd wide sky130_fd_sc_hd__or2_1
cw_wide wide vss 10f $ 100 um route to the controller
.ends
