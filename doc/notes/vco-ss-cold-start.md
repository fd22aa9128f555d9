# No small-signal start at ss, -40 °C and 1.71 V

## What failed
Every oscillator bench run starts from unequal tank voltages (.ic 1.0 and 0.8 V), which gives the tank a large swing at once. Started instead from 1 mV of differential voltage, with band 7 at 0.824 V on ptat_bias, the oscillator reached its full amplitude within 5 ns at eleven of the twelve crossings. At ss, -40 °C and 1.71 V the swing decayed from 12 mV at 5 ns to 1.8 mV at 39 ns. These runs used an earlier output mix of ptat_bias, which gave the oscillator 16.4 uA at that crossing, where the final one gives 16.3 uA. An ideal 20 uA source did no better: the swing decayed from 16 mV to 0.8 mV over 55 ns. Started from ptat_bias's en with the tank at rest, the oscillator at that crossing never ran in 360 ns.

## Cause
The pairs have no headroom left at that crossing. At the quiescent operating point the tail is fully on, with 12 mV across it, and the tank sits at 0.84 V. The PMOS pair then has 0.857 V of source-gate voltage against a threshold of 0.921 V, and the NMOS pair a threshold of 0.79 V, so the two thresholds add up to the supply. The pairs work in weak inversion (1.5 mS for xn1, 0.12 mS for each of the sixteen PMOS units) and the small-signal loop gain stays below one. With the tail node tied to vdd the swing grew, but only by 1.4 times every 5 ns, so no tail or bias can buy a reliable start.

Once it runs, the oscillator keeps its amplitude at that crossing (doc/notes/fit-ss-cold-oscillator.md), because the large swing drives the pairs into strong inversion at the peaks.

Without a small-signal start the oscillator also depends on keeping its swing through every disturbance. In the vco bench's bank sweep at that crossing, band 4 switches to band 12 (eight units on) while vctrl falls from the supply to 0 V. With 13.9 uA of tail reference, from an intermediate mix of ptat_bias, the swing fell from 1.1 V to 0.2 V and never came back, and every later band read numerical noise near 12 GHz as a frequency. On ideal sources the same step left 1.07 V after 14 ns at 16.2 uA, 1.21 V at 20 uA and 0.07 V at 13.9 uA. With the final bias (16.3 uA there) the whole bank sweep runs and meets the range, overlap and gain sign rows at that crossing (`signoff sim signoff/rambist.toml vco --corner ss --at temp=-40 --at vdd=1.71 --samples 0`: 4.724 to 5.448 GHz, 1.12 steps). The vco bench now also requires 0.1 V of differential swing in every window it measures, so a stopped tank fails the bench instead of reading as a frequency.

## Status
Open. The tail and bias were left as they are. A start at ss, -40 °C and 1.71 V needs lower thresholds in the pairs, for example pfet_01v8_lvt in the PMOS pair, which changes the tank capacitance and the band plan and was not tried here.
