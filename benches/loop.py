#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import pump

F_TARGET = 4.97664e9
F_REF = 155.52e6
T_REF = 1.0 / F_REF
VSEARCH = 0.86
RAMP = 150e-12
T_ARM = 14e-9
TRANSISTOR_CYCLES = 10
SETTLE_CYCLES = 160
WANDER_CYCLES = 32
STEP_PS = 4
SETTLE_STEP_PS = 20
PRESET_POINTS = (0.55, 0.95)

BEHAVIOURAL = os.path.join(bl.ROOT, "behavioural")
TOP = os.path.join(bl.ROOT, "spice", "rambist.spice")


# BAND AND PRESET FROM THE OSCILLATOR

def oscillator_deck(band, vctrl, stop_ns):
    """Oscillator, buffer and divider input on ptat_bias, as in the loop, with band and vctrl held."""
    bits = ["vdd" if band & (1 << index) else "vss" for index in (3, 2, 1, 0)]
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 {vctrl:.6g}
xbias vdd ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
xload_cp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore outp outn vctrl {bits} ib_vco vdd vdd vss vco_core
xcoil outp outn vss coil
xbuffer outp outn clk_p clk_n div_p div_n ib_buf vdd vss vco_buffer
xdivider div_p div_n i_p i_n q_p q_n ib_cml vdd vss div2_cml
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
.ic v(outp)=1.0 v(outn)=0.8
.options method=trap
.control
{pre}tran {step}p {stop}n 0 {step}p
let osc = v(outp) - v(outn)
wrdata wave.txt osc
.endc
""".format(vctrl=vctrl, bits=" ".join(bits), pre=bl.CONTROL_PRE, step=STEP_PS, stop=stop_ns)


def frequency(name, band, vctrl, stop_ns=16):
    """Frequency over the second half of a run with band and vctrl held."""
    folder = bl.run(name, oscillator_deck(band, vctrl, stop_ns))
    figures = bl.measure("freq", os.path.join(folder, "wave.txt"), "osc", "--from", 0.5e-9 * stop_ns)
    if figures["edges"] < 3e9 * 0.5e-9 * stop_ns:
        raise bl.BenchError("%s: the oscillator did not run" % name)
    return figures["freq_hz"]


def pick_band():
    """Successive approximation from the MSB at vsearch, as the controller runs it."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if frequency("search_%02d" % trial, trial, VSEARCH) >= F_TARGET:
            code = trial
    return code


def tuning_points(band):
    """Three points of the band's curve around the target: two fixed and one secant step."""
    points = [(v, frequency("preset_%.2f" % v, band, v)) for v in PRESET_POINTS]
    (v1, f1), (v2, f2) = points
    if f2 <= f1:
        raise bl.BenchError("band %d does not tune upwards between %.2f and %.2f V" % (band, v1, v2))
    guess = min(max(v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1), 0.1), 1.3)
    points.append((guess, frequency("preset_secant", band, guess)))
    return sorted(points)


def quadratic(points):
    """f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2 through three points, expanded about the last secant point."""
    (x0, y0), (x1, y1), (x2, y2) = points
    k2 = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    k1 = (y1 - y0) / (x1 - x0) - k2 * (x0 + x1)
    k0 = y0 - k1 * x0 - k2 * x0 * x0
    if abs(k2) > 1e-9 and (k1 * k1 - 4 * k2 * (k0 - F_TARGET)) >= 0:
        roots = [(-k1 + sign * (k1 * k1 - 4 * k2 * (k0 - F_TARGET)) ** 0.5) / (2 * k2) for sign in (1, -1)]
        vlock = min(roots, key=lambda root: abs(root - x1))
    else:
        vlock = (F_TARGET - k0) / k1
    slope = k1 + 2 * k2 * vlock
    return vlock, slope, k2


# SHARED STIMULUS

def stimulus():
    """Reference through its source resistance, and the controller's flops on clk_ctl."""
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vref ref_source 0 pulse(0 {{vdd}} 2n {ramp} {ramp} {high} {period})
rref ref_source ref_in 50

* CONTROLLER OUTPUTS
* Kit flops on clk_ctl release div_rst and enable the pump on the same edge, as the controller does.
* The bias is on from the start: its own start-up belongs to the sequencer's 0.5 us wait.
ven en_source 0 {{vdd}}
ren en_source en 1k
vreset reset_b 0 pwl(0 0 1n 0 1.1n {{vdd}})
vstart start 0 pwl(0 0 {arm} 0 {arm_end} {{vdd}})
xrelease clk_ctl start reset_b vss vss vdd vdd cp_en sky130_fd_sc_hd__dfrtp_1
xreset cp_en vss vss vdd vdd div_rst sky130_fd_sc_hd__inv_1
xhold vdd vss vss vdd vdd hold sky130_fd_sc_hd__inv_1

* LOADS
cfb_half fb_half 0 10f
cwide wide 0 10f
cclk_ctl clk_ctl 0 10f
""".format(ramp=RAMP, high=T_REF / 2 - RAMP, period=T_REF, arm=T_ARM, arm_end=T_ARM + 0.1e-9)


def filter_ic(vctrl, prefix):
    """Initial voltage on every node inside the loop filter, so it starts charged at the preset."""
    text = open(bl.env("NETLIST")).read()
    start = text.lower().find(".subckt loop_filter")
    if start < 0:
        raise bl.BenchError("loop_filter is missing from the netlist")
    body = text[start:text.lower().find(".ends", start)]
    nodes = set()
    for line in body.splitlines()[1:]:
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() in "rcx":
            nodes.update(fields[1:3])
    nodes -= {"vctrl_cp", "vctrl", "vint", "vss", "0"}
    names = ["v(%s.vctrl)" % prefix, "v(%s.vctrl_cp)" % prefix, "v(%s.vint)" % prefix]
    names += ["v(%s.xfilter.%s)" % (prefix, node) for node in sorted(nodes)]
    return " ".join("%s=%.6g" % (name, vctrl) for name in names)


# TEN REFERENCE CYCLES ON TRANSISTORS

def transistor_deck(band, vctrl, cycles):
    bits = ["vdd" if band & (1 << index) else "vss" for index in (3, 2, 1, 0)]
    stop = T_ARM + 2 * T_REF + (cycles + 1) * T_REF
    return """
.include {top}
xdut ref_in clk_p clk_n clk_ctl fb_half wide {bits} cp_en hold div_rst en vdd vss rambist
{stimulus}
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f

* The tank starts unbalanced so that the oscillator starts at once.
.ic {ic} v(xdut.outp)=0.75 v(xdut.outn)=0.55
.options method=trap
.control
{pre}save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) v(xdut.outp) v(xdut.outn) i(vsupply)
tran {step}p {stop:.6g} 0 {step}p
let osc = v(xdut.outp) - v(xdut.outn)
wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) osc i(vsupply)
.endc
""".format(top=TOP, bits=" ".join(bits), stimulus=stimulus(), ic=filter_ic(vctrl, "xdut"),
           pre=bl.CONTROL_PRE, step=STEP_PS, stop=stop)


def release_time(table):
    release = bl.measure("edges", table, "v(div_rst)", "--falling", "--level", bl.VDD / 2)
    if release["count"] != 1:
        raise bl.BenchError("div_rst fell %d times" % release["count"])
    return release["edge_0"]


def transistor_run(band, vctrl, cycles=TRANSISTOR_CYCLES, name="transistors"):
    folder = bl.run(name, transistor_deck(band, vctrl, cycles), kit_cells=True)
    table = os.path.join(folder, "loop.txt")
    t_release = release_time(table)
    first_fb = bl.measure("edges", table, "v(xdut.fb)", "--level", bl.VDD / 2, "--from", t_release)
    latency = first_fb["edge_0"] - t_release

    # Only the first edge comes from the release gate; later ones fall on the divided clock's grid.
    grid = (first_fb["edge_%d" % (first_fb["count"] - 1)] - first_fb["edge_1"]) / (first_fb["count"] - 2)
    grid_latency = first_fb["edge_1"] - grid - t_release

    # count: oscillator periods in a feedback period, after the first feedback edge
    window = ("--from", first_fb["edge_0"] + 0.5 * T_REF)
    oscillator = bl.measure("freq", table, "osc", *window)
    feedback = bl.measure("freq", table, "v(xdut.fb)", "--level", bl.VDD / 2, *window)
    count = feedback["period_s"] / oscillator["period_s"]

    # correction
    phase = bl.measure("phase", table, "v(xdut.ref)", "v(xdut.fb)", "--from", t_release - T_REF / 2,
                       "--last", min(cycles - 1, WANDER_CYCLES), "--dump", os.path.join(folder, "phase.txt"))
    start_error = phase["start_phase_error_ps"]
    final_error = phase["final_phase_error_ps"]

    # The error passes through zero within ten cycles at a 4 MHz bandwidth, so the sign is
    # judged on the first cycles after release, while the error keeps its first sign.
    errors = read_errors(os.path.join(folder, "phase.txt"))
    vctrl_second = bl.measure("tone", table, "v(xdut.vctrl)", "--freq", F_REF,
                              "--from", first_fb["edge_1"], "--to", first_fb["edge_1"] + 1.01 * T_REF)["mean"]
    vctrl_fourth = bl.measure("tone", table, "v(xdut.vctrl)", "--freq", F_REF,
                              "--from", first_fb["edge_3"], "--to", first_fb["edge_3"] + 1.01 * T_REF)["mean"]
    right_sign = (vctrl_fourth - vctrl_second) * errors[1] > 0 and errors[3] * errors[1] > 0
    supply = bl.measure("tone", table, "i(vsupply)", "--freq", F_REF,
                        "--from", first_fb["edge_0"] + 2 * T_REF)
    return {"t_release": t_release, "latency": latency, "grid_latency": grid_latency, "count": count,
            "start_error": start_error,
            "final_error": final_error, "vctrl_step": vctrl_fourth - vctrl_second,
            "right_sign": 1 if right_sign else 0, "power_mw": -supply["mean"] * bl.VDD * 1e3,
            "wander": phase["phase_wander_ps"], "mean_error": phase["mean_phase_error_ps"]}


def read_errors(dump):
    errors = []
    with open(dump) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise bl.BenchError("unreadable phase dump %s" % dump)
            errors.append(float(fields[1]))
    if len(errors) < 3:
        raise bl.BenchError("too few cycles in %s" % dump)
    return errors


# SETTLING RUN, BEHAVIOURAL OSCILLATOR AND DIVIDERS

def settling_deck(vlock, slope, curvature, c_vctrl, t_release, latency):
    stop = t_release + SETTLE_CYCLES * T_REF
    return """
.include {behavioural}/vco_divider.spice
.include {behavioural}/rambist_settle.spice
xdut ref_in clk_ctl fb_half wide cp_en hold en vdd vss rambist_settle
+ f0={f0:.9g} v0={v0:.9g} kvco={kvco:.6g} kvco2={kvco2:.6g} c_vctrl={cvar:.6g}
+ t_release={t_release:.9g} latency={latency:.6g}
{stimulus}
.ic {ic}
.options method=trap
.control
{pre}save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) i(vsupply)
tran {step}p {stop:.6g} 0 {step}p
wrdata settle.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst)
.endc
""".format(behavioural=BEHAVIOURAL, f0=F_TARGET, v0=vlock, kvco=slope, kvco2=curvature, cvar=c_vctrl,
           t_release=t_release, latency=latency, stimulus=stimulus(), ic=filter_ic(vlock, "xdut"),
           pre=bl.CONTROL_PRE, step=SETTLE_STEP_PS, stop=stop)


def settling_run(vlock, slope, curvature, c_vctrl, t_release, latency):
    folder = bl.run("settling", settling_deck(vlock, slope, curvature, c_vctrl, t_release, latency),
                    kit_cells=True)
    table = os.path.join(folder, "settle.txt")
    # The release flop sees a different supply and load here, so a few tens of ps apart is normal.
    own_release = release_time(table)
    if abs(own_release - t_release) > 0.5 * T_REF:
        raise bl.BenchError("the settling run released at %.4g s, the transistors at %.4g s"
                            % (own_release, t_release))
    return bl.measure("phase", table, "v(xdut.ref)", "v(xdut.fb)", "--from", t_release - T_REF / 2,
                      "--last", WANDER_CYCLES, "--dump", os.path.join(folder, "phase.txt"))


def whole_loop(cycles):
    """The whole transistor loop until it settles: a long run for the record, outside CI."""
    band = pick_band()
    vlock, slope, _ = quadratic(tuning_points(band))
    result = transistor_run(band, vlock, cycles, "whole")
    bl.emit("whole_start_phase_error_ps", result["start_error"])
    bl.emit("whole_phase_wander_ps", result["wander"])
    bl.emit("whole_mean_phase_error_ps", result["mean_error"])
    bl.emit("whole_power_mw", result["power_mw"])


def main():
    if os.environ.get("LOOP_WHOLE_CYCLES"):
        whole_loop(int(os.environ["LOOP_WHOLE_CYCLES"]))
        return
    band = pick_band()
    points = tuning_points(band)
    vlock, slope, curvature = quadratic(points)
    bl.emit("band", band)
    bl.emit("preset_vctrl_v", vlock)
    bl.emit("kvco_mhz_v", slope / 1e6)

    transistors = transistor_run(band, vlock)
    bl.emit("transistor_release_latency_ns", transistors["latency"] * 1e9)
    bl.emit("transistor_grid_latency_ns", transistors["grid_latency"] * 1e9)
    bl.emit("transistor_count", transistors["count"])
    bl.emit("transistor_start_error_ps", transistors["start_error"])
    bl.emit("transistor_final_error_ps", transistors["final_error"])
    bl.emit("transistor_vctrl_step_mv", transistors["vctrl_step"] * 1e3)
    bl.emit("transistor_right_sign", transistors["right_sign"])
    bl.emit("power_mw", transistors["power_mw"])

    c_vctrl = pump.vctrl_capacitance(band, vlock)
    settle = settling_run(vlock, slope, curvature, c_vctrl, transistors["t_release"],
                          transistors["grid_latency"])
    bl.emit("start_phase_error_ps", settle["start_phase_error_ps"])
    bl.emit("phase_wander_ps", settle["phase_wander_ps"])
    bl.emit("mean_phase_error_ps", settle["mean_phase_error_ps"])


if __name__ == "__main__":
    bl.main(main)
