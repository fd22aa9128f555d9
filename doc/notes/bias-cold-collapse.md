# Bias collapse at ss, 1.71 V and -40 °C

## What failed
ptat_bias gave 3.8 uA on ib_det at ss, 1.71 V and -40 °C against 10 uA at tt, and 8.4 uA on ib_vco against 20 uA. The pump reference ib_cp fell to 0.75 of its tt value at the same crossing. A transient from en at that crossing did not start at all: after 2 us every output was still under 0.1 uA.

## Cause
A DC operating point at the crossing (ptat_bias with the block input diodes on its pins) showed the core follower xmn2 in triode:

| node or device | value |
|---|---|
| mirror gate (ptat) | 0.881 V, so xmp1 needed 0.83 V of source-gate voltage at 4.2 uA (Vth 0.65 V, W/L = 4) |
| follower source (deg) | 0.816 V, a cold Vbe plus the drop on the resistor |
| xmn2 drain-source voltage | 65 mV against a saturation voltage of 82 mV |
| Delta-Vbe, emit1 - emit8 | 40 mV |
| deg - emit8, the voltage on the resistor | 22 mV |

In triode xmn2 needed 18 mV more gate-source voltage than xmn1, and that came out of the 40 mV of Delta-Vbe, so the core ran at 4.2 uA. The CTAT follower xmn3 sat the same way with 42 mV across it. The stack of a cold Vbe (0.83 V), the mirror's source-gate voltage (0.83 V) and the follower's saturation voltage does not fit in 1.71 V with a W/L = 4 mirror.

## Fix
- The pfet mirrors and their copies run at W/L = 32 (w = 32 um, l = 1 um, nf = 4), so the mirror needs less source-gate voltage.
- The followers are twice as wide (w = 40 um), which lowers the follower gate and leaves the mirror copy xmp2 more drain voltage.
- With those two alone the core still ran at 5.5 uA at the crossing, because the diode xmp1 had 0.71 V on its drain and xmp2 only 0.22 V, and the drain-induced barrier lowering of the 1 um lvt pair took the ratio of the pair to 0.84. A cascode from the Vbe copy now holds the drain of xmp1, and of every PTAT output, near the level of xmp2's drain.

At ss, 1.71 V and -40 °C the core now runs at 7.6 uA with 0.16 and 0.19 V on the drains of the pair and 0.13 V on xmn2 against a saturation voltage of 61 mV. The outputs give 0.75 (ib_det) to 0.87 (ib_cp) of their tt values there, and ib_det 7.6 uA against 3.8 uA before (doc/notes/bias-design.md).
