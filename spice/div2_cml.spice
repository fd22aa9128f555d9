.subckt div2_cml inp inn i_p i_n q_p q_n ib_cml vdd vss

* TAIL BIAS
xbias ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA reference, long l for mirror match
xtail_m tail_m ib_cml vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ 50x mirror, 1 mA per latch
xtail_s tail_s ib_cml vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ 50x mirror, 1 mA per latch

* MASTER LATCH, TRANSPARENT WHILE INP HIGH
xclk_mt track_m inp tail_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ lvt keeps the tail in saturation at 0.7 V input common mode
xclk_mh hold_m inn tail_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ lvt keeps the tail in saturation at 0.7 V input common mode
xin_mp i_n q_n track_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the full tail with 0.4 V swing
xin_mn i_p q_p track_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the full tail with 0.4 V swing
xlat_mp i_n i_p hold_m vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ loop gain above 1 at the hold current
xlat_mn i_p i_n hold_m vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ loop gain above 1 at the hold current
xload_mp vdd i_p vss sky130_fd_pr__res_high_po_1p41 l=2 $ about 450 ohm, 0.45 V swing at 1 mA
xload_mn vdd i_n vss sky130_fd_pr__res_high_po_1p41 l=2 $ about 450 ohm, 0.45 V swing at 1 mA

* SLAVE LATCH, TRANSPARENT WHILE INN HIGH
xclk_st track_s inn tail_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ same as master
xclk_sh hold_s inp tail_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ same as master
xin_sp q_n i_p track_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as master
xin_sn q_p i_n track_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as master
xlat_sp q_n q_p hold_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ same as master
xlat_sn q_p q_n hold_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ same as master
xload_sp vdd q_p vss sky130_fd_pr__res_high_po_1p41 l=2 $ same as master
xload_sn vdd q_n vss sky130_fd_pr__res_high_po_1p41 l=2 $ same as master

* WIRE LOADS
cw_i_p i_p vss 3f $ 30 um to the other latch and cml2cmos
cw_i_n i_n vss 3f $ 30 um to the other latch and cml2cmos
cw_q_p q_p vss 2f $ 20 um to the other latch
cw_q_n q_n vss 2f $ 20 um to the other latch

.ends div2_cml
