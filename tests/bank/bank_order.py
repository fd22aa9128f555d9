#!/usr/bin/env python3
"""The oscillator's band bank adds one unit of tank capacitance per code step.

One ngspice run at tt: vco_core with its tail off, both tank nodes held at 0.9 V by
sources that carry a differential AC drive at the target frequency, and the band code
stepped from 0 to 15. The capacitance that the drive sees at outp must rise at every
step, by one unit within 30%. A bank whose bits reach the wrong groups of units breaks that order.
Exits 1 on a failed check and 2 when the run itself fails.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchlib as bl  # noqa: E402  the benches' own check of an ngspice log

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
RUN_DIR = os.path.join(ROOT, "build/tests/bank")
FREQ = 4.97664e9
STEP_TOLERANCE = 0.3


def deck():
    # One ac run per code, each from its own operating point; the band sources are altered between them.
    runs = "\n".join(
        "alter vb3 dc = {b3}\nalter vb2 dc = {b2}\nalter vb1 dc = {b1}\nalter vb0 dc = {b0}\n"
        "ac lin 1 {f} {f}\nprint imag(i(vp)) > code_{code:02d}.txt".format(
            code=code, f=FREQ, **{"b%d" % bit: 1.8 if code & (1 << bit) else 0.0 for bit in range(4)})
        for code in range(16))
    return """* band bank order
.lib {lib} tt
.include {core}
.temp 27
xcore outp outn vctrl vtrack band3 band2 band1 band0 ib_vco en fast vdd vss vco_core
vdd vdd 0 1.8
vss vss 0 0
ven en 0 0
vfast fast 0 0
vib ib_vco 0 0
vctrl vctrl 0 0.7
vtrack vtrack 0 0.7145
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
* differential drive: 1 V between the tank nodes
vp outp 0 dc 0.9 ac 0.5
vn outn 0 dc 0.9 ac 0.5 180
.control
set num_threads=1
{runs}
.endc
.end
""".format(lib=KIT_LIB, core=os.path.join(ROOT, "spice/vco_core.spice"), runs=runs)


def capacitance(path):
    """Capacitance that the drive sees at outp: the units between outp and outn, plus half of outp's to ground."""
    text = open(path).read()
    values = re.findall(r"imag\(i\(vp\)\)\s*=\s*(\S+)", text)
    if len(values) != 1:
        raise RuntimeError("no current in %s" % path)
    # i = j w (C_diff (0.5 - (-0.5)) + C_ground 0.5); a unit's step is mostly C_diff
    return -float(values[0]) / (2 * math.pi * FREQ)


def main():
    os.makedirs(RUN_DIR, exist_ok=True)
    with open(os.path.join(RUN_DIR, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(RUN_DIR, "deck.sp"), "w") as handle:
        handle.write(deck())
    with open(os.path.join(RUN_DIR, "ngspice.log"), "w") as log:
        ran = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=RUN_DIR, stdout=log, stderr=subprocess.STDOUT)
    try:
        bl.check_log(RUN_DIR, ran.returncode)
        caps = [capacitance(os.path.join(RUN_DIR, "code_%02d.txt" % code)) for code in range(16)]
    except (bl.BenchError, OSError, RuntimeError, ValueError) as error:
        print("bank order: %s" % error)
        return 2
    steps = [b - a for a, b in zip(caps, caps[1:])]
    unit = (caps[15] - caps[0]) / 15
    for code, step in enumerate(steps, start=1):
        print("code %2d: %.2f fF, step %+.2f fF" % (code, caps[code] * 1e15, step * 1e15))
    bad = [code for code, step in enumerate(steps, start=1)
           if unit <= 0 or abs(step - unit) > STEP_TOLERANCE * unit]
    if bad:
        print("bank capacitance out of code order at code %s (unit %.2f fF)"
              % (", ".join(str(code) for code in bad), unit * 1e15))
        return 1
    print("bank capacitance rises by one unit of %.2f fF at every code step" % (unit * 1e15))
    return 0


if __name__ == "__main__":
    sys.exit(main())
