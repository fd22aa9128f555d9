# Preset of the loop runs

## Choice
Both loop runs and the model comparison start from the band that the controller's search picks at the hold level, with every filter node at that band's lock point from its tuning table. The step is then a phase step alone, set by where the controller releases div_rst against the reference. That is the "started in lock" of the transistor run.

## What the hold level would have given
We first preset vctrl to the hold level (0.854 V at tt), which is what a loop close after a real band search sees. Band 6 at tt then started 32 MHz fast. The phase error overshot to -197 ps, and C1 had to move by 0.25 V through the pump at small phase errors, so the tail decayed with about R1 C1. After 144 reference cycles the wander over the last 32 was still 19.9 ps, and lock rose 0.93 us after the release. A settling run that long would cost about 10 CPU-minutes at 20 ps steps, and the frequency step is the model's job in the cold-lock case.

## Hold
With force_band set, pll_ctl keeps hold low from reset through the loop close, so hold cannot drag vctrl away from the preset in the settling run. The transistor run keeps hold low as well. Its vctrl still moves, because the varactors take charge as the tank starts. At tt it is 3.6 mV above the preset at the release.
