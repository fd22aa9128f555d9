.subckt div2_cml inp inn i_p i_n q_p q_n ib_cml vdd vss

* CLOCK COUPLING
* The buffer's common mode (0.7 to 1.1 V) leaves the tail mirror in triode, so
* the clock gates are AC-coupled and biased at about 1.1 V from a divider.
xbias_top vdd clk_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=9.5 $ 10 uA divider, 0.7 V drop
xbias_bot clk_bias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 10 uA divider, 1.1 V
xbias_cap clk_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the bias quiet against clock kickback
xcouple_p clk_p inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 240 fF, about four times the gate load
xcouple_n clk_n inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 240 fF, about four times the gate load
xfeed_p clk_bias clk_p vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ 40 kOhm, corner far below the input clock
xfeed_n clk_bias clk_n vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ 40 kOhm, corner far below the input clock

* TAIL BIAS
xbias ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA reference, long l for mirror match
xtail_m tail_m ib_cml vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=10 ad=13.1 as=15.7 pd=92.9 ps=111 $ 45x, 1 mA per latch at 0.35 V tail
xtail_s tail_s ib_cml vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=10 ad=13.1 as=15.7 pd=92.9 ps=111 $ 45x, 1 mA per latch at 0.35 V tail

* MASTER LATCH, TRANSPARENT WHILE CLK_P HIGH
xclk_mt track_m clk_p tail_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ lvt leaves 0.35 V for the tail at the crossing
xclk_mh hold_m clk_n tail_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ lvt leaves 0.35 V for the tail at the crossing
xin_mp i_n q_n track_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ lvt at 80 uA/um keeps the clock pair out of triode
xin_mn i_p q_p track_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ lvt at 80 uA/um keeps the clock pair out of triode
xlat_mp i_n i_p hold_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ loop gain above 1 at the hold current
xlat_mn i_p i_n hold_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ loop gain above 1 at the hold current
xload_mp vdd i_p vss sky130_fd_pr__res_high_po_1p41 l=1 $ about 510 ohm, 0.5 V swing at 1 mA
xload_mn vdd i_n vss sky130_fd_pr__res_high_po_1p41 l=1 $ about 510 ohm, 0.5 V swing at 1 mA

* SLAVE LATCH, TRANSPARENT WHILE CLK_N HIGH
xclk_st track_s clk_n tail_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ same as master
xclk_sh hold_s clk_p tail_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ same as master
xin_sp q_n i_p track_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ same as master
xin_sn q_p i_n track_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ same as master
xlat_sp q_n q_p hold_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ same as master
xlat_sn q_p q_n hold_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ same as master
xload_sp vdd q_p vss sky130_fd_pr__res_high_po_1p41 l=1 $ same as master
xload_sn vdd q_n vss sky130_fd_pr__res_high_po_1p41 l=1 $ same as master

* WIRE LOADS
cw_i_p i_p vss 3f $ 30 um to the other latch and cml2cmos
cw_i_n i_n vss 3f $ 30 um to the other latch and cml2cmos
cw_q_p q_p vss 2f $ 20 um to the other latch
cw_q_n q_n vss 2f $ 20 um to the other latch

.ends div2_cml
