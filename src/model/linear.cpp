#include "linear.h"

#include "controller.h"

#include <cmath>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Z(s) = (1 + s a) / (s Q(s)) with a = R1 C1, b = R3 C3 and
// Q(s) = C2 a b s^2 + (C2 (a + b) + C1 b + C3 a) s + C1 + C2 + C3
struct Terms {
    double a;
    double q2;
    double q1;
    double q0;
};

Terms terms(const LinearLoop& loop)
{
    double a = loop.r1_ohm * loop.c1_f;
    double b = loop.r3_ohm * loop.c3_f;
    return {a, loop.c2_f * a * b, loop.c2_f * (a + b) + loop.c1_f * b + loop.c3_f * a,
            loop.c1_f + loop.c2_f + loop.c3_f};
}

double gain(const LinearLoop& loop, double f_hz)
{
    return std::abs(open_loop(loop, f_hz));
}

}

std::complex<double> filter_impedance(const LinearLoop& loop, double f_hz)
{
    Terms t = terms(loop);
    std::complex<double> s(0.0, 2.0 * pi * f_hz);
    return (1.0 + s * t.a) / (s * (t.q2 * s * s + t.q1 * s + t.q0));
}

std::complex<double> open_loop(const LinearLoop& loop, double f_hz)
{
    std::complex<double> s(0.0, 2.0 * pi * f_hz);
    return loop.icp_a / (2.0 * pi) * filter_impedance(loop, f_hz) * 2.0 * pi * loop.kvco_hz_v / s /
           double(loop.divide) * std::exp(-s * loop.delay_s());
}

LinearResult analyse(const LinearLoop& loop)
{
    for (double value : {loop.icp_a, loop.kvco_hz_v, loop.r1_ohm, loop.c1_f, loop.c2_f, loop.r3_ohm, loop.c3_f,
                         loop.f_ref_hz})
        if (!(value > 0.0) || !std::isfinite(value))
            throw Error("the linear loop needs positive, finite values");
    if (loop.divide < 1 || !(loop.divider_delay_s >= 0.0))
        throw Error("the linear loop needs a divide of at least 1 and a delay of at least 0");

    // |G| falls monotonically, so bracket the crossing on a log grid and bisect
    double low = 1.0;
    double high = 1.0;
    if (gain(loop, low) < 1.0)
        throw Error("the open loop is below unity gain at 1 Hz");
    while (gain(loop, high) >= 1.0) {
        low = high;
        high *= 2.0;
        if (high > 1e13)
            throw Error("the open loop never falls below unity gain");
    }
    for (int iteration = 0; iteration < 200 && high - low > 1e-9 * low; ++iteration) {
        double middle = std::sqrt(low * high);
        if (gain(loop, middle) >= 1.0)
            low = middle;
        else
            high = middle;
    }
    double f = std::sqrt(low * high);

    // Phase from the factors, so that no wrap is needed
    Terms t = terms(loop);
    double w = 2.0 * pi * f;
    double zero = std::atan(w * t.a);
    double poles = std::atan2(t.q1 * w, t.q0 - t.q2 * w * w);
    double margin = zero - poles - w * loop.delay_s();
    return {f, margin * 180.0 / pi};
}

bool lock_point(const Params& params, const Tuning& tuning, const Pump& pump, int band, double target_hz,
                LockPoint& point)
{
    double vctrl = 0.0;
    if (!tuning.lock_vctrl(band, target_hz, params.temp_c, vctrl))
        return false;
    point.band = band;
    point.vctrl_v = vctrl;
    point.kvco_hz_v = tuning.slope(band, vctrl);
    int code = Controller::icp_for_band(band);
    point.icp_a = 0.5 * (pump.up(vctrl) + pump.down(vctrl)) * params.pump_code_ratio[size_t(code)] /
                  params.pump_code_ratio[pump_table_code];
    point.icp_code = code;
    point.loop = {point.icp_a,         point.kvco_hz_v,  params.filter_r1_ohm, params.filter_c1_f,
                  params.filter_c2_f,  params.filter_r3_ohm, params.filter_c3_f, target_hz / params.divide,
                  params.divide,       params.divider_latency_s};
    if (!(point.kvco_hz_v > 0.0))
        throw Error("band " + std::to_string(band) + " has no positive gain at its lock point " +
                    std::to_string(vctrl) + " V");
    point.result = analyse(point.loop);
    return true;
}

}
