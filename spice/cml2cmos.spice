.subckt cml2cmos inp inn out vdd vss

* DIFFERENTIAL AMPLIFIER
* The tail is a kit resistor, so the current follows the input common mode
* that div2_cml sets from its own poly loads.
xtail tail vss vss sky130_fd_pr__res_high_po_1p41 l=6 $ 1.7 kOhm, about 0.3 mA at 1.5 V input common mode
xn_p mir inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain near 3 with the mirror load
xn_n amp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain near 3 with the mirror load
xp_dio mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror pole far above 2.5 GHz
xp_mir amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror pole far above 2.5 GHz

* INVERTERS TO RAIL LEVELS
xp_inv1 amp_n amp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trip point raised toward the amplifier output level
xn_inv1 amp_n amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point raised toward the amplifier output level
xp_inv2 out amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ drives the tspc clock devices
xn_inv2 out amp_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tspc clock devices

* WIRE LOADS
cw_out out vss 2f $ 20 um to div2_tspc

.ends cml2cmos
