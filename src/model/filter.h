#pragma once

#include "params.h"

#include <array>

namespace model {

using Vector3 = std::array<double, 3>;
using Matrix3 = std::array<Vector3, 3>;

// Node voltages of the loop filter
struct FilterState {
    double vctrl_cp = 0.0;   // C2 node, pump output
    double vint = 0.0;       // C1 node
    double vctrl = 0.0;      // C3 node, oscillator input
};

struct FilterValues {
    double r1_ohm;
    double c1_f;
    double c2_f;
    double r3_ohm;
    double c3_f;
    double hold_ohm;         // vctrl_cp to vsearch_v while hold is high
    double vsearch_v;
    double hold_vint_ohm;    // vint to vsearch_vint_v while hold is high
    double vsearch_vint_v;
};

FilterValues filter_values(const Params& params);

// C dv/dt = -G v + b has real decay rates, because C^-1/2 G C^-1/2 is symmetric.
// The state is advanced in the modes of that matrix, exactly for a constant input.
class Filter {
public:
    explicit Filter(const FilterValues& values);

    // Advance by h with a constant current into vctrl_cp, both hold paths open or closed
    FilterState advance(const FilterState& state, double h, double current_a, bool hold) const;

    // Charge dropped onto vctrl_cp at once
    FilterState kick(const FilterState& state, double charge_c) const;

private:
    struct Modes {
        Vector3 rate{};    // decay rates, 1/s
        Matrix3 to{};      // z = to * v
        Matrix3 from{};    // v = from * z
        Matrix3 input{};   // dz/dt per ampere into each node
    };

    Modes decompose(bool hold) const;

    FilterValues values_;
    Modes open_;
    Modes held_;
};

void symmetric_eigen(Matrix3 a, Vector3& values, Matrix3& vectors);

}
