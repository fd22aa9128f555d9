# Bias start-up sensing

The first start-up branch sensed the core through the nfet follower gate. That gate passes the nfet threshold well before the core conducts, because the core gate sits a Vbe above the emitters. The sense device therefore pulled the kick node low at about 0.5 V on the gate, and the core stayed in its zero-current state after en rose.

We now sense the core current instead. A 10 uA copy of the PTAT mirror lifts a sense node against a long bleed nfet (about 4 uA), and an inverter drives the kick device from that node. The kick stays on until the core really sources current, and it is held off while en is low.

The kick device itself was later moved into a pfet from vdd into the follower gates, because the nfet kick from the mirror gate was too weak to start the wider mirror quickly (doc/notes/bias-enable-settling.md).
