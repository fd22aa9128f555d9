# Hold path on vint

## What was seen
While hold is high, the pump's transmission gate holds vctrl_cp at vsearch through a divider of about 2.5 kohm, 3.2 kohm with the gate. vint followed only through R1, so with C1 at 80 pF it charged with a time constant near 1.4 us. At the end of the 0.5 us bias wait vint was still at 0.2 to 0.35 V, and through R1 it pulled vctrl_cp 0.1 V below vsearch, which biases the first trials of the band search (model-search-vint.md).

## Fix
cp now has a second hold gate (xtin, xtip) from vint to a divider of its own (vsearch_int). That divider is four copies of the vctrl_cp divider in parallel, header and footer included, so it gives the same level with a quarter of the source resistance, about 620 ohm. C1 then charges with a time constant of 63 ns at tt and 84 ns at ss.

The header and footer are repeated 10 um and 5 um devices and not single 40 um and 20 um ones, because the wider devices fall in other model bins. With single wide devices (first attempt) the two levels differed by 1.4 mV at ff (0.8934 V on vctrl_cp against 0.8920 V on vint, operating point with hold high). With the repeated devices they agree within 0.05 mV at tt and ss.

The second divider drives only vint, so the vctrl_cp level and its source resistance, which the model bench measures with vint held at 0.3 V, stay as they were. A local pair of inverters on hold drives the wide gates of the new path. The divider draws about 0.75 mA, but only while hold is high.

## Results
The deck holds ptat_bias, cp and loop_filter, with cp_en low, the oscillator port as 141 fF and the top level's wire loads. It starts from 0 V on every filter node, raises hold at 10 ns through a kit inv_2 and drops it again 0.7 us later. These are scratch transient runs of the schematic with each corner's signoff header, on main's cp (before) and on the final cp (after).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vint 0.5 us after hold rises (V) | 0.265 | 0.854 | 0.199 | 0.811 | 0.354 | 0.894 |
| vctrl_cp 0.5 us after hold rises (V) | 0.750 | 0.854 | 0.703 | 0.813 | 0.801 | 0.894 |
| vsearch, operating point with hold high (V) | 0.854 | 0.854 | 0.814 | 0.814 | 0.893 | 0.893 |
| vctrl_cp less vint 0.69 us after hold rises (mV) | | -0.03 | | 0.30 | | -0.05 |
| vctrl_cp 0.45 us after hold falls (V) | 0.349 | 0.854 | 0.267 | 0.813 | 0.454 | 0.893 |

At the end of the bias wait vctrl_cp is within 0.6 mV of vsearch at every corner. After hold falls, vctrl_cp moves by about 0.5 mV from the gate's charge and then stays put, where before it sagged towards vint.

## While hold is low
The new gate puts the drains of a 20 um nfet and a 40 um pfet on vint. We forced vint from 0.3 to 1.1 V with hold low and cp_en high (operating point, scratch run). The current out of vint is 0.65 to 0.91 nA at ss and 105 C, against none before, and under 2 pA at ff and -40 C. The pump's own leakage at vctrl_cp is 10 to 13 nA at ss over the window (pump_leak_a of the model bench, main's netlists). In lock the loop supplies that charge from the pump, so the locked phase moves by less than 0.02 ps.

The clamp compares vint with its reference only while the pump is enabled. vint at vsearch lies about 0.3 V below the clamp level (pump_clamp_v 1.12 V at tt in the model bench), so the hold path does not reach it.

## In the loop model
The parameter files carry this path as pump_hold_vint_ohm and pump_vsearch_vint_v, measured in the pump's DC bench, and the model's filter holds vint with it (doc/notes/model-vint-hold.md).
