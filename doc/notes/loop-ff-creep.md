# Locked error still creeping at ff

In CI's loop bench at ff (band 11, preset vctrl 0.81 V), the settling run settled from 707 ps within about 40 reference cycles, but the locked error then rose by about 0.5 ps a cycle to the end of the 160-cycle run, 5 ps at cycle 131 and 17.6 ps at cycle 160. The wander over the last 32 cycles was 12.8 ps against 10 ps. The same slow rise is seen at tt and ss, only smaller (about 0.1 ps a cycle), and the static error there ends at 36 and 49 ps.

Cause: not found yet. The creep is far slower than the loop's own settling (about 40 ns), so it points at a slow node outside the loop filter. The pump's replica amplifier (4 pF with 7 kohm) and its dump buffer are the first suspects, because the static error follows the up and down charge at the pulse edges.

Fix: none yet. The row stays open in signoff/pending. A longer settling run would hide the creep rather than mend it, so the run length is left at 160 cycles.
