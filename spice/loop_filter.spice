.subckt loop_filter vctrl_cp vctrl vint vss

* ZERO BRANCH
xr1 vctrl_cp vint vss sky130_fd_pr__res_high_po_1p41 l=55.4 $ R1 13.0 kohm, 39 squares, centres the bandwidth between ff and ss on the extracted oscillator
xc1 vint vss sky130_fd_pr__cap_mim_m3_1 w=100 l=80 $ C1 16 pF puts the zero near 720 kHz, so the settling tail has decayed within 32 cycles of the lock flag at 59 deg or more of margin

* RIPPLE CAPACITOR
xc2 vctrl_cp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ C2 0.1 pF, the pump output adds 0.25 to 0.3 pF, small for the phase margin at ss

* THIRD POLE
xr3 vctrl_cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=6.1 $ R3 1.65 kohm, the extracted core's varactor wiring raised C3 by a fifth
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, the varactor wells and the route bring C3 to 0.3 to 0.35 pF
cw_vctrl vctrl vss 20f $ 200 um of metal2 to the oscillator

.ends loop_filter
