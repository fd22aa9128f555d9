#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

constexpr int band_count = 16;

struct Params {
    std::string corner;
    double temp_c = 0.0;
    double vdd_v = 0.0;
    double f_ref_hz = 0.0;
    int divide = 0;
    double window_low_v = 0.0;
    double window_high_v = 0.0;

    std::vector<double> tuning_vctrl_v;
    std::array<std::vector<double>, band_count> tuning_band_hz;   // empty where not measured
    double tuning_drift_ppm_k = 0.0;

    std::vector<double> pump_vctrl_v;
    std::vector<double> pump_up_a;
    std::vector<double> pump_dn_a;
    std::vector<double> pump_leak_a;
    double pump_clamp_v = 0.0;
    double pump_vsearch_v = 0.0;
    double pump_hold_ohm = 0.0;
    double pump_vsearch_vint_v = 0.0;
    double pump_hold_vint_ohm = 0.0;

    double filter_r1_ohm = 0.0;
    double filter_c1_f = 0.0;
    double filter_c2_f = 0.0;
    double filter_r3_ohm = 0.0;
    double filter_c3_f = 0.0;

    double pfd_reset_s = 0.0;
    double pfd_offset_s = 0.0;
    double divider_latency_s = 0.0;
    double comparator_up_s = 0.0;
    double comparator_dn_s = 0.0;

    // Tracking path: vtrack at each code, its filter, and the oscillator's pull against vtrack
    // with band and vctrl at the lock point, from the tuning table's vtrack
    std::vector<double> track_code_v;
    double track_tau_s = 0.0;
    double track_mid_v = 0.0;
    std::vector<double> track_vtrack_v;
    std::vector<double> track_offset_hz;
    double vint_low_v = 0.0;
    double vint_high_v = 0.0;

    // Pump current at each icp code over the tables' code
    std::array<double, 4> pump_code_ratio{};
};

constexpr int track_codes = 32;
constexpr int track_mid_code = 16;
constexpr int pump_table_code = 2;

Params parse_params(const std::string& text, const std::string& label);
Params read_params(const std::string& path);

bool parse_number(const std::string& text, double& value);

}
