#include "waveform.h"

#include "table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string text(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

double interpolate(double t0, double v0, double t1, double v1, double level)
{
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

}

Trace slice(const Trace& trace, double from, double to)
{
    if (from > to)
        throw Error("window starts at " + text(from) + " s, after its end at " + text(to) + " s");
    Trace part;
    auto begin = std::lower_bound(trace.time.begin(), trace.time.end(), from);
    auto end = std::upper_bound(begin, trace.time.end(), to);
    size_t first = begin - trace.time.begin();
    size_t stop = end - trace.time.begin();
    part.time.assign(trace.time.begin() + first, trace.time.begin() + stop);
    part.value.assign(trace.value.begin() + first, trace.value.begin() + stop);
    if (part.time.size() < 2)
        throw Error("fewer than two samples in the window " + text(from) + " to " + text(to) + " s");
    return part;
}

Trace difference(const Trace& plus, const std::vector<double>& minus)
{
    if (minus.size() != plus.value.size())
        throw Error("columns differ in length");
    Trace result = plus;
    for (size_t index = 0; index < minus.size(); ++index)
        result.value[index] -= minus[index];
    return result;
}

double midpoint(const std::vector<double>& value)
{
    if (value.empty())
        throw Error("no samples");
    auto range = std::minmax_element(value.begin(), value.end());
    return 0.5 * (*range.first + *range.second);
}

double value_at(const Trace& trace, double time)
{
    const auto& t = trace.time;
    if (t.empty() || time < t.front() || time > t.back())
        throw Error("time " + text(time) + " s is outside the table");
    size_t upper = std::upper_bound(t.begin(), t.end(), time) - t.begin();
    if (upper == t.size())
        return trace.value.back();
    size_t lower = upper - 1;
    if (t[upper] == t[lower])
        return trace.value[upper];
    double fraction = (time - t[lower]) / (t[upper] - t[lower]);
    return trace.value[lower] + fraction * (trace.value[upper] - trace.value[lower]);
}

// A sample at or above the level counts as high, so rising and falling
// crossings always alternate even when samples sit exactly on the level.
std::vector<Transition> transitions(const Trace& trace, double level)
{
    std::vector<Transition> result;
    const auto& t = trace.time;
    const auto& v = trace.value;
    for (size_t index = 1; index < t.size(); ++index) {
        bool was_high = v[index - 1] >= level;
        bool is_high = v[index] >= level;
        if (was_high == is_high)
            continue;
        result.push_back({interpolate(t[index - 1], v[index - 1], t[index], v[index], level), is_high});
    }
    return result;
}

std::vector<double> crossings(const Trace& trace, double level, bool rising)
{
    std::vector<double> result;
    for (const auto& transition : transitions(trace, level))
        if (transition.rising == rising)
            result.push_back(transition.time);
    return result;
}

Frequency frequency(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw Error("found " + std::to_string(edges.size()) + " rising edges, need at least 3");
    Frequency result;
    result.edges = edges.size();
    result.period = (edges.back() - edges.front()) / double(edges.size() - 1);
    if (!(result.period > 0.0))
        throw Error("edges do not advance in time");
    result.freq = 1.0 / result.period;

    double sum = 0.0;
    for (size_t index = 1; index < edges.size(); ++index) {
        double deviation = edges[index] - edges[index - 1] - result.period;
        sum += deviation * deviation;
    }
    result.jitter = std::sqrt(sum / double(edges.size() - 1));
    return result;
}

// Reference edges whose pairing window of half a period on either side is not
// wholly inside the table are skipped, because at the end of a run a lagging
// feedback edge may simply not have been simulated yet.
Phase phase(const std::vector<double>& reference, const std::vector<double>& feedback,
            double from, size_t last, double trace_start, double trace_end)
{
    if (last < 1)
        throw Error("the number of last cycles must be at least 1");
    if (reference.size() < 2)
        throw Error("found " + std::to_string(reference.size()) + " reference edges, need at least 2");
    if (feedback.empty())
        throw Error("found no feedback edges");
    double period = (reference.back() - reference.front()) / double(reference.size() - 1);
    if (!(period > 0.0))
        throw Error("reference edges do not advance in time");
    double half = 0.5 * period;

    // Pair edges
    Phase result{};
    for (double edge : reference) {
        if (edge < from || edge - half < trace_start || edge + half > trace_end)
            continue;
        auto upper = std::lower_bound(feedback.begin(), feedback.end(), edge);
        double best = std::numeric_limits<double>::infinity();
        if (upper != feedback.end())
            best = *upper - edge;
        if (upper != feedback.begin() && std::fabs(*(upper - 1) - edge) < std::fabs(best))
            best = *(upper - 1) - edge;
        if (!(std::fabs(best) <= half))
            throw Error("reference edge at " + text(edge) + " s has no feedback edge within half a period");
        result.points.push_back({edge, best});
    }

    result.cycles = result.points.size();
    if (result.cycles < last + 1)
        throw Error("found " + std::to_string(result.cycles) + " paired cycles, need at least " +
                    std::to_string(last + 1));

    // Figures
    result.start_error = std::fabs(result.points.front().error);
    result.final_error = result.points.back().error;
    result.max_abs_error = 0.0;
    for (const auto& point : result.points)
        result.max_abs_error = std::max(result.max_abs_error, std::fabs(point.error));

    double sum = 0.0;
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (size_t index = result.cycles - last; index < result.cycles; ++index) {
        double error = result.points[index].error;
        sum += error;
        low = std::min(low, error);
        high = std::max(high, error);
    }
    result.mean_error = sum / double(last);
    result.wander = high - low;
    return result;
}

Tone tone(const Trace& trace, double freq, double from, double to)
{
    if (!(freq > 0.0))
        throw Error("tone frequency must be positive");
    if (trace.time.size() < 2)
        throw Error("fewer than two samples");
    double start = std::max(from, trace.time.front());
    double stop = std::min(to, trace.time.back());
    if (!(stop > start))
        throw Error("window " + text(from) + " to " + text(to) + " s holds no time");

    // Whole periods
    double count = std::floor((stop - start) * freq + 1e-9);
    if (count < 1.0)
        throw Error("window of " + text(stop - start) + " s holds no whole period of " + text(freq) + " Hz");
    double span = count / freq;
    double end = std::min(start + span, stop);

    // Window samples
    std::vector<double> t;
    std::vector<double> v;
    t.push_back(start);
    v.push_back(value_at(trace, start));
    auto first = std::upper_bound(trace.time.begin(), trace.time.end(), start);
    for (auto it = first; it != trace.time.end() && *it < end; ++it) {
        t.push_back(*it);
        v.push_back(trace.value[it - trace.time.begin()]);
    }
    t.push_back(end);
    v.push_back(value_at(trace, end));

    // Trapezoid sums
    double area = 0.0;
    for (size_t index = 1; index < t.size(); ++index)
        area += 0.5 * (v[index] + v[index - 1]) * (t[index] - t[index - 1]);
    double mean = area / span;

    // The mean is taken out first to keep a large DC level from leaking into
    // the tone through the unequal steps.
    const double omega = 2.0 * pi * freq;
    double in_phase = 0.0;
    double quadrature = 0.0;
    double previous_c = (v[0] - mean) * std::cos(omega * t[0]);
    double previous_s = (v[0] - mean) * std::sin(omega * t[0]);
    for (size_t index = 1; index < t.size(); ++index) {
        double c = (v[index] - mean) * std::cos(omega * t[index]);
        double s = (v[index] - mean) * std::sin(omega * t[index]);
        double step = t[index] - t[index - 1];
        in_phase += 0.5 * (c + previous_c) * step;
        quadrature += 0.5 * (s + previous_s) * step;
        previous_c = c;
        previous_s = s;
    }
    in_phase *= 2.0 / span;
    quadrature *= 2.0 / span;

    Tone result;
    result.amplitude = std::hypot(in_phase, quadrature);
    result.phase_deg = std::atan2(-quadrature, in_phase) * 180.0 / pi;
    result.mean = mean;
    result.periods = size_t(count);
    return result;
}

Pulses pulses(const Trace& trace, double level)
{
    auto list = transitions(trace, level);
    Pulses result{};
    double sum = 0.0;
    result.min_width = std::numeric_limits<double>::infinity();
    result.max_width = -result.min_width;
    for (size_t index = 0; index + 1 < list.size(); ++index) {
        if (!list[index].rising)
            continue;
        double width = list[index + 1].time - list[index].time;
        ++result.count;
        sum += width;
        result.min_width = std::min(result.min_width, width);
        result.max_width = std::max(result.max_width, width);
    }
    if (result.count == 0)
        throw Error("found no whole high pulse");
    result.mean_width = sum / double(result.count);
    return result;
}

}
