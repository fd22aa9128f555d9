# Loop filter values for the loop model

The model bench fits R1, C1, C2, R3 and C3 to an .ac run of loop_filter as the loop sees it. The pump sits on vctrl_cp with cp_en high and up and dn off, the top level's wire loads sit on vctrl_cp and vctrl, and vctrl carries a capacitor equal to the oscillator port's capacitance measured in the tuning run. A unit current goes into vctrl_cp, and 10 MΩ to a source at the lock vctrl holds the operating point without touching the response above 100 kHz.

With a, n and b the voltages of vctrl_cp, vint and vctrl from 100 kHz to 200 MHz, the fit works in three steps:

- R1·C1 from (a - n)/n = jωR1C1, and R3·C3 from (a - b)/b = jωR3C3, each by least squares over frequency.
- C1, C2, C3 and a shunt conductance G at vctrl_cp from the current balance 1 = G·a + jω(C2·a + C1·n + C3·b), by least squares with each frequency weighted by 1/|a|.
- R1 and R3 from the time constants and the capacitors.

C2 thus holds the pump output's capacitance and C3 the oscillator port and every wire on vctrl, as the parameter file asks. The fitted network reproduces the measured vctrl within 1.4% up to 10 MHz at tt. Near 30 MHz the pump output's admittance has a bump at tt that a single capacitor cannot follow, and the error there reaches 5.2%, well above the loop's unity-gain frequency of about 4.4 MHz. At ss and ff the largest error is 1.3% and 1.0%.

| value | design | tt | ss | ff |
|---|---|---|---|---|
| R1 (kΩ) | 16 | 16.17 | 19.04 | 13.43 |
| C1 (pF) | 40 | 39.71 | 44.53 | 35.48 |
| C2 (pF) | 0.35 of MIM | 0.585 | 0.621 | 0.484 |
| R3 (kΩ) | 2 | 2.008 | 2.301 | 1.717 |
| C3 (pF) | 0.18 of MIM | 0.358 | 0.395 | 0.339 |
| largest error on vctrl, 0.1 to 200 MHz (%) | | 5.2 | 1.3 | 1.0 |

The figures come from the model bench on the schematic (`signoff sim signoff/rambist.toml model --corner C`).
