#pragma once

#include "params.h"
#include "process.h"

#include <cmath>
#include <string>
#include <utility>
#include <vector>

namespace model {

struct Gap {
    double at_s;
    double length_s;
};

struct Ramp {
    double at_s;
    double to_c;
    double over_s;
};

struct RegisterWrite {
    double at_s;
    int address;
    int data;
};

struct Stimulus {
    double target_hz = 0.0;                   // 0 takes f_ref_hz * divide
    double stop_s = 0.0;                      // 0 runs until the figures are decided
    bool auto_recal = false;
    int force_band = -1;
    int force_icp = -1;                       // ICP register's forced code at set-up, -1 for the band's
    std::vector<Gap> gaps;
    double temp_c = std::nan("");             // nan takes the first parameter file's temperature
    std::vector<Ramp> ramps;
    bool preset = false;
    int preset_band = 0;
    double preset_vctrl_v = 0.0;
    double step_s = std::nan("");             // first fb edge after a reference edge at loop close
    double grid_latency_s = std::nan("");     // release to the grid of the later fb edges, with step_s
    double clock_delay_s = 300e-12;           // reference edge to clk_ctl
    double controller_delay_s = 0.0;          // clk_ctl edge to pll_ctl's outputs
    bool hold_pump_off = false;
    std::vector<int> wide_after_lock;         // reference cycles after the first lock
    std::vector<double> resets_s;
    std::vector<RegisterWrite> writes;
    double ref_step_at_s = -1.0;
    double ref_step_target_hz = 0.0;
    double osc_offset_hz = 0.0;               // added to the oscillator until osc_offset_until_s, a bias still settling
    double osc_offset_until_s = 0.0;
    double freq_error_pct = 0.0;              // oscillator pinned this far off the target ...
    double freq_error_after_lock_s = -1.0;    // ... from this long after the first lock to the next calibration
    double clear_period_s = 0.0;              // CLEAR written this often from the first lock
    int clear_bits = 0;
    std::vector<RegisterWrite> writes_after_lock;   // at_s counted from the first lock
    double held_bandwidth_low_hz = 0.0;       // a locked loop outside these ends its held span
    double held_bandwidth_high_hz = 0.0;      // 0 checks no bandwidth
    double held_margin_deg = 0.0;             // 0 checks no phase margin
    std::string dump_path;
};

class Figures {
public:
    void set(const std::string& name, double value);
    bool has(const std::string& name) const;
    double get(const std::string& name) const;
    const std::vector<std::pair<std::string, double>>& list() const { return list_; }

private:
    std::vector<std::pair<std::string, double>> list_;
};

// One closed-loop run with the Verilated pll_ctl
Figures run_loop(const Params& params, const Stimulus& stimulus);

// Charge added at every pfd reset so that the loop settles at pfd_offset_s
double offset_charge(const Params& params, double f_ref_hz);

// Per reference cycle, for the dump and the tests
struct CycleRecord {
    double time_s;
    double phase_error_s;
    double vctrl_v;
    int band;
    bool lock;
    bool wide;
};

Figures run_loop(const Params& params, const Stimulus& stimulus, std::vector<CycleRecord>* cycles);
Figures run_loop(const Process& process, const Stimulus& stimulus, std::vector<CycleRecord>* cycles);

// Timing of the reset
constexpr double reset_release_s = 50e-9;
constexpr double reset_pulse_s = 20e-9;

}
