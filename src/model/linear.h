#pragma once

#include "params.h"
#include "tuning.h"

#include <complex>

namespace model {

struct LinearLoop {
    double icp_a;
    double kvco_hz_v;
    double r1_ohm;
    double c1_f;
    double c2_f;
    double r3_ohm;
    double c3_f;
    double f_ref_hz;
    int divide;
    double divider_delay_s;

    double delay_s() const { return 0.5 / f_ref_hz + divider_delay_s; }
};

struct LinearResult {
    double bandwidth_hz;
    double phase_margin_deg;
};

// Transimpedance from pump current to vctrl
std::complex<double> filter_impedance(const LinearLoop& loop, double f_hz);
std::complex<double> open_loop(const LinearLoop& loop, double f_hz);
LinearResult analyse(const LinearLoop& loop);

// The loop at a band's lock point
struct LockPoint {
    int band;
    double vctrl_v;
    double kvco_hz_v;
    double icp_a;
    int icp_code;
    LinearLoop loop;
    LinearResult result;
};

// The pump current is that of the icp code pll_ctl picks for the band
bool lock_point(const Params& params, const Tuning& tuning, const Pump& pump, int band, double target_hz,
                LockPoint& point);

}
