# Detector bench pitfalls

- `signoff sim ... --corner tt` also ran the 8 mismatch samples of the mismatch row side by side, one ngspice each. Use `--samples 0 -j 1` while designing.
- The fb offset that puts fb on ref at the pfd is about 300 ps (ref_buf, the 150 ps input edge and the pad's RC), not the 150 ps first assumed. The first pass then read its "locked" cycles as 150 ps errors and stopped. The search now brackets the errors measured at the pfd outputs and re-estimates the offset from every pass's lock cycles.
- The latch powers up in either state, so the first capture and the first two controller reads are ignored.
- The offset update first had the wrong sign, so the lock cycles of later passes and the whole hit run carried a static error of several hundred ps and set wide in almost every cycle. The thresholds were unaffected, because they are bracketed on measured errors, but the hit counts were meaningless until the sign was corrected.
