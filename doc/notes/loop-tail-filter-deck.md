# Tail filter in the whole transistor deck

## What was seen
On the new core the loop bench's model missed the ten transistor cycles by 37.6% of the step at tt, against 20%, while it followed the settling run within 7% (`signoff sim signoff/rambist.toml loop --corner tt,ss,ff` on 0908608). The transistor oscillator ran 16.6 MHz below the bench's own tuning table at the preset vctrl (table_offset_mhz).

## Cause
The transistor deck held tail_fast low, because its operating point had the tail filter settled. That operating point is the oscillator at rest. When the tank starts, its swing kicks the tail gate through the tail's drain capacitance, and behind 260 kohm the gate took microseconds to come back, so the tail ran about 15% off through the whole run. The tuning table comes from decks with the filter bypassed and did not see it.

## Fix
The transistor deck holds tail_fast high, as pll_ctl does through its start. With the same netlists the model then follows the transistor cycles within 5.4% and the settling run within 7.0% at tt, with the table 4.6 MHz off (loop bench run by hand on the header and netlist of that signoff sim). pll_ctl drops tail_fast only at the end of its bias wait, 0.36 us after the oscillator starts, so the product does not meet this.
