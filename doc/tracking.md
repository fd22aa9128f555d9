# Tracking path: vco_track and vint_window

The tracking path lets one band calibration hold lock from -40 to 105 °C. A small tracking varactor in vco_core sits on the node vtrack, which vco_track sets from pll_ctl's 5-bit tracking code through a slow RC filter. vint_window watches vint, the loop filter's C1 node, and tells pll_ctl when the loop's lock point has moved off the window centre, so that pll_ctl steps the code. pll_ctl acts only on conditions that last tens of microseconds and steps at most once every 26 us, so neither block needs speed. What matters is the levels, their offset and their supply dependence.

| block | pin | direction | function |
|---|---|---|---|
| vco_track | track4 to track0 | in | tracking code from pll_ctl, CMOS at vdd levels, track4 the MSB |
| vco_track | vtrack | out | 0.25 V at code 0 to 1.15 V at code 31 at tt, into the varactor wells |
| vint_window | vint | in | loop filter C1 node, gates only |
| vint_window | vint_hi | out | high while vint is above 0.95 V (tt) |
| vint_window | vint_lo | out | high while vint is below 0.45 V (tt) |
| both | vdd, vss | supply | 1.8 V ±5% |

Both blocks are schematics (`spice/vco_track.spice`, `spice/vint_window.spice`) on the kit's devices, with no bias pin.

## vco_track

```
vdd ── xrtop 65.0k ── tap31 ── 31 units of 2.90k ── tap0 ── xrbot 25.0k ── vss
                        │                             │
                        └── 32 taps ──► tree of 31 two-way lvt transmission gates,
                                        one level per bit, track0 nearest the string
                                               │
                                              dac ── xrf 0.93 Mohm ──┬── vtrack
                                                                     │
                                                               xcf 9.8 pF
                                                                     │
                                                                    vss
```

The DAC is a resistor string of res_high_po_1p41 with a tree of transmission gates. A string is monotonic by construction, whatever the mismatch, corner or switch resistance, which an R-2R ladder of five bits is not. The string draws 10 uA at tt, and the tree carries no DC current, so its gates only add to the filter's resistance. Their halves are lvt, because standard devices left a gap near 0.95 V at ss and -40 °C where the time constant reached 40 us (doc/notes/track-switch-gap.md).

The filter is xrf (res_high_po_0p35, 0.93 Mohm) into xcf (cap_mim_m3_1, 70 um square, 9.8 pF) and the 0.5 pF of the varactor wells, about 10 us at tt. Its corner, 16 kHz at tt, lies more than two decades below the loop bandwidth, so a one-code step of 29 mV (about 3 MHz at the oscillator) reaches vco_core as a slow ramp that the loop follows. xrf is res_high_po rather than res_xhigh_po because the kit's xhigh_po body has no thermal noise in ngspice (doc/notes/track-xhigh-noise.md).

The levels are fixed fractions of vdd, (8.61 + code) / 62 of it, so they do not move with temperature or process. A 5% supply step moves vtrack by 5% of its level, 36 mV or 1.2 codes at code 16, and it reaches the oscillator through the filter. pll_ctl corrects such a slow change as it corrects temperature. Ripple on vdd is attenuated by the string ratio and by the filter, 44 dB at 1 MHz at tt.

## vint_window

```
vdd ── xrht 11.9k ── xrtop 413k ── ref_hi ── xrmid 254k ── ref_lo ── xrbot 218k ── xrhb 6.3k ── vss
   (shorted while vint_lo)                                              (shorted while vint_hi)

vint, ref_hi ──► nfet pair, pfet mirror ──► pfet gain stage ──► inverter ──────────► vint_hi
vint, ref_lo ──► lvt pfet pair, nfet mirror ──► nfet gain stage ──► two inverters ──► vint_lo
vdd ── xrb 1.25 Mohm ── nfet diode ──► 0.9 uA tails and 0.45 uA loads
```

Both levels are taps of one divider of res_xhigh_po_1p41, 0.528 and 0.250 of vdd, so like vtrack they follow the supply and do not move with temperature or process. A 5% supply step moves them by 47 and 22 mV. Each comparator is a differential pair with a current-mirror load and a second gain stage, continuous-time and biased from a resistor into an nfet diode. The upper one has an nfet pair for its 0.95 V input range, and the lower one an lvt pfet pair in its own well for 0.45 V. vint drives the diode side of each pair, so the swing of the output node kicks the divider tap rather than the loop filter. Each output shorts a small res_high_po resistor at one end of the divider to pull its own level back by about 6 mV, which is the hysteresis, so an output never rests near mid-rail. The block draws 6.0 uA at tt.

The divider's end resistors are res_high_po because a short xhigh_po found a false operating point at ss with low passives (doc/notes/window-xhigh-op.md), and every mirror is built from fingers of one width because the narrow-width effect broke the first ratios (doc/notes/window-mirror-fingers.md).

## Benches

Both benches are plain ngspice decks that signoff runs at each corner, and at tt over eight mismatch samples.

- `benches/vco_track.sp` sets every code with operating points and prints the levels at codes 0, 16 and 31, the least and largest step, and the highest supply current. The time constant at each code comes from the phase of the supply ripple at vtrack at 10 kHz, because the string passes the ripple without phase. The deck also steps the code from 15 to 16 in a transient and prints the 63% time, and gives the supply step, the .noise density at vtrack and the ripple attenuation at code 16. The load is 0.5 pF for the varactor wells.
- `benches/vint_window.sp` drives vint with a triangle from 0.3 to 1.1 V and back at 0.5 mV/us through R1 onto C1 of the loop filter (13 kohm, 16 pF). It prints the vint at which each output switches, rising and falling, their centres and hysteresis, the supply current with vint held at 0.3, 0.7 and 1.1 V, the number of output edges, and the largest difference between vint and an unloaded copy of the RC network, which is the comparators' load and kickback.

Together they take about 41 s of CPU at tt, ss and ff with the 16 samples.

## Results

Every figure below is from the schematics. The CI corners and the tt samples come from

    signoff sim signoff/rambist.toml vco_track vint_window -j 1

and the crossings of doc/crossings.md from

    signoff sim crossings/crossings.toml vco_track vint_window --corner ss_cold,ff_hot,ss_passive_low,ff_passive_high --samples 0 -j 1

| vco_track | limit | tt | ss | ff | ss_cold | ff_hot | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| vtrack at code 0 (V) | | 0.250 | 0.238 | 0.262 | 0.237 | 0.238 | 0.238 | 0.262 |
| vtrack at code 16 (V) | 0.6 to 0.85 | 0.715 | 0.678 | 0.751 | 0.679 | 0.679 | 0.679 | 0.750 |
| vtrack at code 31 (V) | | 1.150 | 1.091 | 1.209 | 1.093 | 1.092 | 1.092 | 1.208 |
| least step (mV) | > 0 | 29.03 | 27.53 | 30.54 | 27.60 | 27.56 | 27.56 | 30.50 |
| largest step (mV) | | 29.03 | 27.53 | 30.55 | 27.60 | 27.56 | 27.56 | 30.50 |
| time constant over the codes (us) | 5 to 20 | 9.9 to 10.5 | 12.7 to 13.6 | 7.6 to 7.9 | 11.8 to 13.1 | 8.2 to 8.6 | 7.7 to 8.3 | 12.6 to 13.1 |
| 63% time of the step from code 15 to 16 (us) | | 10.1 | 13.1 | 7.7 | 12.1 | 8.3 | 7.9 | 12.8 |
| supply current, highest code (uA) | ≤ 20 | 10.0 | 8.1 | 12.6 | 8.7 | 10.8 | 10.8 | 9.4 |
| vtrack for a 5% supply rise, code 16 (mV) | | 35.7 | 33.9 | 37.5 | 33.9 | 33.9 | 33.9 | 37.5 |
| noise at vtrack, 1 kHz (nV/√Hz) | | 127 | 153 | 104 | 116 | 137 | 133 | 119 |
| noise at vtrack, 100 kHz (nV/√Hz) | | 19.7 | 18.6 | 20.9 | 15.1 | 25.7 | 26.3 | 14.7 |
| noise at vtrack, 1 MHz (nV/√Hz) | | 2.00 | 1.87 | 2.13 | 1.53 | 2.61 | 2.69 | 1.48 |
| supply ripple attenuation at 1 MHz (dB) | | 44.1 | 46.4 | 41.8 | 45.7 | 42.4 | 42.0 | 46.2 |

Over the eight samples at tt the least step is 28.65 to 28.77 mV, the largest 29.30 to 29.51 mV, and vtrack at code 16 0.7138 to 0.7156 V.

| vint_window | limit | tt | ss | ff | ss_cold | ff_hot | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| vint_hi rises at vint (V) | 0.85 to 1.05 | 0.9535 | 0.9061 | 1.0009 | 0.9063 | 0.9053 | 0.9057 | 1.0011 |
| vint_hi falls at vint (V) | 0.85 to 1.05 | 0.9465 | 0.8991 | 0.9938 | 0.8999 | 0.8983 | 0.8992 | 0.9939 |
| vint_lo rises at vint (V) | 0.35 to 0.55 | 0.4467 | 0.4243 | 0.4692 | 0.4239 | 0.4248 | 0.4245 | 0.4691 |
| vint_lo falls at vint (V) | 0.35 to 0.55 | 0.4529 | 0.4301 | 0.4757 | 0.4297 | 0.4305 | 0.4301 | 0.4757 |
| upper hysteresis (mV) | | 7.0 | 7.0 | 7.1 | 6.4 | 7.0 | 6.5 | 7.2 |
| lower hysteresis (mV) | | 6.2 | 5.8 | 6.5 | 5.7 | 5.7 | 5.6 | 6.6 |
| supply current, worst state (uA) | ≤ 10 | 6.0 | 4.9 | 7.5 | 4.6 | 6.9 | 6.5 | 5.6 |
| output edges over the triangle | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| vint against its unloaded copy (uV) | | 13.8 | 12.7 | 25.4 | 14.6 | 21.0 | 18.6 | 16.4 |

Over the eight samples at tt the upper switching points lie from 0.9435 to 0.9557 V and the lower from 0.4435 to 0.4573 V. The centres of the two levels spread with a sigma of 1.9 and 2.5 mV (rows window_upper_sigma and window_lower_sigma, at most 5 mV). With three sigma, half the hysteresis and the supply's 47 mV, the upper level stays within ±57 mV of 0.95 V, and the lower within ±33 mV of 0.45 V, far inside the vctrl window of 0.3 to 1.1 V.

## Lock over temperature

The model bench calibrates at 27, -40 and 105 °C and then ramps the die to the other ends of the range in 1 ms with the band held, far faster than a package heats. The loop model carries the tracking DAC's levels, its filter, the tracking varactor's pull, the window comparators into the Verilated pll_ctl and the pump code of the band, all from the parameter files of make model-params. At every 1 K the linear loop is solved at the present lock point. A ramp counts as held only while lock never falls, no search starts, no monitor flag is raised, vctrl stays inside 0.3 to 1.1 V, and the linear loop keeps 3 to 5 MHz and 55 degrees.

From `signoff sim signoff/rambist.toml model --corner tt,ss,ff -j 3` on c51b75c (model, extracted core, every other block from its schematic):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| held from 27 °C up to (°C) | ≥ 105 | 105 | 105 | 105 |
| held from 27 °C down to (°C) | ≤ -40 | -40 | -40 | -40 |
| held from -40 °C up to (°C) | ≥ 105 | 105 | 105 | 105 |
| held from 105 °C down to (°C) | ≤ -40 | -40 | -40 | -40 |
| least bandwidth on the ramps (MHz) | ≥ 3 | 3.59 | 3.41 | 3.85 |
| largest bandwidth on the ramps (MHz) | ≤ 5 | 4.27 | 4.25 | 4.80 |
| least phase margin on the ramps (degrees) | ≥ 55 | 57.3 | 56.6 | 60.5 |
| vctrl on the ramps (V) | 0.3 to 1.1 | 0.52 to 0.94 | 0.41 to 0.80 | 0.72 to 0.75 |
| tracking steps, most on one ramp | | 0 | 11 | 0 |
| tracking codes reached | | 16 | 5 to 16 | 16 |

At tt and ff the held-code drift (-17 and -5 MHz over the range, vco bench) stays inside the window, so the code never steps. At ss the drift is -43 MHz, and the code walks down by eleven steps on the ramp from 105 to -40 °C, which the loop follows with no lock fall or wide read. A step waits 26 us and the filter takes about 13 us at ss, so vctrl runs below vint_lo's level of 0.42 V for a while before each step, down to 0.41 V. The same run meets the specification's bandwidth and phase margin at every band that locks at each corner (3.36 to 3.90 MHz, 56.0 to 62.3 degrees) with the pump code table of doc/notes/pump-code-by-band.md.

## Rows

The own rows in `signoff/rambist.toml` are track_monotonic and track_monotonic_mismatch (least step above 0 mV), track_time_constant (5 to 20 us at every code), track_mid_level (code 16 within 0.6 to 0.85 V), track_supply (at most 20 uA), window_upper and window_upper_mismatch (0.85 to 1.05 V), window_lower and window_lower_mismatch (0.35 to 0.55 V), window_upper_sigma and window_lower_sigma, window_edges and window_supply (at most 10 uA). Every switching point, rising and falling, is judged against the level's row.
