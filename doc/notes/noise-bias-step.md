# Bias step read before the tail mirror settles

The oscillator's frequency gain to its bias current is read from a 1 uA step into ib_vco at the end of the ISF run. Read 4 ns after the step it gave -3.7 MHz/uA, after 6 ns -7.6 MHz/uA and after 10 ns -11.3 MHz/uA at ss. The frequency was still falling by about 0.35 MHz/ns at 10 ns, because the tail mirror's gate node (xpdio and seventeen tail units) settles over more than 10 ns at ss.

The step is now held for 16 ns and read over its last 2 ns. What settling is left makes the gain, and so the bias and tail share of the jitter, read low by a little. The step costs some 6,000 time steps of the ISF run, about 10 s of CPU.
