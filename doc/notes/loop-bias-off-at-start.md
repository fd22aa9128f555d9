# Loop run started with the bias off

The first transistor loop run ramped en from 0 V at 1 ns and released div_rst about 15 ns later. The oscillator never started, the supply current stayed near 0.4 mA and the bench stopped with no oscillator edges.

Cause: ptat_bias takes about 0.3 to 0.5 us to reach its operating point from en (0.19 V on ib_vco at 5 ns, 0.59 V at 50 ns, 0.853 V at 500 ns, in a tt run of ptat_bias with diode loads). The oscillator tail had no current at release. That start-up fits the sequencer's 0.5 us wait, so it is no fault of the loop.

Fix: the loop bench starts with en high, so the operating point already holds the bias, and resets its controller flops with their own reset_b instead.
