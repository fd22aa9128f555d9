# Tracking code step at ss

## What failed
With nine tracking units a side the vco bench reads a code step of 4.74 MHz at ss, over the track_step row's 4 MHz, and 3.99 MHz at tt, on the row (`signoff sim signoff/rambist.toml vco --corner ss`, then tt, extracted core). Runs of 60 ns put the step at ss at 4.91 MHz, so the bench's short runs read it about 4% low, and the tt figure is likely over the row as well. The range and both half-ranges are met at every corner, the least of them -45.9 MHz from mid-scale to code 0 at ff (doc/notes/vco-tracking-varactor.md).

## Cause
The code step and the half-ranges scale together with the number of units, and the corners pull in opposite directions:

| corner | code step | least half-range | units a side for a 4 MHz step | units a side for 45 MHz |
|---|---|---|---|---|
| tt | 3.99 MHz | 48.5 MHz | 9.0 | 8.4 |
| ss | 4.74 MHz | 53.1 MHz | 7.6 | 7.6 |
| ff | 3.52 MHz | 45.9 MHz | 10.2 | 8.8 |

No count meets both rows at every corner: a 4 MHz step at ss allows 7.6 units a side, and 45 MHz at ff needs 8.8. At ss the swing on the gates is the smallest of the corners (a differential amplitude of 0.83 V against 1.40 V at ff), so the large-signal C-V stays steep, and vb at 1.12 V puts mid-scale on its steepest part. At ff the larger swing spreads the same change of capacitance over a wider span of vtrack, and part of it falls outside the DAC's range. Other units of pfet_01v8 and its lvt and hvt flavours have the same shape or a worse one (doc/notes/vco-tracking-varactor.md, item 3).

## Fix
None yet. Nine units keep the range and both half-ranges at every corner, which the held lock over temperature needs, and leave the step at ss over its row. A 4.9 MHz step moves vctrl by about 31 mV at the ss gain of 159 MHz/V. We found no way inside vco_core. Outside it, a finer DAC (six bits at 14.5 mV a code halve the step) or a row that allows the larger step would do, if the window comparators on vint and the lock monitor tolerate it.

## Status
Open, listed in signoff/pending (rambist:spec:track_step).
