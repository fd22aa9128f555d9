# Slow settling after the release step

## What was seen
With the measured tuning table in the settling run, the loop at tt no longer settled within 40 cycles. From the 929 ps start error the phase error fell by about 40 ps a cycle, crossed zero at cycle 26, undershot to -56 ps at cycle 32 and then crept back towards its static value of about 35 ps over some 200 cycles. pll_ctl declared lock at cycle 106 (0.68 us), and the wander over the 32 cycles before that was 13.7 ps.

## Cause
The start error drives vctrl to 1.47 V within five cycles, past the peak of the tuning curve at 1.26 V, where the oscillator runs at most 34 MHz (0.69%) above the target. That caps the correction at about 44 ps a reference cycle, and the transistor run shows the same slope. For the 25 cycles of the slew the pump is up for most of each cycle, so C1 charges well past the lock point. Only the small errors after the undershoot can take that charge back, so the last part of the settling follows R1 C1 and the zero rather than the loop bandwidth. The quadratic oscillator used before kept rising past 1.26 V, pulled in faster and hid this tail.

A run of 280 cycles after the release (outside CI, same preset) gave this wander over the last 32 cycles:

| cycles after release | 106 | 120 | 140 | 160 | 200 | 240 | 280 |
|---|---|---|---|---|---|---|---|
| wander (ps) | 13.9 | 11.1 | 7.9 | 6.9 | 5.4 | 2.4 | 2.0 |

## Fix
The settling run then lasted until pll_ctl declared lock and 32 reference cycles more, and the wander was taken over those (128 cycles more since 9b526c4, loop-start-drawn-cells.md). Lock needs 32 quiet reads of wide, so the window starts after the error has stayed under the comparator threshold for 64 cycles. At tt the window is cycles 107 to 139 and the wander 7.98 ps.

The tail itself is open. It sets how long the loop takes to reach its static error after every loop close, and it grows with the release error (about 0.93 ns at tt, set by the clk_ctl delay, the controller's flop and the divider's first-edge latency) and with how close the lock point sits to the top of the tuning curve.
