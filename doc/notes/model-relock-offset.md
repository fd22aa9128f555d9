# Slow relock where the locked offset nears the comparator threshold

A 1 µs gap in a model run with a parameter file made from the README's ss figures gave relock_us = 3.55, against 2.40 at tt and 1.86 at ff with the same kind of file.

After the pull-in from the band's bottom the phase error decays with R1 C1 (0.81 µs at ss), and lock is counted only once every read is quiet for 32 clk_ctl cycles. The ss file carries the locked offset of the loop bench (49 ps) and a comparator threshold of 60 ps, so the error must fall within 11 ps of its final value before the lock count can start. At tt the margin is 32 ps and at ff 59 ps.

It is open, and depends on the locked phase error that the pump work is bringing down. The relock row is judged on the measured parameter files.
