# Pump pulse at loop close

The first preset run of the phase-step test started with vctrl at 1.78 V instead of the preset 0.58 V, and the error swung to -140 ps before it settled.

The pfd's up flag had been set by the last reference edge before loop close, because div_rst holds fb low and nothing clears the flag. When cp_en rose, the pump drove up until the first fb edge and the reset delay after it. In a normal loop close that is the clk_ctl delay, the divider latency and pfd_reset_s, under 1 ns. The test asked for the first edge 50 ps after the next reference edge, so the pulse lasted a whole reference period.

The model keeps this pulse in every loop close, because the transistor pfd does the same. The `--step-ps` option of a preset run now clears the pfd at the release and puts the first fb edge the given time after the next reference edge, so that the first cycle's error is the step alone.
