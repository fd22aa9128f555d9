# Starved delay spread over mismatch

With the starved XNOR the threshold was 68 ps at tt and 60 to 69 ps over the corners, but the mismatch samples at tt spread from 24 ps (with two locked 20 ps errors setting the flag) to no set at all up to 160 ps. Five samples simulated and three of them fell outside 40 to 100 ps.

The probable cause is the bias mirror. The diode on ib_det is a single 0.42 um by 0.15 um device, and it and the eight starve devices of the same size run close to threshold, where a threshold offset of a few tens of mV changes the current by a large factor. A diode offset moves all eight starve currents together, and the delay now follows that current almost alone. The earlier designs had the same diode but a delay set mostly by CMOS stages, so they hid it.

The fix to try is a mirror with far more gate area and overdrive (longer diode and starve devices, several diode units in parallel), with the starve count trimmed again for 60 ps at tt, because the longer devices also add junction load on errs.
