# res_xhigh_po has no thermal noise in .noise

## What was seen
The kit's combined model gives the body of sky130_fd_pr__res_xhigh_po as a resistor whose value is an expression of its own voltage (its voltage coefficient and the substrate term). ngspice gives such a resistor no thermal noise. Only the two heads, which are plain resistors, are noisy. A .noise run at tt of res_xhigh_po_0p35 with l = 175 (1.29 Mohm, fed from a current source) gave 1.93 nV/√Hz at 1 kHz, against 146 nV/√Hz for 4kTR, which is 38 dB low. res_high_po is a plain resistor model and gives 4kTR (61.8 nV/√Hz for res_high_po_1p41 with l = 1000, about 230 kohm).

## Effect on vco_track
The filter resistor of vco_track was first sized in res_xhigh_po (about 1.8 Mohm with 5 pF). Its noise at vtrack would have read about 40 dB low in the bench. xrf is res_high_po_0p35 with l = 932 (0.93 Mohm) on 9.8 pF instead, and the bench gives 127, 19.7 and 2.0 nV/√Hz at 1 kHz, 100 kHz and 1 MHz at tt, which is the expected 4kTR of xrf and the string below the filter's corner.

## Elsewhere
Every res_xhigh_po of the other blocks is silent in .noise in the same way: the tail filter (xfilter, about 260 kohm) and the varactor bias (xvbres, xrbp, xrbn) of vco_core, the gate bias of vco_buffer, the clock bias of div2_cml, xrcas of ptat_bias and xrrep and xrcl of cp. The jitter estimate of doc/jitter.md reads every device's noise from .noise, so it leaves out the thermal noise of those resistor bodies.
