# Flat oscillator tail against the loop at ss

## What failed
With ib_vco mixed flat over temperature (28% PTAT, 19.9 uA at tt), the held-code drift came down to the devices' own -98 MHz, but the model bench missed two rows (`signoff sim signoff/rambist.toml model --corner tt,ss,ff -j 3 --samples 0`):

| corner | phase margin | bandwidth | ib_vco |
|---|---|---|---|
| tt | 61.4° | 2.99 MHz (band 8) | 19.9 uA |
| ss | 54.6° | 5.21 MHz | 16.7 uA |
| ff | 61.3° | 3.17 MHz | 24.2 uA |

With the earlier PTAT ib_vco the same bench gave 61.5° and 3.91 MHz at tt and 59.2° and 4.45 MHz at ss.

## Cause
At ss the corner is hot, so the PTAT bias used to give the oscillator 1.12 times its tt current. The flat mix gives 0.84 times there, because ss also has the high resistors. The smaller tail current lowers the swing, the varactor's large-signal C-V gets steeper and Kvco at the lock point rises (143 to 160 MHz/V in the worst band against 133 before), which raises the bandwidth and takes phase margin. The model bench's gain grows by about 0.12 MHz of bandwidth and loses 0.73° of phase margin per uA less tail reference at ss.

At tt the worst band is a band whose lock point lies just inside the vctrl window. With the PTAT bias band 8 reached the target 19 mV above the pump clamp and band 5 below 0.3 V, and a frequency shift of 2 MHz up or about 8 MHz down brings one of them into the window with its low edge gain. 0.5 uA less tail reference at tt is 10 MHz.

## Fix
ib_vco takes 60% PTAT and 20.6 uA at tt, which gives 20.0 uA at ss and 22.0 uA at ff. The model bench then gives:

| corner | phase margin | bandwidth | cold lock | relock |
|---|---|---|---|---|
| tt | 61.3° | 3.80 MHz | 3.51 us | 1.16 us |
| ss | 57.9° | 4.76 MHz | 3.64 us | 1.26 us |
| ff | 61.4° | 3.40 MHz | 3.57 us | 1.11 us |

The price is drift: the model bench measures -263 ppm/K at tt, against -469 ppm/K with the PTAT bias and -131 ppm/K with the flat mix. ib_vco also reaches 1.42 times tt at ff, 105 °C and 1.89 V.

A tail reference cannot give both. Every share of ptat_bias is a voltage over a poly resistor, so at the ss corner, which is hot and has high resistors, only a positive temperature coefficient can hold the tail current. The drift could come down further only with a tank whose frequency and gain depend less on the tail current (about -20 MHz per uA at band 7), or with a loop whose bandwidth window is less tight at ss.
