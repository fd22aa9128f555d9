# Starved tail at the slow corner

## What failed
After the tank common mode was raised, the ss corner (1.71 V, 105 C) drew 0.88 mA instead of 1.7 mA and the differential swing fell to 0.2 V, too little for the divider followers.

## Cause
With current reuse the supply holds the tail, the PMOS pair and the NMOS pair in series. At ss the PMOS pair (w = 40 um) needed about 0.7 V of source-gate voltage and left the tail 0.1 V, so the tail sat deep in triode.

## Fix
The PMOS pair was widened to 480 um (16 copies of a 30 um, 6-finger device) with its body on the tail node, which removes the body effect, and the tail W/L was doubled for a lower saturation voltage (now w = 1088 um at l = 0.5 um, see vco-tail-bias-settling.md). At ss the core now draws 1.73 mA with a differential swing of about 0.9 V. The wider pair also supplies most of the fixed tank capacitance.
