#include "check.h"
#include "synth.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <sys/wait.h>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

// RUNNING THE TOOL
struct Result {
    int status = -1;
    std::vector<std::string> lines;
    std::vector<std::string> errors;
    std::map<std::string, double> figures;
    bool well_formed = true;

    double operator[](const std::string& name) const
    {
        auto found = figures.find(name);
        return found == figures.end() ? std::nan("") : found->second;
    }
};

std::string quote(const std::string& word)
{
    std::string result = "'";
    for (char c : word)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::string joined(const std::vector<std::string>& arguments)
{
    std::string text;
    for (const auto& word : arguments)
        text += " " + word;
    return text;
}

Result run(const std::vector<std::string>& arguments)
{
    static int counter = 0;
    std::string stem = check::work_dir + "/run" + std::to_string(++counter);
    std::string command = quote(check::measure_binary);
    for (const auto& word : arguments)
        command += " " + quote(word);
    command += " >" + quote(stem + ".out") + " 2>" + quote(stem + ".err");

    Result result;
    int status = std::system(command.c_str());
    if (status != -1 && WIFEXITED(status))
        result.status = WEXITSTATUS(status);
    result.lines = read_lines(stem + ".out");
    result.errors = read_lines(stem + ".err");

    // Every line must be name = value
    for (const auto& line : result.lines) {
        size_t equals = line.find(" = ");
        double value = 0.0;
        std::istringstream number(equals == std::string::npos ? "" : line.substr(equals + 3));
        if (equals == 0 || equals == std::string::npos || line.find(' ') != equals || !(number >> value) ||
            !number.eof()) {
            result.well_formed = false;
            continue;
        }
        result.figures[line.substr(0, equals)] = value;
    }
    return result;
}

Result run_ok(const char* file, int line, const std::vector<std::string>& arguments)
{
    Result result = run(arguments);
    if (result.status != 0 || !result.errors.empty() || !result.well_formed || result.lines.empty())
        check::fail(file, line,
                    "measure" + joined(arguments) + " gave status " + std::to_string(result.status) +
                        (result.errors.empty() ? std::string() : ": " + result.errors[0]));
    return result;
}

void expect_failure(const char* file, int line, const std::vector<std::string>& arguments)
{
    Result result = run(arguments);
    if (result.status != 1 || !result.lines.empty() || result.errors.size() != 1 || result.errors[0].empty())
        check::fail(file, line,
                    "measure" + joined(arguments) + " gave status " + std::to_string(result.status) + ", " +
                        std::to_string(result.lines.size()) + " output lines, " +
                        std::to_string(result.errors.size()) + " error lines");
}

#define RUN(...) run_ok(__FILE__, __LINE__, {__VA_ARGS__})
#define EXPECT_FAILURE(...) expect_failure(__FILE__, __LINE__, {__VA_ARGS__})

// OSCILLATOR TABLE
constexpr double osc_period = 200.9388 * ps;
constexpr double osc_first = 50 * ps;
constexpr double slow_period = 400 * ps;
constexpr double slow_first = 37 * ps;
constexpr double slow_rise = 40 * ps;

// Differential clock on a large wandering common mode, plus a slow clock high
// for 30% of its cycle
const std::string& oscillator_table()
{
    static std::string path;
    if (!path.empty())
        return path;
    auto time = synth::grid(0.0, 4e-9, 0.5 * ps, 3 * ps, 17);
    auto differential = synth::clock(synth::periodic(osc_first, osc_period, 20),
                                     synth::periodic(osc_first + 0.5 * osc_period, osc_period, 20), 40 * ps, -0.3,
                                     0.3);
    auto slow = synth::clock(synth::periodic(slow_first, slow_period, 10),
                             synth::periodic(slow_first + 0.3 * slow_period, slow_period, 10), slow_rise, 0.0, 1.8);
    std::vector<double> outp, outn;
    for (double t : time) {
        double common = 0.9 + 0.2 * std::sin(2 * pi * t / 1.1e-9);
        double half = 0.5 * differential.at(t);
        outp.push_back(common + half);
        outn.push_back(common - half);
    }
    path = synth::write_file("oscillator.txt",
                             synth::table_text({"time", "v(xosc.outp)", "v(xosc.outn)", "v(x1.ck#2)"},
                                               {time, outp, outn, synth::sample(slow, time)}));
    return path;
}

}

// FREQ
TEST(cli_freq_differential)
{
    auto result = RUN("freq", oscillator_table(), "v(xosc.outp)", "--minus", "v(xosc.outn)");
    CHECK(result.lines.size() == 4);
    CHECK_NEAR(result["edges"], 20, 0);
    CHECK_NEAR(result["period_s"], osc_period, 1e-6 * ps);
    CHECK_NEAR(result["freq_hz"], 1.0 / osc_period, 1e3);
    CHECK_NEAR(result["period_jitter_s"], 0.0, 1e-4 * ps);

    // The common mode moves the single-ended crossings
    auto single = RUN("freq", oscillator_table(), "v(xosc.outp)");
    CHECK(single["period_jitter_s"] > 1 * ps);
}

TEST(cli_freq_window)
{
    double from = 1.03e-9;
    double to = 3.07e-9;
    size_t expected = 0;
    for (auto edge : synth::periodic(osc_first, osc_period, 20)) {
        CHECK(std::fabs(edge - from) > 5 * ps && std::fabs(edge - to) > 5 * ps);
        expected += edge > from && edge < to;
    }
    auto result = RUN("freq", oscillator_table(), "v(xosc.outp)", "--minus", "v(xosc.outn)", "--from", "1.03e-9",
                      "--to", "3.07e-9");
    CHECK_NEAR(result["edges"], double(expected), 0);
    CHECK_NEAR(result["period_s"], osc_period, 1e-6 * ps);

    auto reordered = RUN("freq", oscillator_table(), "v(xosc.outp)", "--to", "3.07e-9", "--minus", "v(xosc.outn)",
                         "--from", "1.03e-9");
    CHECK(reordered.lines == result.lines);
}

TEST(cli_freq_slow_clock_with_level)
{
    auto result = RUN("freq", oscillator_table(), "v(x1.ck#2)", "--level", "0.4");
    CHECK_NEAR(result["edges"], 10, 0);
    CHECK_NEAR(result["period_s"], slow_period, 1e-6 * ps);
    CHECK_NEAR(result["freq_hz"], 2.5e9, 1e-2);
}

// EDGES
TEST(cli_edges_rising_and_falling)
{
    auto rising = RUN("edges", oscillator_table(), "v(x1.ck#2)");
    CHECK_NEAR(rising["count"], 10, 0);
    CHECK(rising.lines.size() == 11);
    CHECK(!rising.lines.empty() && rising.lines[0].compare(0, 8, "count = ") == 0);
    for (int index = 0; index < 10; ++index)
        CHECK_NEAR(rising["edge_" + std::to_string(index)], slow_first + index * slow_period, 1e-6 * ps);

    auto falling = RUN("edges", oscillator_table(), "v(x1.ck#2)", "--falling");
    CHECK_NEAR(falling["count"], 10, 0);
    for (int index = 0; index < 10; ++index)
        CHECK_NEAR(falling["edge_" + std::to_string(index)], slow_first + (index + 0.3) * slow_period, 1e-6 * ps);
}

TEST(cli_edges_level_and_window)
{
    // Three quarters up the ramp the rising edge comes a quarter rise time late
    auto result = RUN("edges", oscillator_table(), "v(x1.ck#2)", "--from", "0.5e-9", "--to", "1.5e-9", "--level",
                      "1.35");
    CHECK_NEAR(result["count"], 2, 0);
    CHECK_NEAR(result["edge_0"], slow_first + 2 * slow_period + 0.25 * slow_rise, 1e-6 * ps);
    CHECK_NEAR(result["edge_1"], slow_first + 3 * slow_period + 0.25 * slow_rise, 1e-6 * ps);

    auto falling = RUN("edges", oscillator_table(), "v(x1.ck#2)", "--falling", "--level", "1.35");
    CHECK_NEAR(falling["edge_0"], slow_first + 0.3 * slow_period - 0.25 * slow_rise, 1e-6 * ps);
}

// PHASE
namespace {

constexpr double reference_period = 1.0 / 155.52e6;
constexpr double reference_first = 4e-9;
constexpr size_t reference_cycles = 40;
constexpr double phase_rise = 100 * ps;

std::vector<double> phase_errors_ps()
{
    std::vector<double> errors;
    for (size_t index = 0; index < reference_cycles; ++index)
        errors.push_back(index == 0 ? -25.0 : 12.0 + double((index * 7) % 5) - 2.0);
    return errors;
}

// Feedback swings 0 to 1.2 V against 1.8 V for the reference, so a shared
// default level would move its edges by a quarter rise time
const std::string& phase_table()
{
    static std::string path;
    if (!path.empty())
        return path;
    auto reference = synth::periodic(reference_first, reference_period, reference_cycles);
    auto errors = phase_errors_ps();
    std::vector<double> feedback, reference_fall, feedback_fall;
    for (size_t index = 0; index < reference_cycles; ++index) {
        feedback.push_back(reference[index] + errors[index] * ps);
        reference_fall.push_back(reference[index] + 0.5 * reference_period);
        feedback_fall.push_back(feedback[index] + 0.5 * reference_period);
    }
    double stop = reference.back() + 0.6 * reference_period;
    auto time = synth::grid(0.0, stop, 2 * ps, 15 * ps, 29);
    auto reference_wave = synth::clock(reference, reference_fall, phase_rise, 0.0, 1.8);
    auto feedback_wave = synth::clock(feedback, feedback_fall, phase_rise, 0.0, 1.2);
    path = synth::write_file("phase.txt", synth::table_text({"time", "v(ref)", "v(xdiv.fb)"},
                                                            {time, synth::sample(reference_wave, time),
                                                             synth::sample(feedback_wave, time)}));
    return path;
}

void check_phase(const char* file, int line, const Result& result, size_t first, size_t last)
{
    auto errors = phase_errors_ps();
    double sum = 0.0, low = 1e9, high = -1e9, largest = 0.0;
    for (size_t index = reference_cycles - last; index < reference_cycles; ++index) {
        sum += errors[index];
        low = std::min(low, errors[index]);
        high = std::max(high, errors[index]);
    }
    for (size_t index = first; index < reference_cycles; ++index)
        largest = std::max(largest, std::fabs(errors[index]));

    struct Expected {
        const char* name;
        double value;
    } expected[] = {
        {"cycles", double(reference_cycles - first)},
        {"start_phase_error_ps", std::fabs(errors[first])},
        {"mean_phase_error_ps", sum / double(last)},
        {"phase_wander_ps", high - low},
        {"final_phase_error_ps", errors.back()},
        {"max_abs_phase_error_ps", largest},
    };
    if (result.lines.size() != 6)
        check::fail(file, line, "phase printed " + std::to_string(result.lines.size()) + " lines");
    for (const auto& figure : expected)
        if (!(std::fabs(result[figure.name] - figure.value) <= 1e-4))
            check::fail(file, line,
                        std::string(figure.name) + " = " + check::show(result[figure.name]) + ", expected " +
                            check::show(figure.value));
}

}

TEST(cli_phase_default)
{
    auto result = RUN("phase", phase_table(), "v(ref)", "v(xdiv.fb)");
    check_phase(__FILE__, __LINE__, result, 0, 32);
}

TEST(cli_phase_from_and_last)
{
    double from = reference_first + 10 * reference_period - 1e-9;
    auto result = RUN("phase", phase_table(), "v(ref)", "v(xdiv.fb)", "--last", "8", "--from", check::show(from));
    check_phase(__FILE__, __LINE__, result, 10, 8);
}

TEST(cli_phase_swapped_columns)
{
    // Feedback as reference turns every error round
    auto result = RUN("phase", phase_table(), "v(xdiv.fb)", "v(ref)");
    auto errors = phase_errors_ps();
    CHECK_NEAR(result["final_phase_error_ps"], -errors.back(), 1e-4);
    CHECK(result["mean_phase_error_ps"] < -9.0);
}

TEST(cli_phase_dump)
{
    std::string dump = check::work_dir + "/phase_dump.txt";
    auto result = RUN("phase", phase_table(), "v(ref)", "v(xdiv.fb)", "--dump", dump);
    CHECK_NEAR(result["cycles"], double(reference_cycles), 0);

    auto lines = read_lines(dump);
    auto errors = phase_errors_ps();
    CHECK(lines.size() == reference_cycles);
    for (size_t index = 0; index < lines.size() && index < reference_cycles; ++index) {
        std::istringstream fields(lines[index]);
        double time = 0.0, error = 0.0;
        std::string extra;
        CHECK(fields >> time >> error && !(fields >> extra));
        CHECK_NEAR(time, reference_first + double(index) * reference_period, 1e-6 * ps);
        CHECK_NEAR(error, errors[index], 1e-4);
    }
}

// TONE
TEST(cli_tone_small_on_large_level)
{
    double freq = 155.52e6;
    double period = 1.0 / freq;
    auto time = synth::grid(0.0, 7.4 * period, period / 300, period / 90, 41);
    std::vector<double> value;
    for (double t : time)
        value.push_back(1.2 + 1e-3 * std::cos(2 * pi * freq * t - pi / 3) +
                        0.3e-3 * std::cos(4 * pi * freq * t + 1.0));
    auto path = synth::write_file("tone.txt", synth::table_text({"time", "v(xlf.vctrl)"}, {time, value}));

    auto result = RUN("tone", path, "v(xlf.vctrl)", "--freq", "155.52e6", "--from", check::show(0.2 * period));
    CHECK(result.lines.size() == 4);
    CHECK_NEAR(result["amplitude"], 1e-3, 1e-5);
    CHECK_NEAR(result["phase_deg"], -60.0, 0.5);
    CHECK_NEAR(result["mean"], 1.2, 1e-6);
    CHECK_NEAR(result["periods"], 7, 0);

    auto second = RUN("tone", path, "v(xlf.vctrl)", "--to", check::show(5.2 * period), "--freq", "311.04e6");
    CHECK_NEAR(second["amplitude"], 0.3e-3, 0.3e-5);
    CHECK_NEAR(second["phase_deg"], 1.0 * 180 / pi, 0.5);
    CHECK_NEAR(second["periods"], 10, 0);
}

// PULSE
namespace {

const std::string& pulse_table()
{
    static std::string path;
    if (!path.empty())
        return path;
    std::vector<double> widths{60, 25, 40, 15};
    std::vector<double> rising, falling;
    for (size_t index = 0; index < widths.size(); ++index) {
        rising.push_back(double(index + 1) * 400 * ps);
        falling.push_back(rising.back() + widths[index] * ps);
    }
    auto wave = synth::clock(rising, falling, 5 * ps, 0.0, 1.8);
    auto time = synth::grid(0.0, 2e-9, 0.3 * ps, 1.7 * ps, 53);
    path = synth::write_file("pulse.txt", synth::table_text({"time", "v(xpfd.up)"}, {time, synth::sample(wave, time)}));
    return path;
}

}

TEST(cli_pulse_widths)
{
    auto result = RUN("pulse", pulse_table(), "v(xpfd.up)");
    CHECK(result.lines.size() == 4);
    CHECK_NEAR(result["pulses"], 4, 0);
    CHECK_NEAR(result["min_width_ps"], 15, 1e-4);
    CHECK_NEAR(result["max_width_ps"], 60, 1e-4);
    CHECK_NEAR(result["mean_width_ps"], 35, 1e-4);
}

TEST(cli_pulse_cut_by_window)
{
    // Both window ends fall inside a pulse
    auto result = RUN("pulse", pulse_table(), "v(xpfd.up)", "--from", "420e-12", "--to", "1.61e-9", "--level",
                      "0.9");
    CHECK_NEAR(result["pulses"], 2, 0);
    CHECK_NEAR(result["min_width_ps"], 25, 1e-4);
    CHECK_NEAR(result["max_width_ps"], 40, 1e-4);
}

// BAD INPUT
namespace {

std::string small_table(const std::string& name, const std::string& text)
{
    return synth::write_file(name, text);
}

}

namespace {

// Square wave with ten rising edges, one row of which can be replaced
std::string garbled_table(const std::string& name, int row, const std::string& replacement)
{
    std::string text = "time v(a)\n";
    for (int index = 0; index < 22; ++index)
        text += index == row ? replacement + "\n"
                             : check::show(index * 1e-12) + " " + (index % 2 ? "1.8" : "0") + "\n";
    return synth::write_file(name, text);
}

}

TEST(cli_rejects_bad_files)
{
    auto good = RUN("freq", garbled_table("good.txt", -1, ""), "v(a)");
    CHECK_NEAR(good["edges"], 11, 0);
    CHECK_NEAR(good["period_s"], 2e-12, 1e-9 * ps);

    EXPECT_FAILURE("freq", check::work_dir + "/no_such_file.txt", "v(a)");
    EXPECT_FAILURE("freq", garbled_table("good.txt", -1, ""), "v(b)");
    EXPECT_FAILURE("freq", garbled_table("good.txt", -1, ""), "v(a)", "--minus", "v(b)");
    EXPECT_FAILURE("freq", small_table("empty.txt", ""), "v(a)");
    EXPECT_FAILURE("freq", small_table("header.txt", "time v(a)\n"), "v(a)");
    EXPECT_FAILURE("freq", garbled_table("short.txt", 7, "7e-12"), "v(a)");
    EXPECT_FAILURE("freq", garbled_table("long.txt", 7, "7e-12 1.8 0"), "v(a)");
    EXPECT_FAILURE("freq", garbled_table("word.txt", 7, "7e-12 high"), "v(a)");
    EXPECT_FAILURE("freq", garbled_table("nan.txt", 7, "7e-12 nan"), "v(a)");
    EXPECT_FAILURE("freq", garbled_table("time_nan.txt", 7, "NaN 1.8"), "v(a)");
    EXPECT_FAILURE("freq", garbled_table("backwards.txt", 7, "5.5e-12 1.8"), "v(a)");
}

TEST(cli_rejects_too_few_edges)
{
    auto path = small_table("two_edges.txt", "time v(a)\n0 0\n1e-12 1\n2e-12 0\n3e-12 1\n4e-12 0\n");
    EXPECT_FAILURE("freq", path, "v(a)");
    EXPECT_FAILURE("pulse", small_table("no_pulse.txt", "time v(a)\n0 0\n1e-12 0\n2e-12 1\n"), "v(a)");
    EXPECT_FAILURE("edges", small_table("flat.txt", "time v(a)\n0 1\n1e-12 1\n2e-12 1\n"), "v(a)");
    EXPECT_FAILURE("phase", phase_table(), "v(ref)", "v(xdiv.fb)", "--last", "40");
    EXPECT_FAILURE("tone", path, "v(a)", "--freq", "1e9");
}

TEST(cli_rejects_bad_arguments)
{
    const auto& path = oscillator_table();
    EXPECT_FAILURE();
    EXPECT_FAILURE("period", path, "v(x1.ck#2)");
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "--bogus", "1");
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "--falling");
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "--from");
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "--level", "half");
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "--from", "1e-9", "--from", "2e-9");
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "--from", "3e-9", "--to", "1e-9");
    EXPECT_FAILURE("freq", path);
    EXPECT_FAILURE("freq", path, "v(x1.ck#2)", "v(xosc.outp)");
    EXPECT_FAILURE("edges", path, "v(x1.ck#2)", "--level");
    EXPECT_FAILURE("tone", path, "v(x1.ck#2)");
    EXPECT_FAILURE("tone", path, "v(x1.ck#2)", "--freq", "-1e9");
    EXPECT_FAILURE("phase", phase_table(), "v(ref)", "v(xdiv.fb)", "--last", "0");
    EXPECT_FAILURE("phase", phase_table(), "v(ref)", "v(xdiv.fb)", "--last", "2.5");
    EXPECT_FAILURE("phase", phase_table(), "v(ref)", "v(xdiv.fb)", "--dump", check::work_dir + "/no_dir/dump.txt");
    EXPECT_FAILURE("pulse", path, "v(x1.ck#2)", "--to");
}

// WORST OF SEVERAL FIGURES
TEST(cli_worst_picks_the_least_margin)
{
    auto first = RUN("worst", "--min", "40", "--max", "100", "12.2", "28.5");
    CHECK(first.lines.size() == 3);
    CHECK_NEAR(first["worst"], 12.2, 1e-12);
    CHECK_NEAR(first["index"], 0, 0);
    CHECK_NEAR(first["margin"], -27.8, 1e-9);

    auto second = RUN("worst", "28.5", "12.2", "--max", "100", "--min", "40");
    CHECK_NEAR(second["worst"], 12.2, 1e-12);
    CHECK_NEAR(second["index"], 1, 0);

    auto high = RUN("worst", "--min", "40", "--max", "100", "42", "99");
    CHECK_NEAR(high["worst"], 99, 1e-12);
    CHECK_NEAR(high["index"], 1, 0);
    CHECK_NEAR(high["margin"], 1, 1e-12);

    auto low = RUN("worst", "--min", "40", "--max", "100", "98", "41");
    CHECK_NEAR(low["worst"], 41, 1e-12);
    CHECK_NEAR(low["index"], 1, 0);

    auto one_sided = RUN("worst", "--max", "0", "-3e-12", "-8e-12");
    CHECK_NEAR(one_sided["worst"], -3e-12, 1e-24);
    CHECK_NEAR(one_sided["index"], 0, 0);
}

TEST(cli_worst_rejects_bad_input)
{
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "55");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100");
    EXPECT_FAILURE("worst", "55", "60");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "55", "6O");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "55", "");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "nan", "60");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "55", "inf");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "55", "1e999");
    EXPECT_FAILURE("worst", "--min", "40", "--max", "100", "55", "60 70");
    EXPECT_FAILURE("worst", "--min", "100", "--max", "40", "55", "60");
    EXPECT_FAILURE("worst", "--min", "forty", "55", "60");
    EXPECT_FAILURE("worst", "--min", "40", "--min", "45", "55", "60");
    EXPECT_FAILURE("worst", "--min", "40", "--falling", "55", "60");
    EXPECT_FAILURE("worst", "--min");
}
