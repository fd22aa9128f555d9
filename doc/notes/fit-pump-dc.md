# Pump tables from operating points, and the simulator's start-up file

## What was seen
The pump's DC tables took 25 s of CPU for 37 points of a three-pump sweep, and the clamp sweep 83 s, far more than the whole model bench could spend on them. Each point of a DC sweep went through dynamic gmin stepping, and with a larger iteration limit it still needed 200 to 500 Newton iterations. A single operating point of the same pump converges in about 60.

Earlier development runs, made outside signoff, gave 645 µA up and 664 µA down and a clamp at 1.385 V, while the same deck under `signoff sim` gives 500 and 501 µA and a clamp at 1.120 V.

## Cause
signoff runs ngspice with SPICE_USERINIT_DIR pointing at its own `.spiceinit`, which sets `ngbehavior=hsa` among other things. Under that mode the kit's devices are scaled as the kit intends, and the DC sweep's continuation from point to point converges badly in this pump. A run without that start-up file reads the kit differently.

## Fix
The bench solves one pump on its own bias as separate operating points. `alter` sets the inputs for each table in turn (up on, dn on, both off, hold on with cp_en low), a `foreach` loop steps the output over a 0.1 V grid, and the clamp is bisected on vint in 12 operating points to a fraction of a millivolt. The whole set of about 75 points takes 7 to 20 s.

Any run of a bench outside signoff must set SPICE_USERINIT_DIR to a copy of signoff's start-up file, or its figures do not match. `make loop-whole` does so with the start-up file that signoff wrote for the last `make loop`.
