#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks
import jitter
import vco

# Three runs of the oscillator as the vco bench loads it, band 8 at vctrl 0.7 V. A step of
# STEP_A goes straight into the tail node. In the first run the tank floats. In the second its
# common mode is held at the first run's level through two large coils to a source, which leaves
# the differential tank alone, so the step reaches the frequency through the swing and the
# devices' bias alone. The third run holds the common mode CM_STEP_V higher with no step and
# gives the frequency's pull by the common mode itself.
BAND = 8
VCTRL = 0.7
STEP_A = 50e-6
STEP_NS = 30.0
HOLD_NS = 16.0
MEASURE_NS = 2.0
CM_STEP_V = 0.01
HOLD_HENRY = 1e-6
# Pins of vco_core tied high: the enable and, where the core has it, the tail filter's bypass
HIGH_PINS = ("en", "fast")


def core_with_tail():
    """vco_core from the netlist under test with its tail node as one more pin, and an instance line for it."""
    text, pins = jitter.held_core(("tail",), "vco_split")
    nets = ["vdd" if pin in HIGH_PINS else pin for pin in pins]
    return text, "xcore %s tail vco_split" % " ".join(nets)


def deck(step, held=None):
    core, instance = core_with_tail()
    stop = STEP_NS + HOLD_NS
    hold = ""
    start = ".ic v(outp)=1.0 v(outn)=0.8"
    if held is not None:
        # A coil to a source fixes the DC level, so the start comes from a kick instead of .ic.
        hold = """lhold_p outp cm_p {henry}
rhold_p cm_p cm 1
lhold_n outn cm_n {henry}
rhold_n cm_n cm 1
vcm cm 0 {level:.6g}""".format(henry=HOLD_HENRY, level=held)
        start = "ikick 0 outp pwl(0 0 1n 0 1.05n 2m 1.1n 0)"
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 {vctrl}
{bands}
{bias}
{oscillator}
istep vdd tail pwl(0 0 {step_ns}n 0 {step_end}n {step:.6g})
{hold}

* LOADS
{loads}{wires}
{start}
.options method=trap
.control
{pre}tran {step_ps}p {stop}n 0 {step_ps}p
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata wave.txt vdiff vcm v(tail)
.endc
{core}
""".format(vctrl=VCTRL, bands="\n".join("vband%d band%d 0 %s" % (bit, bit, level)
                                          for bit, level in zip((3, 2, 1, 0), blocks.band_levels(BAND))),
           bias=blocks.bias(("ib_vco", "ib_buf", "ib_cml")),
           oscillator=instance + "\n" + jitter.OSCILLATOR.split("\n", 2)[2], step_ns=STEP_NS, step_end=STEP_NS + 0.1,
           step=step, hold=hold, loads=blocks.OSCILLATOR_LOADS,
           wires=blocks.wire_loads(("outp", "outn", "div_p", "div_n")), start=start, pre=bl.TRANSIENT_PRE,
           step_ps=vco.STEP_PS, stop=stop, core=core)


def figures(folder):
    """Frequency and mean common mode before the step and at the end of the run."""
    table = bl.read_table(os.path.join(folder, "wave.txt"))
    marks = ((STEP_NS - MEASURE_NS, STEP_NS), (STEP_NS + HOLD_NS - MEASURE_NS, STEP_NS + HOLD_NS))
    found = []
    for start, stop in marks:
        freq = vco.frequency(folder, start * 1e-9, stop * 1e-9, folder)
        found.append((freq, vco.window_mean(table, "vcm", start * 1e-9, stop * 1e-9)))
    return found


def main():
    (f0, cm0), (f1, cm1) = figures(blocks.simulate("floating", deck(STEP_A)))
    (h0, _), (h1, _) = figures(blocks.simulate("held", deck(STEP_A, cm0)))
    (c0, _), _ = figures(blocks.simulate("held_higher", deck(0.0, cm0 + CM_STEP_V)))
    bl.emit("floating_mhz_ma", (f1 - f0) / STEP_A * 1e-9)
    bl.emit("held_mhz_ma", (h1 - h0) / STEP_A * 1e-9)
    bl.emit("common_mode_v", cm0)
    bl.emit("common_mode_mv_ma", (cm1 - cm0) / STEP_A)
    bl.emit("common_mode_pull_mhz_v", (c0 - h0) / CM_STEP_V * 1e-6)
    bl.emit("through_common_mode_mhz_ma", (f1 - f0 - (h1 - h0)) / STEP_A * 1e-9)


if __name__ == "__main__":
    bl.main(main)
