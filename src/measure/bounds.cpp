#include "bounds.h"
#include "table.h"

#include <algorithm>
#include <cmath>

namespace measure {

double margin(double value, const Bounds& bounds)
{
    return std::min(value - bounds.low, bounds.high - value);
}

Worst worst(const std::vector<double>& values, const Bounds& bounds)
{
    if (std::isnan(bounds.low) || std::isnan(bounds.high))
        throw Error("a bound is not a number");
    if (std::isinf(bounds.low) && std::isinf(bounds.high))
        throw Error("worst needs --min, --max or both");
    if (!(bounds.low <= bounds.high))
        throw Error("the lower bound lies above the upper bound");
    if (values.size() < 2)
        throw Error("worst needs at least two values");

    Worst result{0, values[0], margin(values[0], bounds)};
    for (size_t index = 0; index < values.size(); ++index) {
        if (!std::isfinite(values[index]))
            throw Error("value " + std::to_string(index + 1) + " is not finite");
        double distance = margin(values[index], bounds);
        if (distance < result.margin)
            result = {index, values[index], distance};
    }
    return result;
}

}
