# Varactor C-V minimum inside the vctrl window

## What failed
With a tank common mode of 0.74 V the frequency of band 8 peaked at vctrl = 1.1 V at tt, the top of the 0.3 to 1.1 V window, and Kvco fell from 145 MHz/V at 0.4 V to 10 MHz/V at 1.05 V.

## Cause
With source, drain and body on vctrl the pfet varactor inverts once vctrl exceeds the gate voltage by about |Vtp|. The C-V minimum therefore sits near the tank common mode plus 0.3 to 0.45 V, lowest at ss where the hot corner lowers |Vtp|. A high-Vt or longer varactor moves it by 0.05 V at most.

## Fix
The tank common mode was raised to about 0.92 V at tt and 1.0 V at ss by a narrow NMOS pair (w = 8 um), whose Vgs sets it. The frequency maximum now lies near 1.25 to 1.3 V at every corner, so Kvco stays positive over the window. Kvco still falls towards the top of the window, which the lock-point figures show.
