#pragma once

#include "curve.h"
#include "params.h"
#include "process.h"

#include <array>
#include <vector>

namespace model {

// f(band, vctrl, temperature). A band that was not measured takes 1/f^2 interpolated
// linearly in the code between the nearest measured bands, because the bank's
// capacitance adds unit by unit. With one parameter file the frequency is scaled by
// the drift away from its temperature. With several, the two files around the
// temperature are each evaluated on their own curves and blended linearly.
class Tuning {
public:
    explicit Tuning(const Params& params);
    explicit Tuning(const Process& process);

    double frequency(int band, double vctrl, double temp_c) const;
    double slope(int band, double vctrl) const;                  // Hz/V at the first file's temperature
    double slope(int band, double vctrl, double temp_c) const;   // without the one-file drift
    double drift_scale(double temp_c) const;
    bool measured(int band) const { return tables_[home_].measured[size_t(band)]; }
    const Curve& curve(int band) const { return tables_[home_].curves[size_t(band)]; }

    // vctrl inside the window where the band meets the target, or false
    bool lock_vctrl(int band, double target_hz, double temp_c, double& vctrl) const;

private:
    struct Table {
        std::array<Curve, band_count> curves;
        std::array<bool, band_count> measured{};
    };

    static Table build(const Params& params);
    const Curve& band_curve(size_t table, int band) const;

    Process process_;
    std::vector<Table> tables_;   // in the order of process_.files()
    size_t home_ = 0;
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
