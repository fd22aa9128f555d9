# Relock at the slow corner

## What was seen
At ss the loop model took 3.60 µs from the reference's return to the lock flag, against 3 µs (model bench, parameters measured on the schematic). Earlier runs of the bench, whose detector figures differed by a few ps, gave 2.81 to 3.71 µs. At tt it takes 2.36 µs and at ff 1.64 µs.

## Cause
A model dump of one relock at ss shows three parts. vctrl falls to the pump's lower compliance during the 1 µs gap and is pulled back to its lock level within 0.6 µs of the reference's return. The phase error then decays from about 280 ps with a time constant near 0.75 µs, the loop's slow tail set by R1·C1 (19 kΩ and 44.5 pF at ss). The lock count of 32 clk_ctl cycles (0.41 µs) only starts once no cycle is wide any more. At ss the fb-late threshold measured at the pfd pins is 6.7 ps and the loop settles at -6.3 ps, a margin of only 13 ps against 44 ps at tt and 46 ps at ff, so the count starts about 3.1 µs after the return.

The thresholds and the locked offset are taken at the lock point of the band that the search picks, and they move by several ps with vctrl (fit-detector.md), so the relock time moves with them.

## Status
Open. The margin between the locked error and the fb-late threshold at ss sets the relock time. A fb-late threshold further from the locked offset at ss, or a locked offset nearer the middle of the two thresholds, would shorten it, as would a faster slow tail.
