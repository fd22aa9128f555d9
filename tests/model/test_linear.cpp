#include "common.h"
#include "linear.h"
#include "controller.h"
#include "tuning.h"

#include <complex>

using model::LinearLoop;

namespace {

constexpr double pi = 3.14159265358979323846;

// The filter as a network of impedances, independent of the model's polynomial
std::complex<double> network_gain(const LinearLoop& loop, double f)
{
    std::complex<double> s(0.0, 2.0 * pi * f);
    std::complex<double> branch1 = loop.r1_ohm + 1.0 / (s * loop.c1_f);
    std::complex<double> branch3 = loop.r3_ohm + 1.0 / (s * loop.c3_f);
    std::complex<double> pump_node = 1.0 / (s * loop.c2_f + 1.0 / branch1 + 1.0 / branch3);
    std::complex<double> to_vctrl = pump_node * (1.0 / (s * loop.c3_f)) / branch3;
    return loop.icp_a * loop.kvco_hz_v * to_vctrl * std::exp(-s * loop.delay_s()) / (s * double(loop.divide));
}

// Icp that puts unity gain at f
LinearLoop scaled_to_unity(LinearLoop loop, double f)
{
    loop.icp_a /= std::abs(network_gain(loop, f));
    return loop;
}

}

TEST(linear_second_order_closed_form)
{
    // C3 negligible and no delay: Z = (1 + s a) / (s (C1 + C2) (1 + s tp))
    LinearLoop loop{1e-3, 110e6, 16e3, 40e-12, 0.35e-12, 2e3, 1e-22, 1e30, 32, 0.0};
    double fc = 4e6;
    double w = 2 * pi * fc;
    double a = loop.r1_ohm * loop.c1_f;
    double tp = a * loop.c2_f / (loop.c1_f + loop.c2_f);
    double k = w * w * (loop.c1_f + loop.c2_f) * std::sqrt(1 + w * w * tp * tp) / std::sqrt(1 + w * w * a * a);
    loop.icp_a = k * loop.divide / loop.kvco_hz_v;

    auto result = model::analyse(loop);
    CHECK_NEAR(result.bandwidth_hz, fc, fc * 1e-6);
    CHECK_NEAR(result.phase_margin_deg, (std::atan(w * a) - std::atan(w * tp)) * 180 / pi, 1e-4);
}

TEST(linear_delay_costs_phase_only)
{
    LinearLoop loop{1e-3, 110e6, 16e3, 40e-12, 0.35e-12, 2e3, 1e-22, 1e30, 32, 0.0};
    loop = scaled_to_unity(loop, 4e6);
    auto plain = model::analyse(loop);
    loop.divider_delay_s = 2e-9;
    auto delayed = model::analyse(loop);
    CHECK_NEAR(delayed.bandwidth_hz, plain.bandwidth_hz, plain.bandwidth_hz * 1e-6);
    CHECK_NEAR(delayed.phase_margin_deg, plain.phase_margin_deg - 360.0 * 4e6 * 2e-9, 1e-3);
}

TEST(linear_third_order_matches_network)
{
    LinearLoop loop{1e-3, 125e6, 16e3, 40e-12, 0.35e-12, 2e3, 0.3e-12, 155.52e6, 32, 1e-9};
    for (double fc : {3.2e6, 4.5e6}) {
        LinearLoop scaled = scaled_to_unity(loop, fc);
        auto result = model::analyse(scaled);
        double margin = 180.0 + std::arg(network_gain(scaled, fc)) * 180 / pi;
        if (margin > 180.0)
            margin -= 360.0;
        CHECK_NEAR(result.bandwidth_hz, fc, fc * 1e-6);
        CHECK_NEAR(result.phase_margin_deg, margin, 1e-4);
        CHECK_NEAR(std::abs(model::open_loop(scaled, fc)), 1.0, 1e-9);
    }
}

TEST(linear_nominal_plan)
{
    // 500 uA, 110 MHz/V with Tref/2 and 1 ns: 64 degrees at 4.2 MHz
    LinearLoop loop{500e-6, 110e6, 16e3, 40e-12, 0.35e-12, 2e3, 0.3e-12, 155.52e6, 32, 1e-9};
    auto result = model::analyse(loop);
    CHECK_NEAR(result.phase_margin_deg, 64.4, 0.5);
    CHECK_NEAR(result.bandwidth_hz, 4.16e6, 0.05e6);

    // Twice the current: higher bandwidth, and the margin moves
    loop.icp_a *= 2;
    auto doubled = model::analyse(loop);
    CHECK(doubled.bandwidth_hz > 1.5 * result.bandwidth_hz);
}

TEST(linear_rejects_bad_values)
{
    LinearLoop loop{500e-6, -110e6, 16e3, 40e-12, 0.35e-12, 2e3, 0.3e-12, 155.52e6, 32, 1e-9};
    CHECK_FAILS_WITH(model::analyse(loop), "positive");
    loop.kvco_hz_v = 110e6;
    loop.divider_delay_s = -1e-9;
    CHECK_FAILS_WITH(model::analyse(loop), "delay");
}

TEST(linear_lock_point_takes_the_band_pump_code)
{
    // The test file's pump gives 500 uA at every vctrl of the window. pll_ctl's ICP_TABLE gives
    // band 6 code 1 (0.875 of code 2), bands from 10 up code 3 (1.125) and the rest code 2.
    auto params = test_params();
    model::Tuning tuning(params);
    model::Pump pump(params);
    double target = params.f_ref_hz * params.divide;
    int expected[] = {2, 2, 2, 2, 2, 2, 1, 2, 2, 2, 3, 3, 3, 3, 3, 3};
    for (int band = 0; band < model::band_count; ++band)
        CHECK(model::Controller::icp_for_band(band) == expected[band]);
    model::LockPoint point;
    CHECK(model::lock_point(params, tuning, pump, 6, target, point));
    int code = model::Controller::icp_for_band(6);
    double share[] = {0.75, 0.875, 1.0, 1.125};
    CHECK(point.icp_code == code);
    CHECK_NEAR(point.icp_a, 500e-6 * share[code], 1e-12);
}
