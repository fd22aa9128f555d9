# Clamp tripped on the pump's own kicks

The first whole transistor loop runs at tt started with a 1.37 ns phase error after release and never locked. The error grew to 1.85 ns over ten cycles and vctrl fell by 0.8 V, and the settling run with the behavioural oscillator failed the same way.

Cause: the clamp comparator watched out (vctrl_cp) directly. Each up pulse of a large error lifts out by Icp·R1 (about 8 V, cut at the rail), so the comparator tripped on every pulse and pulled the up cascode gate to vdd. That gate recovers through a narrow diode and a filter capacitor in tens of ns, so the following up pulses delivered almost nothing while the down overlap still worked, and the loop ran away downwards.

Fix: the comparator now sees out through a 200 kohm and 0.2 pF low pass (40 ns), so it follows the filter's mean level and not the kicks. When it trips, a nand with cp_en steers the up current to dump through the series and dump pfets that cp_en already uses, and the cascode gate is no longer touched. In a pfd, pump and filter run with fb held 1.4 ns late, C1 now charges steadily until the mean of out reaches the clamp and then holds, where the old clamp discharged C1 in slow bursts.
