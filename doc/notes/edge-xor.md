# Phase-error XOR swallowed narrow pulses

The first phase_det used the kit xor2_1 on up and dn. With the pfd's outputs rising in about 100 ps, a 110 ps phase error gave an XOR output that peaked at 0.23 V, and even 140 ps only reached 0.77 V. The kit cell is two stages deep with small output devices, so it filters pulses of the very width the comparator has to resolve.

We replaced it with a single AOI22 stage (XNOR) and one inverter, built from kit devices, with small local inverters making the complements of up and dn. The pfd output drivers were also raised from inv_2 to inv_4, which brought the up and dn edges to about 60 ps with the pump's switch gates as load.
