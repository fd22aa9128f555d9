# div2_tspc output duty cycle

In the first div2_tspc the output was high for only 43% of the period (347 ps of 804 ps at tt, 304 ps at ss and -40 C). The qb node falls directly through the clocked nfet stack on the rising clock edge, but rises only after node b has evaluated low through its own stack, so every high phase was shortened by the evaluation delay. The short high phase is what the kit flip-flops in div8 see as their minimum clock pulse.

We widened the b evaluation stack and the qb pull-up to 3 um and narrowed the qb pull-down stack to 1 um. The output is now high for 50% of the period at tt and for 375 ps of 748 ps at 5.35 GHz input at ss.
