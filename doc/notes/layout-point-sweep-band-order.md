# Point sweep that stopped in the bias

## What failed
A vco.point_sweep() through bands 0, 7, 8 and 15 at vctrl 0.3, 0.7 and 1.1 V stopped with "Timestep too small" at 52.2 ns, on a node of the pnp in ptat_bias (xbias.xq1). That is 4.5 ns into the hold after the change from band 8 to band 15. It failed at the same time on the extracted core with 15, 5 and 0 fixed capacitors per side, so the tank size was not the cause.

## Cause
Not found. The same points in the order 0, 8, 15, 7 ran at every corner and on every netlist we tried, although that order also contains the change from band 8 to band 15. The bench's own bank sweep, in Gray order, has not shown it.

## Fix
The point runs in doc/notes/layout-pair-units.md use the order 0, 8, 15, 7. A point list that stops this way should be reordered before anything in the core is suspected.
