* SETTLING TOP LEVEL
* spice/rambist.spice with vco_divider_behav in place of the oscillator, its buffer and
* the divider chain up to div8's fb output stage. The tracking DAC and the window comparators
* are left out: the behavioural oscillator has no tracking input, and the settling runs end
* long before the tracking code could step.

.subckt rambist_settle ref_in clk_ctl fb_half wide cp_en hold div_rst bias_en icp1 icp0 vdd vss
+ grid_latency=0 sharpness=30 t_armed=5e-9

* BIAS
xbias bias_en ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
xload_vco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE AND DETECTOR
xref ref_in ref clk_ctl vdd vss ref_buf
xpfd ref fb up upb dn dnb vdd vss pfd
xdet up dn ref wide ib_det vdd vss phase_det

* PUMP AND FILTER
xcp up upb dn dnb vctrl_cp vint cp_en hold icp1 icp0 ib_cp vdd vss cp
xfilter vctrl_cp vctrl vint vss loop_filter

* OSCILLATOR AND DIVIDERS
xosc vctrl div_rst stage0_n fb_half vdd vss vco_divider_behav grid_latency={grid_latency}
+ sharpness={sharpness} t_armed={t_armed}
xrst_inv div_rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1 $ div8's reset inverter as a load
xfb_out stage0_n div_rst fb vdd vss div8_fb_out $ div8's own fb output stage

* WIRE LOADS BETWEEN BLOCKS
cw_ref ref vss 15f
cw_fb fb vss 20f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vctrl_cp vctrl_cp vss 10f
cw_vctrl vctrl vss 10f
.ends rambist_settle
