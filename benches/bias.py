#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks
import model
import vco

# Outputs at the DC point at tt, 1.8 V and 27 C, from this bench's own run
# (signoff sim signoff/rambist.toml bias --corner tt --at temp=27 --at vdd=1.8)
TT_CURRENTS = {"ib_vco": 20.668e-6, "ib_buf": 20.000e-6, "ib_cml": 20.032e-6, "ib_cp": 19.872e-6,
               "ib_det": 10.536e-6}

# Held run
HELD_BAND = 8
HELD_VCTRL = 0.7
HELD_NS = 8.0
SETTLED_HZ = 1e6

# Settling. In the product the oscillator is enabled only after pll_ctl's bias wait, so the bench
# adds the time that the bias alone takes to bring the oscillator's inputs within BIAS_SETTLED of
# their final values to the time that the oscillator takes on a settled bias. The frequency moves
# by about 4 MHz for 1% of ib_vco at tt, so BIAS_SETTLED is some 0.4 MHz of the 1 MHz.
OSCILLATOR_PINS = ("ib_vco", "ib_buf", "ib_cml")
BIAS_SETTLED = 1e-3
ENABLE_NS = 1.0
EDGE_PS = 20
BIAS_ALONE_NS = 10000.0
BIAS_ALONE_STEP_NS = 0.5
BIAS_TAIL_NS = 100.0

# The run from the DC point with en high gives the final frequency, the held spread and the
# oscillator's own settling. Such a run settles within 0.1 MHz in about 20 ns.
FINAL_NS = 28.0

# C-V minimum. Band 0 turns over lowest: 1.248 V against 1.277 V in band 8 and 1.286 V in band 15 at tt.
CV_BAND = 0
CV_GRID = (1.05, 1.15, 1.25, 1.35, 1.45)


# BIAS ALONE

def enable_and_bias(loaded):
    """Kit inverter raising en through a real edge, and ptat_bias with a sensing source on every
    output and a diode like its own input on each output not in loaded."""
    control = "pwl(0 {vdd} %gn {vdd} %.6gn 0)" % (ENABLE_NS, ENABLE_NS + EDGE_PS * 1e-3)
    return "\n".join(["vcontrol enable_b 0 %s" % control,
                      "xdriver enable_b vss vss vdd vdd en sky130_fd_sc_hd__inv_1",
                      blocks.bias(loaded, enable="en", sensed=True)])


def enable_time(table, folder):
    moment = blocks.crossing(table["time"], table["v(en)"], 0.5 * bl.VDD)
    if moment is None:
        raise bl.BenchError("en never rose in %s" % folder)
    return moment


def bias_settling():
    """Time from the en edge until the oscillator's inputs stay within BIAS_SETTLED of their final values, bias alone."""
    stop = ENABLE_NS + BIAS_ALONE_NS
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
{bias}

* Trap rang by 0.25% on the output currents at these steps and took microseconds to die away.
.options method=gear
.control
{pre}tran {step}n {stop:.6g}n 0 {step}n
{write}
.endc
""".format(bias=enable_and_bias(()), pre=bl.TRANSIENT_PRE, step=BIAS_ALONE_STEP_NS, stop=stop,
           write=blocks.current_lines("bias.txt", "v(en) "))
    folder = blocks.simulate("bias_alone", body, kit_cells=True)
    table = bl.read_table(os.path.join(folder, "bias.txt"))
    enable = enable_time(table, folder)
    for pin in blocks.BIAS_PINS:
        bl.emit("%s_alone_ua" % pin, table[pin][-1] * 1e6)
    return max(output_settling(table["time"], table[pin], enable) for pin in OSCILLATOR_PINS)


def output_settling(time, values, enable):
    """Time from enable until values stay within BIAS_SETTLED of their mean over the last BIAS_TAIL_NS."""
    tail = [value for moment, value in zip(time, values) if moment >= time[-1] - BIAS_TAIL_NS * 1e-9]
    final = sum(tail) / len(tail)
    if final <= 0 or max(tail) - min(tail) > BIAS_SETTLED * final:
        raise bl.BenchError("a bias output has not settled %.0f ns after en" % ((time[-1] - enable) * 1e9))
    outside = [moment for moment, value in zip(time, values) if abs(value - final) > BIAS_SETTLED * final]
    return max(outside[-1] - enable, 0.0) if outside else 0.0


def own_settling(time, values, final):
    """Time from the start of the run to the end of the last window more than SETTLED_HZ from final.

    None when a window of the held span is itself that far off.
    """
    width = blocks.MEASURE_NS * 1e-9
    end = FINAL_NS * 1e-9
    held = int(round(HELD_NS / blocks.MEASURE_NS))
    index = 0
    while end - (index + 1) * width > time[0]:
        stop = end - index * width
        try:
            freq = blocks.frequency(time, values, stop - width, stop)
        except bl.BenchError:
            freq = None
        if freq is None or abs(freq - final) > SETTLED_HZ:
            return None if index < held else stop - time[0]
        index += 1
    return 0.0


def final_frequency():
    """Output currents, the window frequencies over the last HELD_NS and the oscillator's own
    settling, from a run from the DC point with en high.

    The frequencies are None, with the reason, when the oscillator is not running there.
    """
    deck = blocks.oscillator_deck(HELD_VCTRL, vco.band_sources(HELD_BAND), FINAL_NS, sensed=True)
    folder = blocks.simulate("final", deck)
    table = bl.read_table(os.path.join(folder, "currents.txt"))
    first = (FINAL_NS - HELD_NS) * 1e-9
    currents = {pin: blocks.window_mean(table["time"], table[pin], first, FINAL_NS * 1e-9) for pin in blocks.BIAS_PINS}
    wave = bl.read_table(os.path.join(folder, "wave.txt"))
    try:
        held = blocks.windows(wave, FINAL_NS, HELD_NS)
    except bl.BenchError as error:
        return currents, None, None, str(error)
    final = sum(held) / len(held)
    return currents, held, own_settling(wave["time"], wave["vdiff"], final), None


# C-V MINIMUM AND CLAMP

def cv_minimum():
    grid = list(CV_GRID)
    freqs, _ = blocks.tuning_run("cv_minimum", [CV_BAND], grid)
    peak = max(range(len(grid)), key=lambda index: freqs[CV_BAND][index])
    if peak in (0, len(grid) - 1):
        raise bl.BenchError("the frequency maximum of band %d lies at the end of %.2f to %.2f V"
                            % (CV_BAND, grid[0], grid[-1]))
    return model.turn_over(grid, freqs[CV_BAND])


def clamp_level():
    return blocks.pump_dc(bl.VDD)[1]


# BENCH

def main():
    cv_min, clamp = cv_minimum(), clamp_level()
    bl.emit("cv_min_v", cv_min)
    bl.emit("clamp_v", clamp)
    bl.emit("cv_margin_v", cv_min - clamp)

    currents, windows, oscillator_seconds, reason = final_frequency()
    ratios = {pin: currents[pin] / TT_CURRENTS[pin] for pin in blocks.BIAS_PINS}
    for pin in blocks.BIAS_PINS:
        bl.emit("%s_ua" % pin, currents[pin] * 1e6)
        bl.emit("%s_ratio" % pin, ratios[pin])
    bl.emit("ratio_low", min(ratios.values()))
    bl.emit("ratio_high", max(ratios.values()))
    if windows is None:
        raise bl.BenchError("at the DC point: %s" % reason)
    bl.emit("final_mhz", sum(windows) / len(windows) / 1e6, 8)
    bl.emit("spread_mhz", (max(windows) - min(windows)) / 1e6)

    bias_seconds = bias_settling()
    bl.emit("bias_alone_settle_us", bias_seconds * 1e6)
    if oscillator_seconds is None:
        raise bl.BenchError("the oscillator was not within %.1f MHz of its final frequency over the last %g ns"
                            % (SETTLED_HZ / 1e6, HELD_NS))
    bl.emit("oscillator_settle_us", oscillator_seconds * 1e6)
    bl.emit("settle_us", (bias_seconds + oscillator_seconds) * 1e6)


if __name__ == "__main__":
    bl.main(main)
