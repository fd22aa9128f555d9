# Monitor comparison and setup at ss

The first frequency monitor compared each window on the edge that ended it. The path ran from u_sync_fb_count through the Gray decode, the subtraction of the baseline, the distance from 512, the comparison with FTHR and the calibration start that a frequency flag gives with auto_recal, into the sequencer's flops. Mapped to sky130_fd_sc_hd at ss_100C_1v60 and timed in OpenSTA with ideal clocks and no wires, as in doc/pll_ctl.md, that path missed setup on clk_ctl by 1.55 ns (14.21 ns of arrival against 12.67 ns required).

The window's count now goes to FCOUNT on the edge that ends the window, and the comparison reads FCOUNT on the next edge. The flag and the recalibration come one clk_ctl cycle (12.9 ns) later, which the detection time absorbs. The same estimate then gives 2.05 ns of setup slack on clk_ctl and 5.36 ns on fb_half.

We did not register the decoded count after the synchroniser instead. The count must reach the window logic on the same edge as loss_event, which comes through u_sync_ref_loss with the same two stages. One more stage on the count would let the window that restarts at the reference's return take its baseline from before the gap, and the next window would read the gap's fb_half edges as a frequency error.
