# Bias core headroom

With pfet_01v8 devices in the PTAT mirror the diode needed about 1.1 V of source-gate voltage at 10 uA (L = 2 um). That left the degenerated core nfet with 30 mV across it, so it sat in triode and the core ran at 2 uA instead of 10 uA.

The mirror and every output copy now use pfet_01v8_lvt, which needs about 0.75 V. The degenerated nfet then has about 0.3 V of drain-source voltage at tt, and the core needs vdd above roughly Vbe plus 0.9 V, which holds at 1.71 V cold.
