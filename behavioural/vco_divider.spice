* BEHAVIOURAL OSCILLATOR AND DIVIDERS
* For the settling run only, never part of the IP. The oscillator phase is kept as its
* deviation from f_nominal in cycles, so the integrated node stays small and keeps its
* precision over thousands of cycles. f(vctrl) is a quadratic through three points of the
* transistor oscillator at the run's corner. The divider is held just before fb and
* fb_half rise until t_release. Its edges then fall on a grid that lies latency after
* the release; a negative latency gives a first edge at once, as the release gate does.
* c_vctrl is the varactor wells' small-signal capacitance, measured on the transistors.

.subckt vco_divider_behav vctrl fb fb_half vdd vss
+ f_nominal=4.97664e9 f0=4.97664e9 v0=0.7 kvco=110e6 kvco2=0 c_vctrl=100e-15
+ t_release=30e-9 latency=0.6e-9 sharpness=30

* PHASE DEVIATION IN CYCLES
bdeviation vss deviation i='time > t_release ? (f0 - f_nominal + kvco*(v(vctrl)-v0) + kvco2*(v(vctrl)-v0)*(v(vctrl)-v0)) * 1e-12 : 0'
cdeviation deviation vss 1e-12
rdeviation deviation vss 1e15

* DIVIDED PHASE, HELD BEFORE RELEASE
bphase phase vss v='time > t_release ? f_nominal*(time - t_release - latency) + v(deviation) : min(-0.25, -f_nominal*latency)'
bfb fb vss v='v(vdd)*(0.5 + 0.5*tanh(sharpness*sin(2*pi*v(phase)/32)))'
bhalf fb_half vss v='v(vdd)*(0.5 + 0.5*tanh(sharpness*sin(2*pi*v(phase)/64)))'

* VARACTOR WELLS
cvctrl vctrl vss {c_vctrl}
.ends vco_divider_behav
