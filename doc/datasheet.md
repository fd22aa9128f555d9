# Rambist datasheet

Rambist is a 4.97664 GHz integer-N charge-pump PLL in SKY130 at 1.8 V. It multiplies a 155.52 MHz reference by 32 to make the half-rate clock of an OC-192 (9.953 Gb/s) clock-and-data-recovery receiver. This sheet describes the analog loop, its bias, its controller pll_ctl and the loop model. The frequency monitor of pll_ctl, pll_ctl's OpenROAD flow and the drawn oscillator core are not built yet, and their figures are listed as open in `signoff/pending`. The random jitter estimate is described in doc/jitter.md.

Every figure below comes from the schematic (SPICE netlists with junction areas and estimated wire loads, no extracted layout), directly or through the loop model fitted to it, and names the bench that produced it. The benches ran through `signoff sim` at the three corners of the locked limits file:

| corner | process | supply | temperature | resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | nominal |
| ss | ss | 1.71 V | 105 °C | high |
| ff | ff | 1.89 V | -40 °C | low |

## Pins of rambist

| pin | direction | function |
|---|---|---|
| ref_in | in | 155.52 MHz reference, CMOS levels |
| clk_p, clk_n | out | 4.97664 GHz differential clock from NMOS followers (about 0.26 V peak each into 50 fF) |
| clk_ctl | out | reference divided by 2 (77.76 MHz), clock of pll_ctl |
| fb_half | out | oscillator divided by 64 (77.76 MHz), for the band search and monitor |
| wide | out | phase-error comparator output, OR of the last two captures on the falling edge of ref |
| band3 to band0 | in | oscillator band code, 1 adds bank capacitance |
| cp_en | in | high enables the charge pump, low steers both currents to dump |
| hold | in | high holds vctrl_cp at vsearch |
| div_rst | in | high holds the divider just before fb and fb_half rise |
| bias_en | in | ptat_bias enable |
| osc_en | in | vco_core enable |
| vdd, vss | supply | 1.8 V ±5% |

## Performance

| figure | limit | tt | ss | ff | bench, run |
|---|---|---|---|---|---|
| lowest frequency in the vctrl window (GHz) | ≤ 4.85 | 4.687 | 4.598 | 4.744 | vco, J |
| highest frequency in the vctrl window (GHz) | ≥ 5.10 | 5.258 | 5.243 | 5.268 | vco, J |
| least overlap of adjacent bands (steps) | ≥ 0.25 | 1.52 | 1.43 | 1.58 | vco, J |
| mean band step (MHz) | | 32.2 | 36.7 | 29.5 | vco, J |
| Kvco at the lock point (MHz/V) | | 91 to 121 | 128 to 137 | 79 to 109 | vco, J |
| varactor C-V minimum (V) | | 1.269 | 1.237 | 1.267 | vco, J |
| held-code drift on ptat_bias, -40 to 105 °C (MHz) | | -179 | -179 | -178 | vco, J |
| oscillator and buffer current, bias apart (mA) | | 3.72 | 3.50 | 4.02 | vco, J |
| divider release latency (ns) | ≤ 1 | 0.198 | 0.258 | 0.159 | divider, I |
| reference spur (dBc) | ≤ -40 | -58.3 | -53.7 | -61.4 | pump, J |
| static phase error, pump bench (ps) | reported | 4.4 | 9.2 | -6.3 | pump, J |
| Icp up / down (uA) | | 496 / 497 | 438 / 441 | 569 / 566 | pump, J |
| Icp mismatch over 0.3 to 1.1 V (%) | | 1.27 | 1.82 | 0.48 | pump, J |
| clamp level (V) | | 1.100 | 1.110 | 1.070 | pump, J |
| comparator threshold, fb late / fb early (ps) | 40 to 100 | 61.5 / 70.5 | 76.7 / 86.6 | 47.4 / 53.8 | detector, J |
| comparator threshold sigma over eight samples at tt, fb late / fb early (ps) | ≤ 5 (own rows) | 1.9 / 2.2 | | | detector, I |
| up and dn reset overlap (ps) | | 304 | 423 | 217 | detector, J |
| single 110 ps hits missed / doubled | | 0 / 0 | 0 / 0 | 0 / 0 | detector, J |
| bias outputs against tt, -40 and 105 °C, 1.71 and 1.89 V | 0.7 to 1.4 (own rows) | 0.87 to 1.11 | 0.76 to 0.98 | 1.01 to 1.31 | bias, J |
| bias and oscillator settling from en, the same points (us) | ≤ 0.36 (own row) | 0.23 | 0.27 | 0.21 | bias, J |
| held frequency spread, the same points (MHz) | ≤ 2 (own row) | 0.71 | 0.58 | 0.36 | bias, J |
| C-V minimum above the clamp, the same points (mV) | ≥ 50 (own row) | 98 | 102 | 86 | bias, J |
| cold lock, reset to lock flag (us) | ≤ 8 | 3.80 | 3.87 | 3.85 | model, J |
| relock after a 1 us reference gap (us) | ≤ 3 | 1.19 | 1.26 | 1.13 | model, J |
| phase margin, worst band (deg) | ≥ 55 | 61.3 | 58.1 | 61.4 | model, J |
| bandwidth, worst band (MHz) | 3 to 5 | 3.75 | 4.73 | 3.37 | model, J |
| out-of-bank targets ending in cal_fail | 2 of 2 | 2 | 2 | 2 | model, J |
| held code keeps lock from 27 °C up to (°C) | ≥ 67 (own row) | 47 | 62 | 42 | model, J |
| held code keeps lock from 27 °C down to (°C) | ≤ -13 (own row) | -28 | -23 | -18 | model, J |
| locked offset at the pfd pins (ps) | | 1.1 | 4.2 | -9.7 | model, J |
| comparator threshold at the pfd pins, fb late / fb early (ps) | | 74.8 / 44.4 | 87.2 / 68.4 | 54.1 / 39.8 | model, J |
| phase margin, filter of the netlist in the committed parameter file (deg) | ≥ 55 (own row) | 61.3 | 58.1 | 61.4 | filter, J |
| bandwidth, the same (MHz) | 3 to 5 (own row) | 3.75 | 4.73 | 3.37 | filter, J |
| R1, C1, C2 and R3 against the committed parameter file, largest difference (%) | ≤ 1 (own row) | 0.00 | 0.00 | 0.10 | filter, J |
| phase wander, 32 cycles after the lock flag (ps) | ≤ 10 | 3.79 | 7.49 | 1.10 | loop, J |
| slope of the error over that window (ps/cycle) | | 0.102 | 0.213 | 0.005 | loop, J |
| lock flag after release (us) | | 0.797 | 0.630 | 1.029 | loop, J |
| phase error at start (ps) | ≥ 100 | 927 | 1120 | 810 | loop, J |
| model against the settling run, worst cycle (% of the step) | | 2.3 | 4.3 | 9.0 | loop, J |
| model against the transistor cycles, worst cycle (% of the step) | | 1.9 | 4.1 | 7.1 | loop, J |
| model agreement, the worse of the two (% of the step) | ≤ 20 | 2.3 | 4.3 | 9.0 | loop, J |
| oscillator periods per fb period | 32 | 31.989 | 31.993 | 31.997 | loop, J |
| supply power (mW) | ≤ 36 | 13.6 | 11.7 | 15.9 | loop, J |
| controller cases failed / run | 0 | 0 / 38 | | | logic, J |
| outputs unknown after reset | 0 | 0 | | | logic, J |

The runs:

- J: `signoff sim signoff/rambist.toml BENCH --corner tt,ss,ff` of a59f785 for the bias, vco, pump and filter, detector (`--samples 0`), model and loop benches, and the logic bench, after `make model-params` on the same netlists, all on the schematic. Rows at several points give the worst point of the corner. The model rows come from the loop model with the parameters that the model bench measured in the same run. The loop's settling run uses the behavioural oscillator and dividers of `behavioural/` fitted at the corner, with every other block on transistors and pll_ctl cosimulated. The count and the power come from ten reference cycles of the whole transistor loop. The pump's eight mismatch samples at tt gave a reference spur of -60.7 to -55.6 dBc.
- I: the clean-clone CI run of e2b3244 (`bash .ci/run` with an empty HOME), whose `signoff run signoff/rambist.toml` ended SIGNOFF OPEN. Rows at several points give the worst point of the corner. The eight mismatch samples at tt gave a reference spur of -61.4 to -54.4 dBc and comparator thresholds of 60.7 to 65.8 ps. The model rows come from the loop model with the parameters that the model bench measured on the schematic in the same run, and the logic bench runs the committed parameter files of `make model-params` on the same netlists. The loop's settling run uses the behavioural oscillator and dividers of `behavioural/` fitted at the corner, with every other block on transistors and pll_ctl cosimulated. The count and the power come from ten reference cycles of the whole transistor loop.
- H: `signoff sim ... detector --corner ss --at temp=-40 --samples 0` on the RC comparator (doc/notes/edge-rc-comparator.md) with the earlier bias: 73.0 ps fb late and 84.0 ps fb early at ss and -40 °C. The comparator's delay takes no bias current, so ptat_bias does not move it.

The linear-loop estimates of the pump bench (61.1, 57.1 and 60.6 deg, 3.97, 4.66 and 3.43 MHz, run J) take the band that the pump bench locks on, with its gain from two held oscillator runs. The model's rows take the worst band with the gain from the model bench's tuning table.

## Oscillator

The oscillator is a complementary cross-coupled LC VCO with current reuse. An NMOS and a PMOS cross-coupled pair share about 1.65 mA from a PMOS tail with a 1.8 pF MIM capacitor on the tail node, following the current-reuse oscillator of "Design of a New LC VCO with Low Phase Noise and Wide Tuning Range in the 8 to 10.9 GHz Band for SONET Communication Systems" (Section III). The 1.6 nH coil is a pi model with a Q of 11 at 4.98 GHz and lies outside every drawn block. Tuning uses pfet_01v8 varactors with source, drain and body on vctrl, and a bank of 15 repeated MIM units with NMOS switches (8, 4, 2 and 1 units).

The varactor's C-V curve has its minimum near vctrl 1.24 to 1.27 V at the three corners, so the gain is positive over the vctrl window of 0.3 to 1.1 V. The pump's clamp holds vint at 1.07 to 1.11 V there. When hot the minimum falls by about 0.6 mV/K, so the clamp's resistor is res_xhigh_po, flat over temperature, and its copy is cascoded against the supply. The minimum lies at least 86 mV above the clamp at every one of the bias bench's twelve points, the least at ff, 105 °C and 1.89 V (run J).

The oscillator runs on ptat_bias in every bench. With the code and vctrl held, its frequency falls by 178 to 179 MHz from -40 to 105 °C (vco bench, drift_mhz, run J), about five to six band steps, because ib_vco keeps a 60% PTAT share for the loop's gain at the hot ss corner. A code calibrated at 27 °C keeps lock from -28 to 47 °C at tt, -23 to 62 °C at ss and -18 to 42 °C at ff (model bench, hold_low_c and hold_high_c, run J). The cold ends meet the -13 °C of their own row, and the hot ends miss its 67 °C. Beyond that the controller must recalibrate (auto_recal). At ss, -40 °C and 1.71 V the oscillator keeps an amplitude that it is given but does not start from a small signal (doc/notes/vco-ss-cold-start.md).

## Bias

ptat_bias is a ΔVbe core of kit PNPs with an lvt mirror and a pfet kick into the follower gates for start-up. Every mirror device is cascoded from a gate a pfet diode below vdd, so the mirror keeps its ratio at 1.71 V and -40 °C and the outputs move by no more than 2% over the supply when hot (doc/notes/bias-cascode-gate.md). Each output adds a PTAT share and a Vbe share over res_high_po. The currents below come from the bias bench at tt, 1.8 V and 27 °C (`signoff sim signoff/rambist.toml bias --corner tt --at temp=27 --at vdd=1.8`, schematic):

| output | current at tt | PTAT share | use |
|---|---|---|---|
| ib_vco | 20.7 uA | 60% | oscillator tail reference |
| ib_buf | 20.0 uA | 40% | output and divider followers |
| ib_cml | 20.0 uA | 40% | div2_cml |
| ib_cp | 19.9 uA | 32% | pump reference, a bandgap-like voltage over res_high_po |
| ib_det | 10.5 uA | 40% | phase_det input diode |

The bias bench starts ptat_bias from en on the oscillator, its buffer and divider at tt, ss and ff and at -40 and 105 °C and 1.71 and 1.89 V. Every output lies within 0.76 to 1.31 times its tt value. The oscillator comes within 1 MHz of its final frequency at most 0.274 us after en, at ss, -40 °C and 1.71 V, and pll_ctl waits 0.72 us. Over the last 8 ns of a held run its frequency spreads by at most 0.71 MHz (run J).

## Divider

A CML divide-by-2 (AC-coupled inputs), a CML-to-CMOS converter, a TSPC divide-by-2 and a Johnson counter of kit flip-flops divide by 32 to fb and by 64 to fb_half. div_rst holds the counter just after fb and fb_half rise, so both rise again about 0.2 ns after release (divider bench, release_latency_ns: 0.198 ns at tt, 0.258 ns at ss, 0.159 ns at ff, worst of six release phases, run I). fb leaves through a nor2_1, an inv_2 and an inv_8, whose edge into the pfd matches ref's from ref_buf's inv_12 (about 60 to 80 ps, 10 to 90%), because a slow fb edge moves the pfd's zero-charge point by tens of ps. Only that first edge comes from the release gate. Later edges fall on the 1.244 GHz grid, so the first fb_half period after release is 0.24 ns short to 0.56 ns long.

## Detector, pump and filter

The pfd uses two kit reset flip-flops with a reset delay of kit inverters, and drives the pump through complementary pairs sized to the pump's switch loads. The reset overlap of up and dn is 220 to 430 ps over the corners. phase_det compares the error pulse with an RC delay, res_high_po into the gate capacitance of an nfet, sensed at mid-rail, so its threshold takes no bias current and moves by about 1.6 between ff and ss (doc/notes/edge-rc-comparator.md). The pump is cascoded, with current-steering switches, a dump node held at the output, and a 1:10 replica whose amplifier trims the down sink, following the replica-feedback pump of "Design of a Low-Power Low-Noise Clock Synthesizer PLL" (Section 2.3). The up and down currents agree within 1.3% at tt and 1.8% at ss over the window (pump bench, icp_mismatch_pct, run J), and the dump paths copy the series enable switches of the output paths, so both paths see the same stack. While hold is high, one transmission gate holds vctrl_cp at vsearch and a second, with a divider of a quarter of the source resistance, drives vint there too, so the C1 node is at vsearch before the first band trial. ptat_bias makes the pump reference as a bandgap-like voltage over res_high_po, so Icp·R1 stays at about 8 V over the corners.

The loop filter is passive and third order: R1 13.8 kΩ and C1 16 pF, C2 0.15 pF, R3 2 kΩ and C3 0.1 pF of MIM. The pump's output adds 0.25 to 0.3 pF to C2, and the oscillator's varactor wells and the route bring C3 to 0.25 to 0.3 pF, so C3 stays below C2. The zero sits near 720 kHz. After a phase step the error's integral comes back to zero, so the pull-in leaves a tail of the other sign that decays with R1·C1, and the lock flag rises at about the same point on it whatever the step. With C1 at 48 pF (zero near 240 kHz) the 32 cycles after the lock flag still drifted by up to 9 ps on that tail. At 16 pF the tail has mostly decayed before the flag, relock is faster, and the worst phase margin is 59.2 deg at ss (doc/notes/filter-c1-wander.md). The filter brings out its C1 node as vint, and the pump's clamp compares vint, not the pump output, with 1.10 V, a copy of the pump reference over res_xhigh_po. Each up pulse lifts the pump output by up to Icp·R1, so a clamp on the output would block acquisition from a large phase error. Above the clamp the up current is steered to dump.

## Controller

pll_ctl runs on clk_ctl (the reference divided by 2) and reads fb_half (the oscillator divided by 64) through named synchronisers. After reset it enables the bias, raises hold, waits 0.72 us, twice the bias bench's slowest settling, and enables the oscillator. It then decides the four band bits one trial at a time, each by racing 32 clk_ctl cycles against 32 whole fb_half periods from div_rst's release, with vctrl held at vsearch, so the search ends on the largest code at or above the target. It closes the loop, declares lock after 32 quiet reads of wide, and drops lock on four wide reads in sixteen. A lock time-out of 4 us reruns the search once and then sets cal_fail, which also ends a search whose target lies above or below the bank. A reference-loss detector in the fb_half domain holds every code through a gap and relocks on the return, and with auto_recal a lock that is lost and not regained within 4 us starts a new calibration. The rules, registers and clock-domain crossings are in doc/pll_ctl.md. The frequency monitor's fields read 0 until the monitor is built.

The controller's bench closes the Verilated pll_ctl around the loop model at each corner's parameters, interpolated in temperature between the files of that process at -40 and 105 °C, and checks 38 cases, each with its expected outcome in its case file (tests/cases): cold starts across the bank and a tenth of a step from band edges, targets above and below the bank, a reset during the search, reference gaps of 1 and 20 us, a forced band, single and repeated wide reads after lock, a time-out with the pump held off, auto_recal after a lasting loss, temperature steps and ramps between -40 and 105 °C with the code held and with auto_recal, 100 us in lock at every corner with no wide read, and an oscillator 1 MHz high through the first trial. 37 pass, and the slow ramp from 105 to -40 °C at ff with auto_recal ends locked on band 6 where the case expects band 7 or 8, a listed miss (run I). An Icarus test releases reset at eighteen phases of clk_ctl and fb_half and finds no output unknown at any clk_ctl edge after release.

## Loop model

The loop model in src/model integrates the oscillator's phase from the measured tuning table f(band, vctrl) at the corner, including its turn-over past the varactor's minimum, holds the filter's exact state between pump events, and takes the pfd's reset delay, the pump's measured up and down currents over vctrl with their mismatch, leakage and clamp, the dividers' release latency, the comparator's thresholds and the locked offset from the model bench. The model bench measures every block at the corner through the same netlists and writes the parameter file, then runs the cold start, the relock, nine targets over two band steps, the two out-of-bank targets, and the linear loop at every band whose window holds the target (doc/model.md). In the cold starts vctrl passes the turn-over by 0.12, 0.09 and 0.17 V at tt, ss and ff for a few ns, and every start still locks (run I).

## Closed loop

The loop bench measures the band search and the preset band's tuning staircase on the transistor oscillator at the run's corner, fits the loop model with the model bench's own code, and makes two runs from the same preset band and vctrl and the same phase step:

- Ten reference cycles of the whole transistor loop, released by kit flip-flops on clk_ctl as pll_ctl does. The run checks that the oscillator makes 32 periods per fb period and that vctrl moves to shorten the error, and it gives the supply power (11.7 to 15.9 mW over the corners, 13.6 mW at tt).
- A settling run with the behavioural oscillator and dividers of `behavioural/`, which follow the preset band's measured tuning curve through its turn-over and the measured varactor charge, with fb leaving through div8's own output stage and every other block on transistors. pll_ctl runs in it through Verilator, forced to the preset band: it releases div_rst, enables the pump, reads wide and declares lock at 0.80, 0.63 and 1.02 us at tt, ss and ff. The run uses reltol 1e-4 and xtrtol 7, because at the default tolerances its error carried up to 4 ps of numerical noise from cycle to cycle (doc/notes/loop-settling-tolerance.md). The run ends 32 cycles after the lock flag, and the wander row takes those cycles.

The model follows both runs cycle by cycle within 13.3% of the start error at every corner, the largest gap at ff. The wander is 3.86, 8.65 and 1.05 ps at tt, ss and ff, on a tail that still moves by 0.09, 0.22 and 0.004 ps a cycle (run I).

Both runs start with the phase error left by the release, which is far above the locked error. Each up pulse of such an error lifts the pump output by up to Icp·R1, and vctrl crosses the varactor's C-V minimum for a few ns at a time. This is why the clamp watches the C1 node and not the pump output.

## Open items

Everything that is not built or not met is listed in `signoff/pending`, and CI prints that list after the sign-off run. Only a run whose last line is SIGNOFF PASS is signed off.
