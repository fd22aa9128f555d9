.subckt div8 clk div_rst fb fb_half vdd vss

* RESET
xrst_inv div_rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1 $ drives four master gates and the toggle flop

* CLOCK PHASES
xn_ckn clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ four flops' clock gates, about 12 fF, in 40 ps at ss
xp_ckn clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the nfet for equal edges
xn_ckp clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same load as clk_n
xp_ckp clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the nfet for equal edges

* JOHNSON COUNTER BY 8
* The kit's flops need more than one 0.75 ns clock period for clock-to-Q and setup at ss and
* 1.71 V as drawn, so the counter uses its own flops, whose loop is five light gates.
* Reset holds every stage at 0, so stage0_n is 0 and fb is about to rise. Only stage 1 changes
* on the first clock after release, so a release inside the flops' recovery window delays the
* count by one clock and stays in the sequence.
xstage0 clk_p clk_n stage3 rst_b stage0_n vdd vss div8_flop
xstage0_inv stage0 stage0_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ stage 1 and the toggle clock
xstage0_pinv stage0 stage0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xstage1 clk_p clk_n stage0 rst_b stage1 vdd vss div8_flop
xstage2 clk_p clk_n stage1 rst_b stage2 vdd vss div8_flop
xstage3 clk_p clk_n stage2 rst_b stage3 vdd vss div8_flop

* TOGGLE BY 2 FOR FB_HALF
* Clocked at 155.52 MHz, a kit flop has six times the time it needs.
xhalf stage0 half rst_b vss vss vdd vdd half_n half sky130_fd_sc_hd__dfrbp_1 $ stores fb_half inverted, toggles on each fb rise

* OUTPUT GATES
* div_rst forces both outputs low while the flops already hold the high state,
* so the first rising edges follow the release by a few gate delays.
xfb_out stage0_n div_rst fb vdd vss div8_fb_out
xhalf_gate half_n div_rst vss vss vdd vdd fb_half sky130_fd_sc_hd__nor2_1 $ drives the controller only

* WIRE LOADS
cw_clk clk vss 1f $ 10 um to the phase inverters
cw_clk_n clk_n vss 3f $ 30 um spine over four flops
cw_clk_p clk_p vss 3f $ 30 um spine over four flops
cw_stage0 stage0 vss 2f $ 20 um to stage 1 and the toggle flop

.ends div8

* STATIC MASTER-SLAVE FLOP WITH RESET TO 0
* The master is open while clk_p is low and the slave while it is high. rst_b low forces the
* master's output high, which the next clk_p high passes to q as 0.
.subckt div8_flop clk_p clk_n d rst_b q vdd vss

* MASTER
xn_in d clk_n m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ passes d in a quarter of the low phase
xp_in d clk_p m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ full swing at the high rail
xn_nand_m a m x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down, twice a lone nfet
xn_nand_r x rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down, twice a lone nfet
xp_nand_m a m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise as fast as the fall
xp_nand_r a rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only, speed not needed
xp_keep_m1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the input gate overrides it
xp_keep_m2 m clk_n m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while clk_p is high
xn_keep_m2 m clk_p m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while clk_p is high
xn_keep_m1 m2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the input gate overrides it

* SLAVE
xn_pass a clk_p s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ passes a in a quarter of the high phase
xp_pass a clk_n s vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ full swing at the high rail
xn_out q s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 0 also drives fb's nor2_1, under 100 ps 90 to 10% at ss
xp_out q s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xp_keep_s1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the pass gate overrides it
xp_keep_s2 s clk_p s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while clk_p is low
xn_keep_s2 s clk_n s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while clk_p is low
xn_keep_s1 s2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the pass gate overrides it

* WIRE LOADS
cw_q q vss 2f $ 20 um to the next stage

.ends div8_flop

* FB OUTPUT STAGE
* fb is buffered so that its edge matches ref at the pfd. A nor2_2 alone rose in 360 ps into
* the route, and the pfd flop, which switches above mid-rail, read that edge about 25 ps late.
* The model bench drives this stage from a source to place fb edges at will.
.subckt div8_fb_out fb_n div_rst fb vdd vss
xfb_gate fb_n div_rst vss vss vdd vdd fb_gated sky130_fd_sc_hd__nor2_1 $ light load on stage0_n
xfb_a fb_gated vss vss vdd vdd fb_a sky130_fd_sc_hd__inv_2
xfb_b fb_a vss vss vdd vdd fb sky130_fd_sc_hd__inv_8 $ two thirds of ref_buf's inv_12 for two thirds of its load
.ends div8_fb_out
