# Frequency pulled by the tail current

## What was seen
On the extracted core of ceb38a2 the oscillator's frequency fell by 221, 151 and 226 MHz for each mA of extra tail current at tt, ss and ff (model bench, `tail_gain_mhz_ma`), five to seven times what the impulse sensitivity's DC term predicts and of the other sign. Through that gain the low-frequency noise of ptat_bias and of the tail mirror set the jitter estimate: 2.49, 1.31 and 2.83 ps at tt, ss and ff, with ptat_bias giving 1.88 ps and the mirror 1.57 ps of the 2.49 at tt. The tank's own noise and the pairs gave less than 0.05 ps each.

## The two paths
`make pushing-split` runs the oscillator as the vco bench loads it (band 8, vctrl 0.7 V) three times with a step of 50 uA into the tail node. In the first run the tank floats. In the second its common mode is held at the first run's level by two 1 uH coils to a source, which leaves the differential tank alone. The third run holds the common mode 10 mV higher with no step. On the extracted core of ceb38a2 (doc/runs/pushing-split-ceb38a2.txt):

| corner | floating (MHz/mA) | common mode held (MHz/mA) | through the common mode (MHz/mA) | common mode per mA | frequency per volt of common mode |
|---|---|---|---|---|---|
| tt | -213 | -125 | -88 | 185 mV | -482 MHz/V |
| ss | -128 | -103 | -25 | 158 mV | -156 MHz/V |
| ff | -224 | -100 | -124 | 187 mV | -661 MHz/V |

So 40 to 55% of the pull at tt and ff comes through the common mode and the rest through the swing and the devices' bias at a fixed common mode. Holding the common mode also holds the nmos pair's current, so the split is one between the nmos and pmos halves as much as between common mode and swing.

Scratch decks of the same form on the schematic core, run outside the repository at tt with the frequency brought back to about 5.4 GHz by ideal capacitance where devices were removed, sorted the devices:

| change | pull (MHz/mA) |
|---|---|
| as before, schematic | -284 |
| varactor gates on an ideal 0.9 V source through 10 pF | -281 |
| pfet fixed capacitors replaced by ideal capacitors | -281 |
| pmos pair 7 units a side, not 14 | about -150 |
| pmos pair 3 units a side, nmos pair 16 um, varactors through 10 pF | -98 |
| the same with the varactors through 1.9 pF of mim | -118 |
| the same with no varactors at all | about -60 |

The common mode did not act through the varactors or the fixed capacitors. It acted through the 14-unit pmos pair, whose 63 um² of gate a side ran at 4 uA/um, near weak inversion, and was swept through cutoff, saturation and triode by a swing of 1.1 V. Its capacitance moves with the current and the amplitude. The nmos pair adds a smaller share that grows with its width, and the varactors add their amplitude-to-frequency conversion, which grows when they see less of the swing.

## What was changed
- The pmos pair went from 14 to 3 units a side.
- The nmos pair went from 8 to 16 um, which lowers the common mode from 0.92 to about 0.75 V and gives the tail back the headroom that the smaller pmos pair takes (0.31 V at tt and 0.20 V at ss and 1.71 V on the extracted core, vco bench, against 0.31 and 0.19 V before).
- The varactor gates no longer ride on the tank. Each side reaches its varactors through 1.9 pF of mim (18 times the varactors, since a smaller swing on them raised their conversion) and takes its DC level from vb through 9 kohm. vb is a copy of the tail current into xhigh_po, 1.04 V at tt and rising by about 1.5 mV/K as the tank's common mode did (doc/notes/vco-varactor-bias-temperature.md).
- The removed pair capacitance came back as 42 accumulation pfets a side. An all-mim tank moved the band edges by -3.9% at ss and +4.0% at ff, because the mim bank and the tank's mim move together between the cap corners. The pfets' oxide moves the other way, and with them the edges move by -0.3% and +0.1%.

## The paths after the change
`make pushing-split` on the new core (doc/runs/pushing-split-tt.txt, -ss and -ff, extracted core of 0908608):

| corner | floating (MHz/mA) | common mode held (MHz/mA) | through the common mode (MHz/mA) | common mode per mA | frequency per volt of common mode |
|---|---|---|---|---|---|
| tt | -82 | +5 | -87 | 85 mV | -341 MHz/V |
| ss | -39 | +2 | -42 | 29 mV | -242 MHz/V |
| ff | -115 | +2 | -117 | 143 mV | -371 MHz/V |

With the common mode held the pull is gone, so what is left comes through the common mode alone. The varactors no longer see it, so the likely carriers are the accumulation pfets, whose gates sit on the tank 0.74 V above their wells, near the edge of accumulation, and the pairs' own bias. This was not split further.

## Attempts on the pull itself
1. pmos pair 4 units a side, nmos 16 um, mim fixed capacitance: -134 MHz/mA at tt on the schematic, but the band edges moved by 4% between corners.
2. pmos pair 3 units, nmos 16 um, mim-coupled varactors, mim fixed capacitance: -118 MHz/mA, with the same corner spread.
3. The same with accumulation pfets for the fixed capacitance (the design): -94 MHz/mA at tt on the schematic with 200 fF of estimated wiring a tank node, and -75, -41 and -96 MHz/mA at tt, ss and ff on the extracted core (model bench, `tail_gain_mhz_ma`, run Q of doc/datasheet.md).

A wider nmos pair (18 or 20 um) gave the tail 40 mV more headroom at ss and -40 °C but raised the pull at tt and ff by 20 to 30%, and two pmos units a side left 0.16 V at ss. The architecture's budget of 70 MHz/mA stays a stretch row. The jitter no longer rests on the pull, because the tail filter (doc/notes/vco-tail-filter-start.md) removes the noise that it carried.
