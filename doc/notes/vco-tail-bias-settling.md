# Slow settling of the tail bias

## What failed
A held run of band 7 at 0.7 V read 4.957 GHz over 6 to 12 ns, while the staircase sweep gave 4.974 GHz at the same point. A 30 ns run showed the frequency still rising by about 1 MHz per 4 ns at the end.

## Cause
The tail was 2176 um wide at l = 1 um, about 18 pF of gate on the mirror node, which the 100 uA diode drives with a time constant near 20 ns. When the oscillation builds up, the tail drain moves and couples into that node, and the tail current, the swing and with them the frequency recover at that slow rate. Every bench run starts the oscillator afresh, so the figures depended on when they were taken.

## Fix
The tail and its diode use l = 0.5 um at the same W/L, which cuts the gate area by four. The frequency now settles within about 1 MHz by 10 ns. The bench holds the first sweep level for 6 ns and measures held points over the second half of a 16 ns run.
