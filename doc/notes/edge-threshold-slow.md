# Threshold above the limit at the slow corner

After the asymmetry and starve-current fixes the bench gave these thresholds:

| corner | fb late (ps) | fb early (ps) | threshold_ps |
|---|---|---|---|
| tt | 72.3 | 81.7 | 81.7 |
| ss | 84.9 | 102.2 | 102.2 |

The ss figure is over the 100 ps limit, and tt is 20 ps above the 60 ps aim. The cause is that the delay from err to errd is now set mostly by plain CMOS stages (err rising, the tail switch, the errd inverter and its load) and not by the starve current. Going from twelve to twenty starve devices moved that delay from 114 ps to 110 ps only. A low-threshold (lvt) pfet or a longer nfet in the errd inverter made it slower, because the larger gate loads errs.

The next step is to take the errd inverter off the starved node's load and to shorten the fixed part, for example by driving the set stack directly from a small, high-threshold stage on errs, and then to trim the delay with the number of starve devices. The dn drivers are also still slower than up, which leaves fb early about 10 ps (tt) and 17 ps (ss) above fb late.
