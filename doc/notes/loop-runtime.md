# Loop bench run time

## Why two runs
A 30 ns run of the whole transistor loop (646 MOSFETs, 3544 equations, 4 ps steps) took 194 s at tt, about 20 ms a time step with 3.3 Newton iterations a step. Settling from the release error to the last 32 reference cycles needs over 0.5 us after the release, which is 125,000 steps or about 45 minutes a corner on a quiet machine. KLU saved about 10%, device bypass nothing, and a looser reltol made it slower.

That is over the 30 minutes a corner allowed for the closed-loop run, so the loop bench uses the two runs that the specification allows in its place:

- a settling run with the behavioural oscillator and dividers (behavioural/), fitted at the same corner to the transistor oscillator's tuning table, with pll_ctl cosimulated and every other block on transistors;
- ten reference cycles of the whole transistor loop, started at the lock point of the preset band, which show the count of 32 and a correction of the right sign.

Each figure of the loop bench names its run.

## Cost
`make loop` at tt, with five other simulation jobs on the 8 cores:

| run | simulated | CPU time |
|---|---|---|
| hold level, one operating point | | 1 s |
| band search, four held oscillator runs of 12 ns | 48 ns | 51 s |
| tuning staircase of the preset band | 37 ns | 62 s |
| transistor run, 4 ps steps, KLU | 83.7 ns | 491 s |
| settling run, 50 ps steps, KLU, until lock | 880 ns | 402 s |
| whole bench | | 16.8 min (11.4 min wall) |

The transistor run and the settling run run side by side, one thread each, and the settling run starts when the transistor run has passed its first two fb edges. The settling run stops when pll_ctl's lock rises, because that is the last figure it owes, and it is capped at 200 reference cycles after the release.

The settling run's 460 MOSFETs cost about the same per step as the whole loop's per device, so step count is what there is to save. At 20 ps steps it took 501 s for the same run, at 50 ps 375 to 402 s, and at 200 ps 448 s, because most steps are then spent on the edges of every cycle. 50 ps keeps every cycle's error within 1.5 ps of the 20 ps run. chgtol = 1e-15 or 1e-16 made it 1.8 times slower.

The bench is over the 15 CPU-minutes a corner that CI's budget gives it. The two long runs make up 89% of it.

## Progress
The bench prints each run's start, end and CPU time on stderr, and the two long runs' simulated time at every tenth of their length. signoff keeps stderr in the run's command.log, and `make loop` follows that file while `signoff sim` runs. signoff's start-up file sets norefvalue, which hides ngspice's progress and which an unset in the deck does not undo, so the long runs read a copy of that file without that line.
