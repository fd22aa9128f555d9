# First search trial below vsearch

In a model cold start with a parameter file made from the README's tt figures (hold path 1.5 kΩ, not measured), vctrl stood at 0.796 V during the first trial of the band search, 64 mV below vsearch. The later trials saw 0.830, 0.846 and 0.854 V.

hold rises together with osc_en, 0.1 µs before the first trial, and C1 (40 pF) then charges from 0 V through R1 and the hold path with a time constant near 0.7 µs. vctrl_cp divides between vsearch and vint, so the oscillator runs slow during the first trials. With a gain near 110 MHz/V the MSB decision moves by about 0.14% of the target, or 0.2 band step.

It stays within the 0.25% that the logic cases allow for the search's resolution, and a target just below a band's frequency at vsearch can then land one band higher in frequency, which still reaches it.

Fix: pll_ctl now raises hold one edge after bias_en, so C1 charges during the 0.5 µs bias wait as well. With a 0.7 µs time constant that still leaves about 40% of the initial difference at the first trial, so the pump's hold path must also drive vint directly (a second hold gate on the C1 node), which brings the time constant down to the hold source into C1, near 0.1 µs.
