# pll_ctl

pll_ctl is the controller of Rambist, written in SystemVerilog and clocked by clk_ctl (the reference divided by 2, 77.76 MHz) and fb_half (77.76 MHz, unrelated in phase). It is not written yet. This note holds the rules that the RTL, its self-checking bench and the loop model must keep, so that the cases found while reviewing the plan are built in from the start.

## Start-up and band search

After reset the sequencer enables the bias, waits 0.5 us, enables the oscillator, holds vctrl at vsearch (hold high, cp_en low) and runs a 4-bit successive approximation from the MSB. A trial code waits 0.1 us, pulses div_rst and releases it on a clk_ctl edge, then races a 32-cycle clk_ctl window against 32 whole periods of fb_half. One flop captures the fb_half flag on the window's last clk_ctl edge and gets one more cycle to resolve. The fb_half counter is cleared asynchronously while div_rst holds its clock still.

- A search that ends at code 0 still slow, or at code 15 still fast, sets cal_fail, keeps the pump off and vctrl at vsearch, and never declares lock.
- Otherwise hold falls, div_rst pulses once more and the pump is enabled.
- Lock is declared after 32 clk_ctl cycles without a wide pulse and lost after 4 wide pulses within 16 cycles.
- Lock not declared within 4 us of loop close reruns the search once; a second time-out sets cal_fail.

## Reading the phase comparator

phase_det captures its latch on every falling edge of ref and keeps the previous capture in a second flop. Its output wide is the OR of the two, so a read on every rising clk_ctl edge sees each reference cycle's capture exactly once. pll_ctl must count one wide read as one wide pulse and must not add its own edge detection on wide, because two consecutive captures of 1 are two pulses.

## Monitor

The frequency monitor keeps a free-running Gray counter of fb_half edges and samples it into the clk_ctl domain every 512 clk_ctl cycles (1024 reference cycles, 6.584 us). A locked loop gives 512 +- 1 counts and a 1% error gives 5.12 counts more or less. freq_err is set when a full window differs from 512 by FTHR (default 3) or more.

- The window restarts with a fresh baseline at arming, after every div_rst, on monitor_en and on the reference's return, and only full windows are compared.
- A CLEAR write clears the selected sticky bits only. It must not restart the window, because a host that clears phase_err every few microseconds would otherwise keep a 1% error from ever reaching freq_err, and a single CLEAR late in a window moves the flag past 13.2 us.
- phase_err is sticky and is set by any wide read after lock.
- Both monitors are armed when lock is first declared and disarmed while the band search runs.

## Reference loss and recalibration

When the reference stops, clk_ctl stops and every code is held. A detector in the fb_half domain counts more than 4 fb_half edges without a synchronised clk_ctl toggle, sets ref_lost and drops lock. On the reference's return the window restarts and auto_recal is held off for 4 us.

A band calibrated at one temperature can run out of tuning range at the other end of the range while the code is held, and the resulting frequency error (well under 1%) never reaches the frequency flag. With auto_recal set, recalibration therefore starts on a frequency flag and also on lock lost and not regained within 4 us. The vco bench measures the held-code drift (drift_mhz, from -40 to 105 C at each corner), and the vctrl window budget must hold it.

## Registers

| address | name | fields |
|---|---|---|
| 0 | CTRL | start, auto_recal, force_band, monitor_en |
| 1 | BAND | forced code (write), calibrated code (read) |
| 2 | STATUS | lock, cal_done, cal_fail, lost_lock, ref_lost, freq_err, phase_err |
| 3 | CLEAR | write 1 to clear lost_lock, ref_lost, freq_err, phase_err |
| 4, 5 | FCOUNT | last monitor count, 11 bits |
| 6 | FTHR | frequency flag threshold, default 3 |

## Cases the bench and the model must hold

- a single wide pulse in an even and in an odd reference cycle after lock sets phase_err;
- a 1% error of either sign with phase_err cleared every 6 us is still flagged within 13.2 us;
- a CLEAR write at 11 us after the onset of a 1% error does not delay the flag past 13.2 us;
- a band calibrated at -40 C and run at 105 C, and the reverse, keeps lock or recalibrates with auto_recal set;
- a target above and below the bank ends in cal_fail.
