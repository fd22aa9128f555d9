# Clamp and replica bias

The first clamp lifted the main up-source cascode gate through a 20 kohm resistor from the shared cascode generator. Once vctrl passed the clamp level the pull-up also dragged the generator node, which turned off the replica's up cascode. The replica amplifier then drove the sink gate to its low rail and the down current collapsed with it, so vctrl could no longer be pulled back below the clamp.

The main cascode gate now has its own 20 uA generator, and the clamp pulls only that node. The DC sweep shows the down current unchanged above the clamp while the up current falls to zero.
