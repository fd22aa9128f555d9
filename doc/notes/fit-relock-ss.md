# Relock at the slow corner

## What was seen
At ss the loop model took 2.81 to 3.39 µs from the reference's return to the lock flag, in two model bench runs whose parameters differed only by the measurement's own spread, against 3 µs. At tt it takes 2.3 µs and at ff 1.7 µs.

## Cause
A model dump of one relock at ss shows three parts. vctrl falls to the pump's lower compliance during the 1 µs gap and is pulled back to its lock level within 0.5 µs of the reference's return. The phase error then decays from about 330 ps with a time constant near 0.7 µs, the loop's slow tail set by R1·C1 (19 kΩ and 44 pF at ss). The lock count of 32 clk_ctl cycles (0.41 µs) only starts once the error stays inside the comparator's thresholds. At ss the fb-late threshold measured at the pfd pins is 17.5 ps while the loop settles at -16 ps, a margin of 34 ps against 49 ps at tt, so the count starts about 1.9 µs after the return.

The comparator's thresholds and the locked offset are both taken from the schematic at the lock point of the band that the search picks, so the relock time moves with them.

## Status
Open. A fb-late threshold further from the locked offset at ss, or a locked offset nearer the middle of the two thresholds, would shorten the count's start, as would a faster slow tail.
