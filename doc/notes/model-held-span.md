# Held span of a code calibrated at 27 °C

## What was seen
The model bench's held span (doc/model.md) gives these figures on the final netlists, each from `signoff sim signoff/rambist.toml model --corner C --samples 0`, with the bench's own files at the other end of -40 to 105 °C:

| corner | band at 27 °C | hold_high_c | hold_low_c |
|---|---|---|---|
| tt | 7 | 42 | 7 |
| ss | 4 | 62 | -3 |
| ff | 10 | 42 | 7 |

The rows ask for at least 67 °C and at most -13 °C. The ss figures rest on a tuning table at -40 °C that the swinging cold oscillator leaves scattered by up to 180 MHz between grid points (fit-ss-cold-oscillator.md), so they say little until that oscillator settles. The committed files give the same 42 and 7 °C at tt and ff (`loop_model run tests/cases/params_tt_27c.txt tests/cases/params_tt_m40c.txt tests/cases/params_tt_105c.txt --temp-c 27 --stop-us 32 --temp-ramp 8:T:20`, and the two ff files). In the tt run towards 47 °C lock falls at 24.9 µs, at 43.9 °C, with vctrl at 1.17 V, and in the run towards 2 °C it falls at 27.9 µs, at 2.1 °C, with vctrl at 0.14 V. Both are the ends of the band's reach, where the clamp stops the up current and the down current runs out of headroom.

## Cause
A band covers about 100 MHz between those two vctrl levels, and the oscillator on ptat_bias moves by -420 to -520 ppm/K with the code held, depending on band and temperature (fit-held-code-drift.md), about 2.4 MHz/K at tt (-479 ppm/K in the tt run above). That leaves some 40 K of temperature for a held code, centred on where it was calibrated. The standing phase error of the ramps, a few picoseconds, plays no part.

## Attempts
1. The PTAT tail above: 42 / 7, 62 / -3 and 42 / 7 °C at tt, ss and ff.
2. A flat oscillator share of 28% PTAT: the vco bench's drift fell to the devices' own -136 ppm/K, which would hold a code for well over 80 K, but the tail starved at the hot ss corner and the model bench's phase margin there fell to 54.6 deg with 5.21 MHz of bandwidth, below the specification's 55 deg (doc/notes/bias-vco-share-loop.md). The held span was not run on it.
3. A 60% PTAT share, which keeps the loop's rows (`signoff sim signoff/rambist.toml model --corner tt,ss,ff --samples 0 -j 3`, schematic, with the RC comparator and ib_det on the buffer's split):

| corner | band at 27 °C | drift (ppm/K) | hold_high_c | hold_low_c |
|---|---|---|---|---|
| tt | 7 | -272 | 42 | -28 |
| ss | 5 | -236 | 92 | 2 |
| ff | 8 | -290 | 52 | -3 |

The spans are 55 to 90 K wide, against the 80 K from -13 to 67 °C, and they lean cold at tt and hot at ss, because the truncating search leaves the lock point up to half a band step from the window centre.

## After the clamp change
The pump clamp now follows the varactor's C-V minimum down when hot (doc/notes/vco-cv-min-clamp.md), and ptat_bias no longer follows the supply (doc/notes/bias-cascode-gate.md). On those netlists (`signoff sim signoff/rambist.toml model --corner tt,ss,ff -j 3` after `make model-params`, schematic):

| corner | band at 27 °C | drift (ppm/K) | hold_high_c | hold_low_c |
|---|---|---|---|---|
| tt | 7 | -249 | 47 | -28 |
| ss | 5 | -253 | 62 | -23 |
| ff | 8 | -251 | 42 | -18 |

hold_low_c now meets its row at every corner. hold_high_c lost 30 K at ss, where the clamp fell by 20 mV at 105 °C and the lock point sits higher in its band.

## On the extracted core
The clean-clone CI run of 8311e8e, with the extracted oscillator core, the refitted filter and the parameter files of `make model-params` on them, gives:

| corner | band at 27 °C | hold_high_c | hold_low_c | span (K) |
|---|---|---|---|---|
| tt | 7 | 77 | -8 | 85 |
| ss | 6 | 87 | -13 | 100 |
| ff | 9 | 57 | -18 | 75 |

The spans are now 75 to 100 K wide, because the extracted core drifts less with the code held (about -200 ppm/K at tt in `tests/cases/params_tt_27c.txt`), but they are not centred on 27 °C: the search leaves the lock point wherever the band falls on the target, between vsearch and a band step below it, so tt leans hot and ff cold. hold_low_c, met on the schematic, now misses at tt by 5 K.

## On the final netlists
The clean-clone CI run of 78604a9 (low-threshold NMOS pair in the extracted core, R1 at 13.0 kohm, parameter files of `make model-params` on those netlists) gives 52, 92 and 62 °C for hold_high_c and -40, -18 and -18 °C for hold_low_c at tt, ss and ff. hold_low_c meets its row at every corner; hold_high_c misses at tt and ff.

## Band choice
Attempt 4 asks whether any band, and not only the one the search picks, holds the span. The loop model was run with each band forced (`--force-band N`) on the committed parameter files of 78604a9 (extracted core: the three tt files, the two ss files and the two ff files), with the bench's held-span rule (lock at 27 °C before 8 us, ramps in 5 K steps over 20 us, no fall of lock and one search). The study script called `loop_model run FILES --temp-c 27 --stop-us 32 --temp-ramp 8:T:20 --force-band N` as the model bench calls it; it is not committed.

| corner | band | vctrl locked at 27 °C (V) | hold_high_c | hold_low_c |
|---|---|---|---|---|
| tt | 7 | 0.565 | 82 | -8 |
| tt | 8 (searched) | 0.822 | 52 | -40 |
| tt | 9 | | no lock at 27 °C | |
| ss | 7 | 0.236 | 105 | 22 |
| ss | 8 (searched) | 0.592 | 92 | -18 |
| ss | 9 | 0.875 | 47 | -40 |
| ff | 5 | 0.462 | 87 | 7 |
| ff | 6 (searched) | 0.695 | 62 | -18 |
| ff | 7 | 0.939 | 37 | -40 |

The searched band figures match the CI run. Neighbouring bands move the span by 25 to 55 K, while the spans are 80 to more than 110 K wide. At tt and ff no band holds both -13 and 67 °C, so no search rule, centring trial or second hold level can meet the two rows there. The searched band is the only one that meets either row at every corner.

The figures say where the lock point would have to lie: about 0.65 to 0.70 V at 27 °C would meet both rows at every corner, ff with no room, since its 80 K span is just the 80 K asked for. A band step moves the lock point by about 0.25 V, and the search leaves it wherever the band falls on the target within that step, so a fixed rule cannot hold it in a window of 0.05 V. A code held over 80 K at every corner, with its lock point anywhere within a band step, needs a span of about 80 K plus one band step, some 110 K at every corner. With the tuning per band fixed, that asks for a held-code drift near -150 ppm/K on the extracted core, against about -200 ppm/K now. The only lever found is a flatter oscillator tail (attempt 2), and it lowers the tail current at the hot ss corner, where the bandwidth is within 0.2 MHz of its bound of 5 MHz and grows by about 0.12 MHz per uA less tail reference (doc/notes/bias-vco-share-loop.md). The jitter estimate there is 1.31 ps against 1.5 ps, and it was not run on a flatter tail.

## Status
model_hold_low is met at every corner on the final netlists. model_hold_high stands unmet, out of reach, with the best figures of the CI run of 78604a9 (52, 92 and 62 °C at tt, ss and ff). Three attempts on the tail's temperature coefficient and the band-choice runs above show it out of reach in this design, whose band step, tuning per band and tail current at ss are each held by other rows. Meeting it needs a tank whose frequency depends less on the tail current, or a finer band step.
