# Low Q of wide MOS capacitors

## What failed
The first fixed tank capacitance was one pfet_01v8 per node, W = 200 um in 40 fingers, gate on the tank and source, drain and body on vss. The oscillator did not start. An .ac run of the device alone at 5 GHz gave a Q of 1.75.

## Cause
The kit's pfet_01v8 model runs with rbodymod = 1 and fixed body resistances (rbpb, rbdb of 50 ohm) per instance. They do not scale with nf, so the whole accumulation charge of a wide multi-finger device flows through about 25 to 30 ohm. A 24 um varactor of 8 fingers had the same problem at a Q of 14.

## Fix
Varactors and fixed capacitors are narrow single-finger devices (w = 3 um, l = 0.5 um) repeated with m, which divides the body resistance like separate well contacts would. Q is then 68 to 110 in accumulation. The same holds for any wide device whose junction capacitance sits on the tank, so the PMOS pair also uses m.
