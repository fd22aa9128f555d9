#include "tuning.h"

#include <cmath>

namespace model {

Tuning::Tuning(const Params& params)
    : temp_c_(params.temp_c), drift_(params.tuning_drift_ppm_k * 1e-6), window_low_(params.window_low_v),
      window_high_(params.window_high_v)
{
    std::vector<int> known;
    for (int band = 0; band < band_count; ++band)
        if (!params.tuning_band_hz[band].empty()) {
            known.push_back(band);
            measured_[band] = true;
        }
    if (known.empty())
        throw Error("no band is measured");

    const auto& grid = params.tuning_vctrl_v;
    for (int band = 0; band < band_count; ++band) {
        if (measured_[band]) {
            curves_[band] = Curve(grid, params.tuning_band_hz[band]);
            continue;
        }
        if (known.size() < 2)
            continue;

        // Nearest measured bands on each side, or the two nearest at an end
        int low = known.front();
        int high = known.back();
        for (int code : known) {
            if (code < band)
                low = code;
            if (code > band) {
                high = code;
                break;
            }
        }
        if (band < known.front()) {
            low = known[0];
            high = known[1];
        } else if (band > known.back()) {
            low = known[known.size() - 2];
            high = known.back();
        }
        std::vector<double> values;
        for (size_t index = 0; index < grid.size(); ++index) {
            double a = 1.0 / std::pow(params.tuning_band_hz[low][index], 2);
            double b = 1.0 / std::pow(params.tuning_band_hz[high][index], 2);
            double inverse = a + (b - a) * double(band - low) / double(high - low);
            if (!(inverse > 0.0))
                throw Error("band " + std::to_string(band) + " cannot be interpolated from bands " +
                            std::to_string(low) + " and " + std::to_string(high));
            values.push_back(1.0 / std::sqrt(inverse));
        }
        curves_[band] = Curve(grid, values);
    }
}

double Tuning::drift_scale(double temp_c) const
{
    return 1.0 + drift_ * (temp_c - temp_c_);
}

double Tuning::frequency(int band, double vctrl, double temp_c) const
{
    const Curve& table = curves_[size_t(band)];
    if (table.empty())
        throw Error("band " + std::to_string(band) + " is not in the tuning table");
    return table(vctrl) * drift_scale(temp_c);
}

double Tuning::slope(int band, double vctrl) const
{
    const Curve& table = curves_[size_t(band)];
    if (table.empty())
        throw Error("band " + std::to_string(band) + " is not in the tuning table");
    return table.slope(vctrl);
}

bool Tuning::lock_vctrl(int band, double target_hz, double temp_c, double& vctrl) const
{
    if (curves_[size_t(band)].empty())
        return false;
    double low = window_low_;
    double high = window_high_;
    double f_low = frequency(band, low, temp_c) - target_hz;
    double f_high = frequency(band, high, temp_c) - target_hz;
    if (f_low > 0.0 || f_high < 0.0)
        return false;
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = 0.5 * (low + high);
        if (frequency(band, middle, temp_c) < target_hz)
            low = middle;
        else
            high = middle;
    }
    vctrl = 0.5 * (low + high);
    return true;
}

Pump::Pump(const Params& params)
    : up(params.pump_vctrl_v, params.pump_up_a), down(params.pump_vctrl_v, params.pump_dn_a),
      leak(params.pump_vctrl_v, params.pump_leak_a)
{
}

}
