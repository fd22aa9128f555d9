.subckt rambist ref_in clk_p clk_n clk_ctl fb_half wide band3 band2 band1 band0 cp_en hold div_rst bias_en osc_en tail_fast
+ track4 track3 track2 track1 track0 icp1 icp0 vint_hi vint_lo vdd vss

* BIAS
xbias bias_en ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias

* REFERENCE AND DETECTOR
xref ref_in ref clk_ctl vdd vss ref_buf
xpfd ref fb up upb dn dnb vdd vss pfd
xdet up dn ref wide ib_det vdd vss phase_det

* PUMP AND FILTER
* Kvco is positive below the varactor's C-V minimum, so up (fb late) charges vctrl.
* pll_ctl sets the pump's current code from the band at calibration.
xcp up upb dn dnb vctrl_cp vint cp_en hold icp1 icp0 ib_cp vdd vss cp
xfilter vctrl_cp vctrl vint vss loop_filter

* TRACKING
* vint_window tells pll_ctl when vint sits off the window's centre, and pll_ctl steps the
* tracking DAC, whose filtered output tunes the tracking varactors in the core.
xwindow vint vint_hi vint_lo vdd vss vint_window
xtrack track4 track3 track2 track1 track0 vtrack vdd vss vco_track

* OSCILLATOR
xvco outp outn vctrl vtrack band3 band2 band1 band0 ib_vco osc_en tail_fast vdd vss vco_core
xcoil outp outn vss coil
xbuf outp outn clk_p clk_n div_p div_n ib_buf vdd vss vco_buffer

* DIVIDER CHAIN
xcml div_p div_n i_p i_n q_p q_n ib_cml vdd vss div2_cml
xconv i_p i_n clk_half vdd vss cml2cmos
xtspc clk_half clk_quarter vdd vss div2_tspc
xdiv8 clk_quarter div_rst fb fb_half vdd vss div8

* WIRE LOADS BETWEEN BLOCKS
cw_ref ref vss 15f $ 150 um to pfd, detector and clk_ctl flop
cw_fb fb vss 20f $ 200 um from div8 across to the pfd
cw_up up vss 5f $ 50 um pfd to pump
cw_upb upb vss 5f $ 50 um pfd to pump
cw_dn dn vss 5f $ 50 um pfd to pump
cw_dnb dnb vss 5f $ 50 um pfd to pump
cw_vctrl_cp vctrl_cp vss 10f $ 100 um pump to filter
cw_vctrl vctrl vss 10f $ 100 um filter to varactors
cw_vtrack vtrack vss 10f $ 100 um DAC to the tracking varactors
cw_outp outp vss 8f $ 60 um of wide metal5 to the coil
cw_outn outn vss 8f $ 60 um of wide metal5 to the coil
cw_div_p div_p vss 5f $ 50 um buffer to divider
cw_div_n div_n vss 5f $ 50 um buffer to divider
cw_clk_half clk_half vss 3f $ 30 um converter to TSPC
cw_clk_quarter clk_quarter vss 3f $ 30 um TSPC to div8
.ends rambist
