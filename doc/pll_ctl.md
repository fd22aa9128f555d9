# pll_ctl

pll_ctl is the controller of Rambist. It brings up the bias and the oscillator, picks the band with a 4-bit successive approximation and the pump current for that band, closes the loop, declares and watches lock, steps the oscillator's tracking code to keep vint inside its window, and holds the register block. It is synthesisable SystemVerilog in `rtl/pll_ctl.sv`, with the two-flop synchroniser `rtl/sync_2ff.sv` and the reset synchroniser `rtl/reset_sync.sv`.

Two clocks drive it. clk_ctl is the reference divided by 2 (77.76 MHz). fb_half is the oscillator divided by 64 (77.76 MHz in lock, unrelated in phase) and stops while div_rst is high, while the oscillator is off, and whenever the divider stops. Each clock has its own reset synchroniser, which asserts with rst_n and releases on the second edge of its clock.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk_ctl | in | 1 | ref / 2, 77.76 MHz |
| fb_half | in | 1 | oscillator / 64 |
| rst_n | in | 1 | asynchronous reset, active low |
| wide | in | 1 | phase_det output, read on every rising clk_ctl edge |
| vint_hi | in | 1 | vint_window comparator, high while vint is above about 0.95 V, asynchronous |
| vint_lo | in | 1 | vint_window comparator, high while vint is below about 0.45 V, asynchronous |
| reg_addr | in | 4 | register address, synchronous to clk_ctl |
| reg_write | in | 1 | write strobe |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | addressed register, combinational from flops |
| bias_en | out | 1 | ptat_bias enable |
| osc_en | out | 1 | vco_core enable |
| tail_fast | out | 1 | vco_core tail filter bypass, high from reset until the bias wait ends |
| band | out | 4 | bank code, band[3] is the MSB (8 units), a larger code gives a lower frequency |
| track | out | 5 | vco_track code, a larger code gives a higher frequency |
| icp | out | 2 | cp current code, 2 is the nominal current |
| hold | out | 1 | cp holds vctrl at vsearch |
| cp_en | out | 1 | pump enable |
| div_rst | out | 1 | holds div8 just before fb and fb_half rise |
| lock | out | 1 | STATUS.lock |

Every output except lock and reg_rdata comes straight from a clk_ctl flop.

## Timing parameters

The module parameters carry the product values. A bench may shorten BIAS_WAIT when the bias is already on, and must say so. OSC_WAIT must then be shortened too, because it has to stay below BIAS_WAIT.

| parameter | value | time at 77.76 MHz | use |
|---|---|---|---|
| BIAS_WAIT | 56 | 0.72 us | bias_en to the first trial, at least twice the slowest settling of the bias bench |
| OSC_WAIT | 28 | 0.36 us | bias_en to osc_en, from 1 to BIAS_WAIT - 1 |
| SETTLE_WAIT | 8 | 0.10 us | div_rst high before each trial and at loop close (at least 2) |
| WINDOW | 32 | 0.41 us | race window in clk_ctl cycles and in whole fb_half periods |
| LOCK_QUIET | 32 | 0.41 us | quiet reads that declare lock |
| LOSS_READS, LOSS_SPAN | 4, 16 | | wide reads within a span of reads that lose lock |
| TIMEOUT | 311 | 4.00 us | lock time-out, relock wait before auto_recal, hold-off after a reference gap |
| REF_LOSS_EDGES | 4 | | fb_half edges tolerated without a change of the reference count |
| MONITOR_CYCLES | 512 | 6.584 us | frequency monitor window |
| TRACK_SETTLE | 2048 | 26.3 us | consecutive comparator reads for one tracking step, and the least time between steps (at least 2) |

## Start-up

After reset the sequencer starts by itself. bias_en rises on the first clk_ctl edge after the reset synchroniser releases, osc_en rises OSC_WAIT cycles later, and the first calibration starts BIAS_WAIT cycles after bias_en. tail_fast is high from reset and falls on the edge that ends the bias wait. Nothing raises it again before the next reset, so start writes, time-out retries, automatic recalibrations, reference gaps and force_band all leave it low. div_rst is high from reset, so fb_half stays still until the first trial releases it. cp_en stays low. With force_band clear, hold rises with bias_en, so vctrl sits at vsearch for the whole search. Raising hold at the start of the bias wait matters because vint follows vsearch only through R1 (R1·C1 was about 0.7 us with C1 at 48 pF, 0.22 us now; cp's second hold gate on vint now drives it too), and a vint still far below vsearch at the first trial pulls vctrl_cp down through the hold source and biases the MSB decision (doc/notes/model-search-vint.md). With force_band set, hold stays low.

The bias wait is set from the bias bench. From en, ptat_bias brings the oscillator's inputs within 0.1% of their final values, and the oscillator then comes within 1 MHz of its final frequency, in at most 0.274 us over tt, ss and ff at -40 and 105 °C and 1.71 and 1.89 V, the slowest at ss, -40 °C and 1.71 V (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff`, schematic of a59f785). BIAS_WAIT (56 cycles, 0.72 us) is more than twice that, and the bias bench's settling row holds the settling to half of it. A first trial on a bias that has not settled can flip the MSB decision, which a successive approximation never undoes: at tt an oscillator 30 MHz high through the first trial costs a time-out and a second search, and lock comes at 10.0 us (`loop_model run tests/cases/params_tt_27c.txt --osc-offset 30e6:1.3`). The logic case bias_offset_tt holds the oscillator 1 MHz high, the settling row's bound, through the first trial and still ends on the rule's band.

vco_core low-pass filters the gates of its tail-current mirror, with a corner near 130 kHz and a time constant of about 1.3 us, longer than the whole bias wait. An NMOS switch across the filter resistor bypasses the filter while tail_fast is high. osc_en therefore rises OSC_WAIT cycles (0.36 us) after bias_en, on a bias that has settled, and the oscillator has the second half of the wait to settle through the bypassed filter. tail_fast falls when the first trial starts, which keeps its old edge, so the cold-lock time does not change. The loop model starts the oscillator on osc_en and bias_en alone, and the earlier osc_en changes no logic case, because div_rst holds fb_half still until the first trial.

The cold start follows from the parameters. The table counts clk_ctl edges after rst_n rises.

| event | edge | time |
|---|---|---|
| bias_en rises, hold rises one edge later | 3 | 0.04 us |
| osc_en rises | 31 | 0.40 us |
| tail_fast falls, first trial | 59 | 0.76 us |
| loop close (cp_en rises), four trials | 235 | 3.02 us |
| loop close when code 0 needs its own trial | 277 | 3.56 us |
| earliest lock after a four-trial search | 267 | 3.43 us |
| cal_fail for a target above the bank | 269 | 3.46 us |
| cal_fail for a target below the bank | 210 | 2.70 us |

## Band search

The search decides one bit per trial, from band[3] down to band[0]. A trial sets the band to the kept bits plus the trial bit and waits SETTLE_WAIT cycles with div_rst high. It then releases div_rst on a clk_ctl edge and races two counts from that edge:

- clk_ctl counts WINDOW cycles.
- fb_half counts WINDOW + 1 rising edges, that is WINDOW whole periods from the first edge after release, and then sets race_done.

The first fb_half edge starts the count, so only the fixed release latency of the divider (about 0.2 ns) biases the threshold, and not a whole or half period. u_sync_race_done samples race_done on every clk_ctl edge. Its first stage takes the flag on the window's last edge (WINDOW cycles after release), its second stage gives that sample one more cycle to resolve, and the sequencer reads it on the next edge. A trial takes SETTLE_WAIT + WINDOW + 2 = 42 cycles (0.54 us).

A set flag means the oscillator is fast, so the trial bit is kept, because more capacitance lowers the frequency. The search therefore ends on the largest code that is still at or above the target at vsearch.

The race counter and race_done are cleared asynchronously by fb_enable, a clk_ctl flop that is low while div_rst holds fb_half still. fb_enable rises one clk_ctl cycle before div_rst falls, while fb_half is still held, so the first fb_half edge never meets the counter's recovery window. The fb_half reset synchroniser is not used there, because it releases on fb_half edges inside the first trial.

A target outside the bank ends the search in cal_fail:

- The search ends at code 15 with the last trial still fast (target below the bank).
- Every trial was slow, so code 0 is tried as a fifth trial, and it is slow too (target above the bank).

With cal_fail the pump stays off, hold stays high (vctrl at vsearch), the band stays at 0 or 15, and lock is never declared. Only a start write or a reset leaves this state.

## Loop close and lock

After a successful search, hold falls and div_rst goes high once more for SETTLE_WAIT cycles with the pump off. div_rst is released on a clk_ctl edge, so the first fb edge follows a reference edge by the divider latency, and cp_en rises on the same edge. cal_done is set there.

The lock detector runs from that edge on. It registers wide on every rising clk_ctl edge and counts each read of 1 as one wide pulse.

- Lock is declared after LOCK_QUIET (32) consecutive reads of 0. The read taken on the release edge counts, and lock rises on the edge after the 32nd quiet read, so a loop that is quiet from the start locks 32 cycles after loop close.
- Lock is lost when a read of 1 makes LOSS_READS (4) reads of 1 within the last LOSS_SPAN (16) reads.
- After a loss, lock is declared again after 32 quiet reads.

phase_det captures its latch on every falling edge of ref and keeps the previous capture in a second flop. Its output wide is the OR of the two, so a read on every rising clk_ctl edge sees each reference cycle's capture exactly once. pll_ctl must count one wide read as one wide pulse and must not add its own edge detection on wide, because two consecutive captures of 1 are two pulses. wide goes straight into one flop (wide_read), which makes it a half-cycle path from the falling ref edge and keeps it short.

## Tracking

One calibration must hold lock from -40 to 105 °C. The band stays fixed after calibration, so the loop follows the oscillator's drift with vctrl, and vint, the loop filter's C1 node, follows vctrl. vint_window compares vint with two levels inside vctrl's window of 0.3 to 1.1 V: vint_hi is high while vint is above about 0.95 V and vint_lo while it is below about 0.45 V. pll_ctl steps the 5-bit code of vco_track, whose resistor DAC drives the tracking varactor in vco_core on vtrack through an RC filter of about 10 us. A higher code raises vtrack and the frequency, so the loop answers with a lower vctrl.

- track is 16 after reset and is set to 16 again on every calibration start: the first after the bias wait, a start write, a time-out retry and every automatic recalibration, with or without a forced band.
- Tracking runs while lock_state is set, TRACK.enable is set and the clk_ctl domain sees no reference loss (loss_event). lock_state is only set after lock has been declared, so the code is held during a search, during loop close and acquisition, and while lock is low.
- Each comparator is synchronised by its own sync_2ff (u_sync_vint_hi, u_sync_vint_lo). A counter counts the consecutive clk_ctl edges on which the synchronised comparators ask for the same step, that is one high and the other low. The code steps by one on the TRACK_SETTLE-th such edge and the count starts again from zero, so with a comparator held high the steps come every TRACK_SETTLE cycles (26.3 us). That leaves time for vtrack's filter to settle and for the loop to pull vint back.
- The count restarts when tracking stops, when neither or both comparators are high, and when the direction changes. Register writes, CLEAR among them, and the frequency monitor leave it alone.
- A step asked above 31 or below 0 leaves the code as it is and sets track_end. With auto_recal set, the same edge starts a calibration, as a frequency flag does, and the code returns to 16.

The steps follow from the synchroniser and the count. Edges are counted from the first rising clk_ctl edge after the comparator rises, with tracking already running.

| event | edge | time |
|---|---|---|
| synchronised comparator high | 2 | 0.03 us |
| first step | TRACK_SETTLE + 2 = 2050 | 26.36 us |
| each further step while the comparator stays high | TRACK_SETTLE later | 26.34 us later |
| first step after lock is declared, comparator already high | TRACK_SETTLE after the lock edge | 26.34 us |

When the reference stops, clk_ctl stops with it and the code is held. The clk_ctl domain learns of the gap from loss_event on the third edge after the return, which restarts the count and clears lock_state, so the next step comes at least TRACK_SETTLE cycles after lock is declared again. A step that was due on the first or second edge after the return still lands there, because nothing in the clk_ctl domain knows of the gap before loss_event. Its comparator samples were taken on the last edge before the gap and the first edge after it.

## Lock time-out

If lock is not declared within TIMEOUT cycles (4 us) of loop close, the calibration runs once more from the start. If the second attempt times out too, cal_fail is set, the pump is turned off and hold goes high. The retry budget is one per requested calibration (reset, start write or automatic recalibration). A reference gap while waiting for lock restarts the 4 us.

## Reference loss

When the reference stops, clk_ctl stops with it and every code is held, because nothing in the clk_ctl domain can change. The loss is detected in the fb_half domain:

- ref_gray, a 2-bit Gray count in clk_ctl, steps on every cycle and is synchronised into fb_half by u_sync_ref_gray.
- More than REF_LOSS_EDGES (4) fb_half edges without a change of the synchronised count set ref_missing.
- The lock pin is lock_state AND NOT ref_missing, so lock falls within about 8 fb_half periods (100 ns) of the last clk_ctl edge, without any help from clk_ctl.

When the reference returns, u_sync_ref_loss brings ref_missing into clk_ctl. The clk_ctl domain then sets ref_lost (sticky), sets lost_lock if lock was declared, clears lock_state and restarts lock detection, and holds auto_recal off for TIMEOUT cycles (4 us). It also returns loss_ack through u_sync_loss_ack, and only that acknowledge clears ref_missing. This way the lock pin never rises briefly between the flag clearing and lock_state clearing.

A gap during a trial makes the race meaningless, so the trial is repeated from its settle step. A gap while div_rst is high is not seen at all, because fb_half is still.

We use a Gray count rather than a single toggle because fb_half and clk_ctl rise within a fraction of a nanosecond of each other in lock. The synchroniser then samples the count on its own transition, and a toggle sampled there can read the same value for any number of edges, which looks like a stopped reference. A Gray count sampled on a transition reads as the old or the new value, so it cannot stand still for two edges while clk_ctl runs (doc/notes/ctl-ref-loss-aligned-clocks.md). Away from lock, a sweep of the sampling ratio (arithmetic, not a circuit run) gives at most 3 edges without a change for fb_half between about 25 and 250 MHz, against a threshold of 5. The whole bank lies between 73 and 85 MHz.

The edge count, the count synchroniser and the last sample are cleared by fb_enable while div_rst holds fb_half, and the first three edges after a restart are not counted, because they compare stale synchroniser stages (doc/notes/ctl-ref-loss-first-trial.md).

## Recalibration

A recalibration runs the whole calibration again (search, or forced band, then loop close). It starts:

- on a start write (CTRL bit 0) in any state after the bias wait
- with auto_recal set, when lock has been lost and not regained within TIMEOUT cycles (4 us) and the hold-off after a reference gap has run out
- with auto_recal set, when a monitor window sets freq_err (on the same edge)
- with auto_recal set, when a tracking step is asked above 31 or below 0 (on the same edge)

A band calibrated at one temperature can run out of tuning range at the other end of the range while the code is held, and the resulting frequency error (well under 1%) never reaches the frequency flag. That is why a lasting loss of lock also starts a recalibration. A tracking code at its end shows the same thing earlier, while lock still holds. The vco bench measures the held-code drift (drift_mhz, from -40 to 105 C at each corner), and the vctrl window budget must hold it.

A start write during the bias wait is ignored, since the calibration starts by itself at its end.

## Forced band

With CTRL.force_band set, a calibration skips the search and applies the forced code from the BAND register. hold stays low, and the loop closes exactly as after a search: div_rst is high for SETTLE_WAIT cycles with the pump off, and cp_en rises on the release edge. The lock time-out and its one retry apply as usual.

We read force_band and the forced code only when a calibration starts, that is at the end of the bias wait, on a start write, on the time-out retry and on an automatic recalibration. Writing force_band or BAND while the loop runs changes nothing in the running loop. In particular, setting force_band while locked leaves the calibrated code and the lock in place, and the forced code takes effect on the next start write. This lets a host prepare a forced code without disturbing a locked loop, and it means that a register write can never open the loop by itself.

hold stays low with a forced band, so vctrl starts from wherever the filter holds it. A forced band applied to a running loop keeps its vctrl, and a loop bench that starts from a preset vctrl is not pulled to vsearch.

## Pump current

icp sets cp's current. Code 2 gives the nominal current, and codes 0, 1 and 3 give 0.75, 0.875 and 1.125 of it. The loop bandwidth goes with Icp·Kvco. The band that a search ends on marks the process, because the held-code drift is smaller than a band step: on the committed parameter files ss locks on bands 5 to 7, tt on 7 to 9 and ff on 10 to 12 from -40 to 105 °C. ff has the least Kvco, so its bands take more current. At ss Kvco rises steeply across the window, from about 106 MHz/V where band 5 locks at 0.42 V to 162 MHz/V where band 6 locks at 0.75 V, so band 6 takes less current and band 5 keeps the nominal one. The parameter ICP_TABLE holds the code of every band (doc/notes/pump-code-by-band.md):

| band | icp | current |
|---|---|---|
| 0 to 5 | 2 | 1.0 |
| 6 | 1 | 0.875 |
| 7 to 9 | 2 | 1.0 |
| 10 to 15 | 3 | 1.125 |

icp is 2 from reset. It is set when the band is chosen, that is on the edge that ends a successful search (hold falls there) or on the calibration start with a forced band. The pump is off on both edges, so icp never changes under a running pump. A search that ends in cal_fail leaves icp as it was.

With ICP.force set when a calibration starts, icp takes ICP's forced code on that edge and keeps it through the calibration, whatever the band. ICP is read only at a calibration start, as force_band and BAND are, so a write to it never changes the current of a running loop. Code 0 is reached only by forcing it.

## Registers

Writes take effect on the clk_ctl edge. Writes in the first two clk_ctl cycles after rst_n rises are lost, because the clk_ctl domain is still held by its reset synchroniser.

| addr | name | bits | access | reset |
|---|---|---|---|---|
| 0 | CTRL | [0] start, [1] auto_recal, [2] force_band, [3] monitor_en | start writes 1 to recalibrate and reads 0, the rest read and write | 0 |
| 1 | BAND | [3:0] forced code on write, code on the band pins on read | read and write | 0 |
| 2 | STATUS | see below | read | 0 |
| 3 | CLEAR | [3] lost_lock, [4] ref_lost, [5] freq_err, [6] phase_err, [7] track_end | writing 1 clears that bit only, reads 0 | |
| 4 | FCOUNT_LOW | [7:0] of the last monitor count | read | 0 |
| 5 | FCOUNT_HIGH | [2:0] count bits 10:8 | read | 0 |
| 6 | FTHR | [7:0] frequency flag threshold | read and write | 3 |
| 7 | TRACK | read: [4:0] code on the track pins, [5] code at 0, [6] code at 31, [7] enable. Write: [7] enable, the other bits are ignored | read and write | enable 1, code 16 |
| 8 | ICP | read: [1:0] code on the icp pins, [7] force. Write: [1:0] forced code, [7] force | read and write | force 0, forced code 2, icp 2 |
| 9 to 15 | | | reads 0 | |

BAND reads the trial code during the search, the calibrated code after it and the forced code once applied. monitor_en enables the frequency monitor. FCOUNT holds the fb_half count of the last full window and keeps it while the monitor is off. FTHR at 0 flags every full window. Clearing TRACK.enable holds the code and clears its count, and setting it again starts a fresh count. ICP reads the code in use, so a forced code shows there only once a calibration has applied it.

| STATUS bit | name | set | cleared |
|---|---|---|---|
| 0 | lock | lock declared, and no reference loss in fb_half | loss of lock, reference loss, any calibration start |
| 1 | cal_done | loop closed after a search or with a forced code | calibration start, cal_fail |
| 2 | cal_fail | target outside the bank, or a second lock time-out | calibration start |
| 3 | lost_lock | lock falls on wide reads or on a reference loss (sticky) | CLEAR bit 3 |
| 4 | ref_lost | reference loss seen when the reference returns (sticky) | CLEAR bit 4 |
| 5 | freq_err | a full monitor window differs from 512 counts by FTHR or more (sticky) | CLEAR bit 5 |
| 6 | phase_err | a wide read after the first lock of a calibration (sticky) | CLEAR bit 6 |
| 7 | track_end | a tracking step asked above 31 or below 0 (sticky) | CLEAR bit 7 |

A calibration or a reset that opens the loop on purpose does not set lost_lock. Both monitors are armed when lock is first declared and disarmed when a calibration starts, so neither flag is set during the search. A set event and a CLEAR of the same bit on one edge leave the bit set, so no event is lost.

## Clock-domain crossings

| signal | from | to | synchroniser | why it is safe |
|---|---|---|---|---|
| rst_n | pin | clk_ctl | u_reset_ctl | asserts asynchronously, releases on the second clk_ctl edge |
| rst_n | pin | fb_half | u_reset_fb | as above on fb_half. Only ref_missing, u_sync_loss_ack and the monitor's count use it, and none acts before the first trial |
| race_done | fb_half | clk_ctl | u_sync_race_done | rises once per trial and then stays set until the next div_rst. The sample taken on the window's last edge has one cycle to resolve before it is used |
| fb_enable | clk_ctl | fb_half (asynchronous clear) | none | asserted and released only while div_rst holds fb_half still, and released one clk_ctl cycle before div_rst falls, so no fb_half edge meets its recovery time |
| ref_gray | clk_ctl | fb_half | u_sync_ref_gray | Gray code, so only one bit moves at a time and a metastable sample reads as the old or the new count. Only changes are counted, against a threshold of five edges |
| ref_missing | fb_half | clk_ctl | u_sync_ref_loss | a level held until loss_ack returns |
| loss_ack | clk_ctl | fb_half | u_sync_loss_ack | a level held until ref_missing falls (four-phase handshake) |
| fb_gray | fb_half | clk_ctl | u_sync_fb_count | 11-bit Gray count, one bit moves per fb_half edge, so a sample taken on a transition reads as the old or the new count. The bus must reach the first stage with less skew than one fb_half period |
| ref_missing | fb_half | lock pin and STATUS.lock | none | gates an output only. lock_state is cleared before ref_missing falls, so lock cannot pulse high |
| wide | phase_det (falling ref edge) | clk_ctl | none (wide_read flop) | same reference, so a half-cycle path and not a crossing |
| vint_hi, vint_lo | vint_window | clk_ctl | u_sync_vint_hi, u_sync_vint_lo | slow levels, each used on its own. A sample taken on a transition moves the start or end of a count by one cycle, and a step needs TRACK_SETTLE consecutive reads |
| register port | host | clk_ctl | none | synchronous to clk_ctl by definition |

For the OpenROAD flow the two clocks are asynchronous, the fb_gray bus into u_sync_fb_count is held to one fb_half period of skew, and vint_hi and vint_lo are false paths into their synchronisers (flow/constraint.sdc). The fb_half domain holds the race counter, the loss detector, the monitor's count, the reset synchroniser and the synchronisers of ref_gray and loss_ack, and runs at up to about 85 MHz, so the flow times it at 84 MHz (doc/flow.md).

## Monitor

### Frequency monitor

fb_gray is an 11-bit Gray counter of fb_half rising edges in the fb_half domain. Only u_reset_fb clears it, and div_rst merely stops it by holding fb_half. u_sync_fb_count brings it into clk_ctl on every edge, where it is turned back into binary.

The clk_ctl side counts windows of MONITOR_CYCLES (512) cycles, that is 1024 reference cycles or 6.584 us. At the start of a window it keeps the synchronised count as the baseline, and at the end it takes the count less the baseline, modulo 2048, as the window's count. That count goes to FCOUNT, and the next window starts from the same sample, so windows follow each other without a gap. The count is compared on the following edge, from FCOUNT, to meet setup at ss (doc/notes/ctl-monitor-compare-timing.md). A locked loop gives 512 counts, or 511 to 513 where fb_half and clk_ctl sample each other on a transition, and a 1% error gives 5.12 counts more or less. freq_err is set when a window's count differs from 512 by FTHR (default 3) or more. With auto_recal set, the same event starts a recalibration. A calibration that starts on the edge that ends a window disarms the monitor, and that window is not compared.

The window is held at its start, with a fresh baseline on every cycle, while any of these holds:

- the monitor is not armed, that is from reset or a calibration start until lock is first declared in that calibration
- monitor_en is clear
- div_rst is high
- loss_event, the clk_ctl side's sign that the reference has returned after a gap

A window is therefore compared only when it is full and lies wholly after lock, with fb_half running and the reference present. A window that spans a calibration or a reference gap, which would read tens of counts off, is dropped. Lock falling and rising again after arming does not restart the window, so a frequency error that drops lock is still counted.

A CLEAR write clears the selected sticky bits and never restarts the window. A host that clears phase_err every few microseconds would otherwise keep a 1% error from ever reaching freq_err, and a single CLEAR late in a window would move the flag past 13.2 us.

During a gap clk_ctl stops and fb_half runs on, so the count keeps growing while the window waits. The sample that first holds those edges reaches the clk_ctl side on the third edge after the reference returns, through u_sync_fb_count. ref_missing reaches it through u_sync_ref_loss, which has the same two stages, so loss_event comes on that same edge and restarts the window first. A window that ends on the first or second edge after the return compares samples taken before the gap and is valid. A sweep of a 1 us gap's start in 17 steps of one reference period, over the last eight cycles of the third window after lock at tt, gave no flag (`loop_model run tests/cases/params_tt_27c.txt --stop-us 45 --gap T:1`, model). A gap too short for the loss detector (under about five fb_half periods) adds at most that many counts and can set freq_err without ref_lost.

### Detection time

A 1% error adds 5.12 counts per full window. An onset within the first 41% of a window leaves at least 3 counts for that window's end, and a later onset is flagged at the end of the next window, so the flag comes at most 1.59 windows (10.5 us) after the onset, plus the synchroniser and the comparison, three clk_ctl cycles in all. The sampling phase of the two clocks moves each count by up to one, so the worst onset phase shifts a little with the sign of the error. The model bench runs eight onset phases for each sign and prints the worst as monitor_detect_us.

### Phase monitor

phase_err is set by any wide read after the monitor is armed and stays set until CLEAR bit 6. It does not depend on monitor_en.

## Cases the bench and the model must hold

- a single wide pulse in an even and in an odd reference cycle after lock sets phase_err (wide_even_tt, wide_odd_ff, monitor_wide_even_ss, monitor_wide_odd_ss);
- a 1% error of either sign with phase_err cleared every 6 us is still flagged within 13.2 us (monitor_clear_6us_high_tt, monitor_clear_6us_low_ss);
- a CLEAR write at 11 us after the onset of a 1% error does not delay the flag past 13.2 us, and the window runs on through it (monitor_clear_11us_high_ff, monitor_clear_11us_low_tt);
- a reference gap inside a window raises no freq_err after the return (monitor_gap_window_tt, monitor_gap_window_ff);
- a locked loop raises neither flag over 150 us with both cleared every 6 us (monitor_locked_tt, _ss and _ff);
- with auto_recal set, a frequency flag starts a recalibration, and the window that spans it is not compared (monitor_auto_recal_tt, monitor_auto_recal_low_ss);
- monitor_en clear stops the frequency monitor, and setting it restarts the window (monitor_off_tt, monitor_enable_tt);
- a band calibrated at -40 C and run at 105 C, and the reverse, holds: lock never falls, no new search starts, the band stays the one calibrated and vctrl stays inside 0.3 to 1.1 V while locked, with or without auto_recal (drift_cold_to_hot_auto_tt, drift_cold_to_hot_held_ss, drift_hot_to_cold_held_tt and the three drift_hot_to_cold_*_auto_ff cases, over 20 us, 200 us and a step);
- a locked loop ramped from -40 to 105 C over 1 ms raises no flag and keeps its count (monitor_ramp_quiet_tt);
- a lock point above vint_hi's level or below vint_lo's steps the tracking code until vint lies inside, with no wide read (track_step_up_tt, track_step_down_ff), also across a reference gap, a reset and a CLEAR (track_gap_tt, track_reset_tt, track_clear_mid_ss; track_clear_ss, whose target band 5 cannot reach at ss, is a listed miss in signoff/pending);
- a drift past the tracking code's reach runs the code to 31 or 0 and sets track_end, and with auto_recal starts a new search (track_end_high, track_end_low and their _auto cases, on the synthetic loop of model_test_params.txt, which drifts by -130 ppm/K);
- a target above and below the bank ends in cal_fail.

The drift cases first asked for a second search with auto_recal, because a code held from one end of the range lost lock at the other. The oscillator core now holds its frequency within 43 MHz over the range with its code held (vco bench, ss, extracted core with the tracking varactors), and the tracking path carries what is left, so a held code keeps lock everywhere and no second search starts. The cases now ask for what the tracking path promises instead.

## Reset test

`tests/logic/reset_tb.sv` is an Icarus test of the reset. It holds 18 copies of pll_ctl on one clk_ctl (12.860 ns) and one free-running fb_half (12.577 ns). Every input is driven from time zero, the register port walks all addresses with writes held off, and wide and both window comparators follow a pseudo-random pattern. Each copy releases rst_n at its own time: 16 releases spread over one clk_ctl period (the first exactly on a rising edge) and two exactly on a rising and a falling fb_half edge. Every output bit of every copy is checked on each of the first 500 rising clk_ctl edges after its release, which covers the bias wait and a whole search. The search ends in cal_fail, because fb_half does not follow the band here. The test prints one line, `reset_unknown_outputs = N`, with N the number of output bits (of 26) that were X or Z at any checked edge in any copy. It exits non-zero only when it cannot run (a copy that did not see all 500 edges).

```
iverilog -g2012 -o DIR/reset_tb.vvp tests/logic/reset_tb.sv rtl/pll_ctl.sv rtl/sync_2ff.sv rtl/reset_sync.sv
vvp -n DIR/reset_tb.vvp
```

`vvp -n DIR/reset_tb.vvp +phases` adds one line per release with its clk_ctl and fb_half phase and the bits seen unknown. The current RTL gives `reset_unknown_outputs = 0` at all 18 releases. A copy of the RTL with the reset of hold removed gives 1, and one without the reset of race_done gives 8 (band and BAND), so the test sees an unreset flop.

Simulators apply an asynchronous reset only on a falling edge of rst_n or on a clock edge while it is low. A bench that holds rst_n low from time zero with fb_half stopped leaves the fb_half domain unknown in simulation, which silicon would not (doc/notes/ctl-reset-without-edge.md).

## Tracking test

`tests/logic/track_tb.sv` is a self-checking Icarus testbench of the tracking and pump current rules. `make check-track` runs it, and `make test` runs that target. It holds one pll_ctl with TRACK_SETTLE cut to 16 cycles and every other parameter at its product value, and drives vint_hi, vint_lo and wide directly. The oscillator and divider are modelled by their timing alone. During a search fb_half is at least 1% fast on every band up to a target band and at least 1% slow above it, so the search ends on the target, and with the pump on fb_half runs at the clk_ctl rate. The testbench prints `track_tb: N checks, M failed` and exits non-zero on any failed check, or when it runs past 200,000 clk_ctl edges.

| case | checked |
|---|---|
| reset values | TRACK reads 0x90 and ICP 0x02, track is 16 and icp 2, addresses 9 to 15 read 0 |
| a step at each window edge | the first step TRACK_SETTLE + 2 edges after the comparator rises, the next ones TRACK_SETTLE edges apart, up and down, and the code held once the comparator falls |
| both comparators high | no step |
| a change of direction | the count restarts |
| enable | with enable clear the code holds, a TRACK write ignores bits 6 to 0, and the first step comes TRACK_SETTLE edges after enable is set again |
| lock low | four wide reads drop lock, the code holds, and the first step comes TRACK_SETTLE edges after lock returns |
| reference gaps | 1 us gaps with the count half way and three edges before a step: the code holds through the gap and the edges after it, ref_lost is set, and the first step comes TRACK_SETTLE edges after relock |
| ends without auto_recal | TRACK reads 0xdf at 31 and 0xa0 at 0, a step asked past either end keeps the code and sets track_end, no search starts, and CLEAR bit 7 clears track_end |
| CLEAR during tracking | CLEAR bit 7 clears track_end and leaves phase_err, the code, the count and the monitor's window cycle as they were |
| ends with auto_recal | a step asked above 31 or below 0 starts a search on that edge with the code back to 16, the code stays at 16 with vint_hi high through the search, and the loop locks again on the same band |
| icp from the band | a start write sets the code from 17 to 16, icp holds through the search, and it becomes 2, 2, 1, 2, 2, 3 and 3 when the search ends on bands 3, 5, 6, 7, 9, 10 and 14 |
| icp forced | an ICP write leaves icp as it is until the next calibration start, which applies the forced code with a search and with a forced band. With force clear, forced band 12 gives icp 3 |
| reset during tracking | rst_n returns the code to 16, icp to 2 and TRACK and ICP to their reset values, and the cold start locks with the code at 16 |

The current RTL passes all 199 checks. Copies of the RTL with any one of these faults fail at least one check: a step one cycle early, no restart of the count on loss_event or on a change of direction, tracking while lock is low, no return to 16 at a calibration start, no calibration on track_end with auto_recal, a CLEAR that restarts the monitor's window, an icp threshold off by one, a forced icp applied on the write, a code that wraps past its end, comparators read without their synchronisers, and TRACK's bits 5 and 6 swapped. Those copies were made from the RTL before ICP_TABLE, when the code came from two band thresholds. On the present RTL, copies that read ICP_TABLE one band up or one band down fail the checks of bands 5, 6, 7 and 9.

## Lint and synthesis

```
verilator --lint-only -Wall rtl/pll_ctl.sv rtl/sync_2ff.sv rtl/reset_sync.sv --top-module pll_ctl
yosys -p "read_slang rtl/pll_ctl.sv rtl/sync_2ff.sv rtl/reset_sync.sv --top pll_ctl; synth -top pll_ctl"
```

Verilator gives no warning. Yosys synth gives 1021 generic cells, 225 of them flops, with no latch and no problem reported by its check pass.

As an estimate ahead of the flow, we mapped the netlist of the time (834 cells, before the tracking and pump current codes) to the sky130_fd_sc_hd ss_100C_1v60 library (dfflibmap and abc) and timed it in OpenSTA with ideal clocks and no wires (clk_ctl at 12.86 ns, fb_half at 11.76 ns, asynchronous groups, 2 ns of input and output delay on the register port). The worst setup slack was 2.05 ns on clk_ctl and 5.36 ns on fb_half, and the worst recovery slack 5.74 ns, on the clears from fb_enable. A monitor that compared each window on its last edge missed setup by 1.55 ns (doc/notes/ctl-monitor-compare-timing.md). The flow's own figures replace these (doc/flow.md).
