# Clamp tripped on the pump's own kicks

The first whole transistor loop runs at tt started with a 1.37 ns phase error after release and never locked. The error grew to 1.85 ns over ten cycles and vctrl fell by 0.8 V, and the settling run with the behavioural oscillator failed the same way.

Cause: the clamp comparator watched out (vctrl_cp) directly. Each up pulse of a large error lifts out by Icp·R1 (about 8 V, cut at the rail), so the comparator tripped on every pulse and pulled the up cascode gate to vdd. That gate recovers through a narrow diode and a filter capacitor in tens of ns, so the following up pulses delivered almost nothing while the down overlap still worked, and the loop ran away downwards.

A first fix low-passed out (200 kohm and 0.2 pF) before the comparator. That stopped the trips on single kicks, but the mean of out is the C1 voltage plus R1 times the mean pump current, about 1.7 V above C1 for a sustained 1.4 ns error, so the clamp still blocked acquisition from large errors.

Fix: loop_filter brings out its C1 node as vint, and the comparator compares vint with vclamp. vint carries the loop's integrated state without the kicks, which is what must stay below the varactor's C-V minimum. When it trips, a nand with cp_en steers the up current to dump through the series and dump pfets that cp_en already uses, and the cascode gate is no longer touched, so the first up pulse after the clamp lets go is a full one.
