#include "params.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace model {

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.data();
    const char* end = begin + text.size();
    if (begin != end && *begin == '+') {
        ++begin;
        if (begin != end && *begin == '-')
            return false;
    }
    if (begin == end)
        return false;
    double parsed = 0.0;
    auto result = std::from_chars(begin, end, parsed);
    if (result.ec == std::errc::result_out_of_range) {
        // from_chars refuses values below the normal range, which strtod rounds
        std::string copy(begin, end);
        char* stop = nullptr;
        parsed = std::strtod(copy.c_str(), &stop);
        if (stop != copy.c_str() + copy.size())
            return false;
    } else if (result.ec != std::errc() || result.ptr != end) {
        return false;
    }
    if (!std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

namespace {

struct Line {
    int number;
    std::vector<std::string> words;
};

enum class Sign { any, positive, not_negative };

class Reader {
public:
    explicit Reader(const std::string& label) : label_(label) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(label_ + ":" + std::to_string(line) + ": " + message);
    }

    std::vector<double> numbers(const std::string& key, const Line& line, Sign sign) const
    {
        std::vector<double> values;
        for (const auto& word : line.words) {
            double value = 0.0;
            if (!parse_number(word, value))
                fail(line.number, key + ": not a number: " + word);
            if (sign == Sign::positive && !(value > 0.0))
                fail(line.number, key + ": must be positive, got " + word);
            if (sign == Sign::not_negative && value < 0.0)
                fail(line.number, key + ": must not be negative, got " + word);
            values.push_back(value);
        }
        return values;
    }

    double scalar(const std::string& key, const Line& line, Sign sign) const
    {
        if (line.words.size() != 1)
            fail(line.number, key + " takes 1 value, got " + std::to_string(line.words.size()));
        return numbers(key, line, sign).front();
    }

    std::vector<double> grid(const std::string& key, const Line& line, size_t least) const
    {
        auto values = numbers(key, line, Sign::any);
        if (values.size() < least)
            fail(line.number, key + " needs at least " + std::to_string(least) + " values, got " +
                                  std::to_string(values.size()));
        for (size_t index = 1; index < values.size(); ++index)
            if (!(values[index] > values[index - 1]))
                fail(line.number, key + ": grid does not increase at value " + std::to_string(index + 1));
        return values;
    }

private:
    std::string label_;
};

bool band_key(const std::string& key, int& band)
{
    const std::string head = "tuning_band_";
    const std::string tail = "_hz";
    if (key.size() <= head.size() + tail.size() || key.compare(0, head.size(), head) != 0 ||
        key.compare(key.size() - tail.size(), tail.size(), tail) != 0)
        return false;
    std::string digits = key.substr(head.size(), key.size() - head.size() - tail.size());
    if (digits.empty() || digits.size() > 2 || (digits.size() == 2 && digits[0] == '0'))
        return false;
    for (char c : digits)
        if (c < '0' || c > '9')
            return false;
    band = std::stoi(digits);
    return band < band_count;
}

}

Params parse_params(const std::string& text, const std::string& label)
{
    Reader reader(label);
    std::map<std::string, Line> entries;

    // Lines
    std::istringstream input(text);
    std::string raw;
    int number = 0;
    while (std::getline(input, raw)) {
        ++number;
        size_t hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        if (raw.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        size_t equals = raw.find('=');
        if (equals == std::string::npos)
            reader.fail(number, "expected name = value");
        std::istringstream name_stream(raw.substr(0, equals));
        std::string key;
        std::string extra;
        name_stream >> key;
        if (key.empty() || (name_stream >> extra))
            reader.fail(number, "expected one name before =");
        Line line{number, {}};
        std::istringstream value_stream(raw.substr(equals + 1));
        for (std::string word; value_stream >> word;)
            line.words.push_back(word);
        if (line.words.empty())
            reader.fail(number, key + " has no value");
        auto found = entries.find(key);
        if (found != entries.end())
            reader.fail(number, key + " repeats line " + std::to_string(found->second.number));
        entries.emplace(key, line);
    }

    Params params;
    std::map<std::string, std::function<void(const Line&)>> handlers = {
        {"corner",
         [&](const Line& line) {
             if (line.words.size() != 1)
                 reader.fail(line.number, "corner takes 1 word");
             for (char c : line.words[0])
                 if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                     reader.fail(line.number, "corner is not a word: " + line.words[0]);
             params.corner = line.words[0];
         }},
        {"temp_c", [&](const Line& line) { params.temp_c = reader.scalar("temp_c", line, Sign::any); }},
        {"vdd_v", [&](const Line& line) { params.vdd_v = reader.scalar("vdd_v", line, Sign::positive); }},
        {"f_ref_hz", [&](const Line& line) { params.f_ref_hz = reader.scalar("f_ref_hz", line, Sign::positive); }},
        {"divide",
         [&](const Line& line) {
             double value = reader.scalar("divide", line, Sign::positive);
             if (value != std::floor(value) || value > 1e6)
                 reader.fail(line.number, "divide must be a whole number");
             params.divide = int(value);
         }},
        {"window_v",
         [&](const Line& line) {
             auto values = reader.numbers("window_v", line, Sign::not_negative);
             if (values.size() != 2)
                 reader.fail(line.number, "window_v takes 2 values, got " + std::to_string(values.size()));
             if (!(values[1] > values[0]))
                 reader.fail(line.number, "window_v: high end must lie above the low end");
             params.window_low_v = values[0];
             params.window_high_v = values[1];
         }},
        {"tuning_vctrl_v", [&](const Line& line) { params.tuning_vctrl_v = reader.grid("tuning_vctrl_v", line, 4); }},
        {"tuning_drift_ppm_k",
         [&](const Line& line) { params.tuning_drift_ppm_k = reader.scalar("tuning_drift_ppm_k", line, Sign::any); }},
        {"pump_vctrl_v", [&](const Line& line) { params.pump_vctrl_v = reader.grid("pump_vctrl_v", line, 4); }},
        {"pump_up_a",
         [&](const Line& line) { params.pump_up_a = reader.numbers("pump_up_a", line, Sign::not_negative); }},
        {"pump_dn_a",
         [&](const Line& line) { params.pump_dn_a = reader.numbers("pump_dn_a", line, Sign::not_negative); }},
        {"pump_leak_a", [&](const Line& line) { params.pump_leak_a = reader.numbers("pump_leak_a", line, Sign::any); }},
        {"pump_clamp_v", [&](const Line& line) { params.pump_clamp_v = reader.scalar("pump_clamp_v", line, Sign::positive); }},
        {"pump_vsearch_v",
         [&](const Line& line) { params.pump_vsearch_v = reader.scalar("pump_vsearch_v", line, Sign::positive); }},
        {"pump_hold_ohm",
         [&](const Line& line) { params.pump_hold_ohm = reader.scalar("pump_hold_ohm", line, Sign::positive); }},
        {"pump_vsearch_vint_v",
         [&](const Line& line) {
             params.pump_vsearch_vint_v = reader.scalar("pump_vsearch_vint_v", line, Sign::positive);
         }},
        {"pump_hold_vint_ohm",
         [&](const Line& line) {
             params.pump_hold_vint_ohm = reader.scalar("pump_hold_vint_ohm", line, Sign::positive);
         }},
        {"filter_r1_ohm",
         [&](const Line& line) { params.filter_r1_ohm = reader.scalar("filter_r1_ohm", line, Sign::positive); }},
        {"filter_c1_f", [&](const Line& line) { params.filter_c1_f = reader.scalar("filter_c1_f", line, Sign::positive); }},
        {"filter_c2_f", [&](const Line& line) { params.filter_c2_f = reader.scalar("filter_c2_f", line, Sign::positive); }},
        {"filter_r3_ohm",
         [&](const Line& line) { params.filter_r3_ohm = reader.scalar("filter_r3_ohm", line, Sign::positive); }},
        {"filter_c3_f", [&](const Line& line) { params.filter_c3_f = reader.scalar("filter_c3_f", line, Sign::positive); }},
        {"pfd_reset_s", [&](const Line& line) { params.pfd_reset_s = reader.scalar("pfd_reset_s", line, Sign::not_negative); }},
        {"pfd_offset_s", [&](const Line& line) { params.pfd_offset_s = reader.scalar("pfd_offset_s", line, Sign::any); }},
        {"divider_latency_s",
         [&](const Line& line) { params.divider_latency_s = reader.scalar("divider_latency_s", line, Sign::not_negative); }},
        {"comparator_up_s",
         [&](const Line& line) { params.comparator_up_s = reader.scalar("comparator_up_s", line, Sign::positive); }},
        {"comparator_dn_s",
         [&](const Line& line) { params.comparator_dn_s = reader.scalar("comparator_dn_s", line, Sign::positive); }},
        {"track_code_v",
         [&](const Line& line) {
             auto values = reader.numbers("track_code_v", line, Sign::not_negative);
             if (values.size() != size_t(track_codes))
                 reader.fail(line.number, "track_code_v takes " + std::to_string(track_codes) + " values, got " +
                                              std::to_string(values.size()));
             params.track_code_v = values;
         }},
        {"track_tau_s", [&](const Line& line) { params.track_tau_s = reader.scalar("track_tau_s", line, Sign::positive); }},
        {"track_mid_v", [&](const Line& line) { params.track_mid_v = reader.scalar("track_mid_v", line, Sign::positive); }},
        {"track_vtrack_v", [&](const Line& line) { params.track_vtrack_v = reader.grid("track_vtrack_v", line, 2); }},
        {"track_offset_hz",
         [&](const Line& line) { params.track_offset_hz = reader.numbers("track_offset_hz", line, Sign::any); }},
        {"vint_window_v",
         [&](const Line& line) {
             auto values = reader.numbers("vint_window_v", line, Sign::positive);
             if (values.size() != 2)
                 reader.fail(line.number, "vint_window_v takes 2 values, got " + std::to_string(values.size()));
             if (!(values[1] > values[0]))
                 reader.fail(line.number, "vint_window_v: high level must lie above the low level");
             params.vint_low_v = values[0];
             params.vint_high_v = values[1];
         }},
        {"pump_code_ratio",
         [&](const Line& line) {
             auto values = reader.numbers("pump_code_ratio", line, Sign::positive);
             if (values.size() != params.pump_code_ratio.size())
                 reader.fail(line.number, "pump_code_ratio takes 4 values, got " + std::to_string(values.size()));
             std::copy(values.begin(), values.end(), params.pump_code_ratio.begin());
         }},
    };

    // Keys in file order, so the first bad line is the one named
    std::vector<std::pair<int, std::string>> order;
    for (const auto& entry : entries)
        order.emplace_back(entry.second.number, entry.first);
    std::sort(order.begin(), order.end());

    std::map<int, int> band_lines;
    for (const auto& [line_number, key] : order) {
        const Line& line = entries.at(key);
        int band = 0;
        if (band_key(key, band)) {
            params.tuning_band_hz[band] = reader.numbers(key, line, Sign::positive);
            band_lines[band] = line_number;
            continue;
        }
        auto handler = handlers.find(key);
        if (handler == handlers.end())
            reader.fail(line_number, "unknown key " + key);
        handler->second(line);
    }

    // Missing keys
    for (const auto& handler : handlers)
        if (!entries.count(handler.first))
            throw Error(label + ": missing key " + handler.first);
    if (band_lines.empty())
        throw Error(label + ": missing key tuning_band_N_hz (no band measured)");

    // Counts against the grids
    for (const auto& [band, line_number] : band_lines)
        if (params.tuning_band_hz[band].size() != params.tuning_vctrl_v.size())
            reader.fail(line_number, "tuning_band_" + std::to_string(band) + "_hz has " +
                                         std::to_string(params.tuning_band_hz[band].size()) + " values, the grid has " +
                                         std::to_string(params.tuning_vctrl_v.size()));
    for (const auto& [key, table] : {std::pair<std::string, const std::vector<double>*>{"pump_up_a", &params.pump_up_a},
                                     {"pump_dn_a", &params.pump_dn_a},
                                     {"pump_leak_a", &params.pump_leak_a}})
        if (table->size() != params.pump_vctrl_v.size())
            reader.fail(entries.at(key).number, key + " has " + std::to_string(table->size()) +
                                                    " values, the grid has " +
                                                    std::to_string(params.pump_vctrl_v.size()));
    if (params.track_offset_hz.size() != params.track_vtrack_v.size())
        reader.fail(entries.at("track_offset_hz").number,
                    "track_offset_hz has " + std::to_string(params.track_offset_hz.size()) + " values, the grid has " +
                        std::to_string(params.track_vtrack_v.size()));
    if (!(params.track_mid_v >= params.track_vtrack_v.front() && params.track_mid_v <= params.track_vtrack_v.back()))
        reader.fail(entries.at("track_mid_v").number, "track_mid_v lies outside track_vtrack_v");
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw Error("cannot open " + path);
    std::ostringstream buffer;
    buffer << input.rdbuf();
    if (input.bad())
        throw Error("cannot read " + path);
    return parse_params(buffer.str(), path);
}

}
