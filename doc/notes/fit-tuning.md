# Tuning table of the loop model

The model bench measures f(band, vctrl) in one transient of the oscillator at the corner. The deck holds vco_core on ptat_bias, the coil, vco_buffer with div2_cml on its divider outputs, 50 fF on each clock output and the top level's wire loads on outp, outn, div_p and div_n, read from `spice/rambist.spice`. vctrl comes from an ideal source, because the filter plays no part in the static curve. The frequency of each level is taken from the zero crossings of outp - outn in both directions over the last 0.6 ns of the level, with 4 ps steps and trap integration.

We measure bands 0, 8, 12 and 15 whole and fill in the other twelve from the bank's capacitance. At every grid point 1/f² is fitted as a + u·b + w·b² in the code b through bands 0, 8 and 15. The bank adds its units linearly, and the quadratic term carries the change of swing, and with it the devices' capacitance, as the tank capacitance grows. Band 12 is left out of the fit and checked against it. The parameter file carries the measured values for the four measured bands and the fitted values for the rest, and says so in its header.

## Grid

The vctrl grid is 0, 0.25, 0.45, 0.65, vsearch, 1.0, 1.15, 1.3, 1.5 V and the supply. vsearch is measured first on the pump, and a fixed point within 50 mV of it is dropped, so the band search's own operating point is a table point at every corner. The points sit off the window ends on purpose. A monotone cubic through a knot where the curve bends fast misjudges the slope there, and with knots at 0.3 and 1.1 V the gain at the window ends came out 20% low.

We checked the grid against a sweep of band 8 at tt in 0.05 V steps (schematic, `signoff sim` header and netlist, 103 s of CPU). A monotone cubic through the ten grid points of that sweep misses the dense curve by at most 0.38 MHz inside the window and 1.06 MHz anywhere, and its slope is within 9% of the dense curve's inside the window and within 7% from 0.4 to 1.0 V. Dropping the 1.5 V point raises the error above the turn-over to 3.5 MHz.

## Settling and the level schedule

Three effects set the length of the run, all seen at tt on the schematic:

- After the start the tail mirror's gate node, which carries the gates of all 17 tail units, recovers from the swing's kick with a time constant near 3 ns, and more slowly when cold. At -40 °C the frequency was still 16 MHz low at 8.4 ns, 5 MHz low at 12 ns and 0.8 MHz low at 18 ns. The first level is held 12 ns at the supply, where an error matters least, and the window is reached about 6 ns later.
- After a vctrl step of about 0.2 V the frequency creeps back by 1 to 2 MHz with the same gate. Each level is held 0.7 ns before its 0.6 ns measurement, which leaves 1 to 1.5 MHz. All bands are swept downwards, so this error has the same sign in every band and does not leak into the code fit.
- A band switch disturbs the bank's switch nodes, which settle through the weak pull-down devices in about 4 ns. The bands follow in the order 0, 8, 12, 15, so units only ever switch on, because a unit that switches off recharges through its weaker pull-up for about 10 ns. The switch comes with the jump from 0 V back to the supply and is held 4 ns.

The run covers 40 levels in 76.5 ns of simulated time, where a staircase of all sixteen bands with the same levels would take 284 ns. A single band, as the loop bench asks for, takes 24.6 ns.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| vsearch, a grid point (V) | 0.859 | 0.817 | 0.895 |
| fit error on band 12, largest over the grid (MHz) | 0.97 | 0.59 | 1.02 |
| vctrl port capacitance at the lock points, largest (fF) | 141 | 143 | 152 |
| turn-over of the searched band's curve (V) | 1.276 | 1.273 | 1.243 |
| turn-over over all bands (V) | 1.259 to 1.282 | 1.259 to 1.289 | 1.233 to 1.243 |
| held-code drift (ppm/K) | -469 | -298, averaged over a swinging amplitude | -423 |
| CPU time of the staircase (s) | 76 | 96 | 120 |

The figures come from the model bench on the schematic (`signoff sim signoff/rambist.toml model --corner C`). CPU times were taken on a machine shared with other runs and moved by up to 60% between runs of the same deck.

The vctrl port capacitance is taken from the same run. The charge that the vctrl source delivers is averaged over each level's measurement window, and the difference between two levels over their voltage difference gives the large-signal capacitance of that interval. The largest value over the intervals that hold a lock point goes into C3, because a larger C3 costs phase margin.

The held-code drift comes from two 13 ns runs at -40 and 105 °C, with the band that the search picks for the nominal target held at its lock point. A run whose last two windows differ by more than 3 MHz is run again for 28 ns and averaged over its last 16 ns, which so far happens only at ss and -40 °C (see fit-ss-cold-oscillator.md). With ptat_bias in the deck the tail current follows temperature, so this drift is several times the one that the oscillator bench reports with its ideal 20 µA bias (see fit-held-code-drift.md).
