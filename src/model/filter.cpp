#include "filter.h"

#include <cmath>

namespace model {

FilterValues filter_values(const Params& params)
{
    return {params.filter_r1_ohm,  params.filter_c1_f,        params.filter_c2_f,
            params.filter_r3_ohm,  params.filter_c3_f,        params.pump_hold_ohm,
            params.pump_vsearch_v, params.pump_hold_vint_ohm, params.pump_vsearch_vint_v};
}

// Cyclic Jacobi rotations; columns of vectors are the eigenvectors
void symmetric_eigen(Matrix3 a, Vector3& values, Matrix3& vectors)
{
    vectors = {{{1, 0, 0}, {0, 1, 0}, {0, 0, 1}}};
    for (int sweep = 0; sweep < 60; ++sweep) {
        double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
        double scale = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
        if (off <= 1e-17 * scale)
            break;
        for (int p = 0; p < 2; ++p) {
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0.0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
                double t = (theta >= 0 ? 1.0 : -1.0) / (std::fabs(theta) + std::sqrt(theta * theta + 1.0));
                double c = 1.0 / std::sqrt(t * t + 1.0);
                double s = t * c;
                for (int k = 0; k < 3; ++k) {
                    double akp = a[k][p];
                    double akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < 3; ++k) {
                    double apk = a[p][k];
                    double aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < 3; ++k) {
                    double vkp = vectors[k][p];
                    double vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
        }
    }
    for (int k = 0; k < 3; ++k)
        values[k] = a[k][k];
}

Filter::Filter(const FilterValues& values) : values_(values)
{
    open_ = decompose(false);
    held_ = decompose(true);
}

Filter::Modes Filter::decompose(bool hold) const
{
    double g1 = 1.0 / values_.r1_ohm;
    double g3 = 1.0 / values_.r3_ohm;
    double gh = hold ? 1.0 / values_.hold_ohm : 0.0;
    double ghi = hold ? 1.0 / values_.hold_vint_ohm : 0.0;
    Matrix3 g = {{{g1 + g3 + gh, -g1, -g3}, {-g1, g1 + ghi, 0.0}, {-g3, 0.0, g3}}};
    Vector3 c = {values_.c2_f, values_.c1_f, values_.c3_f};

    // S = C^-1/2 G C^-1/2
    Matrix3 s{};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            s[i][j] = g[i][j] / std::sqrt(c[i] * c[j]);
    Vector3 rate{};
    Matrix3 q{};
    symmetric_eigen(s, rate, q);

    // The open network keeps its charge, so its slowest rate is exactly zero
    double fastest = std::max(rate[0], std::max(rate[1], rate[2]));
    Modes modes;
    for (int k = 0; k < 3; ++k) {
        modes.rate[k] = rate[k] < 1e-12 * fastest ? 0.0 : rate[k];
        for (int i = 0; i < 3; ++i) {
            modes.to[k][i] = q[i][k] * std::sqrt(c[i]);
            modes.from[i][k] = q[i][k] / std::sqrt(c[i]);
            modes.input[k][i] = q[i][k] / std::sqrt(c[i]);
        }
    }
    return modes;
}

namespace {

// (1 - exp(-x)) / x, exact near zero
double relief(double x)
{
    if (std::fabs(x) < 1e-8)
        return 1.0 - 0.5 * x;
    return -std::expm1(-x) / x;
}

}

FilterState Filter::advance(const FilterState& state, double h, double current_a, bool hold) const
{
    const Modes& modes = hold ? held_ : open_;
    Vector3 b = {current_a, 0.0, 0.0};
    if (hold) {
        b[0] += values_.vsearch_v / values_.hold_ohm;
        b[1] += values_.vsearch_vint_v / values_.hold_vint_ohm;
    }
    Vector3 v = {state.vctrl_cp, state.vint, state.vctrl};
    Vector3 z{};
    for (int k = 0; k < 3; ++k) {
        double value = modes.to[k][0] * v[0] + modes.to[k][1] * v[1] + modes.to[k][2] * v[2];
        double beta = modes.input[k][0] * b[0] + modes.input[k][1] * b[1] + modes.input[k][2] * b[2];
        double x = modes.rate[k] * h;
        z[k] = std::exp(-x) * value + h * relief(x) * beta;
    }
    FilterState next;
    next.vctrl_cp = modes.from[0][0] * z[0] + modes.from[0][1] * z[1] + modes.from[0][2] * z[2];
    next.vint = modes.from[1][0] * z[0] + modes.from[1][1] * z[1] + modes.from[1][2] * z[2];
    next.vctrl = modes.from[2][0] * z[0] + modes.from[2][1] * z[1] + modes.from[2][2] * z[2];
    return next;
}

FilterState Filter::kick(const FilterState& state, double charge_c) const
{
    FilterState next = state;
    next.vctrl_cp += charge_c / values_.c2_f;
    return next;
}

}
