# Starved delay slower than its current suggests

The starved stage first had a 4 um, 0.5 um long starve device mirrored from a 0.5 um diode, and a 12 um version after that. The error-to-delayed-edge time stayed near 110 ps, three times the estimate from the mirrored current. Two effects add up. The starve gate's overlap capacitance kicks the shared bias node down when the stage fires, and the drain junction of a device that carries only about 10 uA per um of width alone costs about 45 ps whatever the width.

The fix is a short-channel diode and starve device (l = 0.15 um) for a higher current density, two fingers sharing the drain, 800 fF of MIM on ib_det, and an output inverter with a high switching point so that it turns early on the slow edge.

# Latch clear too short

With the clear pulse taken across three kit inverters (about 60 ps), the clear pfet lifted the latch node to only 1 V and the keeper pulled it back, so the first set stayed forever. Five inverters and a 2 um clear pfet clear it at every cycle.
