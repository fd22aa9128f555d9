# Fewer PMOS pair units

## Why
After the metal1 change and with every fixed capacitor removed, the extracted core still reached only 5.11 GHz at band 0 and vctrl 1.1 V at tt, and put band 8 at 4.86 GHz at 0.7 V (doc/notes/layout-tank-wiring.md). The largest fixed capacitance left on the tank is the PMOS pair itself, 16 units of w = 30 um, nf = 6 per side, which was sized for headroom at ss (doc/notes/vco-ss-headroom.md) and also supplied most of the fixed tank capacitance. Each xp1 and xp2 unit pair puts about 43 fF of device capacitance and 5 fF of finger wiring on each tank node.

## What we tried
We ran vco.point_sweep() of benches/vco.py through band 0, 8, 15 and 7 at vctrl 0.3, 0.7 and 1.1 V at tt, on the cells.spice and header.spice of `signoff sim signoff/vco_core.toml core --corner tt` (extraction), with pair units and fixed capacitors taken out of the extracted netlist:

| pair units per side | fixed capacitors per side | band 0 at 1.1 V | band 8 at 0.7 V | band 15 at 0.3 V |
|---|---|---|---|---|
| 16 | 15 | 4.804 GHz | 4.579 GHz | 4.393 GHz |
| 16 | 0 | 5.111 GHz | 4.855 GHz | 4.642 GHz |
| 14 | 0 | 5.302 GHz | 5.014 GHz | 4.779 GHz |
| 12 | 0 | 5.522 GHz | 5.197 GHz | 4.933 GHz |

We drew 14 units per side in four rows of seven (xp1, xp2, xp2, xp1), which keeps the rows mirrored, and trimmed the centre with the fixed capacitors, each of which moves band 8 by about 22 MHz. Four per side put the target on band 8 at 0.73 V at tt, but left the lowest frequency at ff (4.799 GHz) only 51 MHz under range_low. The bank MIMs were then grown from 3.3 to 3.45 um and one fixed capacitor per side taken out, which lowers band 15 by about 20 MHz, raises band 0 by about 20 MHz and leaves band 8 in place (target at 0.78 V at tt).

## Headroom and start-up
The deck of vco.measure_frequency() with v(xcore.tail) and the tank common mode written out, band 8 held at vctrl 0.7 V, ss corner (1.71 V, 105 °C), mean over 12 to 20 ns. The extracted row is the final core, with 3 fixed capacitors per side and 3.45 um MIMs:

| core | frequency | peak vdiff | vdd minus tail | tank common mode | core current |
|---|---|---|---|---|---|
| 16 units, schematic | 4.922 GHz | 0.851 V | 0.201 V | 1.014 V | 1.580 mA |
| 14 units, schematic | 5.370 GHz | 0.936 V | 0.200 V | 1.000 V | 1.580 mA |
| 14 units, extracted | 4.925 GHz | 0.835 V | 0.191 V | 1.012 V | 1.552 mA |

The 12% higher current density in the pair costs a few mV of source-gate voltage, so the tail keeps the same voltage. The tank common mode moves by less than 5 mV, so the varactor's C-V minimum stays where it was (cv_min_v of the vco bench on the extracted core in doc/vco_core_layout.md, against 1.269 V at tt and 1.238 V at ss for the first pass). The bias bench on the extracted core at ss puts it 0.100 V above the pump's clamp at 105 °C and 1.89 V, the least of its four points.

Started from 1 mV of differential voltage (.ic 0.9005 and 0.8995 V) instead of the bench's 1.0 and 0.8 V, the final extracted core reached full swing within 5 ns at every corner, band 8 at 0.7 V:

| corner | swing 5 to 10 ns | swing 25 to 30 ns |
|---|---|---|
| tt | 1.197 V | 1.142 V |
| ss | 0.870 V | 0.835 V |
| ff | 1.429 V | 1.398 V |

The 16-unit schematic at ss gave 0.883 V and 0.851 V in the same run. The known start-up limit at ss, -40 °C and 1.71 V (doc/notes/vco-ss-cold-start.md) is a matter of the pairs' thresholds and is not changed by the width. The vco bench's cold drift run at ss still starts from the bench's unequal voltages and keeps its swing.
