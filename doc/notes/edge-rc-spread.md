# RC delay spread over the corners

The first RC version of phase_det discharged errs through res_high_po (1.41 um by 7.5 um, about 2 kohm) into a 3.5 um square cap_mim_m3_1 (27 fF), with the skew resistor on dn kept from the starved design. Scratch runs of the detector bench's trial deck (a 3 ns reference period, 10 ps steps, thresholds at the pfd outputs, schematic) gave:

| corner | fb late (ps) | fb early (ps) |
|---|---|---|
| tt | 74.5 | 106.5 |
| ss | over 95 | 139.3 |
| ff | 42.4 | 75.9 |

The cause is that the corners move R and C together. At ss the resistor is 14% high and another 4% from its temperature coefficient, and the MIM capacitor is 11.5% high plus the edge term of a small plate, about 1.38 together. At ff both are low, about 0.70. The CMOS stages around the delay scale by about the same, so the thresholds spread by close to 2 between ss and ff, which leaves no room for the row's 40 to 100 ps.

The fix is gate capacitance in place of MIM. An nfet with its gate on errs (3.6 um by 1.2 um) stays inverted above 0.9 V, and its capacitance does not follow the cap corner. With the skew resistor removed (below) the same deck gave 53.5 / 65.7 ps at tt and 64.0 / 75.9 ps at ss, and 47.3 ps on the fb-early side at ff, where the fb-late side was only bracketed between 31 and 60 ps. The final sizes give about 1.6 between ss and ff on either side (edge-rc-comparator.md).

# Skew resistor against the RC spread

The starved design delayed dn inside phase_det through 510 ohm (xrdn) to centre the comparator on the locked point at the pfd pins (edge-comparator-centre.md). In the RC design that resistor moved the two sides 24 ps apart at tt (88.5 / 96.6 ps without it, 74.5 / 106.5 ps with it, first version above). Even a 130 ohm resistor (res_high_po 5.73 um by 1 um) left ff at 41.4 ps on the fb-late side and ss at 90.7 ps on the fb-early side in the same scratch deck, outside the 45 to 90 ps budget. The RC delay moves by about 1.6 between ss and ff, so any fixed split between the sides is paid at both ends. We removed xrdn. The new XNOR's own skew leaves the fb-early side 7 to 10 ps above the fb-late side.

# Fast-path delay against the spread

We tried to cancel part of the spread by subtracting a CMOS delay: two more inverters (1 um and 2 um wide, 0.3 um long) before err, and xrd lengthened to 7 um to restore the threshold. The scratch deck at the real reference period with 5 ps steps gave 75.0 / 90.1 ps at tt, no set up to 97 ps at ss and 54.3 / 63.9 ps at ff, a wider spread than before. A stand-alone deck at each corner showed why. The RC node alone (switch, xrd and xcd, step input to errs at mid-rail) took 50.3, 60.6 and 39.1 ps at tt, ss and ff, and two of those inverters 112, 139 and 90 ps, so both scale by about 1.55 from ff to ss and the difference scales the same. The design keeps the single err inverter.
