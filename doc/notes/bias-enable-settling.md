# Slow bias start from en

## What failed
pll_ctl waits 0.5 us after bias_en before osc_en. In a transient of ptat_bias from en with the block input diodes on its pins, ib_vco took 451 ns at tt to come within 0.25% of its final value, which is about 1 MHz of oscillator frequency. At ss, -40 °C and 1.71 V the old core did not start at all within 2 us. After the mirror was widened for headroom (doc/notes/bias-cold-collapse.md) the old start-up took 1.5 us at tt, and with a long mirror (l = 2 um, w = 64 um) still 440 to 510 ns.

## Cause
The kick device was an nfet from the mirror gate into the follower gates. Its source sat near 1 V, so body effect left it a few uA, and that current alone had to pull down the mirror gate, which carries every pfet of the mirror and its output copies (several pF). While the mirror gate sat above vdd less a threshold, the pfets gave no loop gain, and the core crept up through a long stall near 40% of its current. A kick from the mirror gate straight to ground turned the core on, but it stopped as soon as the sense copy won, before the follower gates had risen, and the core fell back once before it recovered.

## Fix
- The kick is now a pfet from vdd into the follower gates, gated by the sense node itself behind an enable header. It gives tens of uA, turns the core pair on, and the pair pulls the mirror gate down. The inverter between sense and kick is gone.
- The mirror uses l = 1 um at W/L = 32, which keeps the capacitance on the mirror gate at a quarter of the l = 2 um version.

From en, every output now comes within 0.25% of its final value in 108 to 293 ns at the twelve crossings, the longest at ss, -40 °C and 1.71 V (ib_vco takes 287 ns there). The cascodes on the PTAT outputs (doc/notes/bias-cold-collapse.md) added about 60 ns to the slowest crossing. An oscillator held at band 7 and 0.824 V comes within 1 MHz of its final frequency 190 ns after en at tt, 224 ns at ss, 105 °C and 1.71 V, and 232 ns at tt, -40 °C and 1.71 V (one 360 ns transient from en each, 4 ps steps, frequency in 0.6 ns windows every 2 ns). At ss, -40 °C and 1.71 V it does not start from en (doc/notes/vco-ss-cold-start.md). Twice the slowest bias settling is 0.59 us, just over pll_ctl's wait of 0.5 us (BIAS_WAIT in rtl/pll_ctl.sv), which was not changed here.
