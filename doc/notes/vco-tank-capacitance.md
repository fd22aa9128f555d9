# Tank capacitance for a 1.6 nH coil

## What failed
The first core, with the pairs, varactors and bank sized only for gain and tuning, oscillated at 9.3 GHz in band 8.

## Cause
A 1.6 nH differential coil needs about 1.28 pF per tank node at 4.98 GHz. The devices, the bank and the coil's own capacitance gave about 0.37 pF.

## Fix
The missing 0.9 pF is device capacitance, not MIM: a wider PMOS pair (which also fixes the headroom, see vco-ss-headroom.md) and accumulation-mode pfet capacitors with the gate on the tank. MIM then makes up only the bank, about 15% of the tank at mid band. The MIM moves by +11.5% at ss while the thicker ss gate oxide moves the MOS capacitance by about -3%, so the two partly cancel and a fixed code moves by about -0.7% at ss and +1.0% at ff instead of the +-2.5% a MIM-heavy tank would give.
