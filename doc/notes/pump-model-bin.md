# Pump replica cascode and the model bins

An nfet_01v8 of w=6 l=0.5 nf=3 stops ngspice with "Fatal: Pclm is not positive" in the tt models, while w=4 nf=2, w=10 nf=5 and w=12 nf=6 at the same length run. The first replica cascode used that size and the deck did not simulate.

The replica cascode is now w=12 nf=4 (3 um fingers), the same finger width as the main cascode (w=120 nf=40), so the two keep the same current density. Any new nfet near 2 um fingers at l=0.5 should be tried in a one-device deck first.
