# ngspice leaves the integrated plot current after a swept .noise

After a `noise` command over more than one frequency, with a points-per-summary argument, ngspice makes two plots: the densities and the integrated totals. The totals' plot is the current one, so `wrdata file onoise_spectrum` stopped with "no such vector", and `wrdata file all` wrote the totals and the densities of vectors of unequal length side by side.

Every swept noise run in benches/jitter.py now does `setplot previous` before it writes. A single-frequency run makes no totals' plot and needs no switch. The edge deck wants the totals and sets noise2 by name.
