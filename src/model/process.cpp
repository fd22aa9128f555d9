#include "process.h"

#include "curve.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>

namespace model {

namespace {

constexpr double temp_tolerance_c = 1e-9;

// Exactly the file's own value at either end
double blend(double low, double high, double weight)
{
    return weight == 1.0 ? high : low + (high - low) * weight;
}

// The upper table on the lower grid, then point by point
std::vector<double> blend_table(const std::vector<double>& low_grid, const std::vector<double>& low,
                                const std::vector<double>& high_grid, const std::vector<double>& high, double weight)
{
    std::vector<double> values(low.size());
    bool same = low_grid == high_grid;
    Curve upper;
    if (!same)
        upper = Curve(high_grid, high);
    for (size_t index = 0; index < low.size(); ++index)
        values[index] = blend(low[index], same ? high[index] : upper(low_grid[index]), weight);
    return values;
}

std::string show(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

}

Process::Process(const Params& params) : home_(params), files_{params}
{
}

Process::Process(const std::vector<Params>& files, const std::vector<std::string>& labels)
{
    if (files.empty() || files.size() != labels.size())
        throw Error("a process needs at least one parameter file");
    home_ = files.front();

    // Same process and loop, another temperature
    for (size_t index = 1; index < files.size(); ++index) {
        const Params& other = files[index];
        const std::string& label = labels[index];
        auto differs = [&](const std::string& key) {
            throw Error(label + ": " + key + " differs from " + labels.front());
        };
        if (other.corner != home_.corner)
            differs("corner");
        if (other.vdd_v != home_.vdd_v)
            differs("vdd_v");
        if (other.f_ref_hz != home_.f_ref_hz)
            differs("f_ref_hz");
        if (other.divide != home_.divide)
            differs("divide");
        if (other.window_low_v != home_.window_low_v || other.window_high_v != home_.window_high_v)
            differs("window_v");
        for (int band = 0; band < band_count; ++band)
            if (other.tuning_band_hz[band].empty() != home_.tuning_band_hz[band].empty())
                throw Error(label + ": band " + std::to_string(band) + " is measured in one file and not in " +
                            labels.front());
    }

    std::vector<size_t> order(files.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return files[a].temp_c < files[b].temp_c; });
    for (size_t index = 1; index < order.size(); ++index)
        if (files[order[index]].temp_c == files[order[index - 1]].temp_c)
            throw Error(labels[order[index]] + " and " + labels[order[index - 1]] + " are both at " +
                        show(files[order[index]].temp_c) + " C");
    for (size_t index : order)
        files_.push_back(files[index]);
}

Process Process::read(const std::vector<std::string>& paths)
{
    std::vector<Params> files;
    for (const auto& path : paths)
        files.push_back(read_params(path));
    return Process(files, paths);
}

void Process::check_range(double temp_c) const
{
    if (single())
        return;
    if (!(temp_c >= low_c() - temp_tolerance_c && temp_c <= high_c() + temp_tolerance_c))
        throw Error("temperature " + show(temp_c) + " C lies outside the parameter files, " + show(low_c()) +
                    " to " + show(high_c()) + " C");
}

Process::Span Process::span(double temp_c) const
{
    if (single())
        return {0, 0, 0.0};
    check_range(temp_c);
    size_t high = 1;
    while (high + 1 < files_.size() && temp_c > files_[high].temp_c)
        ++high;
    double low_temp = files_[high - 1].temp_c;
    double weight = (temp_c - low_temp) / (files_[high].temp_c - low_temp);
    return {high - 1, high, std::min(1.0, std::max(0.0, weight))};
}

Params Process::at(double temp_c) const
{
    if (single())
        return files_.front();
    Span where = span(temp_c);
    const Params& low = files_[where.low];
    const Params& high = files_[where.high];
    double w = where.weight;
    if (w == 0.0)
        return low;
    if (w == 1.0)
        return high;

    Params out = low;
    out.temp_c = temp_c;
    out.tuning_drift_ppm_k = blend(low.tuning_drift_ppm_k, high.tuning_drift_ppm_k, w);
    for (int band = 0; band < band_count; ++band)
        if (!low.tuning_band_hz[band].empty())
            out.tuning_band_hz[band] = blend_table(low.tuning_vctrl_v, low.tuning_band_hz[band], high.tuning_vctrl_v,
                                                   high.tuning_band_hz[band], w);
    out.pump_up_a = blend_table(low.pump_vctrl_v, low.pump_up_a, high.pump_vctrl_v, high.pump_up_a, w);
    out.pump_dn_a = blend_table(low.pump_vctrl_v, low.pump_dn_a, high.pump_vctrl_v, high.pump_dn_a, w);
    out.pump_leak_a = blend_table(low.pump_vctrl_v, low.pump_leak_a, high.pump_vctrl_v, high.pump_leak_a, w);

    // Scalars
    for (double Params::*member :
         {&Params::pump_clamp_v, &Params::pump_vsearch_v, &Params::pump_hold_ohm, &Params::pump_vsearch_vint_v,
          &Params::pump_hold_vint_ohm, &Params::filter_r1_ohm, &Params::filter_c1_f, &Params::filter_c2_f,
          &Params::filter_r3_ohm, &Params::filter_c3_f, &Params::pfd_reset_s, &Params::pfd_offset_s,
          &Params::divider_latency_s, &Params::comparator_up_s, &Params::comparator_dn_s, &Params::track_tau_s,
          &Params::track_mid_v, &Params::vint_low_v, &Params::vint_high_v})
        out.*member = blend(low.*member, high.*member, w);
    for (size_t code = 0; code < out.track_code_v.size(); ++code)
        out.track_code_v[code] = blend(low.track_code_v[code], high.track_code_v[code], w);
    out.track_offset_hz = blend_table(low.track_vtrack_v, low.track_offset_hz, high.track_vtrack_v,
                                      high.track_offset_hz, w);
    for (size_t code = 0; code < out.pump_code_ratio.size(); ++code)
        out.pump_code_ratio[code] = blend(low.pump_code_ratio[code], high.pump_code_ratio[code], w);
    return out;
}

}
