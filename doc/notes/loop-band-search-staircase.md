# Band search in one staircase reads the bank wrong

## What was seen
To save three runs, the loop bench tried all 16 codes at the hold level in one transient, 1.9 ns a code. Code 8 read 4.990 GHz there against 4.945 GHz in a run of its own, and codes 4 and 12 read 10 to 20 MHz off as well. The search then picked band 8, two bands away from the right one.

## Cause
When a bank unit turns off, its floating plates start near ground and only the weak pull-ups (w = 0.42 um, l = 1 um) take them back to vdd, far slower than 1.9 ns. Until then the off unit's switch junctions are less reverse biased and its capacitance differs from the settled one. The codes where several units turn off at once (3 to 4, 7 to 8, 11 to 12) were worst.

## Fix
The loop bench runs the search as the controller does, one held run a trial. Each lasts 12 ns and is measured over its last 5 ns, where the start-up of the tail bias leaves the frequency within about 1 MHz of its settled value.

In a real search pll_ctl waits SETTLE_WAIT (0.1 us) after each code change before its count, which the plates need. That wait is left as it is.
