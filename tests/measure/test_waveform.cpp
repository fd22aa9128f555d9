#include "check.h"
#include "waveform.h"
#include "synth.h"
#include "table.h"

#include <algorithm>
#include <cmath>

using measure::Trace;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

Trace sampled(const synth::Pwl& wave, double stop, double min_step, double max_step, uint64_t seed)
{
    Trace trace;
    trace.time = synth::grid(0.0, stop, min_step, max_step, seed);
    trace.value = synth::sample(wave, trace.time);
    return trace;
}

}

// CROSSINGS
TEST(crossings_of_skewed_clock)
{
    // 5 GHz clock delayed by 37 ps, high for 30% of the cycle
    double period = 200 * ps;
    auto rising = synth::periodic(37 * ps, period, 10);
    auto falling = synth::periodic(97 * ps, period, 10);
    Trace trace = sampled(synth::clock(rising, falling, 30 * ps, 0.1, 1.7), 2000 * ps, 0.4 * ps, 3.1 * ps, 11);

    auto up = measure::crossings(trace, 0.9, true);
    auto down = measure::crossings(trace, 0.9, false);
    CHECK(up.size() == 10);
    CHECK(down.size() == 10);
    for (size_t index = 0; index < up.size() && index < 10; ++index)
        CHECK_NEAR(up[index], rising[index], 1e-6 * ps);
    for (size_t index = 0; index < down.size() && index < 10; ++index)
        CHECK_NEAR(down[index], falling[index], 1e-6 * ps);
}

TEST(crossings_alternate_on_level)
{
    Trace trace{{0, 1, 2, 3, 4, 5, 6}, {0, 1, 1, 0, 1, 2, 0}};
    auto list = measure::transitions(trace, 1.0);
    CHECK(list.size() == 4);
    for (size_t index = 1; index < list.size(); ++index)
        CHECK(list[index].rising != list[index - 1].rising);
    CHECK(list.size() == 4 && list[0].rising && list[0].time == 1.0);
    CHECK(list.size() == 4 && !list[1].rising && list[1].time == 2.0);
}

TEST(crossing_of_coarse_sine)
{
    // About 22 samples a period with uneven steps
    double freq = 4.97664e9;
    double period = 1.0 / freq;
    Trace trace;
    trace.time = synth::grid(0.0, 20 * period, 0.03 * period, 0.06 * period, 5);
    for (double t : trace.time)
        trace.value.push_back(0.9 + 0.5 * std::sin(2 * pi * freq * t + 0.3));

    auto edges = measure::crossings(trace, 0.9, true);
    CHECK(edges.size() >= 19);
    for (size_t index = 0; index < edges.size(); ++index) {
        double expected = (double(index + 1) * 2 * pi - 0.3) / (2 * pi * freq);
        CHECK_NEAR(edges[index], expected, 1e-3 * period);
    }
}

TEST(slice_keeps_window_ends)
{
    Trace trace{{0, 1, 2, 3, 4}, {5, 6, 7, 8, 9}};
    auto part = measure::slice(trace, 1.0, 3.0);
    CHECK(part.time.size() == 3);
    CHECK(part.time.front() == 1.0 && part.time.back() == 3.0);
    CHECK(part.value.front() == 6.0 && part.value.back() == 8.0);
    CHECK_THROWS(measure::slice(trace, 3.0, 1.0));
    CHECK_THROWS(measure::slice(trace, 3.5, 3.9));
}

TEST(difference_subtracts_second_column)
{
    Trace plus{{0, 1}, {1.0, 0.2}};
    auto result = measure::difference(plus, {0.2, 1.0});
    CHECK_NEAR(result.value[0], 0.8, 1e-15);
    CHECK_NEAR(result.value[1], -0.8, 1e-15);
}

TEST(midpoint_of_values)
{
    CHECK_NEAR(measure::midpoint({0.3, 1.7, -0.1, 0.9}), 0.8, 1e-15);
    CHECK_THROWS(measure::midpoint({}));
}

// FREQUENCY
TEST(frequency_of_even_edges)
{
    auto result = measure::frequency(synth::periodic(13 * ps, 200.9388 * ps, 50));
    CHECK(result.edges == 50);
    CHECK_NEAR(result.period, 200.9388 * ps, 1e-9 * ps);
    CHECK_NEAR(result.freq, 1.0 / (200.9388 * ps), 1.0);
    CHECK_NEAR(result.jitter, 0.0, 1e-6 * ps);
}

TEST(frequency_jitter_of_alternating_periods)
{
    // Periods alternate 203 ps and 197 ps, so the rms deviation is 3 ps
    std::vector<double> edges;
    for (int index = 0; index < 21; ++index)
        edges.push_back(index * 200 * ps + (index % 2 ? 3 * ps : 0.0));
    auto result = measure::frequency(edges);
    CHECK_NEAR(result.period, 200 * ps, 1e-9 * ps);
    CHECK_NEAR(result.jitter, 3 * ps, 1e-9 * ps);
}

TEST(frequency_needs_three_edges)
{
    CHECK_THROWS(measure::frequency({1e-9, 2e-9}));
    CHECK_THROWS(measure::frequency({}));
    CHECK(measure::frequency({1e-9, 2e-9, 3e-9}).edges == 3);
}

// PHASE
namespace {

constexpr double reference_period = 1.0 / 155.52e6;

measure::Phase phase_of(const std::vector<double>& errors_ps, size_t last)
{
    auto reference = synth::periodic(5e-9, reference_period, errors_ps.size());
    std::vector<double> feedback;
    for (size_t index = 0; index < errors_ps.size(); ++index)
        feedback.push_back(reference[index] + errors_ps[index] * ps);
    return measure::phase(reference, feedback, 0.0, last, 0.0, reference.back() + reference_period);
}

}

TEST(phase_lagging_feedback_is_positive)
{
    auto result = phase_of(std::vector<double>(40, 12.0), 32);
    CHECK(result.cycles == 40);
    CHECK_NEAR(result.mean_error, 12 * ps, 1e-6 * ps);
    CHECK_NEAR(result.final_error, 12 * ps, 1e-6 * ps);
    CHECK_NEAR(result.start_error, 12 * ps, 1e-6 * ps);
    CHECK_NEAR(result.wander, 0.0, 1e-6 * ps);
}

TEST(phase_leading_feedback_is_negative)
{
    auto result = phase_of(std::vector<double>(40, -7.5), 32);
    CHECK_NEAR(result.mean_error, -7.5 * ps, 1e-6 * ps);
    CHECK_NEAR(result.final_error, -7.5 * ps, 1e-6 * ps);
    CHECK_NEAR(result.start_error, 7.5 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_abs_error, 7.5 * ps, 1e-6 * ps);
}

TEST(phase_extremes_first)
{
    auto result = phase_of({-40, 9, 3, 1, 5, 2}, 5);
    CHECK_NEAR(result.start_error, 40 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean_error, 4 * ps, 1e-6 * ps);
    CHECK_NEAR(result.wander, 8 * ps, 1e-6 * ps);
    CHECK_NEAR(result.final_error, 2 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_abs_error, 40 * ps, 1e-6 * ps);
}

TEST(phase_extremes_last)
{
    auto result = phase_of({4, 1, 3, 9, 5, -30}, 5);
    CHECK_NEAR(result.start_error, 4 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean_error, -2.4 * ps, 1e-6 * ps);
    CHECK_NEAR(result.wander, 39 * ps, 1e-6 * ps);
    CHECK_NEAR(result.final_error, -30 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_abs_error, 30 * ps, 1e-6 * ps);
}

TEST(phase_wander_min_first_max_last)
{
    auto result = phase_of({7, -3, 2, 4, 1, 11}, 5);
    CHECK_NEAR(result.wander, 14 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean_error, 3 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_abs_error, 11 * ps, 1e-6 * ps);
    CHECK_NEAR(result.start_error, 7 * ps, 1e-6 * ps);
}

TEST(phase_wander_max_first_min_last)
{
    auto result = phase_of({0, 30, 5, 9, 3, 1}, 5);
    CHECK_NEAR(result.wander, 29 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean_error, 9.6 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_abs_error, 30 * ps, 1e-6 * ps);
    CHECK_NEAR(result.start_error, 0.0, 1e-6 * ps);
}

TEST(phase_uses_last_cycles_only)
{
    auto result = phase_of({50, 50, 50, 2, 4, 6}, 3);
    CHECK_NEAR(result.mean_error, 4 * ps, 1e-6 * ps);
    CHECK_NEAR(result.wander, 4 * ps, 1e-6 * ps);
    CHECK_THROWS(phase_of({50, 50, 50, 2, 4, 6}, 6));
    CHECK(phase_of({50, 50, 50, 2, 4, 6}, 5).cycles == 6);
}

TEST(phase_starts_at_from)
{
    auto reference = synth::periodic(2e-9, reference_period, 10);
    std::vector<double> feedback;
    for (size_t index = 0; index < reference.size(); ++index)
        feedback.push_back(reference[index] + (index < 4 ? 900.0 : 20.0) * ps);
    double from = reference[4] - 1e-9;
    auto result = measure::phase(reference, feedback, from, 5, 0.0, 1e-6);
    CHECK(result.cycles == 6);
    CHECK_NEAR(result.start_error, 20 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_abs_error, 20 * ps, 1e-6 * ps);
    CHECK(result.points.size() == 6 && result.points.front().time == reference[4]);
}

TEST(phase_picks_nearest_feedback_edge)
{
    // A feedback edge 0.4 periods late is nearer than the one 0.7 periods early
    auto reference = synth::periodic(5e-9, reference_period, 6);
    std::vector<double> feedback;
    for (double edge : reference) {
        feedback.push_back(edge - 0.7 * reference_period);
        feedback.push_back(edge + 0.4 * reference_period);
    }
    std::sort(feedback.begin(), feedback.end());
    auto result = measure::phase(reference, feedback, 0.0, 2, 0.0, 1e-6);
    CHECK_NEAR(result.final_error, 0.4 * reference_period, 1e-6 * ps);
}

TEST(phase_rejects_missing_feedback_edge)
{
    auto reference = synth::periodic(2e-9, reference_period, 10);
    std::vector<double> feedback;
    for (size_t index = 0; index < reference.size(); ++index)
        if (index != 6)
            feedback.push_back(reference[index] + 5 * ps);
    CHECK_THROWS(measure::phase(reference, feedback, 0.0, 3, 0.0, 1e-6));
    CHECK_THROWS(measure::phase(reference, {}, 0.0, 3, 0.0, 1e-6));
    CHECK_THROWS(measure::phase({2e-9}, {2e-9}, 0.0, 1, 0.0, 1e-6));
}

TEST(phase_skips_edge_at_table_end)
{
    // The last feedback edge lags beyond the end of the table
    auto reference = synth::periodic(5e-9, reference_period, 10);
    std::vector<double> feedback;
    for (size_t index = 0; index + 1 < reference.size(); ++index)
        feedback.push_back(reference[index] + 50 * ps);
    double end = reference.back() + 20 * ps;
    auto result = measure::phase(reference, feedback, 0.0, 4, 0.0, end);
    CHECK(result.cycles == 9);
    CHECK_NEAR(result.final_error, 50 * ps, 1e-6 * ps);
}

// TONE
namespace {

Trace harmonic_trace(double freq, double stop, uint64_t seed, double mean, double first, double first_deg,
                     double second, double second_deg)
{
    Trace trace;
    double period = 1.0 / freq;
    trace.time = synth::grid(0.0, stop, period / 400, period / 120, seed);
    for (double t : trace.time)
        trace.value.push_back(mean + first * std::cos(2 * pi * freq * t + first_deg * pi / 180) +
                              second * std::cos(4 * pi * freq * t + second_deg * pi / 180));
    return trace;
}

}

TEST(tone_of_sine_with_harmonic)
{
    double freq = 155.52e6;
    double period = 1.0 / freq;
    auto trace = harmonic_trace(freq, 12.3 * period, 21, 0.7, 0.25, 30.0, 0.1, -70.0);

    auto result = measure::tone(trace, freq, 0.37 * period, 1.0);
    CHECK(result.periods == 11);
    CHECK_NEAR(result.amplitude, 0.25, 0.25e-3);
    CHECK_NEAR(result.phase_deg, 30.0, 0.2);
    CHECK_NEAR(result.mean, 0.7, 1e-4);

    // Eleven whole periods of the fundamental keep it out of the harmonic
    auto second = measure::tone(trace, 2 * freq, 0.37 * period, 11.6 * period);
    CHECK(second.periods == 22);
    CHECK_NEAR(second.amplitude, 0.1, 0.1e-3);
    CHECK_NEAR(second.phase_deg, -70.0, 0.3);
}

TEST(tone_sign_of_phase)
{
    double freq = 4.97664e9;
    double period = 1.0 / freq;
    auto lagging = harmonic_trace(freq, 8 * period, 3, 0.0, 1.0, -45.0, 0.0, 0.0);
    auto leading = harmonic_trace(freq, 8 * period, 3, 0.0, 1.0, 120.0, 0.0, 0.0);
    CHECK_NEAR(measure::tone(lagging, freq, 0.0, 1.0).phase_deg, -45.0, 0.2);
    CHECK_NEAR(measure::tone(leading, freq, 0.0, 1.0).phase_deg, 120.0, 0.2);
}

TEST(tone_small_on_large_level)
{
    double freq = 155.52e6;
    double period = 1.0 / freq;
    auto trace = harmonic_trace(freq, 6.5 * period, 8, 1.2, 1e-3, 0.0, 0.0, 0.0);
    auto result = measure::tone(trace, freq, 0.1 * period, 1.0);
    CHECK(result.periods == 6);
    CHECK_NEAR(result.amplitude, 1e-3, 1e-5);
    CHECK_NEAR(result.mean, 1.2, 1e-6);
}

TEST(tone_window_end)
{
    double freq = 1e9;
    double period = 1.0 / freq;
    auto trace = harmonic_trace(freq, 10 * period, 4, 0.0, 1.0, 0.0, 0.0, 0.0);
    CHECK(measure::tone(trace, freq, 2 * period, 5.99 * period).periods == 3);
    CHECK(measure::tone(trace, freq, 2 * period, 6 * period).periods == 4);
    CHECK_THROWS(measure::tone(trace, freq, 2 * period, 2.9 * period));
    CHECK_THROWS(measure::tone(trace, 0.0, 0.0, 1.0));
}

// PULSES
namespace {

Trace pulse_train(const std::vector<double>& widths_ps, uint64_t seed)
{
    // Starts high and ends high, so both cut pulses must be dropped
    double period = 400 * ps;
    std::vector<double> rising;
    std::vector<double> falling{20 * ps};
    for (size_t index = 0; index < widths_ps.size(); ++index) {
        double start = period * double(index + 1);
        rising.push_back(start);
        falling.push_back(start + widths_ps[index] * ps);
    }
    rising.push_back(period * double(widths_ps.size() + 1));
    auto wave = synth::clock(rising, falling, 6 * ps, 0.0, 1.8, true);
    return sampled(wave, period * double(widths_ps.size() + 1) + 50 * ps, 0.2 * ps, 1.9 * ps, seed);
}

}

TEST(pulses_min_first_max_last)
{
    auto result = measure::pulses(pulse_train({15, 40, 25, 60}, 1), 0.9);
    CHECK(result.count == 4);
    CHECK_NEAR(result.min_width, 15 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_width, 60 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean_width, 35 * ps, 1e-6 * ps);
}

TEST(pulses_max_first_min_last)
{
    auto result = measure::pulses(pulse_train({60, 25, 40, 15}, 2), 0.9);
    CHECK(result.count == 4);
    CHECK_NEAR(result.min_width, 15 * ps, 1e-6 * ps);
    CHECK_NEAR(result.max_width, 60 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean_width, 35 * ps, 1e-6 * ps);
}

TEST(pulses_need_a_whole_pulse)
{
    Trace rising_only{{0, 1, 2}, {0, 0, 1}};
    CHECK_THROWS(measure::pulses(rising_only, 0.5));
    Trace falling_only{{0, 1, 2}, {1, 1, 0}};
    CHECK_THROWS(measure::pulses(falling_only, 0.5));
}
