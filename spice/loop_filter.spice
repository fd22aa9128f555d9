.subckt loop_filter vctrl_cp vctrl vint vss

* ZERO BRANCH
xr1 vctrl_cp vint vss sky130_fd_pr__res_high_po_1p41 l=68.3 $ R1 16 kohm, 48 squares
xc1a vint vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ C1 half, 20 pF
xc1b vint vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ C1 half, 20 pF

* RIPPLE CAPACITOR
xc2 vctrl_cp vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ C2 0.35 pF

* THIRD POLE
xr3 vctrl_cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.6 $ R3 2 kohm, 5.4 squares
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 $ 0.18 pF, the varactor wells and the route bring C3 to 0.3 pF
cw_vctrl vctrl vss 20f $ 200 um of metal2 to the oscillator

.ends loop_filter
