# Loop filter re-centred on every band

The first filter (R1 16 kohm, C1 40 pF, C2 0.35 pF, R3 2 kohm, C3 0.18 pF, Icp 500 uA) was sized on the middle of the Kvco range and without the pump's own output capacitance. The pump bench's linear estimate gave 54.5 deg and 5.26 MHz at ss, where Kvco at its lock point is 140 MHz/V, and the pump's output adds 0.24 to 0.3 pF to C2 (an .ac run of cp alone, idle, out at 0.7 V), which that estimate leaves out.

## Kvco at every lock point

The oscillator bench (signoff sim, schematic, one run per corner) gives the lock point and the gain of every band whose vctrl window holds 4.97664 GHz:

| corner | band | lock vctrl | Kvco | vctrl port |
|---|---|---|---|---|
| tt | 6 | 0.371 V | 115.4 MHz/V | 184 fF |
| tt | 7 | 0.637 V | 128.7 MHz/V | 159 fF |
| tt | 8 | 0.898 V | 109.8 MHz/V | 85 fF |
| ss | 5 | 0.508 V | 130.7 MHz/V | 162 fF |
| ss | 6 | 0.770 V | 137.9 MHz/V | 92 fF |
| ff | 8 | 0.374 V | 114.9 MHz/V | 187 fF |
| ff | 9 | 0.623 V | 119.1 MHz/V | 173 fF |
| ff | 10 | 0.879 V | 101.6 MHz/V | 98 fF |

The vctrl port capacitance is an .ac run of vco_core and coil on ptat_bias at each lock point. Icp·R1 is 7.99 V at tt, 8.39 V at ss and 7.64 V at ff (pump bench), so the loop gain spreads by 1.49 times over these bands. That nearly fills the 3.3 to 4.7 MHz window (1.42 times), so the filter must sit in the middle of it.

## Sizing

We swept R1, C1, C2, R3 and C3 on the exact transfer function of the whole network, with the pump's output capacitance in C2, the varactor wells and route in C3, the sampling lag Tref/2 and 1 ns of divider delay, and the MIM and resistor corners. Icp was left at 500 uA, because a fixed design fits. The chosen values:

| element | before | after | kit device |
|---|---|---|---|
| R1 | 16 kohm | 13.8 kohm | res_high_po_1p41, l = 58.74 um |
| C1 | 40 pF | 80 pF | four cap_mim_m3_1 of 100 x 100 um |
| C2 | 0.35 pF | 0.15 pF | cap_mim_m3_1, 8.6 x 8.6 um |
| R3 | 2 kohm | 2 kohm | res_high_po_1p41, l = 7.6 um |
| C3 | 0.18 pF | 0.1 pF | cap_mim_m3_1, 7 x 7 um |

C2 with the pump output and route is 0.4 to 0.45 pF, and C3 with the varactor wells and route is 0.21 to 0.31 pF, so C3 stays below C2. The smaller C2 pole frequency gives back the phase that the pump's capacitance took. C1 doubles to move the zero to about 140 kHz, which keeps the tail after pull-in small (see loop-ff-creep.md) and the undershoot after a 0.8 to 1.4 ns start error within about 40 to 50 ps, below the phase comparator's threshold.

## Result

The check was made on the circuit, not on the formula. For each band an .ac run drove a current into vctrl_cp of the new loop_filter with the idle cp attached (ptat_bias biasing it) and the band's measured vctrl port on vctrl. The open loop was then formed with the pump bench's Icp at that corner, the band's Kvco, Tref/2 and 1 ns of delay:

| corner | band | first filter | re-centred filter |
|---|---|---|---|
| tt | 6 | 4.14 MHz, 58.9 deg | 3.79 MHz, 69.5 deg |
| tt | 7 | 4.64 MHz, 56.4 deg | 4.28 MHz, 67.8 deg |
| tt | 8 | 4.04 MHz, 60.0 deg | 3.68 MHz, 70.6 deg |
| ss | 5 | 4.68 MHz, 50.5 deg | 4.46 MHz, 63.3 deg |
| ss | 6 | 4.92 MHz, 49.6 deg | 4.71 MHz, 62.7 deg |
| ff | 8 | 4.06 MHz, 62.7 deg | 3.65 MHz, 71.9 deg |
| ff | 9 | 4.27 MHz, 62.2 deg | 3.83 MHz, 71.7 deg |
| ff | 10 | 3.70 MHz, 65.4 deg | 3.30 MHz, 74.2 deg |

With the first filter both ss bands missed 55 deg. With the re-centred filter every band meets 55 deg with at least 7 deg to spare and lies between 3.30 and 4.71 MHz. The idle pump adds less capacitance in this run (about 0.17 pF) than with out driven by a voltage source, so these margins are a few degrees higher than the first sizing sweep, which assumed 0.25 to 0.3 pF. No band-dependent Icp code is needed.

The pump bench, which forms the same loop from the filter alone (no pump capacitance) at its own lock point and Kvco, gave after the change (signoff sim, schematic, no mismatch samples):

| figure | tt | ss | ff |
|---|---|---|---|
| linear_phase_margin_deg | 71.4 | 68.5 | 74.2 |
| linear_bandwidth_mhz | 4.29 | 4.93 | 3.78 |
| kvco_mhz_v at its lock point | 127.4 | 140.3 | 116.3 |
| filter_r1_kohm | 13.79 | 16.30 | 11.52 |
| ref_spur_dbc | -57.6 | -53.5 | -60.4 |
| ripple_mv | 3.2 | 4.7 | 2.5 |

Its ss bandwidth is higher than the table above because its Kvco at ss (140.3 MHz/V, from two points 0.1 V apart on ptat_bias) is above the oscillator bench's 137.9 and because it leaves out the pump's capacitance. The spur rose by 1 to 3 dB with the smaller C2 and C3 and stays below the -45 dBc stretch row.
