.subckt phase_det up dn ref wide ib_det vdd vss

* BIAS LOAD
* The delay takes no bias current. The diode only gives the ptat_bias output the
* same kind of load as the other blocks' inputs.
xbias_d ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode, strong inversion at 10 uA

* LOCAL COMPLEMENTS
xupn_p upn up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both XNORs and the wide switch
xupn_n upn up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
xdnn_p dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both XNORs and the wide switch
xdnn_n dnn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter

* ERROR WINDOW
* Single-stage XNOR (AOI22), because the kit xor2 swallows pulses near 100 ps.
xx_n1 xn up xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, fast falling edge
xx_n2 xa dnn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_n3 xn dn xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_n4 xb upn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
* The pull-up is split into two halves with the input pairs stacked in opposite
* order, so the closing edge of the pulse sees the same stack for either sign.
xx_p1 xc up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack, matched to the pull-down
xx_p2 xc dnn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_p3 xn dn xc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_p4 xn upn xc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack
xx_p5 xd dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xx_p6 xd upn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xx_p7 xn up xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xx_p8 xn dnn xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrored half
xerr_p err xn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the set stack
xerr_n err xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter

* RC XNOR
* The delayed copy is a second XNOR on up and dn whose pull-down discharges errs
* through xrd, so the delay starts on the pfd edge itself. The delay is R times C of
* a poly resistor and a gate capacitor in strong inversion, sensed at mid-rail. A MIM
* capacitor here moved with the cap corner in the same direction as the resistor and
* spread the threshold by a factor of two between ss and ff.
xs_p1 sc up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge, restores errs within a cycle
xs_p2 sc dnn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge
xs_p3 errs dn sc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge
xs_p4 errs upn sc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge
xrd errs tail vss sky130_fd_pr__res_high_po_1p41 l=4 $ 1.2 kohm at tt, 1.4 at ss, 1.0 at ff; area keeps its mismatch near 1%
xcd vss errs vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1.2 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ about 35 fF of gate, inverted while errs stays above 0.9 V
xs_n1 tail up sa vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opening device on top for either sign
xs_n2 sa dnn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so xrd sets the discharge
xs_n3 tail dn sb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opening device on top for either sign
xs_n4 sb upn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so xrd sets the discharge
xdo_p errd errs vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense stage, 0.9 um2 against offset
xdo_n errd errs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense stage, 0.6 um2 against offset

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
