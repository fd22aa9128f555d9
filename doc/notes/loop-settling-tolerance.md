# Numerical noise in the settling run

## What was seen
The even and odd alternation in the settling run's wander window (loop-wander-window.md) is not steady. At tt its size went from 1 to 3 ps over cycles 101 to 127, to 4 to 5 ps over cycles 128 to 149, and back to 2 to 4 ps, with single cycles off by 3 to 4 ps. The fb periods of the last 20 cycles alternated by 2 to 4 ps. That is 0.05% of a reference period, which would need about 19 mV of vctrl over a whole cycle, and the vctrl read before each reference edge alternated by only 1.4 mV. The reference edges at the pfd alternated by 0.6 ps. So most of it lay in how fb's edge was computed, not in the loop.

The first cycles after the release showed the same thing. Take the second difference of the error from cycle to cycle, which takes out the smooth pull-in. Over cycles 3 to 10 of the tt run in CI it swung by up to 4.7 ps. Over the same cycles of the ten-cycle transistor run it stayed within 0.7 ps, and that run takes 4 ps steps.

## Runs
Copies of the tt settling deck from the clean-clone CI run of e5df9dc ran to 0.215 us, which is the release and sixteen cycles, one ngspice thread each, with one change at a time. "Noise" is the standard deviation of the second difference over cycles 3 to 16. The CPU time is user time for the whole run.

| change | CPU (s) | time points | noise (ps) |
|---|---|---|---|
| none (reltol 1e-3, trtol forced to 1 by XSPICE, 50 ps steps) | 155 | 8551 | 2.18 |
| 200 ps largest step | 142 | | 2.66 |
| 10 ps largest step | 272 | | 0.58 |
| reltol 1e-4 | 278 | 15673 | 0.65 |
| reltol 3e-4 | 167 | 11531 | 1.13 |
| reltol 3e-4, xtrtol 7 | 111 | 7162 | 3.68 |
| reltol 1e-4, xtrtol 7 | 140 | 9346 | 1.13 |
| reltol 1e-4, xtrtol 3 | 167 | 11528 | 0.88 |
| reltol 1e-4, xtrtol 7, 200 ps largest step | 131 | 7315 | 1.37 |
| gear in place of trap | 194 | | 1.67 |
| no forced points at clk_ctl | 150 | | 1.18 |
| fb_half edges moved to fb's falling edge | 160 | | 1.30 |
| sharpness 25 in place of 49 | 155 | | 1.38 |

A 10 ps step and reltol 1e-4 both bring the noise down to that of the transistor run, and the two agree with each other within 1.7 ps on every cycle. The other changes only move the noise around. Which node carries the error was not traced. Looser truncation (xtrtol 7) at the default reltol had made whole runs differ by 8 to 28 ps (loop-runtime.md), and this noise is a likely share of that.

## Whole runs
The sixteen cycles after the release are the pull-in, where every node moves. In lock the cost and the noise came out differently, so whole tt and ss settling runs were copied from the first run of the bench with C1 at 16 pF (filter-c1-wander.md) and run to 32 cycles after the lock flag with one change each, six side by side. Here "noise" is the standard deviation of the second difference over the last 40 cycles, and the wander is taken over the last 32 by the same pairing of edges (within 0.1 ps of the bench's figure on the run that both read).

| tolerances | tt CPU (s) | tt noise (ps) | tt wander (ps) | ss CPU (s) | ss wander (ps) |
|---|---|---|---|---|---|
| reltol 1e-3, trtol 1 (as before) | 831 | 4.01 | 7.64 | 610 | 5.92 |
| reltol 3e-4, xtrtol 3 | 874 | 1.58 | 4.20 | | |
| reltol 1e-4, xtrtol 7 | 936 | 1.14 | 3.43 | 736 | 6.50 |
| reltol 1e-4, xtrtol 5 | 1011 | 0.80 | 2.76 | | |
| reltol 1e-4, xtrtol 3 (the bench's own run, with other benches beside it, so its CPU time is not comparable) | 1279 | 0.42 | 3.33 | 940 | 6.14 |

In lock the default tolerances leave 4 ps of noise from cycle to cycle at tt, which is most of the 7.64 ps there. At ss the tail sets the wander, and the tolerances move it by 0.6 ps.

## Fix
The settling run uses reltol 1e-4 and xtrtol 7, which is ngspice's own default in place of the 1 that XSPICE forces. Against the old tolerances that cuts the noise in lock from 4.0 to 1.1 ps at tt for 13% more CPU at tt and 21% at ss. xtrtol 5 took 8% more CPU than xtrtol 7 for 0.3 ps less noise. The transistor run keeps its settings, because its 4 ps steps already hold the noise within 0.7 ps.
