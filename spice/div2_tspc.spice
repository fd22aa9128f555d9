.subckt div2_tspc clk out vdd vss

* INPUT STAGE, FOLLOWS NOT QB WHILE CLK IS LOW
xp_in1 a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, twice the nfet for equal rise and fall
xp_in2 a clk a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked pull-up, same as its stack partner
xn_in a qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges a within half a clock

* PRECHARGE STAGE
xp_pre b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges b in the low half period
xn_eval1 b a x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast b fall, it starts the late qb rise
xn_eval2 x clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast b fall, it starts the late qb rise

* OUTPUT LATCH STAGE, QB CHANGES ON THE RISING EDGE
xp_out qb b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, qb rise waits for b
xn_out1 qb clk y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slows the qb fall toward a 50% duty
xn_out2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slows the qb fall toward a 50% duty

* OUTPUT BUFFER
xp_buf1 qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the dynamic node
xn_buf1 qd qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the dynamic node
xp_buf2 out qd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ sharp edges into div8's clock inverters and the spine
xn_buf2 out qd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edges into div8's clock inverters and the spine

* WIRE LOADS
cw_out out vss 2f $ 20 um to div8

.ends div2_tspc
