# Tail filter and its start

## Design
The 17 tail units take their gate from the mirror diode through xfilter, 260 kohm of res_xhigh_po, with their own gate capacitance and xcfilt (1.9 pF of mim to vdd) on the gate node, about 5 pF in all. The corner lies near 130 kHz, some 25 times below the loop bandwidth, so the noise of ptat_bias and of the mirror (xbias, xmirror, xpdio) reaches the tail about 600 times weaker in power near the bandwidth, where the loop stops suppressing the oscillator's own noise. xcfilt goes to vdd rather than to ground so that supply noise moves the tail's gate and source together.

The filter would take microseconds to settle from a cold start, so xbypass shorts the resistor while `fast` is high. pll_ctl drives `tail_fast` high from reset, raises osc_en half way through its bias wait (OSC_WAIT, 0.36 us after bias_en, just after the bias bench's slowest settling) and drops tail_fast at the end of the wait (BIAS_WAIT, 0.72 us), one SETTLE_WAIT before the first trial. The oscillator thus starts through the bypass and has 0.36 us to settle before the filter closes. Cold lock does not move.

xbypass is an nmos. The tail gate sits near 0.70 V, 1.1 V below vdd, and a pfet switch there had a source-gate voltage of 0.7 V, below the pfet_01v8 threshold at l = 0.15 um, so the first drawing of the bypass never conducted. The tail gate then sat 17 mV below the diode after the oscillator's start, and the tail ran 15% high for the microseconds the filter took to recover.

## Start and band steps
Transients of the schematic core on ptat_bias, with its coil, buffer and divider loads, band 8 and vctrl 0.75 V, bias_en at 5 ns, osc_en 0.36 us later and fast released at 0.72 us after bias_en, as pll_ctl drives them (scratch decks outside the repository, 4 ps steps, 1 us). The first race starts 0.82 us after bias_en.

| event | tt, 1.8 V, 27 °C | ss, 1.71 V, -40 °C |
|---|---|---|
| oscillation from osc_en | 50 ns | 75 ns |
| frequency within 1 MHz of its final value | 0.69 us after bias_en | 0.76 us |
| step at the release of fast | -0.36 MHz | -0.31 MHz |
| error at the start of the first race | 0.04 MHz | 0.33 MHz |

The start of the oscillation waits for the tail gate, which the 200 uA of the mirror pulls down from vdd through the bypass. The slow part after it is vb, which charges its 0.8 pF and the two coupling capacitors through xvbres and the gate resistors. The step at the release is the bypass's charge on the gate node. At the first race the oscillator is within 0.006% of its final frequency, well inside the search's resolution of 0.2%.

A band step from 8 to 4 with the filter closed (an earlier netlist, whose vb came from an nmos diode) moved the tail gate by 0.1 mV and left the same creep of vb as with the bypass held on, about 2 MHz over 200 ns, so the filter does not slow the search. The creep comes from the varactor gates, whose mean shifts when the swing changes and returns through the gate resistors, now 9 kohm for that reason.

A step of fast at exactly 40.000 ns in one of these decks stopped ngspice with a time step too small in a ptat_bias pnp, at any edge time from 20 ps to 1 ns. The same edge at 40.123 ns ran. The benches hold fast at a constant level, high where a run starts its oscillator from a DC point and must settle in nanoseconds (vco, bias, loop and pump benches), low for the noise analyses, so no bench switches it.
