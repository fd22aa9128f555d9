# Wander window on the settling tail

## What was seen
The wander row took the peak-to-peak phase error over the 32 reference cycles after pll_ctl declared lock, and the settling run ended with that window (until 9b526c4, loop-start-drawn-cells.md). With the matched fb and ref output stages, the hold path on vint and C1 at 48 pF, the window at tt still lies on the tail that follows pull-in (loop-slew-settling.md). The bench now prints the least-squares slope of the error over the window (wander_slope_ps_cycle), so the window's state is on record at every corner.

`signoff sim signoff/rambist.toml loop --corner C` (tt through `make loop`), schematic:

| corner | band, preset | lock_flag_us | phase_wander_ps | slope (ps/cycle) | mean error (ps) |
|---|---|---|---|---|---|
| tt | 7, 0.817 V | 0.836 | 12.16 | 0.286 | -28.2 |
| ss | 4, 0.580 V | 0.502 | 7.16 | 0.139 | -17.3 |
| ff | 10, 0.676 V | 0.836 | 9.67 | 0.258 | -27.4 |

None of the three windows is settled. At tt the slope alone moves the error by about 9 ps across the window, so the row misses there (12.16 ps) on the settling tail. At ff the wander is 9.67 ps, within 2 ps of its 10 ps limit, and the tail still rises by 0.26 ps a cycle. At ss the window holds 7.16 ps with the tail rising by 0.14 ps a cycle.

## Longer run
A copy of the tt settling run (same deck before the stage0_n sharpness was matched, window extended by 128 cycles, outside CI) gave this wander over successive 32-cycle windows:

| window ends at cycle | 165 | 197 | 229 | 261 | 293 |
|---|---|---|---|---|---|
| wander (ps) | 10.36 | 10.65 | 12.49 | 9.91 | 9.70 |
| slope (ps/cycle) | 0.269 | 0.229 | 0.188 | 0.085 | 0.059 |
| mean error (ps) | -27.8 | -20.8 | -14.7 | -10.3 | -7.5 |

Lock came at cycle 133. The slope falls to 0.06 ps a cycle by cycle 293, but the wander stays near 10 ps. The rest is an alternation between even and odd reference cycles of about 4.7 ps over the last window (even cycles -9.8 ps on average, odd cycles -5.1 ps), with single cycles off by 3 to 4 ps on top. It follows clk_ctl, which toggles on every other reference edge. Before the matched output stages the same alternation was 0.4 ps at tt and 3.1 ps at ss.

## Attempt on the time steps
The settling run forces 2 ps time points around the clk_ctl crossing, which falls inside the pump pulses of every other reference cycle only. To test whether those fine steps made the alternation, a run at tt placed the same points after every reference edge (signoff sim loop --corner tt, the wander window and everything else unchanged). The wander rose to 14.53 ps and the slope to 0.33 ps a cycle, and the alternation over the window stayed at 3.9 ps once the slope was taken out. The fine steps are therefore not its cause, and the bench keeps them at clk_ctl edges only. That run also took 1079 s of CPU for the settling run against 776 s.

## Third attempt
Two causes were found and mended, each in its own note:

- Most of the alternation and the single odd cycles were numerical noise of the settling run at the default reltol. The second difference of the error swung by up to 4.7 ps from cycle to cycle, where the ten transistor cycles stayed within 0.7 ps (loop-settling-tolerance.md).
- The tail is the other lobe of the pull-in, and it decays with R1·C1. The lock flag rises at about the same point on it whatever the step, so only a faster tail helps. C1 went from 48 to 16 pF (filter-c1-wander.md).

With both, the wander is 3.75, 6.44 and 1.27 ps at tt, ss and ff, and the slopes are 0.114, 0.192 and 0.012 ps a cycle. Those are `signoff sim signoff/rambist.toml loop --corner tt,ss,ff -j 3` on the final netlists, schematic. The row is met at every corner.

## Status before the third attempt
The row misses at tt and passes within 2 ps of its limit at ff, both on a loop that is not settled, and at tt a settled loop would still sit near the limit because of the alternation. No circuit was changed for it. Two things are open:

- the tail itself, which follows R1·C1 after the 0.93 ns release error and takes some 250 cycles to flatten at tt,
- the source of the even and odd alternation, which may be clk_ctl's flop in ref_buf acting on ref or the settling run's time-step breakpoints, which sit around every other reference edge.

CPU time of the longer run: 1412 s for 293 cycles.
