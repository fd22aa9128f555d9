# First search trial below vsearch

In a model cold start with a parameter file made from the README's tt figures (hold path 1.5 kΩ, not measured), vctrl stood at 0.796 V during the first trial of the band search, 64 mV below vsearch. The later trials saw 0.830, 0.846 and 0.854 V.

hold rises together with osc_en, 0.1 µs before the first trial, and C1 (40 pF) then charges from 0 V through R1 and the hold path with a time constant near 0.7 µs. vctrl_cp divides between vsearch and vint, so the oscillator runs slow during the first trials. With a gain near 110 MHz/V the MSB decision moves by about 0.14% of the target, or 0.2 band step.

It stays within the 0.25% that the logic cases allow for the search's resolution, and a target just below a band's frequency at vsearch can then land one band higher in frequency, which still reaches it. It is still open: raising hold with bias_en would charge C1 during the 0.5 µs bias wait. How far the schematic moves follows from the measured pump_hold_ohm.
