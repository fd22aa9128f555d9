.subckt ref_buf ref_in ref clk_ctl vdd vss

* INPUT BUFFER
xin_a ref_in vss vss vdd vdd refi sky130_fd_sc_hd__inv_4 $ sharpens the pad edge for the last stage
xin_b refi vss vss vdd vdd ref sky130_fd_sc_hd__inv_12 $ matches the fb edge from div8's inv_8 under a half larger load
cw_ref ref vss 10f $ 100 um route to pfd and phase_det

* DIVIDE BY TWO
xdiv_ff ref divd vss vss vdd vdd divq sky130_fd_sc_hd__dfxtp_1
xdiv_fb divq vss vss vdd vdd divd sky130_fd_sc_hd__inv_1
xout divq vss vss vdd vdd clk_ctl sky130_fd_sc_hd__buf_2
cw_clk_ctl clk_ctl vss 10f $ 100 um route to the controller
.ends
