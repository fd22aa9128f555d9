* BEHAVIOURAL OSCILLATOR AND DIVIDERS
* Settling run only, never part of the IP. The deck defines ftune(v) and qwells(v),
* the preset band's measured frequency and vctrl charge.

.subckt vco_divider_behav vctrl div_rst fb fb_half vdd vss
+ f_nominal=4.97664e9 first_latency=0.2e-9 grid_latency=0 t_armed=5e-9
+ sharpness=30

* RELEASE
* The cosimulated controller drives every output low until its first clk_ctl edge,
* so div_rst only counts after t_armed. released follows a falling div_rst linearly,
* which starts elapsed at its mid crossing.
breleased released vss v='time > t_armed ? min(1, max(0, 1 - v(div_rst)/v(vdd))) : 0'
belapsed vss elapsed i='1e-3 * v(released)'
celapsed elapsed vss 1e-12
relapsed elapsed vss 1e15

* PHASE DEVIATION IN CYCLES
* Kept apart from f_nominal so that the integrated node stays small.
bdeviation vss deviation i='1e-12 * v(released) * (ftune(v(vctrl)) - f_nominal)'
cdeviation deviation vss 1e-12
rdeviation deviation vss 1e15

* DIVIDED PHASE
* elapsed is in volts per ns. The first edge comes first_latency after the release, as
* through the div8 output gates, and the later ones on the grid of the free-running
* stages at grid_latency. The phase moves onto that grid between 20 and 28 cycles,
* while fb is low and fb_half high, so the move makes no edge.
bfirst first vss v='f_nominal * (v(elapsed) * 1e-9 - first_latency) + v(deviation)'
bphase phase vss v='v(first) + f_nominal * (first_latency - grid_latency)
+ * (v(first) <= 20 ? 0 : v(first) >= 28 ? 1 : ((v(first) - 20) / 8) * ((v(first) - 20) / 8) * (3 - (v(first) - 20) / 4))'
bfb fb vss v='v(vdd) * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * v(phase) / 32)))'
bhalf fb_half vss v='v(vdd) * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * v(phase) / 64)))'

* VARACTOR WELLS
* A 1 pF capacitor driven with the port charge in volts; its current, drawn from vctrl,
* makes a capacitor with the measured C(v).
bcharge charge vss v='1e12 * qwells(v(vctrl))'
vcharge charge charge_cap 0
ccharge charge_cap vss 1e-12
fwells vctrl vss vcharge 1
.ends vco_divider_behav
