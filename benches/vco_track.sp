Rambist vco_track: levels, steps, filter time constant, supply current and noise

* SUPPLY
vsup vdd 0 {vdd} ac 1

* CODE BITS
* Each bit stands for a pll_ctl flop output at vdd levels. The operating points set the code
* through alter. The transient starts at code 15 and steps to 16 at 2 us, where every bit changes.
vb4 track4 0 dc 0 pwl(0 0 2u 0 2.001u {vdd})
vb3 track3 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vb2 track2 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vb1 track1 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vb0 track0 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

xdut track4 track3 track2 track1 track0 vtrack vdd 0 vco_track

* LOAD
* Sources, drains and n-well of the tracking varactors in vco_core
cvar vtrack 0 0.5p

.control
set num_threads=1
option noinit

* EVERY CODE
* The figures are kept in a plot of their own, because each analysis makes a new current plot.
* The time constant at each code comes from the phase of the supply ripple at vtrack at 10 kHz,
* because the string passes the ripple without phase and the filter adds all of it.
op
let supply = v(vdd)
setplot new
let supply = op1.supply
let level = vector(32)
let current = vector(32)
let tau = vector(32)
let moved = 0
let code = 0
while code < 32
  alter vb4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb0 dc = supply * (code - 2 * floor(code / 2))
  op
  let unknown1.level[unknown1.code] = v(vtrack)
  let unknown1.current[unknown1.code] = -i(vsup)
  ac lin 1 10k 10k
  let unknown1.tau[unknown1.code] = tan(-ph(v(vtrack))) / (2 * pi * 1e4) * 1e6
  setplot unknown1
  let code = code + 1
end
let steps = level[1,31] - level[0,30]
let low = level[0]
let mid = level[16]
let high = level[31]
let step_least = vecmin(steps) * 1e3
let step_most = vecmax(steps) * 1e3
let current_most = vecmax(current) * 1e6
let tau_least = vecmin(tau)
let tau_most = vecmax(tau)
echo "vtrack_code0_v = $&low"
echo "vtrack_code16_v = $&mid"
echo "vtrack_code31_v = $&high"
echo "step_min_mv = $&step_least"
echo "step_max_mv = $&step_most"
echo "supply_ua = $&current_most"
echo "tau_us = $&tau_least"
echo "tau_us = $&tau_most"

* SUPPLY STEP AT CODE 16
alter vb4 dc = supply
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vsup dc = supply * 1.05
op
let unknown1.moved = (v(vtrack) - unknown1.mid) * 1e3
setplot unknown1
echo "supply_step_mv = $&moved"
alter vsup dc = supply

* NOISE AND SUPPLY RIPPLE AT CODE 16
noise v(vtrack) vsup dec 1 1k 1meg
setplot previous
let density = onoise_spectrum * 1e9
let noise_1k = density[0]
let noise_100k = density[2]
let noise_1m = density[3]
echo "noise_1khz_nv = $&noise_1k"
echo "noise_100khz_nv = $&noise_100k"
echo "noise_1mhz_nv = $&noise_1m"
ac dec 1 1k 1meg
let ripple = -db(v(vtrack))
let ripple_1m = ripple[3]
echo "ripple_attenuation_1mhz_db = $&ripple_1m"

* ONE-CODE STEP
tran 20n 62u 0 100n
let target = unknown1.level[15] + 0.632121 * (unknown1.level[16] - unknown1.level[15])
meas tran step_cross_s when v(vtrack)=$&target cross=1
let tau_step = (step_cross_s - 2u) * 1e6
echo "tau_step_us = $&tau_step"
.endc
.end
