# Replica amplifier range

The replica amplifier has an lvt pfet input pair, which reaches up to about 1.2 V at 1.71 V. Its output first drove the sink gate directly at about 0.75 V, which is more than an input at 0.3 V plus the pfet threshold, so the pair left saturation at the bottom of the window and the mismatch grew to 6 to 18%.

A pfet_01v8_lvt source follower now lifts the amplifier output to the sink gate, so the amplifier output sits near 0.25 V. The follower body is tied to its source in its own well. With the body on vdd the follower needed 0.72 V of source-gate voltage and the amplifier output ran into ground. The follower load hangs on pbias, the quiet gate of the up source, because a few millivolts on nbias move the down current by tens of microamps.

The diode side of the amplifier load also sat at 0.8 V with the first 2/1 nfets, which put the input device on that side in triode at 0.3 V (mismatch -3% at tt, -5% at ss). Wider 8/1 loads bring that node near 0.6 V, and the mismatch at 0.3 V is now -1.3% at tt and -1.8% at ss.
