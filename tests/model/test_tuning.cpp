#include "common.h"
#include "curve.h"
#include "tuning.h"

#include <algorithm>

using model::Curve;
using model::Tuning;

// INTERPOLATION
TEST(curve_passes_through_points)
{
    Curve curve({0.0, 0.2, 0.5, 0.9, 1.4}, {1.0, 3.0, 2.0, 2.5, 7.0});
    for (size_t index = 0; index < curve.x().size(); ++index)
        CHECK_NEAR(curve(curve.x()[index]), curve.y()[index], 1e-12);
}

TEST(curve_keeps_a_straight_line)
{
    Curve curve({0.0, 0.3, 0.6, 0.9, 1.2}, {2.0, 2.6, 3.2, 3.8, 4.4});
    for (double v = 0.0; v <= 1.2; v += 0.01) {
        CHECK_NEAR(curve(v), 2.0 + 2.0 * v, 1e-12);
        if (v > 0.0 && v < 1.2)
            CHECK_NEAR(curve.slope(v), 2.0, 1e-9);
    }
}

TEST(curve_keeps_the_turn_over_flat)
{
    // Peak at a grid point: the curve must not rise above it on either side
    Curve curve({0.0, 0.6, 1.2, 1.5, 1.8}, {4.9e9, 5.0e9, 5.1e9, 5.12e9, 5.07e9});
    double peak = 0.0;
    for (double v = 0.0; v <= 1.8; v += 0.0005)
        peak = std::max(peak, curve(v));
    CHECK_NEAR(peak, 5.12e9, 1.0);
    CHECK_NEAR(curve.slope(1.5), 0.0, 1e-3);
    CHECK(curve.slope(1.4) > 0.0);
    CHECK(curve.slope(1.6) < 0.0);
}

TEST(curve_never_overshoots_monotone_data)
{
    Curve curve({0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 0.0, 1.0, 1.0, 1.0});
    double last = -1.0;
    for (double v = 0.0; v <= 4.0; v += 0.001) {
        double value = curve(v);
        CHECK(value >= -1e-12 && value <= 1.0 + 1e-12);
        CHECK(value >= last - 1e-12);
        last = value;
    }
}

TEST(curve_holds_end_values_outside)
{
    Curve curve({0.0, 1.0, 2.0}, {1.0, 2.0, 4.0});
    CHECK_NEAR(curve(-0.5), 1.0, 0.0);
    CHECK_NEAR(curve(2.5), 4.0, 0.0);
}

// TUNING TABLE
TEST(tuning_gain_and_lock_point)
{
    auto params = test_params();
    Tuning tuning(params);
    CHECK_NEAR(tuning.slope(6, 0.7), 110e6, 1.0);
    CHECK_NEAR(tuning.frequency(6, 0.7, 27.0), 4.99e9, 1.0);
    double vctrl = 0.0;
    CHECK(tuning.lock_vctrl(6, 4.97664e9, 27.0, vctrl));
    CHECK_NEAR(vctrl, 0.7 + (4.97664e9 - 4.99e9) / 110e6, 1e-9);
    CHECK(!tuning.lock_vctrl(5, 4.97664e9, 27.0, vctrl));
    CHECK(!tuning.lock_vctrl(8, 4.97664e9, 27.0, vctrl));
}

TEST(tuning_drift_scales_frequency)
{
    auto params = test_params();
    Tuning tuning(params);
    double base = tuning.frequency(3, 0.8, 27.0);
    CHECK_NEAR(tuning.frequency(3, 0.8, 37.0), base * (1.0 - 130e-6 * 10.0), 1e-3);
    CHECK_NEAR(tuning.frequency(3, 0.8, -40.0), base * (1.0 + 130e-6 * 67.0), 1e-3);
}

TEST(tuning_fills_unmeasured_bands_in_inverse_square)
{
    std::string text = read_text(test_params_path());
    for (int band = 1; band < 15; ++band)
        text = replace_line(text, "tuning_band_" + std::to_string(band) + "_hz", "");
    auto params = model::parse_params(text, "t");
    Tuning tuning(params);
    CHECK(tuning.measured(0) && tuning.measured(15) && !tuning.measured(7));
    for (double v : {0.3, 0.6, 0.9}) {
        double a = 1.0 / std::pow(tuning.frequency(0, v, 27.0), 2);
        double b = 1.0 / std::pow(tuning.frequency(15, v, 27.0), 2);
        double expected = 1.0 / std::sqrt(a + (b - a) * 7.0 / 15.0);
        CHECK_NEAR(tuning.frequency(7, v, 27.0), expected, 1.0);
    }

    // One band alone cannot stand for the others
    std::string single = text;
    single = replace_line(single, "tuning_band_15_hz", "");
    auto alone = model::parse_params(single, "t");
    Tuning one(alone);
    CHECK_FAILS_WITH(one.frequency(4, 0.7, 27.0), "band 4 is not in the tuning table");
}

TEST(pump_tables)
{
    auto params = test_params();
    model::Pump pump(params);
    CHECK_NEAR(pump.up(0.7), 500e-6, 1e-12);
    CHECK_NEAR(pump.down(0.7), 500e-6, 1e-12);
    CHECK_NEAR(pump.up(1.8), 0.0, 1e-12);
    CHECK_NEAR(pump.down(0.0), 0.0, 1e-12);
    CHECK_NEAR(pump.leak(0.7), 0.0, 0.0);
}
