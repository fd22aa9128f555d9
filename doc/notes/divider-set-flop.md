# div8 stuck with a set flop at ss

The first div8 held stage 0 of the Johnson counter with a kit set flop (dfsbp_1) and the other stages with reset flops. At ss (1.71 V, 105 C) the counter ran through one sequence after release and then stuck at 0000. Stage 0 had D high on every clock, but its Q_N only dipped and recovered. The high phase of the 1.24 GHz clock from div2_tspc is about 0.32 ns there, which is too short for the set flop's slave latch to flip, while the reset flops still worked.

We now use reset flops only. Stage 0 stores fb inverted in a dfrbp_1 and takes fb from Q_N, so reset still gives the state right after fb rises. The toggle flop for fb_half uses the same trick.
