#include "synth.h"

#include "check.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace synth {

double Random::uniform()
{
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return double(state >> 11) * (1.0 / 9007199254740992.0);
}

double Pwl::at(double t) const
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    size_t lower = upper - 1;
    double fraction = (t - time[lower]) / (time[upper] - time[lower]);
    return value[lower] + fraction * (value[upper] - value[lower]);
}

std::vector<double> grid(double start, double stop, double min_step, double max_step, uint64_t seed)
{
    Random random(seed);
    std::vector<double> result;
    for (double t = start; t < stop; t += min_step + (max_step - min_step) * random.uniform())
        result.push_back(t);
    result.push_back(stop);
    return result;
}

Pwl clock(const std::vector<double>& rising, const std::vector<double>& falling, double rise, double low,
          double high, bool start_high)
{
    std::vector<std::pair<double, bool>> edges;
    for (double t : rising)
        edges.emplace_back(t, true);
    for (double t : falling)
        edges.emplace_back(t, false);
    std::sort(edges.begin(), edges.end());

    Pwl wave;
    double level = start_high ? high : low;
    wave.time.push_back(-1.0);
    wave.value.push_back(level);
    for (const auto& edge : edges) {
        double next = edge.second ? high : low;
        if (edge.first - 0.5 * rise <= wave.time.back())
            throw std::runtime_error("clock edges closer than the rise time");
        wave.time.push_back(edge.first - 0.5 * rise);
        wave.value.push_back(level);
        wave.time.push_back(edge.first + 0.5 * rise);
        wave.value.push_back(next);
        level = next;
    }
    wave.time.push_back(wave.time.back() + 1.0);
    wave.value.push_back(level);
    return wave;
}

std::vector<double> periodic(double first, double period, size_t count)
{
    std::vector<double> result;
    for (size_t index = 0; index < count; ++index)
        result.push_back(first + period * double(index));
    return result;
}

std::vector<double> sample(const Pwl& wave, const std::vector<double>& time)
{
    std::vector<double> result;
    result.reserve(time.size());
    for (double t : time)
        result.push_back(wave.at(t));
    return result;
}

std::string table_text(const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns)
{
    std::string text;
    for (size_t index = 0; index < names.size(); ++index)
        text += (index ? " " : "") + names[index];
    text += "\n";
    char field[40];
    for (size_t row = 0; row < columns[0].size(); ++row) {
        for (size_t index = 0; index < columns.size(); ++index) {
            std::snprintf(field, sizeof field, "%s%.17e", index ? " " : "", columns[index][row]);
            text += field;
        }
        text += "\n";
    }
    return text;
}

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = check::work_dir + "/" + name;
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
    return path;
}

}
