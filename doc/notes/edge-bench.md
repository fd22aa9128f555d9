# Detector bench pitfalls

- `signoff sim ... --corner tt` also ran the 8 mismatch samples of the mismatch row side by side, one ngspice each. Use `--samples 0 -j 1` while designing.
- The fb offset that puts fb on ref at the pfd is about 300 ps (ref_buf, the 150 ps input edge and the pad's RC), not the 150 ps first assumed. The first pass then read its "locked" cycles as 150 ps errors and stopped. The search now brackets the errors measured at the pfd outputs and re-estimates the offset from every pass's lock cycles.
- The latch powers up in either state, so the first capture and the first two controller reads are ignored.
- The offset update first had the wrong sign, so the lock cycles of later passes and the whole hit run carried a static error of several hundred ps and set wide in almost every cycle. The thresholds were unaffected, because they are bracketed on measured errors, but the hit counts were meaningless until the sign was corrected.
- After ref_buf got its faster output stages, the fb offset that gives zero error fell to about 225 ps at tt (261 ps at ss, 199 ps at ff), but the first pass still started from 300 ps. Its trials then sat 40 to 100 ps off zero, so one side found no set and the second pass spread its eight trials over 110 ps. With the RC comparator the bench printed 78.3 ps on the fb-early side at tt, where a scratch run of its deck with 5 ps steps gave 71.7 ps, and over the mismatch samples that side spread from 68.1 to 80.3 ps while the same deck gave 71.6 to 73.7 ps. The guess is now 225 ps, the second pass takes 10 ps steps and searches the first pass's bracket widened by 12 ps on either end, and only the second pass gives the threshold, so an uneven first pass no longer stops the bench.
- A sigma row on threshold_ps mixes the two sides, because the printed side is the one with the least margin and it changes between samples. Over the eight samples at tt it gave 5.3 ps where the fb-late side alone gave 2.9 ps and the fb-early side 1.6 ps. The spread rows therefore take threshold_up_ps and threshold_dn_ps. They share the eight sample runs of detector_threshold_mismatch (signoff runs the samples once per bench), so they cost no CPU.
