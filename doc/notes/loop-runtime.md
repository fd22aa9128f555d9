# Loop bench run time

## Why two runs
A 30 ns run of the whole transistor loop (646 MOSFETs, 3544 equations, 4 ps steps) took 194 s at tt, about 20 ms a time step with 3.3 Newton iterations a step. Settling from the release error through lock and 32 more reference cycles takes about 0.9 us at tt (loop-slew-settling.md), which is 225,000 steps or well over an hour a corner. KLU saved about 10%, device bypass nothing, and a looser reltol made it slower.

That is over the 30 minutes a corner allowed for the closed-loop run, so the loop bench uses the two runs that the specification allows in its place:

- a settling run with the behavioural oscillator and dividers (behavioural/), fitted at the same corner to the transistor oscillator's tuning table, with pll_ctl cosimulated and every other block on transistors;
- ten reference cycles of the whole transistor loop, started at the lock point of the preset band, which show the count of 32 and a correction of the right sign.

Each figure of the loop bench names its run.

## Cost
`make loop` at tt, with five to seven other simulation jobs on the 8 cores:

| run | simulated | CPU time |
|---|---|---|
| hold level, one operating point | | 1 s |
| band search, four held oscillator runs of 12 ns | 48 ns | 64 s |
| tuning staircase of the preset band | 38 ns | 63 s |
| transistor run, 4 ps steps, KLU | 83.7 ns | 469 s |
| settling run, 50 ps steps, KLU, to 32 cycles after lock | 1080 ns | 451 s |
| whole bench | | 17.5 min (12.4 min wall) |

The transistor run and the settling run run side by side, one thread each, and the settling run starts when the transistor run has passed its first two fb edges. The settling run is capped at 200 reference cycles after the release.

The settling run has 460 MOSFETs with the kit cells against about 840 in the whole loop, and both cost about 30 us a MOSFET and a step, so the step count is what there is to save. The same settling run took 501 s at 20 ps steps, 375 to 402 s at 50 ps and 448 s at 200 ps, because most steps are then spent on the edges of every cycle. At 50 ps every cycle's error stays within 1.5 ps of the 20 ps run. chgtol = 1e-15 or 1e-16 made it 1.8 times slower.

The same tt bench took 19.5 CPU-minutes on a second run, with the settling run at 549 s, so the figures move by 10 to 20% with the load on the machine. ss took 16.0 CPU-minutes (11.1 wall) and ff 21.4 (15.6 wall). The bench is over its share of CI's budget, 15 CPU-minutes a corner, at every corner, and the two long runs make up 88% of it.

## Progress
The bench prints each run's start, end and CPU time on stderr, and the two long runs' simulated time and CPU time at every tenth of their length. signoff keeps stderr in the run's command.log, and `make loop` follows that file while `signoff sim` runs. signoff's start-up file sets norefvalue, which hides ngspice's progress and which an unset in the deck does not undo, so the long runs read a copy of that file without that line.
