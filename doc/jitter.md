# Random jitter estimate

The model bench (`benches/model.py`, its jitter part in `benches/jitter.py`) estimates the integrated rms jitter of the oscillator output from 10 kHz to 77.76 MHz at the corner's lock point, with the share of every noise source. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate built from simulated sensitivities and device noise. No noiseless transient is read as random jitter.

The figures come from whatever netlist signoff gives the model bench. The oscillator core is simulated from its drawn layout with the extracted wiring capacitance (the [[cell]] vco_core entry of `signoff/rambist.toml`), and every other block from its schematic.

## Method

Every quantity below is simulated at the corner (process, supply and temperature) on the band and vctrl at which the model bench measures the detector and filter (`operating_band`, `operating_vctrl_v`).

### Oscillator impulse sensitivity

One transient of the oscillator as the vco bench runs it (vco_core on ptat_bias with its coil, vco_buffer, div2_cml and their loads and wire capacitors) is run with trap integration at 200 steps a cycle. From 26 ns on, when the tail bias at ss has settled, 24 triangular charge kicks of 4 ps base go into outp, eight cycles apart, each 1/24 of a cycle later in its cycle than the one before. Four of the phases get a second kick of twice the charge right after their first. Each kick carries 0.45% of the tank's peak charge.

The phase step of a kick is read from the zero crossings of vdiff in both directions. A straight line in the cycle count, with an offset for the falling crossings, is fitted through the crossings from four cycles after the previous kick up to this one and from four cycles after it up to the next, together with a step in the crossing times at the kick. A lead is positive. The phase of the kick is its time after the last rising crossing of vdiff. The sensitivity of outp is

    k(θ) = Δφ / Δq,        Γ(θ) = k(θ) q_max,        q_max = C_se A_se = 2 / ((2π f0)² L) · A_diff / 2

with L = 1.6 nH the coil's differential inductance, f0 and A_diff the oscillation frequency and half the peak-to-peak differential swing before the first kick. The tank is symmetric, so the sensitivity of outn is k(θ + π). `isf_dc` and `isf_rms` are the DC term and the rms of Γ over the cycle, and `isf_linearity_pct` is the largest difference between a doubled kick and its single kick per unit charge, as a share of the largest |k|.

After the kicks, 50 µA is stepped straight into the tail node and held for 16 ns, and the change of frequency gives the oscillator's gain to its tail current. The core is reached through the copy with the tail node as a pin (below). A step into ib_vco would reach the tail only through the tail filter, far slower than the hold. The transient runs with fast high, so the tail filter is bypassed as it is through the start and the tail settles within the run. The same transient gives the core's supply current, averaged over the settled cycles before the first kick, for the figure of merit.

### Tank noise over the cycle

Twelve bias points are taken from one settled cycle before the first kick, at even phases after a rising crossing. At each, outp and outn are held at their instantaneous voltages through noiseless 1 Ω resistors, and the tail node at its instantaneous voltage through a 100 H inductor, which sets its DC level and leaves it free in the analysis. fast is low, so the tail filter is in place. The tail and the varactor gates (vgp, vgn) are reached through a copy of vco_core from the netlist under test with those nodes added to its pins, and the bench stops if the netlist has no such nets. The extracted core numbers its devices, so the core's devices are put in their groups by model and nets rather than by name: a device on vb, vgp or vgn and not on the tank belongs to the varactors if its gate is vgp or vgn and otherwise to the varactor bias, a transistor with its gate on ib_vco, mir, pdio, tail_gate, en or fast belongs to the tail mirror, one with its gate on outp or outn to the NMOS pair, the PMOS pair or the fixed capacitors by its other nets, any other resistor to the tail mirror, and every other transistor to the bank. `.noise` (default sparse solver) gives, for every device, the short-circuit noise current into outp (a), into outn (b) and into both together (a + b), at f0 and from 10 kHz to 100 MHz. The sum gives the cross term, Re(a b*) = (|a + b|² - |a|² - |b|²) / 2, so the device's noise as it moves the phase at a bias point is

    w = k(θ) a + k(θ + π) b,        |w|² = k² |a|² + k'² |b|² + 2 k k' Re(a b*)

where the sign of b against a follows the cross term. This is Hajimiri's effective ISF (the ISF times the noise modulation), taken device by device with the correlation between the two nodes kept. For every device, averaged over the bias points,

    white part:     W = mean |w(f0)|² - (mean w(f0))²
    DC part:        D(f) = mean w(f) over the low band

and the free-running phase noise of the oscillator is the sum over devices of

    L(Δf) = (D(Δf)² + W) / (2 (2π Δf)²)

The DC part carries each device's flicker noise through the DC term of its effective ISF, and the white part is Hajimiri's Γ_eff,rms² i_n²/Δf / (2 q_max² Δω²) with the DC term taken out, because the DC part already counts it.

The tail mirror's devices and ptat_bias reach the tank as tail current. Their low-frequency noise goes through the measured tail gain instead of the ISF's DC term, because a slow change of the tail current also moves the amplitude and with it the varactors' and fixed capacitors' capacitance, which the kicks do not show. With the tail current density S_tail(f) (the sum output a + b at low frequency),

    L_tail(Δf) = K_tail² S_tail(Δf) / (2 Δf²)

where K_tail is the tail gain in Hz/A. Their white part stays with the ISF.

The varactor gates sit on vb through 9 kohm and reach the tank through the coupling capacitors, so noise on vgp and vgn moves the frequency through the varactors' capacitance, a path that the currents into the held tank do not show. The same deck gives the density of vgp + vgn over the low band at each bias point, S_g(f), averaged over the points. The varactors see vgp − vctrl and vgn − vctrl, so a common move of both gates by v moves the frequency as vctrl would by −v, and

    L_g(Δf) = (Kvco / 2)² S_g(Δf) / (2 Δf²)

with Kvco from the linear loop at the operating band. This carries the noise of vb's copy device and resistor, of ptat_bias and the mirror through the filtered tail gate, and of the two gate resistors (`jitter_varbias_ps`).

### Other sources

| source | noise | path to the output |
|---|---|---|
| charge pump | `.noise` of cp on its own bias with up and dn on and the output held at vctrl, S_cp(f) | on for the reset overlap, duty d = pfd_reset_s / T_ref; the floor of S_cp adds d S, slower noise adds d² S; input phase 2π i / Icp |
| R1, R3 | 4kTR at the corner's temperature, in series with their branch | the filter's transfer to vctrl, then 2π Kvco / s |
| reference and divider edges | one kit inverter (inv_2 at fanout 4): rms noise voltage at its trip point from `.noise` over 100 MHz to 100 GHz, over its slope from a ramp, σ_stage = v_n / slope | 9 stages on the reference path and 18 on the fb path, each counted as one such inverter; white, sampled at f_ref |
| ptat_bias | in the tank noise run, as tail current | K_tail, as above |
| varactor gate bias | `.noise` of vgp + vgn in the tank noise run | Kvco / 2, as above |

The edge figure is a simple upper estimate. The noise at the trip point over the whole node bandwidth overstates what an edge picks up in its transition, and the stage counts are a count of gates, not a simulation of each path.

### Loop

Each source goes through the linear loop of the model at the corner (doc/model.md, Linear loop), with Kvco, Icp and the delay from `loop_model linear` at the operating band and the filter values from the bench's fit:

    G(s) = Icp / 2π · Z(s) · 2π Kvco / s / N · exp(-s τ)
    oscillator, bias, gates: L_out = L_osc |1 / (1 + G)|²
    pump:                    L_out = S_cp,eff (2π / Icp)² N² |G / (1 + G)|² / 2
    R1, R3:                  L_out = 4kTR |2π Kvco / s · H_R(s) / (1 + G)|² / 2
    edges:                   L_out = (2π f_out)² σ² / f_ref · |G / (1 + G)|²

H_R is the transfer from the resistor's series noise voltage to vctrl. The powers add, and the jitter is

    σ_t = sqrt(2 ∫ L_out df) / (2π f_out),    10 kHz to 77.76 MHz, f_out = 4.97664 GHz

The bench writes the table of L(f) by source to `phase_noise.txt` in its run folder.

### What is left out

- The thermal noise of every res_xhigh_po body. The combined models give that body a resistance that is an expression of its own voltage, and ngspice's .noise gives such a resistor no thermal noise (a lone res_xhigh_po_0p35 of 1.29 Mohm reads 1.93 nV/√Hz against 146 nV/√Hz). So run Q's figures leave out the tail filter's 260 kohm (xfilter), the varactor bias (xvbres, xrbp, xrbn), ptat_bias's xrcas and the pump's xrrep and xrcl. A hand estimate of the largest, xfilter's 4kTR into the tail gates through 13.6 mS of tail transconductance and the tail gain of -75 MHz/mA, shaped by the same linear loop, gives about 0.10 ps at tt, which adds 0.01 ps to the total in quadrature. That is an estimate by hand, not a simulation.
- Noise of the supply. The vco bench measures the oscillator's supply pushing, and the supply noise that the estimate leaves out is stated below. Noise of vctrl's source other than R1 and R3 is also left out, and the loop filter's capacitors and the pump's leakage while it is off are noiseless in the model.
- The slow part of a kick's phase response. After the fast amplitude transient (about two cycles) a kick leaves a drift of some 3 fs a cycle while the tail node follows the amplitude. Only its first cycles are in the ISF, and the tail's own path goes through the measured bias gain.
- The frequency dependence of the tail gain. Its value 16 ns after the step, while the frequency still creeps, is used from 10 kHz to 77.76 MHz.
- The noise of the reference source itself, outside Rambist.
- Mismatch between the two halves of the tank: outn's sensitivity is outp's shifted by half a cycle.

## Results

Run Q, the clean-clone CI run of a028c53 (extraction of vco_core, every other block schematic), at the lock point that the model bench picks at each corner:

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 105 °C) | ff (1.89 V, -40 °C) |
|---|---|---|---|
| operating band, vctrl | 7, 0.604 V | 5, 0.684 V | 10, 0.808 V |
| loop bandwidth, phase margin (worst band) | 3.80 MHz, 62.8° | 4.77 MHz, 57.2° | 3.33 MHz, 60.8° |
| jitter_ps, the total | 0.49 | 0.61 | 0.45 |
| charge pump (`jitter_pump_ps`) | 0.44 | 0.57 | 0.34 |
| reference and divider edges (`jitter_edges_ps`) | 0.17 | 0.19 | 0.25 |
| varactor gate bias (`jitter_varbias_ps`) | 0.10 | 0.10 | 0.09 |
| oscillator, the tank and the tail mirror's own devices (`jitter_osc_ps`) | 0.07 | 0.06 | 0.09 |
| ptat_bias through the tail (`jitter_bias_ps`) | 0.04 | 0.01 | 0.06 |
| R1, R3 (`jitter_r1_ps`, `jitter_r3_ps`) | 0.04, 0.01 | 0.05, 0.02 | 0.03, 0.01 |
| tail gain (`tail_gain_mhz_ma`) | -75 MHz/mA | -41 MHz/mA | -96 MHz/mA |
| the same predicted by the ISF's DC term (`tail_gain_isf_mhz_ma`) | -42 MHz/mA | -35 MHz/mA | -20 MHz/mA |
| isf_dc | -0.18 | -0.18 | -0.15 |
| free-running L at 1 and 10 MHz (`osc_pn_1mhz_dbc`, `osc_pn_10mhz_dbc`) | -108.3, -136.8 dBc/Hz | -112.4, -134.7 dBc/Hz | -104.8, -137.3 dBc/Hz |
| core supply power (`osc_core_mw`) | 3.40 mW | 3.10 mW | 3.76 mW |
| figure of merit at 1 MHz (`osc_fom_dbc`) | -177.0 dBc/Hz | -181.4 dBc/Hz | -173.0 dBc/Hz |

The estimate meets 1.5 ps at every corner and the stretch row's 1.0 ps too. The pump is now the largest source, through its noise during the reset overlap (4.8%, 6.6% and 3.6% of the cycle), and the oscillator with its bias adds about 0.13 ps. On the core of ceb38a2 the same estimate gave 2.49, 1.31 and 2.83 ps, 1.88 ps of it at tt from ptat_bias through the tail and 1.57 ps from the tail mirror. Two changes took that away (doc/notes/vco-tail-pushing.md, doc/notes/vco-tail-filter-start.md). The pull of the tail current on the frequency fell from -221, -151 and -226 MHz/mA to the figures above, and the tail gates now sit behind a 130 kHz filter, so the noise of ptat_bias and of the mirror reaches the tail some 600 times weaker in power near the loop bandwidth. The tail gain still misses the architecture's 70 MHz/mA at tt and ff, a stretch row.

The ISF's DC term grew from 0.07 to -0.18 with the smaller pmos pair, because the waveform is less symmetric. Through it the pairs' flicker noise gives 0.03 to 0.05 ps, so the pairs were not balanced further.

The figure of merit at 1 MHz was near -150 dBc/Hz on the old core. On the schematic the tank's own white noise gave -114.6 dBc/Hz at 1 MHz, and the free-running oscillator now comes within 2 to 10 dB of it. What remains at 1 MHz is mostly the tail units' own flicker noise and the varactor bias, which the loop suppresses below its bandwidth.

The two plots are drawn by `doc/plots/make_phase_noise.py` from the `phase_noise.txt` that the model bench left in run Q's folders at ss and at tt (`make phase-noise-plot PHASE_NOISE_CORNER=ss PHASE_NOISE_RUN=build/signoff/rambist/spec/model/ss`, then the same with tt, which needs matplotlib). Both are estimates on the extracted core.

![Phase noise by source at ss](plots/phase_noise_ss.png)

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Supply noise

The estimate leaves the supply out. The vco bench steps every supply of the oscillator's deck by 20 mV with band and vctrl held at the lock point nearest the window centre (`supply_pushing_mhz_v`): the frequency moves by +33, -84 and -51 MHz/V at tt, ss and ff (run Q). Through the linear loop at tt, white supply noise of 380 nV/√Hz from 10 kHz to 77.76 MHz adds 0.3 ps rms by this path (`python3 benches/jitter.py supply tests/cases/params_tt_27c.txt 7 33.4 0.3`); at ss and ff the same 0.3 ps takes 158 and 236 nV/√Hz. The supply's effect on the dividers, the pfd and the pump is not in these figures. The tail keeps 0.31, 0.20 and 0.38 V of headroom at tt, ss and ff (`tail_headroom_v`), the least at ss and 1.71 V.
