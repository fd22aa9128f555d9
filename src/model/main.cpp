#include "linear.h"
#include "loop.h"
#include "params.h"
#include "process.h"
#include "tuning.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace model;

namespace {

struct Arguments {
    std::vector<std::string> positional;
    std::multimap<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        if (options.count(name) > 1)
            throw Error("option " + name + " given twice");
        return options.find(name)->second;
    }

    double number(const std::string& name) const
    {
        double value = 0.0;
        if (!parse_number(text(name), value))
            throw Error("option " + name + " needs a finite number, got " + text(name));
        return value;
    }

    int whole(const std::string& name, int low, int high) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw Error("option " + name + " needs a whole number from " + std::to_string(low) + " to " +
                        std::to_string(high));
        return int(value);
    }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> values;
        auto range = options.equal_range(name);
        for (auto it = range.first; it != range.second; ++it)
            values.push_back(it->second);
        return values;
    }
};

Arguments parse_arguments(int argc, char** argv, const std::set<std::string>& valued,
                          const std::set<std::string>& repeatable, const std::set<std::string>& flags)
{
    Arguments arguments;
    for (int index = 2; index < argc; ++index) {
        std::string word = argv[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            if (arguments.has(word) && !repeatable.count(word))
                throw Error("option " + word + " given twice");
            if (flags.count(word)) {
                arguments.options.emplace(word, "");
            } else if (valued.count(word) || repeatable.count(word)) {
                if (index + 1 >= argc)
                    throw Error("option " + word + " needs a value");
                arguments.options.emplace(word, argv[++index]);
            } else {
                throw Error("unknown option " + word + " for " + argv[1]);
            }
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

// Fields of A:B:C, each a finite number
std::vector<double> fields(const std::string& option, const std::string& text, size_t count)
{
    std::vector<double> values;
    size_t start = 0;
    while (true) {
        size_t colon = text.find(':', start);
        std::string part = text.substr(start, colon == std::string::npos ? std::string::npos : colon - start);
        double value = 0.0;
        if (!parse_number(part, value))
            throw Error("option " + option + " needs " + std::to_string(count) + " numbers joined by colons, got " +
                        text);
        values.push_back(value);
        if (colon == std::string::npos)
            break;
        start = colon + 1;
    }
    if (values.size() != count)
        throw Error("option " + option + " needs " + std::to_string(count) + " numbers joined by colons, got " + text);
    return values;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
}

// COMMANDS
int run_command(int argc, char** argv)
{
    Arguments arguments = parse_arguments(
        argc, argv,
        {"--target-hz", "--stop-us", "--force-band", "--force-icp", "--temp-c", "--preset", "--step-ps", "--grid-latency-ps",
         "--clk-ctl-delay-ps", "--controller-delay-ps", "--dump", "--ref-step", "--osc-offset", "--freq-error",
         "--clear-every", "--held-bandwidth", "--held-margin"},
        {"--gap", "--temp-ramp", "--wide-after-lock", "--reset-at-us", "--write", "--write-after-lock"},
        {"--auto-recal", "--hold-pump-off"});
    if (arguments.positional.empty())
        throw Error("run takes the parameter files of one process");
    Process process = Process::read(arguments.positional);
    const Params& params = process.home();

    Stimulus stimulus;
    if (arguments.has("--target-hz")) {
        stimulus.target_hz = arguments.number("--target-hz");
        if (!(stimulus.target_hz > 0.0))
            throw Error("option --target-hz must be positive");
    }
    if (arguments.has("--stop-us")) {
        stimulus.stop_s = arguments.number("--stop-us") * 1e-6;
        if (!(stimulus.stop_s > 0.0) || stimulus.stop_s > 10e-3)
            throw Error("option --stop-us must lie above 0 and at most 10000");
    }
    stimulus.auto_recal = arguments.has("--auto-recal");
    stimulus.hold_pump_off = arguments.has("--hold-pump-off");
    if (arguments.has("--force-band"))
        stimulus.force_band = arguments.whole("--force-band", 0, 15);
    if (arguments.has("--force-icp"))
        stimulus.force_icp = arguments.whole("--force-icp", 0, 3);
    if (arguments.has("--temp-c"))
        stimulus.temp_c = arguments.number("--temp-c");
    for (const auto& text : arguments.all("--gap")) {
        auto values = fields("--gap", text, 2);
        stimulus.gaps.push_back({values[0] * 1e-6, values[1] * 1e-6});
    }
    for (const auto& text : arguments.all("--temp-ramp")) {
        auto values = fields("--temp-ramp", text, 3);
        stimulus.ramps.push_back({values[0] * 1e-6, values[1], values[2] * 1e-6});
    }
    if (arguments.has("--preset")) {
        auto values = fields("--preset", arguments.text("--preset"), 2);
        if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] > 15)
            throw Error("option --preset needs a band from 0 to 15");
        if (values[1] < 0.0 || values[1] > params.vdd_v)
            throw Error("option --preset needs a vctrl between 0 and vdd");
        stimulus.preset = true;
        stimulus.preset_band = int(values[0]);
        stimulus.preset_vctrl_v = values[1];
        if (stimulus.force_band >= 0)
            throw Error("options --preset and --force-band exclude each other");
    }
    if (arguments.has("--step-ps")) {
        if (!stimulus.preset)
            throw Error("option --step-ps needs --preset");
        stimulus.step_s = arguments.number("--step-ps") * 1e-12;
    }
    if (arguments.has("--grid-latency-ps")) {
        if (!arguments.has("--step-ps"))
            throw Error("option --grid-latency-ps needs --step-ps");
        stimulus.grid_latency_s = arguments.number("--grid-latency-ps") * 1e-12;
    }
    if (arguments.has("--clk-ctl-delay-ps"))
        stimulus.clock_delay_s = arguments.number("--clk-ctl-delay-ps") * 1e-12;
    if (arguments.has("--controller-delay-ps"))
        stimulus.controller_delay_s = arguments.number("--controller-delay-ps") * 1e-12;
    for (const auto& text : arguments.all("--wide-after-lock")) {
        double cycle = fields("--wide-after-lock", text, 1)[0];
        if (cycle != std::floor(cycle) || cycle < 0 || cycle > 1e6)
            throw Error("option --wide-after-lock needs a whole cycle count");
        stimulus.wide_after_lock.push_back(int(cycle));
    }
    for (const auto& text : arguments.all("--reset-at-us"))
        stimulus.resets_s.push_back(fields("--reset-at-us", text, 1)[0] * 1e-6);
    for (const auto& text : arguments.all("--write")) {
        auto values = fields("--write", text, 3);
        if (values[1] != std::floor(values[1]) || values[2] != std::floor(values[2]))
            throw Error("option --write needs a whole address and data");
        stimulus.writes.push_back({values[0] * 1e-6, int(values[1]), int(values[2])});
    }
    if (arguments.has("--ref-step")) {
        auto values = fields("--ref-step", arguments.text("--ref-step"), 2);
        if (!(values[0] >= 0.0) || !(values[1] > 0.0))
            throw Error("option --ref-step needs a time of at least 0 and a positive target");
        stimulus.ref_step_at_s = values[0] * 1e-6;
        stimulus.ref_step_target_hz = values[1];
    }
    if (arguments.has("--osc-offset")) {
        auto values = fields("--osc-offset", arguments.text("--osc-offset"), 2);
        if (!(values[1] > 0.0))
            throw Error("option --osc-offset needs a positive UNTIL_US");
        stimulus.osc_offset_hz = values[0];
        stimulus.osc_offset_until_s = values[1] * 1e-6;
    }
    if (arguments.has("--freq-error")) {
        auto values = fields("--freq-error", arguments.text("--freq-error"), 2);
        if (!(values[0] > -100.0) || !(values[1] >= 0.0))
            throw Error("option --freq-error needs a percentage above -100 and a time of at least 0");
        stimulus.freq_error_pct = values[0];
        stimulus.freq_error_after_lock_s = values[1] * 1e-6;
    }
    if (arguments.has("--clear-every")) {
        auto values = fields("--clear-every", arguments.text("--clear-every"), 2);
        if (!(values[0] > 0.0) || values[1] != std::floor(values[1]) || values[1] < 1 || values[1] > 255)
            throw Error("option --clear-every needs a positive period and bits of 1 to 255");
        stimulus.clear_period_s = values[0] * 1e-6;
        stimulus.clear_bits = int(values[1]);
    }
    for (const auto& text : arguments.all("--write-after-lock")) {
        auto values = fields("--write-after-lock", text, 3);
        if (values[1] != std::floor(values[1]) || values[2] != std::floor(values[2]))
            throw Error("option --write-after-lock needs a whole address and data");
        stimulus.writes_after_lock.push_back({values[0] * 1e-6, int(values[1]), int(values[2])});
    }
    if (arguments.has("--held-bandwidth")) {
        auto values = fields("--held-bandwidth", arguments.text("--held-bandwidth"), 2);
        if (!(values[0] > 0.0) || !(values[1] > values[0]))
            throw Error("option --held-bandwidth needs LOW_MHZ:HIGH_MHZ with 0 < LOW < HIGH");
        stimulus.held_bandwidth_low_hz = values[0] * 1e6;
        stimulus.held_bandwidth_high_hz = values[1] * 1e6;
    }
    if (arguments.has("--held-margin")) {
        stimulus.held_margin_deg = arguments.number("--held-margin");
        if (!(stimulus.held_margin_deg > 0.0))
            throw Error("option --held-margin needs a positive angle");
    }
    if (arguments.has("--dump"))
        stimulus.dump_path = arguments.text("--dump");

    Figures figures = run_loop(process, stimulus, nullptr);
    for (const auto& [name, value] : figures.list())
        print(name, value);
    return 0;
}

void print_point(const LockPoint& point, const std::string& suffix)
{
    print("vctrl_lock_v" + suffix, point.vctrl_v);
    print("kvco_mhz_v" + suffix, point.kvco_hz_v * 1e-6);
    print("icp_ua" + suffix, point.icp_a * 1e6);
    print("icp_code" + suffix, point.icp_code);
}

int linear_command(int argc, char** argv)
{
    Arguments arguments = parse_arguments(argc, argv,
                                          {"--band", "--target-hz", "--icp-a", "--kvco-hz-v", "--r1-ohm", "--c1-f",
                                           "--c2-f", "--r3-ohm", "--c3-f", "--f-ref-hz", "--divide", "--delay-s",
                                           "--temp-c"},
                                          {}, {});
    const std::vector<std::string> explicit_values = {"--icp-a", "--kvco-hz-v", "--r1-ohm",   "--c1-f",
                                                      "--c2-f",  "--r3-ohm",    "--c3-f",     "--f-ref-hz",
                                                      "--divide", "--delay-s"};

    // Explicit values, no parameter file
    if (arguments.positional.empty()) {
        for (const auto& name : explicit_values)
            if (!arguments.has(name))
                throw Error("linear without a parameter file needs " + name);
        if (arguments.has("--band") || arguments.has("--target-hz") || arguments.has("--temp-c"))
            throw Error("--band, --target-hz and --temp-c need a parameter file");
        LinearLoop loop{arguments.number("--icp-a"),  arguments.number("--kvco-hz-v"),
                        arguments.number("--r1-ohm"), arguments.number("--c1-f"),
                        arguments.number("--c2-f"),   arguments.number("--r3-ohm"),
                        arguments.number("--c3-f"),   arguments.number("--f-ref-hz"),
                        arguments.whole("--divide", 1, 1000000), arguments.number("--delay-s")};
        LinearResult result = analyse(loop);
        print("phase_margin_deg", result.phase_margin_deg);
        print("bandwidth_mhz", result.bandwidth_hz * 1e-6);
        print("delay_ns", loop.delay_s() * 1e9);
        return 0;
    }

    for (const auto& name : explicit_values)
        if (arguments.has(name))
            throw Error("option " + name + " does not go with a parameter file");
    Process process = Process::read(arguments.positional);
    Params params = process.at(arguments.has("--temp-c") ? arguments.number("--temp-c") : process.home().temp_c);
    Tuning tuning(params);
    Pump pump(params);
    double target = params.f_ref_hz * params.divide;
    if (arguments.has("--target-hz"))
        target = arguments.number("--target-hz");
    if (!(target > 0.0))
        throw Error("option --target-hz must be positive");

    if (arguments.has("--band")) {
        int band = arguments.whole("--band", 0, 15);
        LockPoint point;
        if (!lock_point(params, tuning, pump, band, target, point))
            throw Error("band " + std::to_string(band) + " does not reach " + std::to_string(target) +
                        " Hz inside the window");
        print("band", band);
        print("phase_margin_deg", point.result.phase_margin_deg);
        print("bandwidth_mhz", point.result.bandwidth_hz * 1e-6);
        print_point(point, "");
        print("delay_ns", point.loop.delay_s() * 1e9);
        return 0;
    }

    // Worst over every band whose window holds the target
    std::vector<LockPoint> points;
    for (int band = 0; band < band_count; ++band) {
        LockPoint point;
        if (lock_point(params, tuning, pump, band, target, point))
            points.push_back(point);
    }
    if (points.empty())
        throw Error("no band reaches " + std::to_string(target) + " Hz inside the window");
    const LockPoint* margin = &points.front();
    const LockPoint* bandwidth = &points.front();
    auto room = [](const LockPoint& point) {
        double mhz = point.result.bandwidth_hz * 1e-6;
        return std::min(mhz - 3.0, 5.0 - mhz);
    };
    for (const auto& point : points) {
        if (point.result.phase_margin_deg < margin->result.phase_margin_deg)
            margin = &point;
        if (room(point) < room(*bandwidth))
            bandwidth = &point;
    }
    print("bands_in_window", double(points.size()));
    print("phase_margin_deg", margin->result.phase_margin_deg);
    print("phase_margin_band", margin->band);
    print_point(*margin, "_margin_band");
    print("bandwidth_mhz", bandwidth->result.bandwidth_hz * 1e-6);
    print("bandwidth_band", bandwidth->band);
    print_point(*bandwidth, "_bandwidth_band");
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        std::string command = argc > 1 ? argv[1] : "";
        if (command == "run")
            return run_command(argc, argv);
        if (command == "linear")
            return linear_command(argc, argv);
        throw Error("usage: loop_model run PARAMS... [options] | loop_model linear PARAMS... [--band N] [--temp-c T]");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_model: %s\n", error.what());
        return 1;
    }
}
