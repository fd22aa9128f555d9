#include "bounds.h"
#include "check.h"
#include "table.h"

#include <limits>

using measure::Bounds;
using measure::worst;

namespace {

constexpr double none = std::numeric_limits<double>::infinity();
const Bounds threshold{40.0, 100.0};

}

// MARGIN
TEST(bounds_margin_inside_and_outside)
{
    CHECK_NEAR(measure::margin(55.0, threshold), 15.0, 1e-12);
    CHECK_NEAR(measure::margin(90.0, threshold), 10.0, 1e-12);
    CHECK_NEAR(measure::margin(12.2, threshold), -27.8, 1e-12);
    CHECK_NEAR(measure::margin(104.0, threshold), -4.0, 1e-12);
    CHECK_NEAR(measure::margin(3.0, Bounds{-none, 5.0}), 2.0, 0.0);
}

// PICKING THE WORST
TEST(bounds_low_value_below_the_row)
{
    // The larger of the two lies inside the row, the smaller does not
    auto first = worst({12.2, 28.5}, threshold);
    CHECK(first.index == 0);
    CHECK_NEAR(first.value, 12.2, 0.0);
    CHECK_NEAR(first.margin, -27.8, 1e-12);

    auto second = worst({28.5, 12.2}, threshold);
    CHECK(second.index == 1);
    CHECK_NEAR(second.value, 12.2, 0.0);
}

TEST(bounds_both_inside)
{
    auto first = worst({53.6, 60.3}, threshold);
    CHECK(first.index == 0);
    CHECK_NEAR(first.margin, 13.6, 1e-12);

    auto second = worst({60.3, 53.6}, threshold);
    CHECK(second.index == 1);
    CHECK_NEAR(second.value, 53.6, 0.0);
}

TEST(bounds_near_each_bound)
{
    // 41 is 1 from the lower bound, 98 is 2 from the upper
    CHECK(worst({41.0, 98.0}, threshold).index == 0);
    CHECK(worst({98.0, 41.0}, threshold).index == 1);

    // 42 is 2 from the lower bound, 99 is 1 from the upper
    CHECK(worst({42.0, 99.0}, threshold).index == 1);
    CHECK(worst({99.0, 42.0}, threshold).index == 0);
    CHECK_NEAR(worst({99.0, 42.0}, threshold).margin, 1.0, 1e-12);

    // Just outside beats just inside
    CHECK(worst({100.5, 40.2}, threshold).index == 0);
    CHECK(worst({40.2, 100.5}, threshold).index == 1);
    CHECK(worst({39.9, 99.95}, threshold).index == 0);
}

TEST(bounds_one_sided_and_many)
{
    CHECK(worst({30.0, 50.0}, Bounds{10.0, none}).index == 0);
    CHECK(worst({30.0, 50.0}, Bounds{-none, 60.0}).index == 1);
    CHECK(worst({-3.0, -8.0}, Bounds{-none, 0.0}).index == 0);

    auto three = worst({70.0, 92.0, 47.0}, threshold);
    CHECK(three.index == 2);
    CHECK_NEAR(three.margin, 7.0, 1e-12);
}

TEST(bounds_tie_takes_the_first)
{
    CHECK(worst({45.0, 95.0}, threshold).index == 0);
    CHECK(worst({95.0, 45.0}, threshold).index == 0);
}

TEST(bounds_rejects_bad_input)
{
    CHECK_THROWS(worst({}, threshold));
    CHECK_THROWS(worst({50.0}, threshold));
    CHECK_THROWS(worst({50.0, std::nan("")}, threshold));
    CHECK_THROWS(worst({none, 50.0}, threshold));
    CHECK_THROWS(worst({50.0, 60.0}, Bounds{-none, none}));
    CHECK_THROWS(worst({50.0, 60.0}, Bounds{100.0, 40.0}));
    CHECK_THROWS(worst({50.0, 60.0}, Bounds{std::nan(""), 100.0}));
}
