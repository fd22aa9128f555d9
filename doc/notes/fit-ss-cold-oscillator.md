# Oscillator amplitude swinging at ss and -40 °C

## What was seen
The model bench's cold drift run at the ss corner (ss devices, 1.71 V, high R and C, with .temp -40) never settled. Over a 34 ns run of band 4 with vctrl held at 0.561 V, the frequency in 0.6 ns windows swung between 5150 and 5275 MHz with a period of about 8 ns, and the swing did not decay. In the other drift runs the last two 0.6 ns windows agree within 1 MHz at tt and ff, and within the bench's 3 MHz test at ss and 105 °C.

## Cause
The bias had collapsed at that crossing (doc/notes/bias-cold-collapse.md): ib_vco gave 8.4 uA instead of 20 uA, so the tail ran at about 0.7 mA. Held runs of band 4 at 0.561 V over 34 ns at ss, 1.71 V and -40 °C, with ideal sources in place of ptat_bias, gave the spread of the 0.6 ns windows over the last 8 ns below:

| tail reference | tail capacitor | spread |
|---|---|---|
| ptat_bias as it was | 1.8 pF | 98.3 MHz |
| ideal 8.4 uA | 1.8 pF | 98.6 MHz |
| ideal 8.4 uA | 11 fF | 0.1 MHz |
| ideal 12 uA | 1.8 pF | 0.1 MHz |
| ideal 20 uA | 1.8 pF | 0.3 MHz |

The ideal 8.4 uA source swings exactly as ptat_bias did, so the bias loop plays no part. It takes both the starved tail and the tail capacitor: the pairs draw more average current than the starved tail delivers as the amplitude grows, the capacitor discharges, the amplitude falls and the tail recharges. Between 8.4 and 12 uA the swing stops.

## Fix
ptat_bias no longer collapses at that crossing (doc/notes/bias-cold-collapse.md). It gives ib_vco 16.3 uA there, its lowest value at any crossing, above the 12 uA where the swing was already gone. The tail capacitor stays at 1.8 pF because it shunts the tail noise. Held runs of 34 ns on ptat_bias, measured over their last 8 ns in 0.6 ns windows, now spread by at most 0.16 MHz at band 7 and 0.824 V at all twelve crossings, and by 0.28 MHz at band 4 and 0.561 V at ss, 1.71 V and -40 °C (5184.3 MHz, 1.19 V of differential amplitude).

Note that the oscillator at this crossing only keeps an amplitude that it is given. From a small start it does not grow, on ptat_bias or on an ideal 20 uA source (doc/notes/vco-ss-cold-start.md).

## Model bench
The drift runs of `make model-params` and of the loop bench's fit rerun an unsettled run for 28 ns, average the frequency over its last 16 ns and print the spread of the 0.6 ns windows that went into the drift (drift_window_spread_mhz). On the new bias they give 1.05, 2.02 and 0.27 MHz at tt, ss and ff (`signoff sim signoff/rambist.toml model --corner tt,ss,ff -j 3 --samples 0`, before the model bench took its drift from the tuning staircase at the other end of the temperature range). On the old bias the ss staircase at -40 °C sampled the swing at whatever phase each step ended on, and band 0 jumped by 72 and 182 MHz between grid points.
