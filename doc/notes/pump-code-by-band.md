# Pump current code by band

## What failed
The first rule gave pump code 1 to every band up to ICP_BAND_LOW and code 3 from ICP_BAND_HIGH up. With the lower edge at band 5, ss at 105 °C locked band 6 at 4.88 MHz and 53.8 degrees, under the phase margin row. With the edge at band 6 the model bench at ss read 2.98 MHz on band 5, under the bandwidth row (`signoff sim signoff/rambist.toml model --corner tt,ss,ff` on the integration of the tracking path, rows bandwidth and phase_margin, worst band).

## Cause
With the code held the oscillator drifts by less than a band step over temperature, so the band that a search ends on marks the process. But at ss Kvco rises steeply across the window, from about 106 MHz/V where band 5 locks at 0.42 V to 162 MHz/V where band 6 locks at 0.75 V. So the lower band of ss needs more current than the band above it, and no rule that is monotonic in the band holds both. We ran `loop_model linear FILES --band B --temp-c T` on the parameter files of make model-params (core with tracking varactors, extracted) for every band that reaches the target inside the window, with the lower edge at band 5:

| process | temperature | band at V, bandwidth in MHz, phase margin in degrees (code) |
|---|---|---|
| ss | -40 °C | 6 at 0.45 V, 3.60, 63.2 (2); 7 at 0.78 V, 4.12, 62.0 (2) |
| ss | 27 °C | 6 at 0.60 V, 4.42, 58.7 (2); 7 at 0.92 V, 4.12, 59.7 (2) |
| ss | 105 °C | 5 at 0.42 V, 2.98, 60.6 (1); 6 at 0.75 V, 4.88, 53.8 (2) |
| tt | -40 °C | 8 at 0.52 V, 3.56, 62.9; 9 at 0.83 V, 3.66, 62.9 (2) |
| tt | 105 °C | 7 at 0.35 V, 3.13, 59.2; 8 at 0.66 V, 4.24, 56.5; 9 at 0.94 V, 3.92, 57.5 (2) |
| ff | -40 °C | 10 at 0.48 V, 3.50; 11 at 0.76 V, 3.88; 12 at 1.05 V, 3.36, all near 61 (3) |
| ff | 105 °C | 10 at 0.54 V, 4.60; 11 at 0.79 V, 4.76; 12 at 1.06 V, 3.72, all near 61 (3) |

With code 1 on band 6 the same runs give 3.17 MHz and 63.9 degrees at -40 °C, 3.91 MHz and 60.3 degrees at 27 °C, and 4.34 MHz and 56.0 degrees at 105 °C.

## Fix
The code of every band is a table, the parameter ICP_TABLE of pll_ctl: code 1 for band 6, code 3 for bands 10 to 15 and code 2 for every other band. Band 7 keeps code 2 because tt at 105 °C locks it at 0.35 V with 3.13 MHz. The model bench's figures with this table are in doc/tracking.md.

The table is set from the three process corners. A part between ss and tt that locks band 6 low in the window would run near 3 MHz with code 1, and the crossings of doc/crossings.md are the only points between the corners where the table was tried. Codes 1 and 3 move the bandwidth by -12.5% and +12.5%, which is coarse beside Kvco's spread across the window at ss. The spread is the varactor's, not the pump's.
