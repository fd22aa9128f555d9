# ISF read while the ss oscillator still settles

With the kicks starting at 14 ns of the run at ss (105 C, 1.71 V), the doubled kicks that check linearity came after all the single ones. Per unit charge they read 17 to 18% below the single kicks at the same phase, in both signs. A kick of 0.45% of the tank charge cannot compress the phase response that much. The oscillator's tail bias still creeps for some 20 ns at ss (doc/notes/vco-tail-bias-settling.md), so the two sets were read on different amplitudes.

The kicks now start at 26 ns, and each doubled kick follows its single kick by eight cycles. The two then agree to 5.4% of the ISF's peak, which is also the scatter of the read itself.

A kick also leaves a slow tail. After the fast amplitude transient (about two cycles) the crossings keep drifting by some 3 fs a cycle, because the amplitude change moves the tail node and its 1.8 pF. The step is read from a straight line through the crossings four to eight cycles after the kick against the line before it, so only the start of that tail is in the ISF. The slow frequency response to the tail is covered by the measured bias gain instead (doc/jitter.md).
