.subckt div8 clk div_rst fb fb_half vdd vss

* RESET
xrst_inv div_rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1 $ drives five reset pins

* JOHNSON COUNTER BY 8
* Every flop is a reset flop, so stage 0 stores fb inverted (stage0_n) and its
* Q_N is fb before gating. The hold state is the one right after fb rises, and
* only stage 1 changes on the first clock after release, so a release inside
* the recovery window delays the count by one clock and stays in the sequence.
xstage0 clk stage3 rst_b vss vss vdd vdd stage0_n stage0 sky130_fd_sc_hd__dfrbp_1 $ reset flops only, the set flop misses short clock highs at ss
xstage1 clk stage0 rst_b vss vss vdd vdd stage1 sky130_fd_sc_hd__dfrtp_1 $ held at 0
xstage2 clk stage1 rst_b vss vss vdd vdd stage2 sky130_fd_sc_hd__dfrtp_1 $ held at 0
xstage3 clk stage2 rst_b vss vss vdd vdd stage3 sky130_fd_sc_hd__dfrtp_1 $ held at 0

* TOGGLE BY 2 FOR FB_HALF
xhalf stage0 half rst_b vss vss vdd vdd half_n half sky130_fd_sc_hd__dfrbp_1 $ stores fb_half inverted, toggles on each fb rise

* OUTPUT GATES
* div_rst forces both outputs low while the flops already hold the high state,
* so the first rising edges follow the release by a few gate delays.
xfb_out stage0_n div_rst fb vdd vss div8_fb_out
xhalf_gate half_n div_rst vss vss vdd vdd fb_half sky130_fd_sc_hd__nor2_1 $ drives the controller only

* WIRE LOADS
cw_clk clk vss 3f $ 30 um clock spine over four flops
cw_stage0 stage0 vss 2f $ 20 um to stage 1 and the toggle flop

.ends div8

* FB OUTPUT STAGE
* fb is buffered so that its edge matches ref at the pfd. A nor2_2 alone rose in 360 ps into
* the route, and the pfd flop, which switches above mid-rail, read that edge about 25 ps late.
* The model bench drives this stage from a source to place fb edges at will.
.subckt div8_fb_out fb_n div_rst fb vdd vss
xfb_gate fb_n div_rst vss vss vdd vdd fb_gated sky130_fd_sc_hd__nor2_1 $ light load on stage0_n
xfb_a fb_gated vss vss vdd vdd fb_a sky130_fd_sc_hd__inv_2
xfb_b fb_a vss vss vdd vdd fb sky130_fd_sc_hd__inv_8 $ two thirds of ref_buf's inv_12 for two thirds of its load
.ends div8_fb_out
