# Follower swing into the divider

## What failed
With 0.49 mA in each divider follower the fundamental at dp fell to 0.36 V at tt with div2_cml as the load, against 0.47 V in an earlier run with 0.55 mA. The slow corner would have come close to the 0.25 V floor.

## Cause
A source follower into a capacitive load is slew limited on its falling edge, where only the sink current discharges the load. The divider's coupled clock gates, the sink's own drain and the route make about 50 fF, and 0.45 V at 5.25 GHz needs about 0.75 mA to follow.

## Fix
The divider followers run at about 0.6 mA and the clock followers at about 0.46 mA, so the buffer draws about 2.15 mA instead of the planned 2.0 mA. The dp fundamental is then about 0.40 V at tt and 0.34 V at ss in band 0 at the top of the window.
