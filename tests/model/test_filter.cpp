#include "common.h"
#include "filter.h"

using model::Filter;
using model::FilterState;
using model::FilterValues;

namespace {

FilterValues nominal()
{
    return {16e3, 40e-12, 0.35e-12, 2e3, 0.3e-12, 1500.0, 0.86, 620.0, 0.85};
}

double charge(const FilterValues& values, const FilterState& state)
{
    return values.c2_f * state.vctrl_cp + values.c1_f * state.vint + values.c3_f * state.vctrl;
}

}

TEST(filter_eigen_rebuilds_matrix)
{
    model::Matrix3 a = {{{4.0, -1.0, 0.5}, {-1.0, 3.0, 0.2}, {0.5, 0.2, 1.0}}};
    model::Vector3 values{};
    model::Matrix3 vectors{};
    model::symmetric_eigen(a, values, vectors);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            double sum = 0.0;
            for (int k = 0; k < 3; ++k)
                sum += vectors[i][k] * values[k] * vectors[j][k];
            CHECK_NEAR(sum, a[i][j], 1e-12);
        }
}

TEST(filter_keeps_charge_with_constant_current)
{
    auto values = nominal();
    Filter filter(values);
    FilterState start{0.9, 0.5, 0.7};
    for (double h : {10e-12, 1e-9, 2e-6}) {
        FilterState end = filter.advance(start, h, 500e-6, false);
        CHECK_NEAR(charge(values, end), charge(values, start) + 500e-6 * h, 1e-22 + 1e-12 * 500e-6 * h);
    }
}

TEST(filter_charges_c1_and_c3_from_a_stiff_node)
{
    // C2 so large that vctrl_cp stays at 1 V: C1 and C3 charge through R1 and R3 alone
    FilterValues values = nominal();
    values.c2_f = 1.0;
    Filter filter(values);
    for (double t : {0.1e-9, 0.5e-9, 2e-9, 300e-9, 1e-6}) {
        FilterState end = filter.advance({1.0, 0.0, 0.0}, t, 0.0, false);
        CHECK_NEAR(end.vint, 1.0 - std::exp(-t / (16e3 * 40e-12)), 1e-9);
        CHECK_NEAR(end.vctrl, 1.0 - std::exp(-t / (2e3 * 0.3e-12)), 1e-9);
    }
}

TEST(filter_shares_charge_between_c2_and_c1)
{
    // R3 so large that C3 stays apart: C2 shares its charge with C1 through R1
    FilterValues values = nominal();
    values.r3_ohm = 1e13;
    Filter filter(values);
    double final_v = values.c2_f / (values.c1_f + values.c2_f);
    double tau = values.r1_ohm * values.c1_f * values.c2_f / (values.c1_f + values.c2_f);
    for (double t : {1e-9, 5e-9, 20e-9}) {
        FilterState end = filter.advance({1.0, 0.0, 0.0}, t, 0.0, false);
        double expected = final_v + (1.0 - final_v) * std::exp(-t / tau);
        CHECK_NEAR(end.vctrl_cp, expected, 1e-8);
        CHECK_NEAR(end.vint, final_v * (1.0 - std::exp(-t / tau)), 1e-8);
    }
}

// R1 and R3 so large that only the hold paths act, each on its own capacitor
FilterValues hold_paths_only()
{
    FilterValues values = nominal();
    values.r1_ohm = 1e15;
    values.r3_ohm = 1e15;
    return values;
}

TEST(filter_hold_pulls_to_vsearch)
{
    // only the hold path acts on C2
    FilterValues values = hold_paths_only();
    Filter filter(values);
    double tau = values.hold_ohm * values.c2_f;
    for (double t : {0.2e-9, 1e-9}) {
        FilterState end = filter.advance({0.0, 0.0, 0.0}, t, 0.0, true);
        CHECK_NEAR(end.vctrl_cp, 0.86 * (1.0 - std::exp(-t / tau)), 1e-9);
        FilterState pushed = filter.advance({0.0, 0.0, 0.0}, t, 100e-6, true);
        CHECK_NEAR(pushed.vctrl_cp, (0.86 + 100e-6 * 1500.0) * (1.0 - std::exp(-t / tau)), 1e-9);
    }
}

TEST(filter_hold_charges_c1_to_its_own_level)
{
    // only the vint hold path acts on C1
    FilterValues values = hold_paths_only();
    Filter filter(values);
    double tau = values.hold_vint_ohm * values.c1_f;
    for (double t : {5e-9, 24.8e-9, 100e-9}) {
        FilterState end = filter.advance({0.0, 0.0, 0.0}, t, 0.0, true);
        CHECK_NEAR(end.vint, 0.85 * (1.0 - std::exp(-t / tau)), 1e-9);
        FilterState open = filter.advance({0.0, 0.3, 0.0}, t, 0.0, false);
        CHECK_NEAR(open.vint, 0.3, 1e-9);
    }
}

TEST(filter_hold_settles_between_both_levels)
{
    // R1 joins the two hold paths, so each node settles between its level and the other's
    FilterValues values = nominal();
    Filter filter(values);
    double g1 = 1.0 / values.r1_ohm;
    double gh = 1.0 / values.hold_ohm;
    double ghi = 1.0 / values.hold_vint_ohm;
    double det = (g1 + gh) * (g1 + ghi) - g1 * g1;
    double vctrl_cp = ((g1 + ghi) * gh * 0.86 + g1 * ghi * 0.85) / det;
    double vint = (g1 * gh * 0.86 + (g1 + gh) * ghi * 0.85) / det;
    FilterState end = filter.advance({0.0, 0.0, 0.0}, 2e-6, 0.0, true);
    CHECK_NEAR(end.vctrl_cp, vctrl_cp, 1e-12);
    CHECK_NEAR(end.vint, vint, 1e-12);
    CHECK_NEAR(end.vctrl, vctrl_cp, 1e-12);
}

TEST(filter_steps_compose)
{
    Filter filter(nominal());
    FilterState start{1.1, 0.6, 0.8};
    for (bool hold : {false, true}) {
        FilterState once = filter.advance(start, 3e-9, -200e-6, hold);
        FilterState twice = filter.advance(filter.advance(start, 1e-9, -200e-6, hold), 2e-9, -200e-6, hold);
        CHECK_NEAR(once.vctrl_cp, twice.vctrl_cp, 1e-12);
        CHECK_NEAR(once.vint, twice.vint, 1e-12);
        CHECK_NEAR(once.vctrl, twice.vctrl, 1e-12);
    }
}

TEST(filter_kick_lands_on_c2)
{
    Filter filter(nominal());
    FilterState end = filter.kick({0.5, 0.5, 0.5}, 35e-15);
    CHECK_NEAR(end.vctrl_cp, 0.6, 1e-12);
    CHECK_NEAR(end.vint, 0.5, 0.0);
}
