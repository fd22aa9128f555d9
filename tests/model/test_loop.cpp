#include "common.h"
#include "linear.h"
#include "loop.h"
#include "tuning.h"
#include "controller.h"

#include <algorithm>
#include <array>
#include <cstdlib>
#include <deque>

using model::CycleRecord;
using model::Stimulus;

namespace {

// Phase error of the linear loop after a step, sampled every reference period. The
// filter and the phase are integrated by RK4 on a fine grid, with the loop delay on
// the oscillator's input.
std::vector<double> linear_step(const model::LinearLoop& loop, double step, size_t cycles)
{
    const int per_cycle = 256;
    double period = 1.0 / loop.f_ref_hz;
    double dt = period / per_cycle;
    double f0 = loop.f_ref_hz * loop.divide;
    double delay = loop.delay_s();
    size_t lag = size_t(delay / dt);
    double share = delay / dt - double(lag);

    // State: vctrl_cp, vint, vctrl, phase error
    using State = std::array<double, 4>;
    State x = {0.0, 0.0, 0.0, step};
    std::deque<double> history(lag + 2, 0.0);   // vctrl at dt spacing, newest last

    auto delayed = [&](double back) {
        // vctrl at (now - delay + back), back in [0, dt]
        double position = double(history.size() - 1) - (delay - back) / dt;
        if (position < 0.0)
            return 0.0;
        size_t index = size_t(position);
        double t = position - double(index);
        if (index + 1 >= history.size())
            return history.back();
        return history[index] * (1 - t) + history[index + 1] * t;
    };
    auto derivative = [&](const State& s, double vctrl_delayed) {
        double current = loop.icp_a * s[3] / period;
        double i1 = (s[0] - s[1]) / loop.r1_ohm;
        double i3 = (s[0] - s[2]) / loop.r3_ohm;
        return State{(current - i1 - i3) / loop.c2_f, i1 / loop.c1_f, i3 / loop.c3_f,
                     -loop.kvco_hz_v * vctrl_delayed / f0};
    };
    (void)share;

    std::vector<double> samples;
    for (size_t cycle = 0; cycle < cycles; ++cycle) {
        samples.push_back(x[3]);
        for (int step_index = 0; step_index < per_cycle; ++step_index) {
            double d0 = delayed(0.0);
            double dm = delayed(0.5 * dt);
            double d1 = delayed(dt);
            State k1 = derivative(x, d0);
            State a{}, b{}, c{};
            for (int i = 0; i < 4; ++i)
                a[i] = x[i] + 0.5 * dt * k1[i];
            State k2 = derivative(a, dm);
            for (int i = 0; i < 4; ++i)
                b[i] = x[i] + 0.5 * dt * k2[i];
            State k3 = derivative(b, dm);
            for (int i = 0; i < 4; ++i)
                c[i] = x[i] + dt * k3[i];
            State k4 = derivative(c, d1);
            for (int i = 0; i < 4; ++i)
                x[i] += dt / 6.0 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
            history.push_back(x[2]);
            history.pop_front();
        }
    }
    return samples;
}

struct StepRun {
    std::vector<double> model;
    std::vector<double> linear;
};

StepRun phase_step(const model::Params& params, double step)
{
    model::Tuning tuning(params);
    model::Pump pump(params);
    double target = params.f_ref_hz * params.divide;
    model::LockPoint point;
    if (!model::lock_point(params, tuning, pump, 6, target, point))
        throw model::Error("band 6 does not reach the target");
    // the run forces pump code 2, the current that the hand-worked figures take
    point.loop.icp_a *= params.pump_code_ratio[2] / params.pump_code_ratio[size_t(point.icp_code)];

    Stimulus stimulus;
    stimulus.preset = true;
    stimulus.preset_band = 6;
    stimulus.preset_vctrl_v = point.vctrl_v;
    stimulus.force_icp = 2;
    stimulus.step_s = params.pfd_offset_s + step;
    stimulus.stop_s = 3e-6;
    std::vector<CycleRecord> cycles;
    model::run_loop(params, stimulus, &cycles);

    StepRun run;
    for (const auto& cycle : cycles)
        run.model.push_back(cycle.phase_error_s - params.pfd_offset_s);
    run.linear = linear_step(point.loop, step, run.model.size());
    return run;
}

}

// PHASE STEP AGAINST THE LINEAR LOOP
TEST(loop_phase_step_follows_linear_loop)
{
    auto params = test_params();
    for (double step : {30e-12, -30e-12}) {
        StepRun run = phase_step(params, step);
        CHECK(run.model.size() > 200);
        if (run.model.size() <= 200)
            return;
        CHECK_NEAR(run.model[0], step, 1e-15);

        // The linear loop lumps the pfd's sampling into a delay of half a reference period, which
        // the event model does not have, so the first cycles differ most
        double early = 0.0;
        double late = 0.0;
        double peak_model = 0.0;
        double peak_linear = 0.0;
        for (size_t k = 0; k < 200; ++k) {
            double difference = std::fabs(run.model[k] - run.linear[k]);
            (k < 30 ? early : late) = std::max(k < 30 ? early : late, difference);
            peak_model = std::max(peak_model, -run.model[k] / step);
            peak_linear = std::max(peak_linear, -run.linear[k] / step);
        }
        double worst = std::max(early, late);
        if (std::getenv("STEP_TRACE"))
            for (size_t k = 0; k < 60; ++k)
                std::printf("%zu %.3f %.3f\n", k, run.model[k] * 1e12, run.linear[k] * 1e12);
        CHECK_NEAR(early / std::fabs(step), 0.0, 0.15);
        CHECK_NEAR(late / std::fabs(step), 0.0, 0.015);
        CHECK_NEAR(peak_model, peak_linear, 0.02);
        std::printf("  phase step %+.0f ps: worst %.3f ps, undershoot %.3f (model) %.3f (linear)\n", step * 1e12,
                    worst * 1e12, peak_model, peak_linear);
    }
}

TEST(loop_step_response_sees_pump_current)
{
    // Half the pump current must miss the linear loop at full current by far more than the tolerance
    auto params = test_params();
    StepRun full = phase_step(params, 30e-12);
    for (auto* table : {&params.pump_up_a, &params.pump_dn_a})
        for (double& value : *table)
            value *= 0.5;
    StepRun half = phase_step(params, 30e-12);
    double difference = 0.0;
    for (size_t k = 0; k < 100 && k < half.model.size(); ++k)
        difference = std::max(difference, std::fabs(half.model[k] - full.linear[k]));
    std::printf("  half pump current: %.3f ps from the linear loop at full current\n", difference * 1e12);
    CHECK(difference > 0.3 * 30e-12);
}

// STEP TIMED AS ON TRANSISTORS
// With the pump off and vctrl at the lock point the oscillator runs exactly at the target, so
// the first error is the step and every later one is the release delay plus the grid latency.
TEST(loop_step_with_grid_latency)
{
    auto params = test_params();
    model::Tuning tuning(params);
    double target = params.f_ref_hz * params.divide;
    double vctrl = 0.0;
    CHECK(tuning.lock_vctrl(6, target, params.temp_c, vctrl));

    for (double grid : {250e-12, -120e-12}) {
        Stimulus stimulus;
        stimulus.preset = true;
        stimulus.preset_band = 6;
        stimulus.preset_vctrl_v = vctrl;
        stimulus.hold_pump_off = true;
        stimulus.clock_delay_s = 380e-12;
        stimulus.controller_delay_s = 340e-12;
        stimulus.step_s = 930e-12;
        stimulus.grid_latency_s = grid;
        stimulus.stop_s = 2e-6;
        std::vector<CycleRecord> cycles;
        auto figures = model::run_loop(params, stimulus, &cycles);
        CHECK(cycles.size() > 20);
        if (cycles.size() <= 20)
            return;
        CHECK_NEAR(figures.get("div_release_us") * 1e-6 - cycles[0].time_s, 720e-12, 1e-15);
        CHECK_NEAR(cycles[0].phase_error_s, 930e-12, 1e-15);
        for (size_t k = 1; k < 20; ++k)
            CHECK_NEAR(cycles[k].phase_error_s, 720e-12 + grid, 0.05e-12);
    }
}

// The loop bench fits the preset band alone, and the oscillator runs on band 0 through the second
// half of the bias wait, while div_rst holds the divider.
TEST(loop_step_with_one_band_in_the_table)
{
    auto params = test_params();
    model::Tuning tuning(params);
    double target = params.f_ref_hz * params.divide;
    double vctrl = 0.0;
    CHECK(tuning.lock_vctrl(6, target, params.temp_c, vctrl));
    for (int band = 0; band < model::band_count; ++band)
        if (band != 6)
            params.tuning_band_hz[band].clear();

    Stimulus stimulus;
    stimulus.preset = true;
    stimulus.preset_band = 6;
    stimulus.preset_vctrl_v = vctrl;
    stimulus.step_s = 300e-12;
    stimulus.stop_s = 6e-6;
    std::vector<CycleRecord> cycles;
    bool ran = true;
    try {
        auto figures = model::run_loop(params, stimulus, &cycles);
        CHECK(figures.get("lock") == 1);
    } catch (const std::exception& error) {
        std::printf("  %s\n", error.what());
        ran = false;
    }
    CHECK(ran);
}

TEST(loop_step_timing_rejected)
{
    auto params = test_params();
    Stimulus stimulus;
    stimulus.preset = true;
    stimulus.preset_band = 6;
    stimulus.preset_vctrl_v = 0.8;
    stimulus.step_s = 500e-12;
    stimulus.grid_latency_s = 250e-12;
    stimulus.clock_delay_s = 380e-12;
    stimulus.controller_delay_s = 340e-12;
    bool thrown = false;
    try {
        model::run_loop(params, stimulus);
    } catch (const model::Error&) {
        thrown = true;
    }
    CHECK(thrown);

    stimulus.step_s = 930e-12;
    stimulus.controller_delay_s = 3e-9;
    thrown = false;
    try {
        model::run_loop(params, stimulus);
    } catch (const model::Error&) {
        thrown = true;
    }
    CHECK(thrown);
}

// LOCKED OFFSET
TEST(loop_settles_at_pfd_offset)
{
    auto params = test_params();
    Stimulus stimulus;
    stimulus.stop_s = 12e-6;
    stimulus.force_icp = 2;
    auto figures = model::run_loop(params, stimulus);
    CHECK(figures.get("lock") == 1);
    CHECK(figures.get("band") == 6);
    CHECK_NEAR(figures.get("phase_error_mean_ps"), 20.0, 0.1);
    CHECK_NEAR(figures.get("phase_wander_ps"), 0.0, 0.1);
}

TEST(loop_offset_charge_cancels_pump_mismatch)
{
    // 4% mismatch and a leak would leave the loop far from the offset without the fixed charge
    auto params = test_params();
    for (double& value : params.pump_up_a)
        value *= 1.02;
    for (double& value : params.pump_dn_a)
        value *= 0.98;
    for (double& value : params.pump_leak_a)
        value = -5e-9;
    params.pfd_offset_s = 15e-12;
    double natural = ((0.98 - 1.02) * 500e-6 * 300e-12 + 5e-9 / 155.52e6) / (1.02 * 500e-6);
    CHECK(std::fabs(natural * 1e12 - 15.0) > 10.0);

    Stimulus stimulus;
    stimulus.stop_s = 12e-6;
    stimulus.force_icp = 2;
    auto figures = model::run_loop(params, stimulus);
    CHECK(figures.get("lock") == 1);
    CHECK_NEAR(figures.get("phase_error_mean_ps"), 15.0, 0.5);
}

TEST(loop_offset_charge_formula)
{
    auto params = test_params();
    // Matched currents: only the offset itself needs charge, Icp x offset taken away
    CHECK_NEAR(model::offset_charge(params, 155.52e6), -500e-6 * 20e-12, 1e-20);
    params.pfd_offset_s = -20e-12;
    CHECK_NEAR(model::offset_charge(params, 155.52e6), 500e-6 * 20e-12, 1e-20);
}

// TRACKING PATH
// Band 6 of the test file runs at 4.99 GHz at 0.7 V and rises by 110 MHz/V, so a target of
// 5.023 GHz locks it at 1.0 V, above vint_hi's 0.95 V. Each tracking code adds 29 mV of vtrack
// and 100 MHz/V of it, 2.9 MHz, which the loop takes back with 26.4 mV less vctrl: 0.974 V
// after the first step, still above 0.95 V, and 0.947 V after the second, where it stops at
// code 18 with vtrack at 0.772 V.
TEST(loop_tracking_steps_until_vint_is_inside)
{
    auto params = test_params();
    Stimulus stimulus;
    stimulus.target_hz = 5.023e9;
    stimulus.force_band = 6;
    stimulus.stop_s = 150e-6;
    auto figures = model::run_loop(params, stimulus);
    CHECK(figures.get("lock") == 1);
    CHECK(figures.get("lock_falls") == 0);
    CHECK(figures.get("track_code") == 18);
    CHECK(figures.get("track_steps") == 2);
    CHECK_NEAR(figures.get("vtrack_final_v"), 0.772, 1e-4);
    CHECK_NEAR(figures.get("vctrl_final_v"), 1.0 - 2 * 0.0264, 0.002);
    CHECK(figures.get("wide_reads_after_lock") == 0);
    CHECK_NEAR(figures.get("held_vctrl_max_v"), 1.0, 0.01);
}

// A locked loop at 0.58 V, inside the window, never steps the code, and band 6 takes pump code 1
TEST(loop_tracking_holds_inside_the_window)
{
    auto params = test_params();
    Stimulus stimulus;
    stimulus.stop_s = 60e-6;
    auto figures = model::run_loop(params, stimulus);
    CHECK(figures.get("band") == 6);
    CHECK(figures.get("track_code") == 16);
    CHECK(figures.get("track_steps") == 0);
    CHECK(model::Controller::icp_for_band(6) == 1);
    CHECK(figures.get("icp_code") == 1);
    CHECK_NEAR(figures.get("vtrack_final_v"), 0.714, 1e-9);
}

// A forced band from 10 up takes pump code 3 at the calibration
TEST(loop_forced_high_band_takes_pump_code_3)
{
    auto params = test_params();
    Stimulus stimulus;
    stimulus.force_band = 12;
    stimulus.stop_s = 6e-6;
    auto figures = model::run_loop(params, stimulus);
    CHECK(model::Controller::icp_for_band(12) == 3);
    CHECK(figures.get("icp_code") == 3);
}
