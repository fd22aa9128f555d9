# Whole transistor loop is too slow for a settling run

A 30 ns run of the whole transistor loop (646 MOSFETs, 3544 equations, 4 ps steps) took 194 s at tt, about 20 ms a time step with 3.3 Newton iterations a step. Settling from the release error to the last 32 reference cycles needs about 0.5 us after release, which is 125,000 steps or about 45 minutes a corner on a quiet machine, and more with the other corners beside it. KLU saved about 10%, device bypass nothing, and a looser reltol made it slower.

That is over the 30 minutes a corner allowed for the closed-loop run, so the loop bench uses the two runs that the specification allows in its place:

- a settling run with the behavioural oscillator and dividers (behavioural/), fitted at the same corner to three points of the transistor oscillator's tuning curve, the transistor vctrl load and the release latency measured in the transistor run, with every other block as transistors;
- ten reference cycles of the whole transistor loop, started from the preset band and vctrl, which show the count of 32 and a correction of the right sign.

Each figure of the loop bench names its run.
