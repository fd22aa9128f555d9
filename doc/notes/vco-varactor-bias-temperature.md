# Varactor bias over temperature

## What was seen
The first varactor bias was an nmos diode near its zero-temperature-coefficient density, 0.95 V at tt and within 40 mV from -40 to 105 °C. On the extracted core the bias bench then put the C-V minimum of band 0 8 mV above the clamp at ss, 105 °C and 1.71 V, 31 mV below it at 1.89 V, and at tt and 105 °C below 1.05 V, under the bench's search grid (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff`, layout of 55b3600). The row asks for 50 mV.

## Cause
The minimum lies where the varactors start to invert, some 0.15 to 0.3 V above the gate bias, and that distance shrinks by about 1 mV/K as the pfet threshold falls when hot. The old core's varactor gates sat on the tank's common mode, which rose by about 1.3 mV/K, and the two moves cancelled. A flat bias let the minimum fall onto the clamp when hot.

## Fix
vb is now a copy of the filtered tail current (one tail unit, 100 uA) into res_xhigh_po, 1.04 V at tt. The tail current's PTAT share and the resistor together give about 1.5 mV/K, and the ratio of resistors keeps process out of it. On the extracted core the bias bench finds the minimum at least 139 mV above the clamp at all twelve points (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff`, layout of 0908608), against 114 mV on the old core. The held-code drift is -9 MHz over -40 to 105 °C at tt (vco bench, same layout), against -147 MHz before.
