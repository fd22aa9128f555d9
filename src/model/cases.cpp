#include "cases.h"

#include "tuning.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

namespace {

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    throw Error(path + ":" + std::to_string(line) + ": " + message);
}

double number(const std::string& path, int line, const std::string& word)
{
    double value = 0.0;
    if (!parse_number(word, value))
        fail(path, line, "not a number: " + word);
    return value;
}

int whole(const std::string& path, int line, const std::string& word, int low, int high)
{
    double value = number(path, line, word);
    if (value != std::floor(value) || value < low || value > high)
        fail(path, line, "expected a whole number from " + std::to_string(low) + " to " + std::to_string(high) +
                             ", got " + word);
    return int(value);
}

bool flag(const std::string& path, int line, const std::vector<std::string>& words)
{
    if (words.size() != 1 || (words[0] != "0" && words[0] != "1"))
        fail(path, line, "expected 0 or 1");
    return words[0] == "1";
}

TargetSpec target_spec(const std::string& path, int line, const std::vector<std::string>& words)
{
    TargetSpec spec;
    if (words.size() == 1 && words[0] == "nominal")
        return spec;
    if (words.size() == 1) {
        spec.kind = TargetSpec::Kind::absolute;
        spec.hz = number(path, line, words[0]);
        if (!(spec.hz > 0.0))
            fail(path, line, "a target must be positive");
        return spec;
    }
    if (words.size() == 3 && words[0] == "band") {
        spec.kind = TargetSpec::Kind::band;
        spec.band = whole(path, line, words[1], 0, band_count - 1);
        spec.steps = number(path, line, words[2]);
        return spec;
    }
    fail(path, line, "a target is nominal, a frequency, or band B STEPS");
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream input(text);
    std::vector<std::string> words;
    for (std::string word; input >> word;)
        words.push_back(word);
    return words;
}

// Frequencies at vsearch and the mean band step there
struct Bank {
    Bank(const Process& process, double temp_c)
        : params_(process.at(temp_c)), tuning_(process), temp_c_(temp_c)
    {
    }

    double at_vsearch(int band) const { return tuning_.frequency(band, params_.pump_vsearch_v, temp_c_); }
    double step() const { return (at_vsearch(0) - at_vsearch(band_count - 1)) / (band_count - 1); }

    double resolve(const TargetSpec& spec) const
    {
        switch (spec.kind) {
        case TargetSpec::Kind::nominal:
            return params_.f_ref_hz * params_.divide;
        case TargetSpec::Kind::absolute:
            return spec.hz;
        case TargetSpec::Kind::band:
            return at_vsearch(spec.band) + spec.steps * step();
        }
        return 0.0;
    }

    Params params_;
    Tuning tuning_;
    double temp_c_;
};

// Bands the search may pick within its resolution: the restart alignment (0.2%)
// and the divider latency, taken together as 0.25% of the target
constexpr double search_tolerance = 0.0025;

std::set<int> rule_set(const Process& process, double target_hz, double temp_c)
{
    std::set<int> bands;
    for (int index = -4; index <= 4; ++index)
        bands.insert(search_rule(process, target_hz * (1.0 + search_tolerance * index / 4.0), temp_c));
    return bands;
}

std::string show(double value)
{
    std::ostringstream out;
    out.precision(6);
    out << value;
    return out.str();
}

std::string show(const std::set<int>& values)
{
    std::string text;
    for (int value : values)
        text += (text.empty() ? "" : " ") + (value < 0 ? std::string("fail") : std::to_string(value));
    return text;
}

}

int search_rule(const Process& process, double target_hz, double temp_c)
{
    Tuning tuning(process);
    double vsearch = process.at(temp_c).pump_vsearch_v;
    int chosen = -1;
    for (int band = 0; band < band_count; ++band)
        if (tuning.frequency(band, vsearch, temp_c) >= target_hz)
            chosen = band;
    if (chosen == band_count - 1 && tuning.frequency(chosen, vsearch, temp_c) > target_hz)
        return -1;
    return chosen;
}

CaseFile read_case(const std::string& path, const std::string& params_dir)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open " + path);
    CaseFile file;
    file.path = path;
    size_t slash = path.find_last_of('/');
    std::string base = slash == std::string::npos ? path : path.substr(slash + 1);
    file.name = base.size() > 5 && base.compare(base.size() - 5, 5, ".case") == 0 ? base.substr(0, base.size() - 5) : base;
    std::string folder = params_dir.empty() ? (slash == std::string::npos ? "." : path.substr(0, slash)) : params_dir;

    std::set<std::string> seen;
    std::string raw;
    int line = 0;
    while (std::getline(input, raw)) {
        ++line;
        size_t hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        auto words = split(raw);
        if (words.empty())
            continue;

        // Expectations
        if (words[0] == "expect") {
            if (words.size() < 4)
                fail(path, line, "expected: expect NAME = VALUE (or <=, >=, in)");
            Expectation expectation{line, words[1], words[2], {words.begin() + 3, words.end()}};
            if (expectation.relation != "=" && expectation.relation != "<=" && expectation.relation != ">=" &&
                expectation.relation != "in")
                fail(path, line, "unknown relation " + expectation.relation);
            if ((expectation.relation == "<=" || expectation.relation == ">=") && expectation.values.size() != 1)
                fail(path, line, "a bound takes one value");
            file.expectations.push_back(expectation);
            continue;
        }

        // Stimulus
        size_t equals = raw.find('=');
        if (equals == std::string::npos || words.size() < 3 || words[1] != "=")
            fail(path, line, "expected KEY = VALUE");
        std::string key = words[0];
        std::vector<std::string> values(words.begin() + 2, words.end());
        bool repeatable = key == "gap" || key == "temp_ramp" || key == "write_after_lock";
        if (!repeatable && !seen.insert(key).second)
            fail(path, line, key + " given twice");

        Stimulus& stimulus = file.stimulus;
        if (key == "params") {
            for (const auto& name : values)
                file.params_paths.push_back(name[0] == '/' ? name : folder + "/" + name);
        } else if (key == "target") {
            file.target = target_spec(path, line, values);
        } else if (key == "temp_c") {
            if (values.size() != 1)
                fail(path, line, "temp_c takes one value");
            stimulus.temp_c = number(path, line, values[0]);
        } else if (key == "auto_recal") {
            stimulus.auto_recal = flag(path, line, values);
        } else if (key == "hold_pump_off") {
            stimulus.hold_pump_off = flag(path, line, values);
        } else if (key == "force_band") {
            if (values.size() != 1)
                fail(path, line, "force_band takes a code or rule");
            if (values[0] != "rule")
                whole(path, line, values[0], 0, band_count - 1);
            file.force_band = values[0];
        } else if (key == "gap") {
            if (values.size() != 2)
                fail(path, line, "gap takes AT_US LENGTH_US");
            stimulus.gaps.push_back({number(path, line, values[0]) * 1e-6, number(path, line, values[1]) * 1e-6});
        } else if (key == "temp_ramp") {
            if (values.size() != 3)
                fail(path, line, "temp_ramp takes AT_US TO_C OVER_US");
            stimulus.ramps.push_back({number(path, line, values[0]) * 1e-6, number(path, line, values[1]),
                                      number(path, line, values[2]) * 1e-6});
        } else if (key == "wide_after_lock") {
            for (const auto& word : values)
                stimulus.wide_after_lock.push_back(whole(path, line, word, 0, 1000000));
        } else if (key == "reset_at_us") {
            for (const auto& word : values)
                stimulus.resets_s.push_back(number(path, line, word) * 1e-6);
        } else if (key == "stop_us") {
            if (values.size() != 1)
                fail(path, line, "stop_us takes one value");
            stimulus.stop_s = number(path, line, values[0]) * 1e-6;
            if (!(stimulus.stop_s > 0.0))
                fail(path, line, "stop_us must be positive");
        } else if (key == "osc_offset") {
            if (values.size() != 2)
                fail(path, line, "osc_offset takes HZ UNTIL_US");
            stimulus.osc_offset_hz = number(path, line, values[0]);
            stimulus.osc_offset_until_s = number(path, line, values[1]) * 1e-6;
            if (!(stimulus.osc_offset_until_s > 0.0))
                fail(path, line, "osc_offset needs a positive UNTIL_US");
        } else if (key == "freq_error") {
            if (values.size() != 2)
                fail(path, line, "freq_error takes PERCENT AFTER_LOCK_US");
            stimulus.freq_error_pct = number(path, line, values[0]);
            stimulus.freq_error_after_lock_s = number(path, line, values[1]) * 1e-6;
            if (!(stimulus.freq_error_pct > -100.0) || !(stimulus.freq_error_after_lock_s >= 0.0))
                fail(path, line, "freq_error needs a percentage above -100 and a time of at least 0");
        } else if (key == "clear_every") {
            if (values.size() != 2)
                fail(path, line, "clear_every takes PERIOD_US BITS");
            stimulus.clear_period_s = number(path, line, values[0]) * 1e-6;
            stimulus.clear_bits = whole(path, line, values[1], 1, 255);
            if (!(stimulus.clear_period_s > 0.0))
                fail(path, line, "clear_every needs a positive period");
        } else if (key == "write_after_lock") {
            if (values.size() != 3)
                fail(path, line, "write_after_lock takes AT_US ADDR DATA");
            double at = number(path, line, values[0]);
            if (!(at >= 0.0))
                fail(path, line, "write_after_lock needs a time of at least 0");
            stimulus.writes_after_lock.push_back(
                {at * 1e-6, whole(path, line, values[1], 0, 15), whole(path, line, values[2], 0, 255)});
        } else if (key == "ref_step") {
            if (values.size() < 2)
                fail(path, line, "ref_step takes AT_US and a target");
            file.has_ref_step = true;
            file.ref_step_at_us = number(path, line, values[0]);
            file.ref_step_target = target_spec(path, line, {values.begin() + 1, values.end()});
        } else {
            fail(path, line, "unknown key " + key);
        }
    }
    if (file.params_paths.empty())
        throw Error(path + ": no params line");
    if (file.expectations.empty())
        throw Error(path + ": no expectations");
    return file;
}

CaseResult run_case(const CaseFile& file)
{
    Process process = Process::read(file.params_paths);
    Stimulus stimulus = file.stimulus;
    double start_temp = std::isnan(stimulus.temp_c) ? process.home().temp_c : stimulus.temp_c;
    Bank bank(process, start_temp);
    stimulus.target_hz = bank.resolve(file.target);
    double final_target = stimulus.target_hz;
    if (file.has_ref_step) {
        stimulus.ref_step_at_s = file.ref_step_at_us * 1e-6;
        stimulus.ref_step_target_hz = bank.resolve(file.ref_step_target);
        final_target = stimulus.ref_step_target_hz;
    }
    int forced = -1;
    if (file.force_band == "rule") {
        forced = search_rule(process, stimulus.target_hz, start_temp);
        if (forced < 0)
            throw Error(file.path + ": force_band rule has no band for the target");
    } else if (!file.force_band.empty()) {
        forced = std::stoi(file.force_band);
    }
    stimulus.force_band = forced;

    CaseResult result;
    result.figures = run_loop(process, stimulus, nullptr);
    const Figures& figures = result.figures;

    for (const auto& expectation : file.expectations) {
        CheckResult check;
        check.text = "expect " + expectation.name + " " + expectation.relation;
        for (const auto& value : expectation.values)
            check.text += " " + value;
        check.passed = false;
        auto figure = [&](const std::string& name, double& value) {
            if (!figures.has(name)) {
                check.detail = name + " was not printed";
                return false;
            }
            value = figures.get(name);
            return true;
        };
        double value = 0.0;
        double final_temp = figures.get("temp_final_c");
        Params final_params = process.at(final_temp);

        // Special names
        if (expectation.name == "lock_by_us") {
            double bound = number(file.path, expectation.line, expectation.values.at(0));
            if (figure("cold_lock_us", value)) {
                check.passed = value <= bound;
                check.detail = "cold_lock_us = " + show(value);
            }
        } else if (expectation.name == "only") {
            const std::vector<std::string> bits = {"lock",     "cal_done", "cal_fail", "lost_lock",
                                                   "ref_lost", "freq_err", "phase_err"};
            std::set<std::string> wanted(expectation.values.begin(), expectation.values.end());
            for (const auto& name : wanted)
                if (std::find(bits.begin(), bits.end(), name) == bits.end())
                    fail(file.path, expectation.line, "only takes STATUS bits, not " + name);
            check.passed = true;
            for (const auto& bit : bits) {
                double state = figures.get(bit);
                if ((state == 1.0) != (wanted.count(bit) == 1)) {
                    check.passed = false;
                    check.detail += bit + " = " + show(state) + " ";
                }
            }

            // A failed calibration leaves the pump off and vctrl at vsearch
            if (wanted.count("cal_fail")) {
                double vctrl = figures.get("vctrl_final_v");
                if (figures.get("pump_on") != 0.0 || figures.get("hold") != 1.0 ||
                    std::fabs(vctrl - final_params.pump_vsearch_v) > 0.02) {
                    check.passed = false;
                    check.detail += "pump_on = " + show(figures.get("pump_on")) + " hold = " +
                                    show(figures.get("hold")) + " vctrl_final_v = " + show(vctrl);
                }
            }
        } else if (expectation.values.size() == 1 &&
                   (expectation.values[0] == "rule" || expectation.values[0] == "start_rule")) {
            bool at_start = expectation.values[0] == "start_rule";
            std::set<int> allowed = at_start ? rule_set(process, stimulus.target_hz, start_temp)
                                             : rule_set(process, final_target, final_temp);
            if (figure(expectation.name, value)) {
                check.passed = allowed.count(int(value)) == 1 && allowed.count(-1) == 0;
                check.detail = expectation.name + " = " + show(value) + ", rule gives " + show(allowed);
            }
        } else if (expectation.values.size() == 1 && expectation.values[0] == "forced") {
            if (figure(expectation.name, value)) {
                check.passed = value == forced;
                check.detail = expectation.name + " = " + show(value) + ", forced " + std::to_string(forced);
            }
        } else if (expectation.values.size() == 1 && expectation.values[0] == "reach") {
            // Lock holds where the band in use meets the target between 0 V and the clamp
            Tuning tuning(process);
            int band = int(figures.get("band"));
            double low = tuning.frequency(band, 0.0, final_temp);
            double high = tuning.frequency(band, final_params.pump_clamp_v, final_temp);
            double margin = std::min(final_target - low, high - final_target) / bank.step();
            if (figure(expectation.name, value)) {
                if (std::fabs(margin) < 0.1) {
                    check.detail = "undecided: the target lies " + show(margin) + " steps from the band's reach";
                } else {
                    check.passed = value == (margin > 0.0 ? 1.0 : 0.0);
                    check.detail = expectation.name + " = " + show(value) + ", reach margin " + show(margin) + " steps";
                }
            }
        } else if (figure(expectation.name, value)) {
            std::vector<double> numbers;
            for (const auto& word : expectation.values)
                numbers.push_back(number(file.path, expectation.line, word));
            if (expectation.relation == "=")
                check.passed = numbers.size() == 1 && value == numbers[0];
            else if (expectation.relation == "<=")
                check.passed = value <= numbers[0];
            else if (expectation.relation == ">=")
                check.passed = value >= numbers[0];
            else
                check.passed = std::find(numbers.begin(), numbers.end(), value) != numbers.end();
            check.detail = expectation.name + " = " + show(value);
        }
        result.checks.push_back(check);
    }
    return result;
}

}
