# res_xhigh_po is silent in .noise

## What was seen
A lone sky130_fd_pr__res_xhigh_po_0p35 of 368 kohm, fed 1 uA, read 1.9 nV/√Hz in .noise with the signoff header of run Q, against the 78 nV/√Hz of 4kTR. res_high_po of every width read its 4kTR (29 nV/√Hz at 50.7 kohm), and a plain resistor too.

## Cause
The combined models give the body of res_xhigh_po a resistance that is an expression of its own voltage, and ngspice gives such a resistor no thermal noise. Only its plain end resistors are noisy.

## Effect and fix
The jitter estimate reads every device's noise from .noise, so run Q's figures leave out the tail filter (xfilter, 260 kohm), the varactor bias (xvbres, xrbp, xrbn), ptat_bias's xrcas and the pump's xrrep and xrcl. A hand estimate of the largest, the tail filter, is about 0.10 ps at tt (doc/jitter.md). The fix is a generator across every res_xhigh_po in the noise decks: a plain resistor of the same value, measured at the corner, drives a transconductance of 1/R, which adds 4kT/R of current noise and nothing at DC. It is written but not yet in the benches of this tree. New resistors whose noise matters (the tracking DAC's filter) are res_high_po.
