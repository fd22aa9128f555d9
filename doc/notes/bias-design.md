# PTAT bias

The core is a Delta-Vbe cell. Two lvt nfet followers (L = 2 um) put the emitter of one PNP and the top of a 4.2 kohm res_high_po resistor at the same voltage, and an lvt pfet mirror forces equal currents into the two sides. The second side has eight PNPs (pnp_05v5_W3p40L3p40), so the core current is Vt ln 8 over the resistor, about 10 uA. A third lvt follower at the same density copies the Vbe of the unit PNP onto a 59 kohm resistor of the same type for the CTAT current.

Every output is an lvt pfet copy sourced into the pin. ib_cp adds a PTAT share and a Vbe share, so ib_cp times a res_high_po resistance is a bandgap-like voltage. The pump mirrors ib_cp into its 500 uA sources and into its clamp reference, so Icp times R1 and the clamp level track neither process nor temperature. The split between the two shares was set on the clamp reference, which moves by 5 mV over the three corners.

| pin | direction | current at tt | note |
|---|---|---|---|
| en | in | none | high enables; low pulls both mirror gates to vdd and the follower gates to vss |
| ib_vco | out | 20.6 uA | PTAT, 2x core |
| ib_buf | out | 20.6 uA | PTAT, 2x core |
| ib_cml | out | 20.6 uA | PTAT, 2x core |
| ib_det | out | 10.3 uA | PTAT, 1x core |
| ib_cp | out | 20.2 uA | bandgap-like voltage over res_high_po |
| vdd, vss | supply | 0.13 mA in all | |

The start-up branch senses core current, not core voltage. A 10 uA copy of the mirror lifts a sense node against a 2.4 uA bleed, and an inverter drives a kick device from the mirror gate into the follower gate until the copy wins. The branch is held off while en is low.

## Corners

Measured with diode loads at each pin (signoff header, ngbehavior=hsa):

| corner | ib_vco | ib_cp | clamp reference in cp |
|---|---|---|---|
| tt, 1.8 V, 27 C | 20.6 uA | 20.2 uA | 1.122 V |
| ss, 1.71 V, 105 C | 24.1 uA | 17.7 uA | 1.126 V |
| ff, 1.89 V, -40 C | 16.7 uA | 23.1 uA | 1.127 V |

The PTAT outputs move by more than a pure Vt/R law (about +17% and -19% against tt), because the follower pair adds a few millivolts of offset to the 54 mV of Delta-Vbe and that offset moves with temperature. ib_cp moves with 1/R, which is what the pump needs.
