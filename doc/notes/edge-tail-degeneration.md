# Starved XNOR lost half its current to the tail

To take the err inverter and the tail switch out of the delay path, the starve devices were put above a second XNOR pull-down on up and dn, with two 2 um nfets in each stack. In the quick phase_det bench no pulse up to 96 ps set the latch at tt. errs fell at about 7 mV/ps, against 15 mV/ps in the earlier design with the same twenty starve devices.

The starve devices share their gate with the 0.42 um diode and run only a few tens of mV above threshold (the diode sits near 0.88 V at 10 uA). The two-high stack put about 90 mV on tail with 240 uA through it, against 30 mV under the single 4 um switch, and that much source voltage cut their current roughly in half.

The fix is 6 um switches in both stacks, which brings tail back near 30 mV. With that the threshold fell to between 41 and 51 ps at tt, and the starve count was then cut to eight to bring it near 60 ps.

A first variant also replaced the errd inverter and the nfet set stack with a pfet set stack on xn and errs. It had the same narrow switches and set nothing up to 96 ps either. It was not tried again after the switch fix, because the errd inverter with its high switching point needs a smaller swing on errs than two stacked pfets fighting the keeper.
