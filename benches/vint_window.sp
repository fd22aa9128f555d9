Rambist vint_window: switching levels, hysteresis, supply current and kickback

* SUPPLY
vsup vdd 0 {vdd}

* VINT
* A triangle from 0.3 to 1.1 V and back at 0.5 mV/us, held for 100 us at 0.3, 0.7 and 1.1 V
* for the supply current in each output state. It reaches vint through R1 onto C1 of the loop
* filter. An unloaded copy of that network gives the comparators' load and kickback on vint.
vramp drive 0 pwl(0 0.3 100u 0.3 900u 0.7 1000u 0.7 1800u 1.1 1900u 1.1 3500u 0.3 3600u 0.3)
rzero drive vint 13k
czero vint 0 16p
rcopy drive vint_copy 13k
ccopy vint_copy 0 16p

xdut vint vint_hi vint_lo vdd 0 vint_window

* OUTPUT LOADS
* About 100 um of route each to the synchronisers of pll_ctl
chi vint_hi 0 10f
clo vint_lo 0 10f

.control
set num_threads=1
option noinit
tran 0.2u 3600u 0 0.4u
let half = v(vdd)[0] / 2

* SWITCHING LEVELS
meas tran lower_rise_v find v(vint) when v(vint_lo)=$&half fall=1
meas tran upper_rise_v find v(vint) when v(vint_hi)=$&half rise=1
meas tran upper_fall_v find v(vint) when v(vint_hi)=$&half fall=1
meas tran lower_fall_v find v(vint) when v(vint_lo)=$&half rise=1
echo "upper_v = $&upper_rise_v"
echo "upper_v = $&upper_fall_v"
echo "lower_v = $&lower_rise_v"
echo "lower_v = $&lower_fall_v"
let upper_mid = (upper_rise_v + upper_fall_v) / 2
let lower_mid = (lower_rise_v + lower_fall_v) / 2
let upper_width = (upper_rise_v - upper_fall_v) * 1e3
let lower_width = (lower_rise_v - lower_fall_v) * 1e3
echo "upper_centre_v = $&upper_mid"
echo "lower_centre_v = $&lower_mid"
echo "upper_hysteresis_mv = $&upper_width"
echo "lower_hysteresis_mv = $&lower_width"

* SUPPLY CURRENT IN EACH STATE
meas tran current_low_a avg i(vsup) from=50u to=100u
meas tran current_mid_a avg i(vsup) from=950u to=1000u
meas tran current_high_a avg i(vsup) from=1850u to=1900u
let drawn = vector(3)
let drawn[0] = -current_low_a * 1e6
let drawn[1] = -current_mid_a * 1e6
let drawn[2] = -current_high_a * 1e6
let drawn_most = vecmax(drawn)
echo "supply_ua = $&drawn_most"

* OUTPUT EDGES
* Each output must switch once each way over the triangle, with no chatter at either level.
let high_hi = v(vint_hi) gt half
let high_lo = v(vint_lo) gt half
let last = length(high_hi) - 1
let before = last - 1
let flips_hi = abs(high_hi[1,$&last] - high_hi[0,$&before])
let flips_lo = abs(high_lo[1,$&last] - high_lo[0,$&before])
let edges = (mean(flips_hi) + mean(flips_lo)) * last
echo "output_edges = $&edges"

* KICKBACK
let kick = vecmax(abs(v(vint) - v(vint_copy))) * 1e6
echo "kick_uv = $&kick"
.endc
.end
