# Wander on the R1·C1 tail and C1 of 16 pF

## What was seen
With C1 at 48 pF the settling run's wander missed at tt (12.16 ps) and came within 2 ps of the limit at ff (9.67 ps). In both, the 32 cycles after the lock flag still lay on the tail that follows pull-in, rising by 0.29 and 0.26 ps a cycle (loop-wander-window.md). The loop model, fitted by the loop bench at tt and given the same preset and step, showed the same thing: 8.85 ps of wander, a slope of 0.285 ps a cycle and a mean error of -28.3 ps over the window.

## Cause
In a loop with an integrator, vint must come back to its start after a phase step, so the error's integral over the whole response is zero. The fast pull-in from a release error of 0.8 to 1.1 ns therefore leaves a tail of the other sign, with the same area. That tail decays with the filter's zero, R1·C1 (0.66 us, about 100 reference cycles, at 48 pF). The lock flag rises after 64 quiet reference cycles once the error is inside the comparator window, so it rises at about the same point on that tail whatever the step. The window then sees a drift of about 32 cycles times the error at lock divided by the tail's time constant.

A smaller step does not help. In the model at tt, a step of 600 ps in place of 927 ps brought the lock flag 66 cycles earlier, but the window held 8.38 ps. A shorter time constant does help. With the zero higher, the tail starts larger but has mostly decayed before the lock flag rises.

## Runs
These runs scaled only C1, by the factor in the first column, in each corner's parameter files: the model bench's files for cold lock, relock, the linear loop and the 100 us locked run, and the loop bench's files with its preset and step for the wander. The files came from the C1 48 pF netlists (tests/cases/params_*.txt and the loop runs of the clean-clone CI run of e5df9dc). Each result is `loop_model run` or `loop_model linear`.

| C1, scale and about | wander tt / ss / ff (ps) | worst phase margin tt / ss / ff (deg) | relock tt / ss / ff (us) | cold lock tt / ss / ff (us) |
|---|---|---|---|---|
| 1, 48 pF | 8.85 / 4.13 / 8.04 | 67.8 / 63.1 / 71.1 | 2.11 / 2.54 / 1.42 | 3.29 / 4.21 / 4.03 |
| 0.75, 36 pF | 8.90 / 6.04 / 6.97 | 66.8 / 62.4 / 69.5 | 1.80 / 2.20 / 1.23 | 3.53 / 4.11 / 3.86 |
| 0.5, 24 pF | 7.15 / 7.51 / 4.10 | 64.7 / 61.1 / 66.4 | 1.46 / 1.80 / 1.01 | 3.55 / 3.89 / 3.68 |
| 0.375, 18 pF | 4.66 / 6.83 / 1.75 | 62.6 / 59.8 / 63.3 | 1.30 / 1.58 / 0.90 | 3.54 / 3.76 / 3.60 |
| 0.33, 16 pF | 3.59 / 5.84 / 0.85 | 61.5 / 59.1 / 61.5 | 1.23 / 1.49 / 0.86 | 3.53 / 3.71 / 3.56 |
| 0.29, 14 pF | 2.33 / 4.83 / 0.28 | 60.2 / 58.3 / 59.5 | 1.17 / 1.42 / 0.82 | 3.53 / 3.66 / 3.54 |
| 0.25, 12 pF | 1.05 / 3.47 / 0.06 | 58.4 / 57.2 / 57.0 | 1.12 / 1.35 / 0.79 | 3.51 / 3.60 / 3.51 |

Bandwidth moved by less than 0.1 MHz over the table. No locked run of 100 us read a wide pulse. At ss the lock flag rises earlier on the tail, so there the wander first grows as C1 falls and then shrinks.

## Fix
C1 is one MIM unit of 100 by 80 um, 16 pF. That puts the zero near 720 kHz and keeps at least 59 deg of margin at every corner, 4 deg above the row. It also shortens relock and takes two thirds of the filter's MIM area away. The settling run also got a tighter tolerance, because its own numerical noise was of the same size as the margin left at ss (loop-settling-tolerance.md).

On the new netlists, with the settling run's final tolerances (`make model-params` and `signoff sim signoff/rambist.toml loop --corner tt,ss,ff -j 3`, schematic):

| corner | wander (ps) | slope (ps/cycle) | lock flag (us) | model agreement (%) | phase margin (deg) | relock (us) | cold lock (us) |
|---|---|---|---|---|---|---|---|
| tt | 3.75 | 0.114 | 0.913 | 12.6 | 61.5 | 1.24 | 3.53 |
| ss | 6.44 | 0.192 | 0.682 | 5.1 | 59.2 | 1.50 | 3.71 |
| ff | 1.27 | 0.012 | 0.823 | 7.4 | 61.7 | 0.86 | 3.56 |

The settling run's wander lies within 0.6 ps of the model's at every corner. Model agreement at tt went from 6.8 to 12.6% of the step. The largest gap, 117 ps, falls at cycle 27, where the error crosses zero at the end of the slew, so a small shift in time makes a large gap there.
