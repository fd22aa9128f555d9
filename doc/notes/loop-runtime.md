# Loop bench run time

## Why two runs
A 30 ns run of the whole transistor loop (646 MOSFETs, 3544 equations, 4 ps steps) took 194 s at tt, about 20 ms a time step with 3.3 Newton iterations a step. Settling from the release error through lock and 32 more reference cycles takes about 0.9 us at tt (loop-slew-settling.md), which is 225,000 steps or well over an hour a corner. KLU saved about 10%, device bypass nothing, and a looser reltol made it slower.

That is over the 30 minutes a corner allowed for the closed-loop run, so the loop bench uses the two runs that the specification allows in its place:

- a settling run with the behavioural oscillator and dividers (behavioural/), fitted at the same corner to the transistor oscillator's tuning table, with pll_ctl cosimulated and every other block on transistors;
- ten reference cycles of the whole transistor loop, started at the lock point of the preset band, which show the count of 32 and a correction of the right sign.

Each figure of the loop bench names its run.

## Cost
The bench now also fits the loop model at its corner and runs it once (loop-model-agreement.md). The fit repeats the model bench's pump, filter, drift, detector and divider runs and takes the oscillator from the bench's own band search and staircase.

CPU time by run, from `signoff sim signoff/rambist.toml loop --corner C` (tt through `make loop`), schematic, with other benches running beside it on the 8 cores:

| run | simulated | tt | ss | ff |
|---|---|---|---|---|
| hold level and band search, held oscillator runs of 12 ns | 48 to 60 ns | 92 s | 80 s | 78 s |
| tuning staircase of the preset band | 38 ns | 71 s | 60 s | 73 s |
| fit: pump, filter, drift and divider | | 68 s | 75 s | 81 s |
| fit: detector, of which the second zero-charge run | | 263 s, 86 s | 319 s, 108 s | 369 s, 102 s |
| transistor run, 4 ps steps | 83.7 ns | 509 s | 519 s | 551 s |
| settling run, 50 ps steps, to 32 cycles after lock | | 776 s | 597 s | 840 s |
| loop model, one run | | 0 s | 0 s | 0 s |
| whole bench | | 29.6 min | 27.5 min | 33.2 min |

The settling run now takes 267 time steps a reference cycle at tt against 251 before the matched output stages, whose faster edges need more steps. The CPU time of the same run moves by 30 to 40% with the load on the machine. The first tt run of this bench with the model fit, before the new output stages and on a quieter machine, took 22.6 CPU-minutes (search and staircase 100 s, fit 241 s, transistor run 441 s, settling run 568 s).

The bench is over its budget of 20 CPU-minutes a corner at every corner. The two long runs alone take 19 to 23 minutes here and took 17 minutes on the quieter machine. In those runs the fit's detector ran a second zero-charge run at every corner, because its skew guess (30 ps, fb source to pfd pin) dated from the single nor2_2 gate and div8_fb_out added about 40 ps more. The first run was therefore centred 41.5 ps late at tt, more than the 25 ps from which it recentres. With the per-corner skew guesses now in blocks.py the second run is gone. A rerun at tt with them (`make loop`) took 189 s for the fit and 28.1 CPU-minutes for the whole bench, of which the settling run took 865 s. The transistor and settling runs do not depend on the fit, so their figures did not change, and step_error_pct went from 6.82 to 6.80% with pfd_offset_s at -0.45 ps.

## With C1 at 16 pF and the tighter tolerances
`signoff sim signoff/rambist.toml loop --corner tt,ss,ff -j 3`, schematic, three loop benches and the pump and detector benches at three corners side by side on the 8 cores:

| run | tt | ss | ff |
|---|---|---|---|
| hold level, band search and staircase | 124 s | 128 s | 131 s |
| fit: pump, filter, drift, divider and detector | 241 s | 305 s | 308 s |
| transistor run | 480 s | 461 s | 498 s |
| settling run, reltol 1e-4 and xtrtol 7 | 942 s (175 cycles) | 717 s (139 cycles) | 943 s (161 cycles) |
| whole bench | 29.8 min | 26.8 min | 31.3 min |

The bench is still over its budget of 20 CPU-minutes at every corner. The settling run takes 5.4, 5.2 and 5.9 s of CPU a reference cycle, against 4.7 s at tt before.

## What did not help
Copies of the tt settling run before the new output stages, each against the run as the bench makes it (trtol 1 because the deck holds XSPICE devices, 50 ps steps):

| change | CPU per simulated us | lock_flag_us | largest change of a cycle's error | wander |
|---|---|---|---|---|
| none | 490 to 672 s | 0.836 | | 8.04 ps |
| `set xtrtol=7` | 429 s | 0.990 | 28.3 ps | 17.8 ps |
| `set xtrtol=3` | 475 s | 0.887 | 13.5 ps | 8.8 ps |
| 100 ps steps, `set xtrtol=2` | 467 s | 0.913 | 8.0 ps | 12.9 ps |
| 100 ps steps | 612 s | 0.900 | 10.1 ps | 10.9 ps |

A looser truncation limit saves up to a third of the time but moves the error by 8 to 28 ps and the lock flag by up to 24 cycles, so the run kept its settings then. Most of those moves turned out to be numerical noise at the default reltol, and the settling run now uses reltol 1e-4 with xtrtol 7 (loop-settling-tolerance.md). The transistor run takes a 4 ps step nearly everywhere (21,000 points in 83.7 ns), so it is limited by its step and not by the truncation error.

## Progress
The bench prints each run's start, end and CPU time on stderr, and the two long runs' simulated time and CPU time at every tenth of their length. signoff keeps stderr in the run's command.log, and `make loop` follows that file while `signoff sim` runs. signoff's start-up file sets norefvalue, which hides ngspice's progress and which an unset in the deck does not undo, so the long runs read a copy of that file without that line.

## Order of the runs
The settling run needs only the release timing from the transistor run's early window, not the model fit, so it now starts as soon as that window is written, and the fit follows beside both long runs with its own independent runs side by side (the divider, then the filter and drift beside the detector). The bench's wall time is then the search and staircase, the transistor run up to its early window, and the settling run, which is the longest. CPU time does not change with the order.

The band search then decides each pair of bits from three held runs side by side, so it takes two rounds where it took four, and the chain's runs keep the default priority while every other simulation runs at niceness 5, the transistor run from its early window on (ci-cost.md). `signoff sim signoff/rambist.toml loop` took 12.5 minutes at tt with the serial search, alone on the machine, and 12.5 minutes at ff with the two rounds, beside a model bench run for part of it. Both gave the figures of the CI runs.
