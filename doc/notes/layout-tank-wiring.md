# Extracted tank capacitance of the drawn core

## What failed
The first extraction of vco_core put 243 fF of wiring capacitance on outp and 245 fF on outn, against the 15 fF per side that the schematic once carried as cw_outp and cw_outn. Of that, 134 fF went to tail, 50 fF to vss and 29 fF between outp and outn. With that load the highest point of the core bench (band 0 at vctrl 1.1 V) fell from about 5.27 GHz to 4.73 GHz at tt and 4.72 GHz at ss, under the 5.10 GHz of core_range_high.

## Cause
Most of it sat in the 32 pair units. The kit's generator covers every source and drain strip with metal1 over its whole 5 um, so the metal1 and li strips of alternate drain (tank) and source (tail) fingers ran side by side 0.25 um apart. Each unit also couples its gate contacts and gate wiring to the guard ring on tail, about 1.5 fF a unit, which the drawing cannot avoid without moving the ring. The fixed capacitors and the varactors added their gate-to-contact coupling on the vss and vctrl side.

## Fix
We took the capacitance out in three steps and measured the wiring after each (`signoff extract signoff/vco_core.toml`, C elements of build/extracted/vco_core.spice summed per net).

| step | outp | outn | tail | outp to tail | outp to vss | outp to outn |
|---|---|---|---|---|---|---|
| first drawing | 243 fF | 245 fF | 688 fF | 134 fF | 49 fF | 29 fF |
| pair metal1 on the via end only (viasrc -30, viadrn +30) | 192 fF | 194 fF | 583 fF | 82 fF | 49 fF | 30 fF |
| the same for the nmos pair and the capacitor units | 189 fF | 191 fF | 583 fF | 82 fF | 47 fF | 30 fF |
| 14 pair units and 4 fixed capacitors per side | 168 fF | 170 fF | 551 fF | 72 fF | 40 fF | 27 fF |
| 3 fixed capacitors per side, 3.45 um bank MIMs | 169 fF | 171 fF | 551 fF | 72 fF | 39 fF | 27 fF |

Cutting the metal1 left the contacts and the li strips as they were, so the contact resistance did not change. The drain metal1 now covers the top 30% of each strip and the source metal1 the bottom 30%, each with its via1 inside.

The wiring alone could not give back the range, because the li strips, the ring coupling and the device capacitance stay. With the first pair and all 15 fixed capacitors the core bench read 4.81 GHz at tt after the metal1 change. The tank was then re-centred in the schematic and the drawing. Removing every fixed capacitor gave 5.11 GHz at band 0 and 1.1 V at tt, too close to the row, and left band 8 at 4.86 GHz at 0.7 V. Two pair units fewer per side (14, 420 um of PMOS) take about 100 fF of device capacitance and finger wiring off each tank node. Three fixed capacitors per side and bank MIMs grown to 3.45 um then put the PLL's 4.97664 GHz on band 8 at 0.78 V at tt, with the range reaching 4.78 GHz at ff. The steps and the headroom and start-up of the smaller pair are in doc/notes/layout-pair-units.md.

## Status
Closed. The extracted core meets range_low, range_high and band_overlap at tt, ss and ff in the vco bench (doc/vco_core_layout.md).
