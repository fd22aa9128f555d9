# vctrl past the varactor's C-V minimum during acquisition

## What was seen
In the loop model's cold starts (model bench, parameters measured on the schematic), vctrl runs past the turn-over of the tuning table of the band in use during acquisition. The turn-over is the vertex of a parabola through the table's highest point and its neighbours. The loop still locks every time, at the nominal target and at all nine targets of the sweep over two band steps, but the margin that the design asks for is negative at tt and ff:

| corner | highest vctrl over the ten starts | turn-over of the searched band | least margin, each start against its own band |
|---|---|---|---|
| tt | 1.302 V | 1.276 V | -28 mV |
| ss | 1.252 V | 1.273 V | 24 mV |
| ff | 1.390 V | 1.243 V | -148 mV |

## Cause
The clamp compares vint, the C1 node, with about 1.12 V, so it stops the up current only once the filter's mean level has arrived there. Each up pulse during acquisition lifts vctrl_cp by up to Icp·R1, and through R3 vctrl follows part of that kick, so vctrl runs 0.1 to 0.3 V above vint for a few cycles at a time. The transistor loop shows the same, with vctrl at 1.34 V for tens of ns at tt.

## Status
Open. Past the turn-over the oscillator's gain changes sign, so a longer excursion could latch the loop at the rail. The model bench prints the peak and its margin to the turn-over at every corner (vctrl_peak_v and turn_over_margin_v), over the nominal cold start and the nine sweep targets.
