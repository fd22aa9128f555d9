# Replica amplifier range

The replica amplifier has an lvt pfet input pair, which reaches up to about 1.2 V at 1.71 V. Its output drove the sink gate directly at about 0.75 V, which is more than an input at 0.3 V plus the pfet threshold, so the pair left saturation at the bottom of the window and the mismatch grew to 6 to 18%.

A pfet_01v8_lvt source follower now lifts the amplifier output to the sink gate, so the amplifier output sits near 0.2 V. The follower body is tied to its source in its own well. With the body on vdd the follower needed 0.72 V of source-gate voltage and the amplifier output ran into ground.

The nfet sink stack was also widened (Vov about 0.14 V) and the cascode gate lowered to about 0.9 V, which moved the compliance limit from 0.45 V to about 0.32 V. The main pump and its 1:10 replica now use the same finger widths and two series switches each, and the DC mismatch at tt is below 0.1% from 0.4 to 1.0 V.
