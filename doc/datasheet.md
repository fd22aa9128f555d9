# Rambist datasheet

Rambist is a 4.97664 GHz integer-N charge-pump PLL in SKY130 at 1.8 V. It multiplies a 155.52 MHz reference by 32 to make the half-rate clock of an OC-192 (9.953 Gb/s) clock-and-data-recovery receiver. This sheet describes the analog loop as it stands. The controller (pll_ctl), its monitor, the loop model and the drawn oscillator core are not built yet, and their figures are listed as open in `signoff/pending`.

Every figure below comes from the schematic (SPICE netlists with junction areas and estimated wire loads, no extracted layout) and names the bench that produced it. The benches ran through `signoff sim` at the three corners of the locked limits file:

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
| en | in | bias enable |
| vdd, vss | supply | 1.8 V ±5% |

## Performance

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency in the vctrl window (GHz) | ≤ 4.85 | 4.694 | 4.599 | 4.774 | vco |
| highest frequency in the vctrl window (GHz) | ≥ 5.10 | 5.276 | 5.243 | 5.320 | vco |
| least overlap of adjacent bands (steps) | ≥ 0.25 | 1.77 | 1.57 | 1.89 | vco |
| mean band step (MHz) | | 32.6 | 36.6 | 30.4 | vco |
| Kvco at the lock point (MHz/V) | | 110 to 129 | 131 to 138 | 102 to 119 | vco |
| varactor C-V minimum (V) | | 1.257 | 1.234 | 1.252 | vco |
| held-code drift, -40 to 105 °C (MHz) | | -97 | -77 | -107 | vco |
| oscillator and buffer current (mA) | | 3.72 | 3.75 | 3.63 | vco |
| divider release latency (ns) | ≤ 1 | 0.18 | 0.23 | 0.16 | divider |
| divider chain current (mA) | | 2.58 | 2.42 | 2.76 | divider |
| reference spur (dBc) | ≤ -40 | -59.3 | -56.5 | -62.2 | pump |
| static phase error, pump bench (ps) | reported | 34.3 | 41.4 | 19.3 | pump |
| Icp up / down (uA) | | 500 / 501 | 444 / 446 | 574 / 572 | pump |
| Icp mismatch over 0.3 to 1.1 V (%) | | 1.29 | 1.83 | 0.48 | pump |
| clamp level (V) | | 1.120 | 1.130 | 1.130 | pump |
| linear-loop phase margin (deg), an estimate | | 60.1 | 54.5 | 65.1 | pump |
| linear-loop bandwidth (MHz), an estimate | | 4.72 | 5.26 | 4.24 | pump |
| comparator threshold (ps) | 40 to 100 | 68.2 | 60.3 | 69.1 | detector |
| up and dn reset overlap (ps) | | 308 | 429 | 218 | detector |
| single 110 ps hits missed / doubled | | 0 / 0 | 0 / 0 | 0 / 0 | detector |
| phase wander, last 32 cycles (ps) | ≤ 10 | 4.7 | 3.8 | 12.8 | loop, settling run |
| phase error at start (ps) | ≥ 100 | 807 | 1353 | 707 | loop, settling run |
| locked phase error (ps) | reported | 36 | 49 | 10 | loop, settling run |
| oscillator periods per fb period | 32 | 31.996 | 31.997 | 31.999 | loop, ten transistor cycles |
| supply power (mW) | ≤ 36 | 13.6 | 13.4 | 13.6 | loop, ten transistor cycles |

Every row comes from CI's sign-off run of the bench at that corner. Over eight mismatch samples at tt the comparator threshold spreads from 10.6 to 100.3 ps, four of them outside the row, so that row is open, as is the phase wander at ff. The linear-loop figures are estimates from the exact third-order transfer function with the measured filter, Icp and Kvco. The rows that judge phase margin and bandwidth belong to the loop model, which is not built yet.

## Oscillator

The oscillator is a complementary cross-coupled LC VCO with current reuse. An NMOS and a PMOS cross-coupled pair share about 1.65 mA from a PMOS tail with a 1.8 pF MIM capacitor on the tail node, following the current-reuse oscillator of "Design of a New LC VCO with Low Phase Noise and Wide Tuning Range in the 8 to 10.9 GHz Band for SONET Communication Systems" (Section III). The 1.6 nH coil is a pi model with a Q of 11 at 4.98 GHz and lies outside every drawn block. Tuning uses pfet_01v8 varactors with source, drain and body on vctrl, and a bank of 15 repeated MIM units with NMOS switches (8, 4, 2 and 1 units).

The varactor's C-V curve has its minimum near vctrl 1.23 to 1.26 V at the three corners, so the gain is positive over the vctrl window of 0.3 to 1.1 V. The pump's clamp holds vctrl at 1.12 to 1.13 V. Note that the minimum moves to 1.12 V at ff, 105 °C and 1.71 V (a crossing run outside signoff), where the clamp margin is gone.

With the code and vctrl held, the frequency falls by 77 to 107 MHz from -40 to 105 °C (vco bench, drift_mhz), about three band steps. A code calibrated at one end of the temperature range therefore does not hold lock at the other end, and the controller must recalibrate.

## Divider

A CML divide-by-2 (AC-coupled inputs), a CML-to-CMOS converter, a TSPC divide-by-2 and a Johnson counter of kit flip-flops divide by 32 to fb and by 64 to fb_half. div_rst holds the counter just after fb and fb_half rise, so both rise again about 0.2 ns after release (divider bench, release_latency_ns: 0.18 ns at tt, 0.23 ns at ss, 0.16 ns at ff, worst of six release phases). Only that first edge comes from the release gate. Later edges fall on the 1.244 GHz grid, so the first fb_half period after release is 0.24 ns short to 0.56 ns long.

## Detector, pump and filter

The pfd uses two kit reset flip-flops with a reset delay of kit inverters, and drives the pump through complementary pairs sized to the pump's switch loads. The reset overlap of up and dn is 220 to 430 ps over the corners. The pump is cascoded, with current-steering switches, a dump node held at the output, and a 1:10 replica whose amplifier trims the down sink, following the replica-feedback pump of "Design of a Low-Power Low-Noise Clock Synthesizer PLL" (Section 2.3). The up and down currents agree within 1.3% at tt and 1.8% at ss over the window (pump bench, icp_mismatch_pct). ptat_bias makes the pump reference as a bandgap-like voltage over res_high_po, so Icp·R1 stays at about 8 V over the corners.

The loop filter is passive and third order: R1 16 kΩ and C1 40 pF, C2 0.35 pF, R3 2 kΩ and C3 0.18 pF of MIM, to which the oscillator's vctrl port adds 0.1 to 0.17 pF. The filter brings out its C1 node as vint, and the pump's clamp compares vint, not the pump output, with a bandgap-like 1.12 V. Each up pulse lifts the pump output by up to Icp·R1, so a clamp on the output would block acquisition from a large phase error. Above the clamp the up current is steered to dump.

## Closed loop

The loop bench picks the band by a successive approximation at vsearch and the preset vctrl from three points of the oscillator's tuning curve, both measured at the run's corner on the transistor oscillator biased by ptat_bias. It then makes two runs:

- Ten reference cycles of the whole transistor loop, started from the preset with div_rst and cp_en released by kit flip-flops on clk_ctl, as the controller does. The first fb edge follows the release by about 0.2 ns, and the error at the first edge is 0.8 to 1.4 ns. The run checks that the oscillator makes 32 periods per fb period and that vctrl moves to shorten the error. In CI the error fell from 1011 to 271 ps at tt (band 7), from 1363 to 926 ps at ss (band 5) and from 803 to 489 ps at ff (band 11), with vctrl rising by about 0.18 V each time.
- A settling run of 160 reference cycles with the behavioural oscillator and dividers of `behavioural/`, fitted to the three tuning points, the transistor vctrl load and the release latency of the transistor run, with every other block on transistors. The phase wander over the last 32 cycles was 4.7 ps at tt and 3.8 ps at ss. At ff it was 12.8 ps, against 10 ps, because the locked error was still creeping by about 0.5 ps a cycle at the end of the run.

Both runs start with the phase error left by the release, which at 0.8 to 1.4 ns is far above the locked error. Each up pulse of such an error lifts the pump output by up to Icp·R1, and vctrl crosses the varactor's C-V minimum for a few ns at a time. This is why the clamp watches the C1 node and not the pump output.

## Open items

Everything that is not built or not met is listed in `signoff/pending`, and CI prints that list after the sign-off run. Only a run whose last line is SIGNOFF PASS is signed off.
