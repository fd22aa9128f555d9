# Relock at ss and the size of C1

## What was seen
With the edges matched at the pfd and the comparator centred (edge-pfd-input-edges.md, edge-comparator-centre.md), the model bench still gave 3.15 us of relock at ss against the row's 3 us, with 2.75 us at tt and 1.85 us at ff. After a 1 us reference gap with the codes held, the phase error decays from about 250 ps with a time constant of 1.45 us at ss, which is R1·C1 (13.8 kohm and 80 pF at their ss values). The last wide read comes 2.7 us after the reference returns, and the lock count adds 0.41 us.

## Cause
C1 was doubled to 80 pF when the filter was re-centred (filter-recentre.md), to keep the undershoot after a cold pull-in small. That put the zero near 140 kHz, thirty times below the loop bandwidth, where the phase margin no longer depends on it. The slow tail that follows a phase step decays with R1·C1, and after a gap the error sits on that tail for most of the relock time.

## Attempts
The model was rerun with only C1 scaled in each corner's parameter file (make model-params on the edge-matched netlists, loop_model run with --gap 9:1 and loop_model linear):

| C1 | relock tt (us) | relock ss (us) | relock ff (us) | cold lock ss (us) | worst phase margin ss (deg) |
|---|---|---|---|---|---|
| 80 pF | 2.75 | 3.14 | 1.85 | 3.42 | 63.8 |
| 60 pF | 2.36 | 2.75 | 1.59 | 4.14 | 63.4 |
| 48 pF | 2.09 | 2.46 | 1.42 | 4.21 | 63.1 |
| 40 pF | 1.90 | 2.24 | 1.29 | 4.16 | 62.7 |

Phase margin and bandwidth move by less than 1 deg and 0.1 MHz over the whole range. With 48 pF every logic bench case passed on the scaled parameter files, the 100 us locked runs read no wide pulse at any corner, and the fast temperature-ramp case (ctl-drift-ramp.md) relocked on band 10.

## Fix
C1 is three MIM units of 100 by 80 um, 48 pF, which puts the zero near 240 kHz. The bench figures with the new filter are in doc/datasheet.md.
