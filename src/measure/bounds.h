#pragma once

#include <cstddef>
#include <vector>

namespace measure {

// A missing bound is given as an infinity of its own sign
struct Bounds {
    double low;
    double high;
};

struct Worst {
    size_t index;
    double value;
    double margin;   // to the nearer bound, negative outside
};

double margin(double value, const Bounds& bounds);

// The value with the least margin; on a tie, the first
Worst worst(const std::vector<double>& values, const Bounds& bounds);

}
