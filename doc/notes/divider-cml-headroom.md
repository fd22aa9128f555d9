# div2_cml stack headroom

The first div2_cml took the buffer's common mode (0.9 V) straight onto the lvt clock pair, with a regular nfet data pair of 4 um. At tt the tail node sat at 0.13 V, so the 50x mirror was in triode and gave 0.87 mA per latch instead of 1 mA. The clock pair needs about 0.73 V of gate-source voltage at the crossing (0.5 mA in 20 um of lvt), which leaves no room for the mirror at 0.9 V, let alone at the 0.7 V end of the buffer's range. Widening the clock pair alone did not help, because the 4 um data pair needed about 1.3 V of gate-source voltage at 1 mA and pulled the clock pair's drains down to 0.44 V, into triode as well. With the larger tail the divider then stopped toggling.

We now AC-couple each clock input through a 240 fF MIM capacitor and bias both clock gates at about 1.1 V from a 10 uA divider of kit resistors, which removes the dependence on the buffer's common mode. The data and latch pairs are 12 um lvt devices, and the poly loads are shorter (about 510 ohm) to keep a 0.5 V swing at 1 mA. The tail node now sits at 0.39 V at tt and 0.27 V at ss, and the mirror ratio was trimmed to 45 for 2.0 mA.
