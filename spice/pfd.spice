.subckt pfd ref fb up upb dn dnb vdd vss
* Oscillator gain is positive (frequency rises with vctrl), so up is asserted
* when the ref edge comes first (fb lags) and the pump raises vctrl.

* STATE FLOPS
xup_ff ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xdn_ff fb vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* RESET AND DEAD-ZONE DELAY
xrst_nand qup qdn vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1
xrst_d1 rst0 vss vss vdd vdd rst1 sky130_fd_sc_hd__inv_1
xrst_d2 rst1 vss vss vdd vdd rst2 sky130_fd_sc_hd__inv_1
xrst_d3 rst2 vss vss vdd vdd rst3 sky130_fd_sc_hd__inv_1
xrst_d4 rst3 vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
cw_rstb rstb vss 3f $ 30 um route back to both flops

* UP PAIR
* The pump's up switches load up and upb about twice as much as dn and dnb.
* Each side is sized to its load so that the four edges match.
xup_q qup vss vss vdd vdd upq sky130_fd_sc_hd__buf_4 $ isolates the flop from the large drivers
xup_a upq vss vss vdd vdd upi sky130_fd_sc_hd__inv_4
xup_b upi vss vss vdd vdd up sky130_fd_sc_hd__inv_16
xup_tn upq vdd upt vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=5.02 ps=5.02 $ pass gate matches one inverter stage
xup_tp upq vss upt vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ twice the nfet for a flat on-resistance
xup_c upt vss vss vdd vdd upb sky130_fd_sc_hd__inv_16
xup_kn1 upb up vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=5.02 ps=5.02 $ weak cross-couple aligns the crossings
xup_kp1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=5.02 ps=5.02 $ weak cross-couple
xup_kn2 up upb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=5.02 ps=5.02 $ weak cross-couple
xup_kp2 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=5.02 ps=5.02 $ weak cross-couple
cw_up up vss 5f $ 50 um route to the pump
cw_upb upb vss 5f $ 50 um route to the pump

* DOWN PAIR
xdn_q qdn vss vss vdd vdd dnq sky130_fd_sc_hd__buf_2 $ same flop load and fanout as the up side
xdn_a dnq vss vss vdd vdd dni sky130_fd_sc_hd__inv_2
xdn_b dni vss vss vdd vdd dn sky130_fd_sc_hd__inv_8
xdn_tn dnq vdd dnt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate matches one inverter stage
xdn_tp dnq vss dnt vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=5.02 ps=5.02 $ twice the nfet for a flat on-resistance
xdn_c dnt vss vss vdd vdd dnb sky130_fd_sc_hd__inv_8
xdn_kn1 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak cross-couple aligns the crossings
xdn_kp1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak cross-couple
xdn_kn2 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak cross-couple
xdn_kp2 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak cross-couple
cw_dn dn vss 5f $ 50 um route to the pump
cw_dnb dnb vss 5f $ 50 um route to the pump
.ends
