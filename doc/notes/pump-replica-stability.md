# Replica loop and dump node stability

The first pump set the whole 500 uA down current from the amplifier (nbias on the full sink, 7 mS of transconductance) and held the replica node with a 2 pF capacitor. In the lock testbench the dump node then ran away from vctrl within ten reference cycles, and the net charge per cycle grew by about 1.5 times each cycle. With the replica loop frozen, or with an ideal dump buffer, the same deck was stable. The cause was the pairing of two slow integrators in the replica loop (amplifier output and replica node) with a sink so sensitive that 4 mV on nbias moved the down current by more than the 30 uA the dump buffer could supply.

The fix has three parts:
- The down sink is split into a fixed 400 uA mirrored from ib_cp and a 100 uA trim device of length 2 um on nbias, which cuts the gain from nbias by about five.
- The replica node has no capacitor. A 660 kohm xhigh_po resistor from the replica node to out gives it a finite impedance, so the compensated amplifier output keeps the only slow pole. The residual amplifier offset drives only tens of nanoamps through it.
- The dump buffer tail is 80 uA and the dump capacitor 2 pF.

The lock deck now holds a constant net charge per cycle over 40 cycles at the zero-charge offset search points.
