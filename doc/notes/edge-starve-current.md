# Starve device carried a third of its mirrored current

The starved delay had a 6 um starve device (nf = 2) mirrored from the 0.42 um diode on ib_det, so it was expected to sink about 140 uA. A DC check gave 52 uA. In the kit's models the 0.42 um diode carries more current per width than a wide device at the same gate voltage, and a device split with nf carries even less (w = 1.26 um with nf = 3 sinks 7 uA, a single 0.42 um device 12 uA). The delay from err to errd was near 280 ps, and no pulse up to 220 ps set the latch once the pump's new switch load slowed up and dn.

The starve device is now twenty single 0.42 um devices in parallel, each matching the diode's geometry, which sink about 240 uA together. Beyond about twelve devices the delay hardly moves, because the errs node then discharges faster than err rises and errd follows, so those stages set the remaining delay.
