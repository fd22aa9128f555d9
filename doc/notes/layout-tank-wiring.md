# Extracted tank capacitance of the drawn core

The first extraction of vco_core puts about 243 fF of wiring capacitance on outp and 245 fF on outn (signoff extract signoff/vco_core.toml, summed from the C elements of build/extracted/vco_core.spice), against the 15 fF per side that the schematic carried as cw_outp and cw_outn. The largest part is 134 fF to tail, then 50 fF to vss and 29 fF between outp and outn. It comes mainly from the 32 pair devices (960 um of PMOS width): the metal1 and li strips of alternate drain and source fingers sit 0.25 um apart over 5 um, and every gate finger runs beside its contacts. The fixed capacitors and the varactors add their gate-to-contact coupling on the vss and vctrl side.

With that load the highest point of the core bench (band 0 at vctrl 1.1 V) falls from about 5.27 GHz on the schematic to 4.73 GHz at tt and 4.72 GHz at ss, under the 5.10 GHz of core_range_high.

Meeting the row needs some 200 fF less on each side. The routing over the devices is a small share of it, so shorter spines will not be enough. The options are:

- take fixed capacitance out of the schematic (each xpad unit is roughly 13 fF), which is a design change of the tank and moves every band,
- draw the pairs with narrower metal1 and li coverage on the source and drain fingers (the generator's viasrc, viadrn and diffcov), which trades contact resistance for coupling,
- re-centre the bank after either change with the vco bench.

None of these is done yet, and the row is open.
