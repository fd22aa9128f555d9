#include "curve.h"
#include "params.h"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

double end_slope(double h0, double h1, double m0, double m1)
{
    double d = ((2.0 * h0 + h1) * m0 - h0 * m1) / (h0 + h1);
    if (d * m0 <= 0.0)
        return 0.0;
    if (m0 * m1 <= 0.0 && std::fabs(d) > std::fabs(3.0 * m0))
        return 3.0 * m0;
    return d;
}

}

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw Error("a curve needs at least two points and one value per point");
    for (size_t index = 1; index < n; ++index)
        if (!(x_[index] > x_[index - 1]))
            throw Error("a curve's grid must increase");

    std::vector<double> h(n - 1);
    std::vector<double> m(n - 1);
    for (size_t k = 0; k + 1 < n; ++k) {
        h[k] = x_[k + 1] - x_[k];
        m[k] = (y_[k + 1] - y_[k]) / h[k];
    }
    d_.assign(n, 0.0);
    if (n == 2) {
        d_[0] = d_[1] = m[0];
        return;
    }

    // Interior slopes: weighted harmonic mean, zero at an extremum
    for (size_t k = 1; k + 1 < n; ++k) {
        if (m[k - 1] * m[k] <= 0.0)
            continue;
        double w1 = 2.0 * h[k] + h[k - 1];
        double w2 = h[k] + 2.0 * h[k - 1];
        d_[k] = (w1 + w2) / (w1 / m[k - 1] + w2 / m[k]);
    }
    d_[0] = end_slope(h[0], h[1], m[0], m[1]);
    d_[n - 1] = end_slope(h[n - 2], h[n - 3], m[n - 2], m[n - 3]);
}

size_t Curve::segment(double at) const
{
    auto upper = std::upper_bound(x_.begin(), x_.end(), at);
    size_t k = size_t(upper - x_.begin());
    if (k == 0)
        return 0;
    return std::min(k - 1, x_.size() - 2);
}

double Curve::operator()(double at) const
{
    if (at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();
    size_t k = segment(at);
    double h = x_[k + 1] - x_[k];
    double t = (at - x_[k]) / h;
    double t2 = t * t;
    double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[k] + (t3 - 2 * t2 + t) * h * d_[k] + (-2 * t3 + 3 * t2) * y_[k + 1] +
           (t3 - t2) * h * d_[k + 1];
}

double Curve::slope(double at) const
{
    if (at <= x_.front() || at >= x_.back())
        return 0.0;
    size_t k = segment(at);
    double h = x_[k + 1] - x_[k];
    double t = (at - x_[k]) / h;
    double t2 = t * t;
    return ((6 * t2 - 6 * t) * y_[k] + (6 * t2 - 6 * t) * -y_[k + 1]) / h + (3 * t2 - 4 * t + 1) * d_[k] +
           (3 * t2 - 2 * t) * d_[k + 1];
}

}
