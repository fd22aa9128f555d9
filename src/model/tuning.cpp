#include "tuning.h"

#include <cmath>

namespace model {

Tuning::Table Tuning::build(const Params& params)
{
    Table table;
    std::vector<int> known;
    for (int band = 0; band < band_count; ++band)
        if (!params.tuning_band_hz[band].empty()) {
            known.push_back(band);
            table.measured[band] = true;
        }
    if (known.empty())
        throw Error("no band is measured");

    const auto& grid = params.tuning_vctrl_v;
    for (int band = 0; band < band_count; ++band) {
        if (table.measured[band]) {
            table.curves[band] = Curve(grid, params.tuning_band_hz[band]);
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
        table.curves[band] = Curve(grid, values);
    }
    return table;
}

Tuning::Tuning(const Params& params) : Tuning(Process(params))
{
}

Tuning::Tuning(const Process& process)
    : process_(process), temp_c_(process.home().temp_c), drift_(process.home().tuning_drift_ppm_k * 1e-6),
      window_low_(process.home().window_low_v), window_high_(process.home().window_high_v)
{
    for (size_t index = 0; index < process.files().size(); ++index) {
        tables_.push_back(build(process.files()[index]));
        if (process.files()[index].temp_c == temp_c_)
            home_ = index;
    }
}

const Curve& Tuning::band_curve(size_t table, int band) const
{
    const Curve& curve = tables_[table].curves[size_t(band)];
    if (curve.empty())
        throw Error("band " + std::to_string(band) + " is not in the tuning table");
    return curve;
}

double Tuning::drift_scale(double temp_c) const
{
    if (!process_.single())
        return 1.0;
    return 1.0 + drift_ * (temp_c - temp_c_);
}

double Tuning::frequency(int band, double vctrl, double temp_c) const
{
    if (process_.single())
        return band_curve(0, band)(vctrl) * drift_scale(temp_c);
    Process::Span where = process_.span(temp_c);
    if (where.weight == 1.0)
        return band_curve(where.high, band)(vctrl);
    double low = band_curve(where.low, band)(vctrl);
    double high = band_curve(where.high, band)(vctrl);
    return low + (high - low) * where.weight;
}

double Tuning::slope(int band, double vctrl) const
{
    return band_curve(home_, band).slope(vctrl);
}

double Tuning::slope(int band, double vctrl, double temp_c) const
{
    if (process_.single())
        return band_curve(0, band).slope(vctrl);
    Process::Span where = process_.span(temp_c);
    double low = band_curve(where.low, band).slope(vctrl);
    double high = band_curve(where.high, band).slope(vctrl);
    return low + (high - low) * where.weight;
}

bool Tuning::lock_vctrl(int band, double target_hz, double temp_c, double& vctrl) const
{
    if (tables_[home_].curves[size_t(band)].empty())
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
