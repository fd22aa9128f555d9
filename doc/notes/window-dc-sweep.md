# vint_window levels in the model bench

## What failed
The model bench first read the window's levels from two DC sweeps of vint (0.15 to 1.35 V and back in 0.5 mV steps). At tt, at ff and at -40 °C for tt and ss the sweep failed, once with "2 out of range for ^" from a res_xhigh_po body and once with a singular matrix at ref_hi and ref_lo. At ss it passed. The window's own deck, a slow transient, passed at every corner.

## Cause
Each output shorts a resistor at one end of the divider, so the circuit has two DC solutions inside the hysteresis band. The sweep needed gmin stepping at nearly every point there, and along the way it drove the divider's xhigh_po bodies to voltages where the kit's model has no meaning (doc/notes/window-xhigh-op.md describes the same model limit at an operating point).

## Fix
vint is a triangle from 0.3 to 1.1 V and back at 1 mV/us, as slow as the window's own deck, and the levels are read where vint_hi rises on the way up and vint_lo rises on the way down. The run takes about 2 s of CPU. A scratch copy of the new deck gave 0.954 and 0.446 V at tt, and 1.001 and 0.469 V at ff at -40 °C with 1.89 V, the same fractions of the supply.
