* BEHAVIOURAL OSCILLATOR AND DIVIDERS
* Settling run only, never part of the IP. The deck defines ftune(v) and qwells(v),
* the preset band's measured frequency and vctrl charge. fb leaves through div8's own
* output stage in rambist_settle, so this block stops at that stage's input.

.subckt vco_divider_behav vctrl div_rst stage0_n fb_half vdd vss
+ f_nominal=4.97664e9 grid_latency=0 t_armed=5e-9 sharpness=30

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
* elapsed is in volts per ns. phase reaches 32 k on the k-th falling edge of stage0_n after
* the release, which grid_latency places as on transistors.
bphase phase vss v='f_nominal * (v(elapsed) * 1e-9 - grid_latency) + v(deviation)'

* COUNTER OUTPUTS
* div8 holds its counter in the state just after fb rises, so stage0_n sits low and
* fb_half high through the reset, and the first edges come from div_rst. The phase is
* held at the top of each sine until the count passes it.
bstage stage0_n vss v='v(vdd) * (0.5 - 0.5 * tanh(sharpness * sin(2 * pi * max(v(phase), 8) / 32)))'
bhalf fb_half vss v='v(vdd) * v(released) * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * max(v(phase), 16) / 64)))'

* VARACTOR WELLS
* A 1 pF capacitor driven with the port charge in volts; its current, drawn from vctrl,
* makes a capacitor with the measured C(v).
bcharge charge vss v='1e12 * qwells(v(vctrl))'
vcharge charge charge_cap 0
ccharge charge_cap vss 1e-12
fwells vctrl vss vcharge 1
.ends vco_divider_behav
