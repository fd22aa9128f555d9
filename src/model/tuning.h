#pragma once

#include "curve.h"
#include "params.h"

#include <array>

namespace model {

// f(band, vctrl) at the corner temperature, scaled by the drift elsewhere. A band
// that was not measured takes 1/f^2 interpolated linearly in the code between the
// nearest measured bands, because the bank's capacitance adds unit by unit.
class Tuning {
public:
    explicit Tuning(const Params& params);

    double frequency(int band, double vctrl, double temp_c) const;
    double slope(int band, double vctrl) const;   // Hz/V at the corner temperature
    double drift_scale(double temp_c) const;
    bool measured(int band) const { return measured_[band]; }
    const Curve& curve(int band) const { return curves_[size_t(band)]; }

    // vctrl inside the window where the band meets the target, or false
    bool lock_vctrl(int band, double target_hz, double temp_c, double& vctrl) const;

private:
    std::array<Curve, band_count> curves_;
    std::array<bool, band_count> measured_{};
    double temp_c_;
    double drift_;
    double window_low_;
    double window_high_;
};

// Pump currents against vctrl_cp
struct Pump {
    explicit Pump(const Params& params);

    Curve up;
    Curve down;
    Curve leak;
};

}
