#pragma once

#include <cstddef>
#include <vector>

namespace model {

// Monotone piecewise-cubic Hermite curve (Fritsch and Butland slopes). It never
// overshoots the data, so a measured maximum stays a flat maximum. Outside the
// grid the end values are held.
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double operator()(double at) const;
    double slope(double at) const;
    bool empty() const { return x_.empty(); }
    const std::vector<double>& x() const { return x_; }
    const std::vector<double>& y() const { return y_; }

private:
    size_t segment(double at) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> d_;
};

}
