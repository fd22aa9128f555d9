# Tracking varactors on gates of their own

## Design
In vco_core the tracking units share vgp and vgn with the vctrl varactors, so vb moves the frequency through both sets while vtrack is held. We tried moving the tracking units onto gates of their own, vgtp and vgtn, biased from a fixed share of vdd. Neither vb nor the temperature then moves their bias, and a fast supply step cannot reach them.

| device | value | reason |
|---|---|---|
| xcctp, xcctn | mim_m3_1, 21.2 x 21.2 um, 0.91 pF | half of xccp, since the tracking units were half of its load |
| xrbtp, xrbtn | xhigh_po_0p35, l = 2.4 um, about 17 kohm | twice xrbp, so the two gate pairs together load the tank as xrbp alone did |
| xdivtop, xdivbot | xhigh_po_0p35, 162 um in all, about 1.2 Mohm | divider from vdd to vbt, 1.5 uA at tt |
| xcvbt | mim_m3_1, 20 x 20 um, 0.81 pF | with the divider a time constant of over 200 ns |
| xcfp, xcfn | 5.25 to 5.3 um | puts band 8 back where the unchanged core has it at tt |

The vctrl units keep vgp, vgn, xccp and vb. We tried three shares of vdd: 0.556 (v1, vbt 1.0 V at tt, near vb), 0.635 (v2, estimated from v1 and the baseline as the share that centres mid-scale at ss) and 0.600 (v3). The new MIMs take 1299 um² (two of 449 um² and one of 400 um²). The netlist of v1 is kept as a patch against spice/vco_core.spice outside the repository (/work/exp/gatebias/vco_core_gatebias.patch). v2 and v3 differ from it only in the divider lengths (59.1 and 102.9 um, 64.8 and 97.2 um).

## Results
Every figure below comes from the schematic of vco_core in scratch decks, never from an extracted layout. The decks are those of the vco bench (deck(), the supply-step run and the four tracking runs, copied from benches/vco.py at e22dc18) and the schematics of the other blocks. Each design was run from the root of the worktree with

    signoff sim /work/exp/gatebias/gate.toml gate --corner tt,ss,ff --schematic -j 1 -D core="NAME load=192f" --out /work/exp/gatebias/runs/NAME_load

where NAME is base, v1, v2 or v3. The baseline is the unchanged spice/vco_core.spice. A run takes 110 to 130 s of CPU per corner.

| design | corner | lock point (band at V) | Kvco (MHz/V) | drift, -40 to 105 °C (MHz) | supply pushing (MHz/V) | code step (MHz) | range (MHz) | to code 0 (MHz) | to code 31 (MHz) | least half over step |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | tt | 8 at 0.87 | 131 | -7.9 | -68 | 4.06 | 105.6 | -49.1 | +56.4 | 12.1 |
| baseline | ss | 6 at 0.89 | 149 | -22.4 | -94 | 4.76 | 115.8 | -52.3 | +63.6 | 11.0 |
| baseline | ff | 10 at 0.78 | 116 | -2.8 | -106 | 3.60 | 96.5 | -47.2 | +49.3 | 13.1 |
| v1, 0.556 | tt | 8 at 0.85 | 144 | +23.5 | -39 | 4.11 | 105.9 | -51.2 | +54.7 | 12.5 |
| v1, 0.556 | ss | 6 at 0.72 | 161 | +14.4 | -47 | 4.61 | 110.4 | -68.4 | +42.0 | 9.1 |
| v1, 0.556 | ff | 9 at 0.65 | 122 | +24.7 | -73 | 3.43 | 91.3 | -38.3 | +53.0 | 11.2 |
| v2, 0.635 | tt | 7 at 0.70 | 139 | +17.6 | -44 | 3.80 | 98.5 | -38.6 | +59.9 | 10.2 |
| v2, 0.635 | ss | 6 at 0.85 | 166 | +12.9 | -49 | 4.84 | 116.1 | -56.9 | +59.1 | 11.8 |
| v2, 0.635 | ff | 9 at 0.78 | 128 | +22.6 | -74 | 2.92 | 78.7 | -26.3 | +52.4 | 9.0 |
| v3, 0.600 | tt | 7 at 0.64 | 135 | +18.6 | -43 | 3.99 | 102.9 | -44.5 | +58.5 | 11.1 |
| v3, 0.600 | ss | 6 at 0.79 | 170 | +14.0 | -49 | 4.81 | 115.2 | -62.8 | +52.4 | 10.9 |
| v3, 0.600 | ff | 9 at 0.73 | 126 | +23.9 | -74 | 3.18 | 84.9 | -31.6 | +53.3 | 9.9 |

The rows ask for a code step of at most 4 MHz and at least 45 MHz each side of mid-scale, which needs a least half-range of 11.25 code steps. No share meets the code step at ss. v2 has the best ratio at ss (11.8), but it loses the half below mid-scale at tt and ff and the range at ff. v1 comes closest over the three corners and still misses the upper half at ss (42.0 MHz) and the lower half at ff (38.3 MHz). On the tracking rows the baseline is better than every variant.

The gate bias explains the trade. vb falls by 0.21 V from ss to ff, while a share of vdd rises by 0.10 V. A lower gate moves mid-scale towards the C-V minimum, where the half above mid-scale shrinks, and a higher gate moves it into accumulation, where the half below shrinks. vb placed mid-scale well at both ends, and no fixed share can.

| design | tt | ss | ff |
|---|---|---|---|
| baseline, vb / vgp (V) | 1.051 / 0.975 | 1.157 / 1.071 | 0.947 / 0.879 |
| v1, vbt / vgtp (V) | 1.003 / 0.931 | 0.950 / 0.877 | 1.056 / 0.989 |
| v2, vbt / vgtp (V) | 1.148 / 1.076 | 1.086 / 1.014 | 1.208 / 1.142 |
| v3, vbt / vgtp (V) | 1.084 / 1.012 | 1.026 / 0.953 | 1.141 / 1.074 |

These are the means over the last 3 ns of the tracking run one code below mid-scale. The gates still sit 67 to 86 mV below their bias at the end of these 8 ns runs in every design.

Supply pushing falls by 30 to 50% at every corner. The held-code drift changes sign and grows at tt and ff. vgtp moves by only 3 to 14 mV from -40 to 105 °C, so what remains is the tracking units' own change with temperature, which the rise of vb (about 1.5 mV/K) used to offset. Kvco at the lock points rises by 3 to 14%, because xccp now carries only the vctrl units.

## Decks
The decks differ from the vco bench in a few places, in the same way for every design:

- A lumped capacitor of 192 fF from outp and from outn to ground (cwire_p, cwire_n) stands in for the tank's wiring. Without it the schematic core runs 8% fast. Band 8 read 5403 MHz at 0.7 V at tt, and band 15 stayed above the target at 0.3 V at tt. With it a held run of band 8 at 0.7 V reads 4976.7 MHz at tt (`-D core="base probe load=192f" --corner tt`), and the baseline's code step and half-ranges at ss come within 2 MHz of the extracted bench's. Wiring on other nets is not represented.
- The lock point comes from a staircase of vctrl over 0.3, 0.5, 0.7, 0.9 and 1.1 V (6 ns start, 0.8 ns settling, 1.5 ns measurement), in place of the bench's sweep of all bands. It starts before the gates have settled and reads 23 MHz below a held run at 0.7 V at tt, so the lock points read about 0.17 V high and Kvco comes from a curve that is still moving.
- The drift and supply-step runs start with the tank's common mode where a held run of 12 ns at the same point and temperature left it. From the bench's start at 1.0 and 0.8 V, the fall of the common mode charged xcvbt through the gate resistors, and vbt sat 0.05 to 0.14 V low after 30 ns at ss, by a different amount at -40 and 105 °C. Runs keep the bench's lengths (30 ns for drift and the supply step, 8 ns for the tracking runs).
- Even so, the gates are still recovering when the supply step comes. Between the window before the step and the window at the end, vgp rises by 29 to 30 mV in the baseline and vgtp by 26 mV in v1, with no supply step in it. The pushing figures carry this recovery in every design.

The trim MIMs were set for v1 from held runs of band 8 at 0.7 V at tt without the lumped load, where 5.25 um read 3.2 MHz above the baseline and 5.5 and 5.75 um read 11 and 25 MHz below it. With the load, 5.3 um reads 0.4 MHz above the baseline. With 5.3 um, band 8 at tt reads 20 MHz low in v2 and 11 MHz low in v3, which moved their tt lock point to band 7. About 4.8 and 5.05 um would restore it. We did not run those trims.

A first pass without the lumped load put the lock point at ss on band 13 (0.75 V in the baseline). The baseline gave a code step of 5.07 MHz with -52.2 and +66.7 MHz for the halves, and v1 with 5.25 um trim MIMs gave 4.91 MHz with -71.5 and +42.7 MHz. Its drift and supply figures came from the bench's start, and we do not use them.

## Not run
- The extracted layout, and any drawing of the new devices.
- The bench's sweep of all bands, so neither the range rows nor the band overlap. At band 6 at 0.7 V, v1 reads 24 MHz above the baseline at ss and 18 MHz below it at band 11 at ff, which widens the spread of the bands over the corners.
- A slow supply change. Over more than 200 ns vbt follows vdd at its share, and in the product vtrack follows vdd as well. The bench holds vtrack from a source, and the 14 ns after the step leave vbt where it was.
- Phase noise, with the divider's thermal noise on vbt, and mismatch.
