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
- The pfet mirrors and their copies run at W/L = 32 (w = 32 um, l = 1 um, nf = 4). At the crossing xmp1 now needs 0.71 V and xmn2 has 0.17 V across it against a saturation voltage of 56 mV.
- The followers are twice as wide (w = 40 um), which lowers the follower gate and leaves the mirror copy xmp2 0.22 V.

At ss, 1.71 V and -40 °C ib_buf, ib_cml and ib_cp now give 0.76 to 0.79 of their tt values, and they stay within 0.76 to 1.27 of tt at all twelve crossings (doc/notes/bias-design.md). ib_vco gives 13.9 uA there (0.67 of tt) and ib_det 6.2 uA (0.61), because they keep larger PTAT shares for the loop at ss and for the comparator delay (doc/notes/bias-vco-share-loop.md, doc/notes/bias-detector-share.md). The core itself still runs at 5.5 uA there, 0.47 of tt, because xmp2 has only 0.22 V of drain-source voltage against 0.71 V on the diode and the mirror ratio falls to 0.84. The Vbe share of each output carries it.
