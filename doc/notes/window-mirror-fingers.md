# vint_window mirror ratios and finger width

## What failed
In the first vint_window the nfet bias diode was one 2 um by 4 um device, and the pfet reference branch mirrored it through one 1 um by 4 um device, meant as half. At ss_cold (ss, 1.71 V, -40 °C) the lower comparator's tail took 0.38 uA, where the ratios gave 0.70 uA from the diode's 0.70 uA. With the standard pfet pair of that version the tail also kept only 0.14 V from the supply with vint at 0.45 V.

## Cause
A 1 um and a 2 um nfet differ in threshold by the narrow-width effect, so the intended 1:2 ratio was far off. The pfet tail, one device twice as wide as its diode, had the same fault. The headroom was the cold threshold of the standard pfet pair, about 1.1 V of source-gate voltage at 0.45 V on its gates.

## Fix
Every nfet mirror is built of 1 um fingers and every pfet mirror of 2 um fingers (w = 2 nf = 2 for the nfet diode and the upper tail, w = 4 nf = 2 for the lower tail), so the ratios are finger counts. The lower pair is pfet_01v8_lvt with its body on its source. At ss_cold the lower tail now takes 0.66 uA with 0.58 V across it, and the upper tail 0.67 uA with 0.28 V across it at vint 0.95 V. At tt both take 0.88 to 0.90 uA.
