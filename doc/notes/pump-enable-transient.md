# Pump enable starved the up source

With cp_en low the up source was switched off by pulling its cascode gate to vdd, while the down sink was only steered to dump. When cp_en rose, the cascode gate took tens of ns to come back through its diode and filter capacitor, but the sink worked at once. In a pfd, pump and filter run with fb 480 ps late, vctrl_cp fell from 0.75 V to 0.31 V in the first cycle after enable instead of rising, and the whole transistor loop started with a 0.45 V dip on vctrl. With cp_en low, each up pulse also pulled charge from the output through the open switch into the discharged cascode node.

Fix: the up source now stays biased while disabled. A series pmos driven by cp_enb sits between the cascode and the output switch, and a pmos driven by cp_en steers the current to dump, as the down side already did. The same run then holds vctrl_cp at 0.75 V while disabled and charges it on the first up pulse after enable.
