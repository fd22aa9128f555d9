# Charge pump and loop filter

The pump follows the replica-feedback scheme of "Design of a Low-Power Low-Noise Clock Synthesizer PLL" (Section 2.3). Both sources are cascoded and always conduct. Current-steering switches send each current either to out or to a dump node, and a unity-gain buffer holds the dump node at out so that the cascode drains do not jump when a switch changes side. A 1:10 replica of both sources, with the same cascodes and the same switches held closed, feeds a replica node that a transistor amplifier compares with out. The amplifier trims the down sink until the replica currents agree at the output voltage, so the main currents agree too.

| port | direction | function |
|---|---|---|
| up, upb | in | pfd pair, up high sources current into out |
| dn, dnb | in | pfd pair, dn high sinks current from out |
| out | inout | vctrl_cp of the loop filter |
| vint | in | C1 node of the loop filter, watched by the clamp |
| cp_en | in | low steers both currents to dump, and out is driven by nothing |
| hold | in | high connects out to vsearch through a transmission gate |
| icp1, icp0 | in | static current code. Code 2 (icp1 high, icp0 low) gives the currents below, and codes 0, 1 and 3 give 0.75, 0.875 and 1.125 of them (pump-current-code.md) |
| ib_cp | in | 20 uA from ptat_bias into a diode nfet |
| vdd, vss | supply | |

## Sources and replica

The up source is about nine times a pfet reference that carries three times ib_cp. The down sink is a fixed 400 uA mirrored from ib_cp plus a 100 uA trim device of length 2 um on nbias, so the replica amplifier moves only a fifth of the sink. An lvt source follower in its own well lifts the amplifier output to nbias, which keeps the lvt input pair saturated from 0.3 to 1.1 V. The replica node has no capacitor and is tied to out through 660 kohm, so the amplifier output, compensated by 4 pF and a 7 kohm zero, carries the only slow pole.

The up switches are lvt pfets (w = 48 um, l = 0.35 um), because the source side of the switch sits near 1.2 V and a standard pfet would have only 0.2 V of overdrive. A series lvt pfet on cp_enb and a dump pfet on cp_en keep the up source biased while the pump is disabled. The down side has the same pair of series and dump nfets. The dump path carries a copy of the series device as well, so the cascode drains stay at the same level whichever way the current is steered (see pump-static-phase.md).

## Clamp and search voltage

A copy of the pfet reference current into 64 kohm of res_high_po gives vclamp near 1.12 V. Because ib_cp is a bandgap-like voltage over the same resistor type, vclamp holds within 5 mV over the corners. A comparator (nfet pair, 10 uA) compares vint, the C1 node that loop_filter brings out, with vclamp. Above it, a nand with cp_en steers the up current to dump, as cp_en low does, and the down current still flows. The comparator must not watch out, because every up pulse lifts out by up to Icp·R1 and the clamp would then block acquisition (see pump-clamp-on-kicks.md).

vsearch comes from a 10 kohm divider of res_high_po_1p41 that draws current only while hold is high. Its source resistance is about 2.5 kohm, which charges C1 in about 0.1 us.

## Loop filter

| element | value | kit device |
|---|---|---|
| R1 | 13.8 kohm | res_high_po_1p41, l = 58.74 um |
| C1 | 80 pF | four cap_mim_m3_1 of 100 x 100 um |
| C2 | 0.15 pF | cap_mim_m3_1, 8.6 x 8.6 um |
| R3 | 2 kohm | res_high_po_1p41, l = 7.6 um |
| C3 | 0.1 pF plus 20 fF of route | cap_mim_m3_1, 7 x 7 um |

The pump's output adds 0.17 to 0.3 pF to C2 and the oscillator's vctrl port adds 0.085 to 0.19 pF to C3, depending on the band's lock point. filter-recentre.md gives the sizing and the loop at every band.

## Testbench

benches/pump.py runs, at one corner:
- a band search and two gain points on the transistor oscillator (vco_core, coil, vco_buffer, div2_cml) for the lock vctrl and Kvco;
- an .ac run for the capacitance of the oscillator's vctrl port at that point;
- a DC sweep of the held-on up and down currents from 0.2 to 1.4 V, each pump with its own ptat_bias, which gives Icp, the mismatch over the window and the clamp level (where the up current falls to 1% of its mid-window value);
- a DC sweep of the same two pumps at current codes 0, 1 and 3, in 50 mV steps up to 0.5 V and 0.1 V steps above, which gives their currents at the lock point against code 2 and their mismatch over the window;
- an operating point with hold high for vsearch;
- an .ac run of loop_filter loaded by the measured port capacitance, for R1 and the exact open loop with a lag of Tref/2 plus 1 ns;
- transient runs of ptat_bias, pfd, phase_det, cp and loop_filter with ref and fb as 155.52 MHz clocks (60 ps edges through 50 ohm), started at the lock vctrl, with the fb delay searched until the mean pump current over the last six cycles is zero (a step on the measured Icp, then secant steps, eight runs at most).

The spur is the 155.52 MHz component of vctrl over the last six cycles, with the residual ramp of the window removed first, taken as 20 log10(Kvco A / 2 fref). Static phase error is the mean fb-minus-ref edge offset over the same cycles.

## Results

Pump bench through signoff sim with no mismatch samples (schematic), after the dump-path and filter changes:

| figure | tt | ss | ff |
|---|---|---|---|
| ref_spur_dbc | -57.6 | -53.5 | -60.4 |
| static_phase_error_ps | 3.1 | 8.1 | -6.0 |
| zero_charge_offset_ps | 3.3 | 8.3 | -5.8 |
| icp_up_ua, icp_dn_ua | 500.4, 501.1 | 443.9, 446.4 | 574.4, 571.8 |
| icp_mismatch_pct, 0.3 to 1.1 V | 1.29 | 1.83 | 0.48 |
| reset_overlap_ps | 315 | 435 | 231 |
| kvco_mhz_v | 127.4 | 140.3 | 116.3 |
| clamp_v | 1.120 | 1.130 | 1.130 |
| vsearch_v | 0.854 | 0.814 | 0.894 |
| current_ma (pump and bias) | 0.92 | 0.83 | 1.05 |
| filter_r1_kohm | 13.79 | 16.30 | 11.52 |
| linear_bandwidth_mhz | 4.29 | 4.93 | 3.78 |
| linear_phase_margin_deg | 71.4 | 68.5 | 74.2 |

The linear figures leave out the pump's own output capacitance. The loop at every band's lock point with it included is in filter-recentre.md, and it meets 55 deg and 3 to 5 MHz at every band without a band-dependent Icp code. The 8-sample mismatch run at tt and the temperature crossings (ss at -40 C, ff at 105 C and 1.71 V) have not been run with these changes.
