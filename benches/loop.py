#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import vco

F_TARGET = 4.97664e9
F_REF = 155.52e6
T_REF = 1.0 / F_REF
VSEARCH = 0.86
SETTLE_CYCLES = 160
WANDER_CYCLES = 32
STEP_PS = 4

TOP = os.path.join(bl.ROOT, "spice", "rambist.spice")


# BAND AND PRESET FROM THE OSCILLATOR BENCH

def pick_band():
    """Successive approximation from the MSB at vsearch, as the controller does it."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if vco.measure_frequency("search_%02d" % trial, trial, VSEARCH) >= F_TARGET:
            code = trial
    return code


def preset_vctrl(band):
    """Secant search for the vctrl that gives the target in the chosen band, three runs at most."""
    points = [(0.55, vco.measure_frequency("preset_a", band, 0.55)),
              (0.95, vco.measure_frequency("preset_b", band, 0.95))]
    for count in range(1):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise bl.BenchError("flat tuning curve in band %d" % band)
        guess = v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1)
        guess = min(max(guess, 0.2), 1.2)
        points.append((guess, vco.measure_frequency("preset_%d" % count, band, guess)))
    (v1, f1), (v2, f2) = points[-2], points[-1]
    kvco = (f2 - f1) / (v2 - v1)
    vctrl = v2 + (F_TARGET - f2) / kvco
    return vctrl, kvco, f2


# CLOSED LOOP ON TRANSISTORS

def loop_deck(band, vctrl, t_arm, t_stop):
    bits = ["vdd" if band & (1 << index) else "vss" for index in (3, 2, 1, 0)]
    return """
.include {top}
xdut ref_in clk_p clk_n clk_ctl fb_half wide {b3} {b2} {b1} {b0} cp_en hold div_rst en vdd vss rambist

* SUPPLY AND REFERENCE
vsupply vdd 0 {{vdd}}
vss vss 0 0
vref ref_source 0 pulse(0 {{vdd}} 2n 150p 150p {high} {period})
rref ref_source ref_in 50

* CONTROLLER OUTPUTS
* Kit flops on clk_ctl release div_rst and enable the pump together, as the controller does.
ven en_source 0 pwl(0 0 1n {{vdd}})
ren en_source en 1k
vstart start 0 pwl(0 0 {arm} 0 {arm_end} {{vdd}})
xrelease clk_ctl start en vss vss vdd vdd cp_en sky130_fd_sc_hd__dfrtp_1
xrstb cp_en vss vss vdd vdd div_rst sky130_fd_sc_hd__inv_1
xholdtie vdd vss vss vdd vdd hold sky130_fd_sc_hd__inv_1

* LOADS
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
cfb_half fb_half 0 10f
cwide wide 0 10f

* The tank starts slightly unbalanced so the oscillator starts at once.
.ic v(xdut.vctrl)={vctrl} v(xdut.vctrl_cp)={vctrl} {filter_ic} v(xdut.outp)=0.75 v(xdut.outn)=0.55
.options method=trap
.control
{pre}
save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) i(vsupply)
tran {step}p {stop} 0 {step}p
wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) i(vsupply)
.endc
""".format(top=TOP, b3=bits[0], b2=bits[1], b1=bits[2], b0=bits[3], high=T_REF / 2 - 150e-12,
           period=T_REF, arm=t_arm, arm_end=t_arm + 0.1e-9, vctrl=vctrl,
           filter_ic=filter_ic(vctrl), pre=bl.CONTROL_PRE, step=STEP_PS, stop=t_stop)


def filter_ic(vctrl):
    """Initial condition of every node inside the loop filter, so it starts charged at the preset."""
    text = open(bl.env("NETLIST")).read()
    start = text.find(".subckt loop_filter")
    body = text[start:text.find(".ends", start)]
    nodes = set()
    for line in body.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0].lower() in "rcx" and not line.lstrip().startswith("*"):
            nodes.update(fields[1:3])
    nodes -= {"vctrl_cp", "vctrl", "vss", "0"}
    return " ".join("v(xdut.xfilter.%s)=%g" % (node, vctrl) for node in sorted(nodes))


def main():
    band = pick_band()
    vctrl, kvco, f_preset = preset_vctrl(band)
    bl.emit("band", band)
    bl.emit("preset_vctrl_v", vctrl)
    bl.emit("preset_kvco_mhz_v", kvco / 1e6)

    t_arm = 20e-9
    t_stop = t_arm + 2 * T_REF + SETTLE_CYCLES * T_REF
    folder = bl.run("loop", loop_deck(band, vctrl, t_arm, t_stop), kit_cells=True)
    table = os.path.join(folder, "loop.txt")

    release = bl.measure("edges", table, "v(div_rst)", "--falling", "--level", bl.VDD / 2)
    if release["count"] != 1:
        raise bl.BenchError("div_rst fell %d times" % release["count"])
    t_release = release["edge_0"]

    phase = bl.measure("phase", table, "v(xdut.ref)", "v(xdut.fb)", "--from", t_release - T_REF / 2,
                       "--last", WANDER_CYCLES, "--dump", os.path.join(folder, "phase.txt"))
    window = t_stop - WANDER_CYCLES * T_REF
    supply = bl.measure("tone", table, "i(vsupply)", "--freq", F_REF, "--from", window)
    bl.emit("start_phase_error_ps", phase["start_phase_error_ps"])
    bl.emit("phase_wander_ps", phase["phase_wander_ps"])
    bl.emit("mean_phase_error_ps", phase["mean_phase_error_ps"])
    bl.emit("power_mw", -supply["mean"] * bl.VDD * 1e3)


if __name__ == "__main__":
    bl.main(main)
