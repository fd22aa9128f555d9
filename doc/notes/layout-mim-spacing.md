# MIM spacing in the band unit

The first drawing of vco_bank_unit ran its vdd and vss m3 tracks 0.45 um above and 0.95 um below the bottom plates of the two unit MIMs. The kit's KLayout deck asks for 1.2 um from a MIM bottom plate to unrelated metal3 (capm.2b_a) and Magic's rules ask for 1.34 um from the capm edge (capm.11), so every unit failed both, 60 and 150 places in all.

We moved the vdd track to y = 3.3 um and the vss track to y = -3.5 um in the unit, which clears both rules, and moved their stubs and the spine vias with them. The a and b plate tracks touch their own plates and are not affected.

# Metal1 area of unused gate contacts

The generator draws a gate contact at both ends of every finger. Where only the top one is wired (the band switch, xoff) the bottom contact's metal1 pad is 0.29 x 0.23 um, under the 0.083 um² minimum area (m1.6). A 0.7 um wide metal1 patch now covers each unused pad.
