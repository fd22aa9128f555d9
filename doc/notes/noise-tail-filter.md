# Tail current noise in the oscillator core

## Cause
The jitter estimate (doc/jitter.md) is set by the low-frequency noise of the tail current. A slow rise of the tail current lowers the frequency by some 140 to 190 MHz/mA, through the swing's effect on the MOS varactors' and fixed capacitors' average capacitance, and the loop no longer suppresses that noise near and above its bandwidth (4.6 to 4.8 MHz at ss). The noise comes from ptat_bias, multiplied by the tail mirror, and from the mirror's own devices (xbias, xmirror, xpdio and the 17 tail units).

Every figure below is from `signoff sim signoff/rambist.toml model --corner ss -j 2` (extraction of vco_core, every other block schematic, 1.71 V, 105 °C), unless the row says otherwise.

## Bench on the extracted core
The first run on the extracted core gave 1.15 ps, but only because the bench found none of the core's devices. The bench put them in groups by instance name, and the extraction numbers its devices (X0 to X596), so the tank, the pairs and the tail mirror dropped out of the sum and `jitter_osc_ps` fell to 0.04 ps. The bench now groups the core's devices by model and nets (doc/jitter.md, Tank noise over the cycle). We also moved the bias step from ib_vco into the tail node itself, because a filter on the tail gates would have slowed the step's effect far beyond the 16 ns hold. Read as the old ratio of the ib_vco step to the mirror gain, the tail gain was -154 MHz/mA, and stepped at the tail node it is -165 MHz/mA.

## Attempts

| core | jitter_ps | osc | bias | pump | edges | R1, R3 | tail gain (MHz/mA) |
|---|---|---|---|---|---|---|---|
| as drawn, bench grouping by name | 1.154 | 0.036 | 0.984 | 0.570 | 0.186 | 0.051, 0.021 | -154 |
| as drawn | 1.495 | 0.870 | 1.056 | 0.570 | 0.186 | 0.051, 0.021 | -165 |
| 1. filter on the tail gates | 1.056 | 0.620 | 0.613 | 0.564 | 0.184 | 0.050, 0.020 | -137 |
| 3. reference branch at 200 µA | 1.484 | 0.833 | 1.067 | 0.574 | 0.187 | 0.051, 0.021 | -168 |

The osc column holds the tank and the tail mirror's own devices, and the bias column ptat_bias through the tail. All figures are in ps rms.

1. A resistor xfilter (res_high_po_0p35, l = 8 um, about 10 kohm at ss) between the diode xpdio and the gates of the 17 tail units, with xoff pulling the tail gates to vdd while en is low. The gates give 2.8 pF in saturation (one unit's Cgg from `.op` and `.ac` at ss, times 17) and the wiring 0.2 pF more. The measured time constant at ss was 43 ns, so the corner sits near 3.7 MHz. The estimate fell to 1.06 ps, which would meet the stretch row, but the start-up failed (below), so the filter was taken out again. The filter also lowered the measured tail gain from -165 to -137 MHz/mA, which accounts for part of the fall and was not looked into further.
2. A larger resistor with a MOS capacitor was not drawn, because it lowers the corner further and the start-up was already too slow with the gates' own capacitance.
3. A second diode unit xpdio_2 and a second mirror device xmirror_2, so the reference branch carries 200 µA and the tail is 8.5 times it. The gain from ib_vco to the tail and the current density stay as they were, so this helps only the noise of xpdio and xmirror.
4. Longer tail devices were not tried. At ss the tail keeps only about 0.19 V between vdd and the tail node (doc/notes/layout-pair-units.md), and a longer tail needs more gate capacitance as well, which slowed the start-up before (the comment beside xtail_1 in spice/vco_core.spice).

## Start-up from en
pll_ctl raises osc_en, holds div_rst for 0.10 us and then races for 0.41 us, so the oscillator should be within a fraction of a percent of its frequency well inside the first 0.10 us. We ran the deck of the vco bench (`blocks.oscillator_deck`, band 8 at vctrl 0.7 V, on ptat_bias settled at its DC point) with the core's en stepped at 5 ns, 4 ps steps, a 60 ps kick of 200 µA into outp 1 ns after en, and the extracted core of each row. The decks took the cells.spice and header.spice of the model bench's ss run, with the kit's tt files and 1.8 V, 27 °C in place of the ss ones for tt, and ran in ngspice on their own. The time is from en until every later 2 ns window lies within 1 MHz of the mean over the last 50 ns.

| core | tt (1.8 V, 27 °C) | ss (1.71 V, 105 °C) |
|---|---|---|
| as drawn | 50 ns | 60 ns |
| 1. filter on the tail gates | 248 ns | 244 ns |
| 1, with a bypass switch for the first 50 ns | | 194 ns |
| 3. reference branch at 200 µA | 32 ns | 42 ns |

With the filter the tail gates start at vdd and slew down through the resistor, so the oscillator started only about 80 ns (tt) and 100 ns (ss) after en, as the first race began, and it was still 30 MHz off at ss when it did. The bypass row was a netlist experiment on the extracted netlist and was not drawn. An NMOS (w = 4 um) across xfilter, held on by an inverter on en delayed through 150 kohm and a MOS capacitor, cut the slewing but could not close the last 50 mV on the gates before it opened, and after that the filter's own 43 ns time constant set the settling.

## Result
The core keeps attempt 3. It gives 1.484 ps at ss, under the row's 1.5 ps by 16 fs, and misses the stretch row's 1.2 ps. The second diode halves the power of xpdio and xmirror at the tail, but the osc column fell only from 0.870 to 0.833 ps, so those two give about 0.35 ps. The rest of the mirror's share comes from xbias, whose gain to the tail is fixed, and from the 17 tail units themselves, which no gate filter reaches. The run files do not split the osc column further. The reference branch draws 100 µA more, and the tail gates now settle faster from en (42 ns at ss against 60 ns). The tuning rows did not move (`signoff sim signoff/rambist.toml vco --corner ss -j 2`, extraction): range_low 4.609 GHz, range_high 5.271 GHz and band_overlap 1.45 steps, against 4.609, 5.268 and 1.49 in doc/vco_core_layout.md. The margin is too thin to rest on an estimate of this kind.

The filter is the only change that moved the figure far (1.06 ps), and it is worth drawing again once the tail gates can be brought close to their final level before the first race, for example by a bypass that is timed from pll_ctl rather than from an RC in the core.

The model bench moved its lock point with every core (band 6 at 0.637, 0.653 and 0.623 V), and its phase margin at ss was 56.05, 56.27 and 55.95 deg against the 55 deg of the phase_margin row, with 4.71, 4.62 and 4.76 MHz of bandwidth.

## Later
The filter came back with its start timed by pll_ctl rather than by an RC in the core. The mirror diode now reaches the tail gates through 260 kohm, an nmos bypass shorts it while pll_ctl holds tail_fast high through the bias wait, and osc_en rises half way through that wait, so the oscillator starts through the bypass and has 0.36 us to settle before the filter closes (doc/notes/vco-tail-filter-start.md). With the pull by the tail current cut as well (doc/notes/vco-tail-pushing.md), ptat_bias and the mirror no longer set the jitter.
