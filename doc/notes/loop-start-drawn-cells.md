# Loop bench on the kit cells as drawn

Once every bench simulated the kit cells from their extraction (doc/notes/divider-drawn-cells.md), the loop bench failed at ff and missed its wander row at ss. Runs: `signoff sim signoff/rambist.toml loop --corner C --samples 0`, schematic with the extracted core.

## ff: the settling run never started

pll_ctl never left its reset in the settling run, so div_rst never fell and the bench stopped. Two faults of the bench were behind it:

- The operating point did not converge. Gmin and source stepping failed, and the transient op that ngspice falls back on left vctrl near -200 V. The run then went on without a word. With the kit's plain cells, or with any of the drawn ref_buf, pfd or fb stage cells swapped for plain ones, gmin stepping converged, so the operating point was only just solvable. The settling deck now puts 1 Tohm on every node (rshunt), and the bench stops when vctrl does not start at the preset.
- The register table held rst_n low from time zero, so pll_ctl was reset only by a clk_ctl edge before rst_n rose. That edge came only because ref_buf's divide-by-2 started in the state that the bench wanted. The .ic on the flop's output did not set the drawn flop, whose slave latch held the other state. rst_n now falls once 1 ns after time zero (doc/notes/ctl-reset-without-edge.md), and the .ic also holds the flop's slave latch.

## ss: wander over its row

The settling run at ss gave 10.3 ps of wander over the 32 cycles after the lock flag, against 10 ps, and 7.9 ps with the plain cells on the same netlists. The model followed it within 19.9% of the step, against 20%.

The first fb edge follows the release by the output stage's delay, but the counter starts on the first clock of div8 that it accepts after the release. Which clock that is depends on where the release falls in div8's 0.8 ns clock period, so the first fb period is 32 oscillator periods and up to one clock of div8 more or less. On the plain cells the bench's release at ss fell so that the first fb period was short (5.97 ns) and the error after it was 0.66 ns. On the drawn cells it fell the other way (6.70 ns), and the error after it was 1.50 ns. vctrl then rose to 1.48 V, past the varactor's C-V minimum near 1.35 V, where the gain falls to zero, and stayed there for some 15 cycles. Lock was declared at 0.90 us, with the loop still closing on its locked point (0.27 ps a cycle).

We tried moving clk_ctl 160 ps earlier, with a dfxtp_4 in ref_buf driving the route itself. The first edge's error fell from 1.39 to 1.23 ns, but the error after the first fb period stayed 1.51 ns, because the fb edges that follow are set by div8's clock and not by the release. The wander grew to 10.8 ps and the model's agreement to 22.5% of the smaller step, so ref_buf went back to its dfxtp_1 and buf_2.

With the bench's operating point mended (rshunt and the rst_n edge above) a run of a4832b8's netlists gave 9.50 ps of wander and 19.9% agreement at ss, and 3.80 ps and 4.4% at tt. The clean-clone CI run of 95d7552, with the same decks, gave 12.6 ps at ss (19.9% agreement). The two runs differ cycle by cycle by 2 to 3 ps from the first cycles on, so the settling run is not repeatable to that level (at tt the same decks gave 3.80, 4.45 and 5.33 ps in three runs), and the loop's own tail (0.27 to 0.31 ps a cycle over the window) takes most of the 10 ps already.

In silicon the release falls anywhere in div8's clock period, so the error after the first fb period spans about 0.8 ns at every corner, and the bench tries one point of that span. The far end of the span at ss is not run.

## ss: the window was taken before the loop settled

The settling run used to stop 33 cycles after the lock flag, so the row took the 32 cycles right after it. pll_ctl raises the flag after 32 quiet reads of wide, and at ss the error was then still closing on its locked point along the filter's zero, with a time constant of about 37 reference cycles in the loop model at ss. The miss was the bench's window, not the loop.

A copy of the ss settling deck of 473af62, run on to 160 cycles after the flag outside the bench, gave over successive windows of 32 cycles after the flag:

| cycles after the flag | 1 to 32 | 33 to 64 | 65 to 96 | 97 to 128 | 129 to 160 |
|---|---|---|---|---|---|
| wander (ps) | 11.69 | 5.63 | 6.21 | 4.87 | 4.63 |
| drift over the window, from the slope (ps) | 8.59 | 3.43 | 2.30 | 0.46 | 1.01 |

The settling run now goes on 128 cycles after the flag, and the lock rows take its last 32. A run whose error still drifts by more than 2.5 ps over that window stops the bench. The wander over the 32 cycles right after the flag is printed as flag_wander_ps, with no limit. No circuit changed.

`make loop CORNER=C` on 9b526c4 (run S of doc/datasheet.md): wander 1.17, 3.79 and 1.61 ps at tt, ss and ff over the last 32 cycles, and 4.64, 11.69 and 1.33 ps right after the flag. The model's agreement stays 4.4, 19.9 and 7.4%, its worst cycle at ss being cycle 32 of 269. The settling run takes 477 to 491 s of CPU a corner, against 335 s at ss with the old window.
