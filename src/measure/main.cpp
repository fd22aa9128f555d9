#include "bounds.h"
#include "table.h"
#include "waveform.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace measure;

namespace {

struct Command {
    size_t positional;
    std::set<std::string> valued;
    std::set<std::string> flags;
    bool more = false;   // positional is a least count
};

const std::map<std::string, Command> commands = {
    {"freq", {2, {"--minus", "--from", "--to", "--level"}, {}}},
    {"edges", {2, {"--level", "--from", "--to"}, {"--falling"}}},
    {"phase", {3, {"--level", "--last", "--from", "--dump"}, {}}},
    {"tone", {2, {"--freq", "--from", "--to"}, {}}},
    {"pulse", {2, {"--level", "--from", "--to"}, {}}},
    {"worst", {2, {"--min", "--max"}, {}, true}},
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    double number(const std::string& name, double fallback) const
    {
        auto found = options.find(name);
        if (found == options.end())
            return fallback;
        double value = 0.0;
        if (!parse_number(found->second, value))
            throw Error("option " + name + " needs a finite number, got " + found->second);
        return value;
    }
};

Arguments parse_arguments(const Command& command, int argc, char** argv)
{
    Arguments arguments;
    for (int index = 2; index < argc; ++index) {
        std::string word = argv[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            if (arguments.options.count(word))
                throw Error("option " + word + " given twice");
            if (command.flags.count(word)) {
                arguments.options[word] = "";
            } else if (command.valued.count(word)) {
                if (index + 1 >= argc)
                    throw Error("option " + word + " needs a value");
                arguments.options[word] = argv[++index];
            } else {
                throw Error("unknown option " + word + " for " + argv[1]);
            }
        } else {
            arguments.positional.push_back(word);
        }
    }
    size_t count = arguments.positional.size();
    if (count != command.positional && !(command.more && count > command.positional))
        throw Error(std::string(argv[1]) + " takes " + (command.more ? "at least " : "") +
                    std::to_string(command.positional) + " arguments, got " + std::to_string(count));
    return arguments;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.12g\n", name.c_str(), value);
}

Trace load(const Table& table, const std::string& column)
{
    return Trace{table.time, table.column(column)};
}

// SUBCOMMANDS
void run_freq(const Arguments& arguments)
{
    const auto& file = arguments.positional[0];
    const auto& column = arguments.positional[1];
    std::vector<std::string> wanted = {column};
    if (arguments.has("--minus"))
        wanted.push_back(arguments.options.at("--minus"));
    double from = arguments.number("--from", -std::numeric_limits<double>::infinity());
    double to = arguments.number("--to", std::numeric_limits<double>::infinity());

    Table table = read_table(file, wanted);
    Trace signal = load(table, column);
    if (arguments.has("--minus"))
        signal = difference(signal, table.column(arguments.options.at("--minus")));
    signal = slice(signal, from, to);
    double level = arguments.number("--level", midpoint(signal.value));

    Frequency result = frequency(crossings(signal, level, true));
    print("edges", double(result.edges));
    print("period_s", result.period);
    print("freq_hz", result.freq);
    print("period_jitter_s", result.jitter);
}

void run_edges(const Arguments& arguments)
{
    const auto& column = arguments.positional[1];
    double from = arguments.number("--from", -std::numeric_limits<double>::infinity());
    double to = arguments.number("--to", std::numeric_limits<double>::infinity());

    Table table = read_table(arguments.positional[0], {column});
    Trace signal = slice(load(table, column), from, to);
    double level = arguments.number("--level", midpoint(signal.value));

    auto edges = crossings(signal, level, !arguments.has("--falling"));
    if (edges.empty())
        throw Error("found no edges of " + column);
    print("count", double(edges.size()));
    for (size_t index = 0; index < edges.size(); ++index)
        print("edge_" + std::to_string(index), edges[index]);
}

void run_phase(const Arguments& arguments)
{
    const auto& reference_name = arguments.positional[1];
    const auto& feedback_name = arguments.positional[2];
    double from = arguments.number("--from", -std::numeric_limits<double>::infinity());
    double last = arguments.number("--last", 32.0);
    if (!(last >= 1.0) || last != std::floor(last) || last > 1e9)
        throw Error("option --last needs a whole number of at least 1");

    Table table = read_table(arguments.positional[0], {reference_name, feedback_name});
    Trace reference = load(table, reference_name);
    Trace feedback = load(table, feedback_name);
    double reference_level = arguments.number("--level", midpoint(reference.value));
    double feedback_level = arguments.number("--level", midpoint(feedback.value));

    Phase result = phase(crossings(reference, reference_level, true), crossings(feedback, feedback_level, true),
                         from, size_t(last), table.time.front(), table.time.back());

    if (arguments.has("--dump")) {
        const auto& path = arguments.options.at("--dump");
        std::ofstream dump(path);
        if (!dump)
            throw Error("cannot write " + path);
        char line[80];
        for (const auto& point : result.points) {
            std::snprintf(line, sizeof line, "%.12g %.9g\n", point.time, point.error * 1e12);
            dump << line;
        }
        dump.close();
        if (!dump)
            throw Error("cannot write " + path);
    }

    print("cycles", double(result.cycles));
    print("start_phase_error_ps", result.start_error * 1e12);
    print("mean_phase_error_ps", result.mean_error * 1e12);
    print("phase_wander_ps", result.wander * 1e12);
    print("final_phase_error_ps", result.final_error * 1e12);
    print("max_abs_phase_error_ps", result.max_abs_error * 1e12);
}

void run_tone(const Arguments& arguments)
{
    const auto& column = arguments.positional[1];
    if (!arguments.has("--freq"))
        throw Error("tone needs --freq");
    double freq = arguments.number("--freq", 0.0);
    double from = arguments.number("--from", -std::numeric_limits<double>::infinity());
    double to = arguments.number("--to", std::numeric_limits<double>::infinity());

    Table table = read_table(arguments.positional[0], {column});
    Tone result = tone(load(table, column), freq, from, to);
    print("amplitude", result.amplitude);
    print("phase_deg", result.phase_deg);
    print("mean", result.mean);
    print("periods", double(result.periods));
}

void run_pulse(const Arguments& arguments)
{
    const auto& column = arguments.positional[1];
    double from = arguments.number("--from", -std::numeric_limits<double>::infinity());
    double to = arguments.number("--to", std::numeric_limits<double>::infinity());

    Table table = read_table(arguments.positional[0], {column});
    Trace signal = slice(load(table, column), from, to);
    double level = arguments.number("--level", midpoint(signal.value));

    Pulses result = pulses(signal, level);
    print("pulses", double(result.count));
    print("min_width_ps", result.min_width * 1e12);
    print("max_width_ps", result.max_width * 1e12);
    print("mean_width_ps", result.mean_width * 1e12);
}

void run_worst(const Arguments& arguments)
{
    Bounds bounds{arguments.number("--min", -std::numeric_limits<double>::infinity()),
                  arguments.number("--max", std::numeric_limits<double>::infinity())};
    std::vector<double> values;
    for (const auto& word : arguments.positional) {
        double value = 0.0;
        if (!parse_number(word, value))
            throw Error("worst needs finite numbers, got " + word);
        values.push_back(value);
    }

    Worst result = worst(values, bounds);
    print("worst", result.value);
    print("index", double(result.index));
    print("margin", result.margin);
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw Error("no subcommand (freq, edges, phase, tone, pulse or worst)");
        std::string name = argv[1];
        auto found = commands.find(name);
        if (found == commands.end())
            throw Error("unknown subcommand " + name + " (freq, edges, phase, tone, pulse or worst)");
        Arguments arguments = parse_arguments(found->second, argc, argv);

        if (name == "freq")
            run_freq(arguments);
        else if (name == "edges")
            run_edges(arguments);
        else if (name == "phase")
            run_phase(arguments);
        else if (name == "tone")
            run_tone(arguments);
        else if (name == "pulse")
            run_pulse(arguments);
        else
            run_worst(arguments);
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "measure: %s\n", error.what());
        return 1;
    }
    if (std::fflush(stdout) != 0)
        return 1;
    return 0;
}
