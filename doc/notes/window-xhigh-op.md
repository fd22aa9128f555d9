# vint_window operating point at ss with low passives

## What failed
In the first vint_window the two hysteresis resistors at the ends of the divider were short res_xhigh_po_1p41 devices (l = 7.98 and 4.24, 11.8 and 6.3 kohm). The vint_window deck passed at tt, ss, ff and three crossings, but at ss_passive_low (ss, 1.71 V, 105 °C, low passives) every level measure failed and the supply source took in 167 uA. The operating point had htb at -127 V, ref_hi at -68 V and ref_lo at -31 V.

## Cause
The kit's res_xhigh_po body is multiplied by 1.1228 - 0.1228 √(1 + (1.304 V Efac)²), where V is the voltage across the body and Efac falls as 1/l. The factor turns negative once V exceeds about 9/(1.304 Efac), which is about 56 V for the 7.98 um device and over 800 V for the long divider sections. The operating-point search passed through that region and settled on a solution in which xrht has a negative resistance. It is a solution of the model only, and it appears at one corner because the search path depends on the corner.

## Fix
xrht and xrhb are res_high_po_0p35 (l = 11 and 5.4), a plain linear resistor model. Every divider section that remains res_xhigh_po is at least 147 um long. The deck now gives the expected levels at every corner and crossing. High_po and xhigh_po move differently with the corner and temperature, which changes the hysteresis by a fraction of a millivolt and leaves the levels' centres where they were.
