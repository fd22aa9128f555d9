#include "loop.h"

#include "controller.h"
#include "filter.h"
#include "linear.h"
#include "tuning.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <limits>
#include <set>

namespace model {

void Figures::set(const std::string& name, double value)
{
    for (auto& entry : list_)
        if (entry.first == name) {
            entry.second = value;
            return;
        }
    list_.emplace_back(name, value);
}

bool Figures::has(const std::string& name) const
{
    for (const auto& entry : list_)
        if (entry.first == name)
            return true;
    return false;
}

double Figures::get(const std::string& name) const
{
    for (const auto& entry : list_)
        if (entry.first == name)
            return entry.second;
    throw Error("no figure " + name);
}

double offset_charge(const Params& params, double f_ref_hz)
{
    Pump pump(params);
    double v = params.pump_vsearch_v;
    double up = pump.up(v);
    double down = pump.down(v);
    double overlap = params.pfd_reset_s;
    double offset = params.pfd_offset_s;
    double charge = pump.leak(v) / f_ref_hz;
    if (offset >= 0.0)
        charge += up * (offset + overlap) - down * overlap;
    else
        charge += up * overlap - down * (overlap - offset);
    return -charge;
}

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double step_pulse_s = 10e-12;
constexpr double step_idle_s = 40e-12;
constexpr double step_off_s = 1e-9;
constexpr double reference_phase_s = 1e-9;
constexpr double settled_s = 2e-6;
constexpr double fail_settled_s = 1e-6;
constexpr double quiet_s = 2e-6;
constexpr double cap_s = 40e-6;
constexpr double follow_step_c = 0.02;
constexpr double held_step_c = 1.0;

enum : int { ctrl_address = 0, band_address = 1, status_address = 2, clear_address = 3, count_low_address = 4,
             count_high_address = 5, icp_address = 8 };
enum : uint8_t { freq_err_bit = 0x20, phase_err_bit = 0x40 };

class Simulation {
public:
    Simulation(const Process& process, const Stimulus& stimulus, std::vector<CycleRecord>* cycles)
        : process_(process), stimulus_(stimulus), tuning_(process), params_(process.home()), pump_(params_),
          filter_(filter_values(params_)), cycles_(cycles)
    {
        target_hz_ = stimulus.target_hz > 0.0 ? stimulus.target_hz : params_.f_ref_hz * params_.divide;
        period_ = params_.divide / target_hz_;
        temp_start_c_ = std::isnan(stimulus.temp_c) ? params_.temp_c : stimulus.temp_c;
        process_.check_range(temp_start_c_);
        for (const auto& ramp : stimulus.ramps)
            process_.check_range(ramp.to_c);
        params_ = process_.at(temp_start_c_);
        pump_ = Pump(params_);
        filter_ = Filter(filter_values(params_));
        offset_charge_ = offset_charge(params_, 1.0 / period_);
        vtrack_ = params_.track_code_v[track_mid_code];

        if (stimulus.preset) {
            if (stimulus.preset_band < 0 || stimulus.preset_band >= band_count)
                throw Error("preset band must lie in 0 to 15");
            state_ = {stimulus.preset_vctrl_v, stimulus.preset_vctrl_v, stimulus.preset_vctrl_v};
            frozen_ = true;
        }
        // pll_ctl's flops are ideal, so its output delay is taken as a later clock edge
        clock_delay_ = stimulus.clock_delay_s + stimulus.controller_delay_s;
        if (!(stimulus.clock_delay_s >= 0.0) || !(stimulus.controller_delay_s >= 0.0) ||
            !(clock_delay_ < 0.5 * period_))
            throw Error("the clk_ctl and controller delays must be at least 0 and add up to less than half a "
                        "reference period");
        if (!std::isnan(stimulus.grid_latency_s) && (!stimulus.preset || std::isnan(stimulus.step_s)))
            throw Error("a grid latency needs a preset and a step");
        for (const auto& gap : stimulus.gaps)
            if (!(gap.at_s >= 0.0) || !(gap.length_s > 0.0))
                throw Error("a gap needs a start of at least 0 and a positive length");
        for (const auto& ramp : stimulus.ramps)
            if (!(ramp.at_s >= 0.0) || !(ramp.over_s > 0.0))
                throw Error("a ramp needs a start of at least 0 and a positive duration");
        for (int cycle : stimulus.wide_after_lock)
            if (cycle < 0)
                throw Error("an injected wide read needs a cycle of at least 0");
        if (stimulus.freq_error_after_lock_s >= 0.0 && !(stimulus.freq_error_pct > -100.0))
            throw Error("a frequency error must lie above -100%");
        if (stimulus.clear_period_s < 0.0 || (stimulus.clear_period_s > 0.0) != (stimulus.clear_bits != 0) ||
            stimulus.clear_bits < 0 || stimulus.clear_bits > 255)
            throw Error("a periodic CLEAR needs a positive period and bits of 1 to 255");
        for (const auto& write : stimulus.writes_after_lock)
            if (write.at_s < 0.0 || write.address < 0 || write.address > 15 || write.data < 0 || write.data > 255)
                throw Error("a register write after lock needs a time of at least 0, an address of 0 to 15 and data "
                            "of 0 to 255");

        // Temperature corners of the ramps, in time order
        std::vector<Ramp> ramps = stimulus.ramps;
        std::sort(ramps.begin(), ramps.end(), [](const Ramp& a, const Ramp& b) { return a.at_s < b.at_s; });
        double temp = temp_start_c_;
        double time = 0.0;
        for (const auto& ramp : ramps) {
            if (ramp.at_s < time)
                throw Error("temperature ramps overlap");
            temp_points_.push_back({ramp.at_s, temp});
            temp = ramp.to_c;
            time = ramp.at_s + ramp.over_s;
            temp_points_.push_back({time, temp});
        }

        // Resets: the power-on one and the requested ones
        reset_events_.push_back({0.0, false});
        reset_events_.push_back({reset_release_s, true});
        for (double at : stimulus.resets_s) {
            if (!(at > reset_release_s))
                throw Error("a reset must come after the power-on reset");
            reset_events_.push_back({at, false});
            reset_events_.push_back({at + reset_pulse_s, true});
        }
        std::sort(reset_events_.begin(), reset_events_.end());

        for (const auto& write : stimulus.writes) {
            if (write.address < 0 || write.address > 15 || write.data < 0 || write.data > 255)
                throw Error("a register write needs an address of 0 to 15 and data of 0 to 255");
            timed_writes_.push_back(write);
        }
        std::sort(timed_writes_.begin(), timed_writes_.end(),
                  [](const RegisterWrite& a, const RegisterWrite& b) { return a.at_s < b.at_s; });

        next_rise_ = reference_phase_s;
        skip_gaps();
    }

    Figures run();

private:
    // STIMULUS
    bool in_gap(double t) const
    {
        for (const auto& gap : stimulus_.gaps)
            if (t >= gap.at_s && t < gap.at_s + gap.length_s)
                return true;
        return false;
    }

    double period_at(double t) const
    {
        if (stimulus_.ref_step_at_s >= 0.0 && t >= stimulus_.ref_step_at_s)
            return params_.divide / stimulus_.ref_step_target_hz;
        return period_;
    }

    void skip_gaps()
    {
        while (in_gap(next_rise_))
            next_rise_ += period_at(next_rise_);
    }

    double temperature(double t) const
    {
        if (temp_points_.empty() || t <= temp_points_.front().first)
            return temp_start_c_;
        for (size_t index = 1; index < temp_points_.size(); ++index) {
            const auto& a = temp_points_[index - 1];
            const auto& b = temp_points_[index];
            if (t <= b.first) {
                if (b.first == a.first)
                    return b.second;
                return a.second + (b.second - a.second) * (t - a.first) / (b.first - a.first);
            }
        }
        return temp_points_.back().second;
    }

    // ANALOG
    // Every value but the oscillator's frequency is taken afresh once the temperature has
    // moved by follow_step_c, because the filter's modes are decomposed again each time.
    void follow(double temp_c)
    {
        if (process_.single() || std::fabs(temp_c - params_.temp_c) < follow_step_c)
            return;
        params_ = process_.at(temp_c);
        pump_ = Pump(params_);
        filter_ = Filter(filter_values(params_));
        offset_charge_ = offset_charge(params_, 1.0 / period_);
    }

    bool running() const { return outputs_.osc_en && outputs_.bias_en; }
    bool pumping() const { return outputs_.cp_en && outputs_.bias_en && !stimulus_.hold_pump_off; }

    // With div_rst high nothing reads the oscillator's phase. osc_en now rises during the bias
    // wait, on band 0, which a fit of the preset band alone does not hold.
    double frequency(const FilterState& state, double temp_c, double t) const
    {
        if (!running() || outputs_.div_rst)
            return 0.0;
        if (t >= freq_onset_ && t < freq_error_end_)
            return target_hz_ * (1.0 + 0.01 * stimulus_.freq_error_pct);
        double offset = t < stimulus_.osc_offset_until_s ? stimulus_.osc_offset_hz : 0.0;
        return tuning_.frequency(outputs_.band, state.vctrl, temp_c) + track_pull(vtrack_) + offset;
    }

    // Pull of the tracking varactor from the tuning table's vtrack, straight between the
    // measured points and flat past the ends
    double track_offset(double vtrack) const
    {
        const auto& grid = params_.track_vtrack_v;
        const auto& values = params_.track_offset_hz;
        if (vtrack <= grid.front())
            return values.front();
        if (vtrack >= grid.back())
            return values.back();
        size_t high = size_t(std::upper_bound(grid.begin(), grid.end(), vtrack) - grid.begin());
        double weight = (vtrack - grid[high - 1]) / (grid[high] - grid[high - 1]);
        return values[high - 1] + weight * (values[high] - values[high - 1]);
    }

    double track_pull(double vtrack) const { return track_offset(vtrack) - track_offset(params_.track_mid_v); }

    double pump_scale() const
    {
        return params_.pump_code_ratio[outputs_.icp & 3] / params_.pump_code_ratio[pump_table_code];
    }

    // vtrack follows the DAC through its RC, which runs whether or not the oscillator does. Until
    // pll_ctl raises bias_en after a reset its code is the reset value, mid-scale, which the
    // Verilated flops only show after their first clock edge.
    void settle_track(double h)
    {
        int code = outputs_.bias_en ? outputs_.track & (track_codes - 1) : track_mid_code;
        double target = params_.track_code_v[size_t(code)];
        vtrack_ += (target - vtrack_) * -std::expm1(-h / params_.track_tau_s);
    }

    double pump_current(const FilterState& state) const
    {
        if (!pumping())
            return 0.0;
        double v = state.vctrl_cp;
        double current = pump_.leak(v);
        if (up_ && state.vint <= params_.pump_clamp_v)
            current += pump_.up(v) * pump_scale();
        if (down_)
            current -= pump_.down(v) * pump_scale();
        return current;
    }

    FilterState move(const FilterState& state, double h, double current) const
    {
        if (frozen_)
            return state;
        return filter_.advance(state, h, current, outputs_.hold);
    }

    // Advance to t_end, or stop early at the divider's next threshold. Returns true at a divider edge.
    bool advance(double t_end)
    {
        while (time_ < t_end) {
            double h_max = step_idle_s;
            if (!running() && !pumping())
                h_max = step_off_s;
            else if (pumping() && (up_ || down_))
                h_max = step_pulse_s;
            double h = std::min(h_max, t_end - time_);
            if (t_end - time_ - h < 1e-15)
                h = t_end - time_;

            double temp = temperature(time_ + 0.5 * h);
            follow(temp);
            double current = pump_current(state_);
            FilterState middle = move(state_, 0.5 * h, current);
            FilterState end = move(state_, h, current);
            double f0 = frequency(state_, temp, time_);
            double fm = frequency(middle, temp, time_ + 0.5 * h);
            double f1 = frequency(end, temp, time_ + h);
            double gained = h / 6.0 * (f0 + 4.0 * fm + f1);
            settle_track(h);

            if (divider_active_ && phase_ + gained >= threshold_) {
                double tau = crossing(threshold_ - phase_, h, f0, fm, f1);
                state_ = move(state_, tau, current);
                phase_ = threshold_;
                time_ = tau >= h ? time_ + h : time_ + tau;
                track_vctrl();
                return true;
            }
            state_ = end;
            phase_ += gained;
            time_ = (t_end - time_ <= h) ? t_end : time_ + h;
            track_vctrl();
        }
        return false;
    }

    // Time at which the quadratic frequency through f0, fm, f1 has gained the phase wanted
    static double crossing(double wanted, double h, double f0, double fm, double f1)
    {
        double a = (4.0 * fm - 3.0 * f0 - f1) / h;
        double b = 2.0 * (f0 + f1 - 2.0 * fm) / (h * h);
        auto integral = [&](double tau) { return tau * (f0 + tau * (0.5 * a + tau * b / 3.0)); };
        double low = 0.0;
        double high = h;
        double tau = f0 > 0.0 ? std::min(h, wanted / f0) : 0.5 * h;
        for (int iteration = 0; iteration < 60; ++iteration) {
            double value = integral(tau) - wanted;
            if (value > 0.0)
                high = tau;
            else
                low = tau;
            double rate = f0 + tau * (a + tau * b);
            double next = rate > 0.0 ? tau - value / rate : 0.5 * (low + high);
            if (!(next > low && next < high))
                next = 0.5 * (low + high);
            if (std::fabs(next - tau) < 1e-18)
                return next;
            tau = next;
        }
        return tau;
    }

    void track_vctrl()
    {
        if (acquiring_)
            peak_vctrl_ = std::max(peak_vctrl_, state_.vctrl);
    }

    // CONTROLLER
    void evaluate()
    {
        for (int pass = 0; pass < 4; ++pass) {
            ControllerOutputs next = controller_.evaluate(inputs_);
            if (inputs_.reg_addr == status_address && !inputs_.reg_write) {
                note_flags(uint8_t(next.reg_rdata & ~status_));
                status_ = next.reg_rdata;
            }
            ControllerOutputs previous = outputs_;
            outputs_ = next;
            if (!apply(previous))
                return;
        }
    }

    // The first thing that breaks a held lock: a fall, a new search, a monitor flag, vctrl leaving
    // the window, or the linear loop leaving the bounds that the run was given
    void break_hold()
    {
        if (first_lock_ != never && hold_broken_ == never)
            hold_broken_ = time_;
    }

    void note_flags(uint8_t rose)
    {
        if (rose & (freq_err_bit | phase_err_bit))
            break_hold();
        if (rose & freq_err_bit) {
            ++freq_flags_;
            freq_rises_.push_back(time_);
        }
        if (rose & phase_err_bit)
            ++phase_flags_;
    }

    // Monitor stimulus, timed from the first lock
    void queue_after_lock()
    {
        if (after_lock_queued_)
            return;
        after_lock_queued_ = true;
        if (stimulus_.freq_error_after_lock_s >= 0.0)
            freq_onset_ = time_ + stimulus_.freq_error_after_lock_s;
        if (stimulus_.clear_period_s > 0.0)
            next_clear_ = time_ + stimulus_.clear_period_s;
        for (const auto& write : stimulus_.writes_after_lock)
            timed_writes_.push_back({time_ + write.at_s, write.address, write.data});
        std::stable_sort(timed_writes_.begin(), timed_writes_.end(),
                         [](const RegisterWrite& a, const RegisterWrite& b) { return a.at_s < b.at_s; });
    }

    // React to changed outputs, and say whether an input changed in turn
    bool apply(const ControllerOutputs& previous)
    {
        bool inputs_changed = false;
        // A search is counted at its first trial, because hold also rises when a time-out fails
        if (outputs_.hold && !previous.hold) {
            search_pending_ = true;
            break_hold();
        }
        if (!outputs_.div_rst && previous.div_rst && outputs_.hold && search_pending_) {
            search_pending_ = false;
            ++searches_;
        }
        if (outputs_.track != previous.track && outputs_.lock && previous.lock)
            ++track_steps_;
        if (outputs_.cp_en && !previous.cp_en) {
            acquiring_ = true;
            if (frozen_)
                frozen_ = false;
        }
        if (!outputs_.cp_en && previous.cp_en) {
            pump_stops_.push_back(time_);
            if (time_ >= freq_onset_ && freq_error_end_ == never)
                freq_error_end_ = time_;
        }
        if (outputs_.div_rst && !previous.div_rst) {
            divider_active_ = false;
            first_edge_ = never;
            if (inputs_.fb_half) {
                inputs_.fb_half = false;
                inputs_changed = true;
            }
        }
        if (!outputs_.div_rst && previous.div_rst) {
            divider_release_ = time_;
            first_edge_ = time_ + params_.divider_latency_s;
            grid_phase_ = std::nan("");
            if (stimulus_.preset && !std::isnan(stimulus_.step_s) && !step_used_) {
                step_used_ = true;
                if (std::isnan(stimulus_.grid_latency_s)) {
                    // A bare step starts the pfd afresh, so that the first cycle's error is the step alone
                    up_ = false;
                    down_ = false;
                    reset_at_ = never;
                    wide_check_ = never;
                    first_edge_ = next_rise_ + stimulus_.step_s;
                } else {
                    // As on transistors: the pfd keeps the reference edge before the release, and the
                    // later fb edges follow the oscillator's phase from the release
                    first_edge_ = last_rise_ + stimulus_.step_s;
                    grid_phase_ = phase_ + params_.divide + stimulus_.grid_latency_s * target_hz_;
                }
                if (first_edge_ <= time_)
                    throw Error("the preset step puts the first feedback edge before the release");
            }
        }
        if (outputs_.lock != previous.lock) {
            if (outputs_.lock) {
                lock_rises_.push_back(time_);
                if (acquiring_) {
                    acquiring_ = false;
                    if (first_lock_vctrl_ < 0)
                        first_lock_vctrl_ = state_.vctrl;
                }
                if (first_lock_ == never) {
                    first_lock_ = time_;
                    queue_after_lock();
                }
            } else {
                lock_falls_.push_back(time_);
                break_hold();
            }
        }
        if (status_ & 4) {
            if (fail_time_ == never)
                fail_time_ = time_;
        } else {
            fail_time_ = never;
        }
        return inputs_changed;
    }

    // Port for the coming rising clk_ctl edge
    void drive_port()
    {
        inputs_.reg_write = false;
        inputs_.reg_addr = status_address;
        inputs_.reg_wdata = 0;
        if (!inputs_.rst_n)
            return;
        if (!host_writes_.empty() && host_writes_.front().at_s <= time_) {
            inputs_.reg_write = true;
            inputs_.reg_addr = uint8_t(host_writes_.front().address);
            inputs_.reg_wdata = uint8_t(host_writes_.front().data);
            host_writes_.erase(host_writes_.begin());
            return;
        }
        if (!timed_writes_.empty() && timed_writes_.front().at_s <= time_) {
            inputs_.reg_write = true;
            inputs_.reg_addr = uint8_t(timed_writes_.front().address);
            inputs_.reg_wdata = uint8_t(timed_writes_.front().data);
            timed_writes_.erase(timed_writes_.begin());
            return;
        }
        if (next_clear_ <= time_) {
            inputs_.reg_write = true;
            inputs_.reg_addr = clear_address;
            inputs_.reg_wdata = uint8_t(stimulus_.clear_bits);
            next_clear_ += stimulus_.clear_period_s;
        }
    }

    // FCOUNT through the read port, which is combinational, so no edge is needed
    int read_count()
    {
        ControllerInputs probe = inputs_;
        probe.reg_write = false;
        probe.reg_addr = count_low_address;
        int low = controller_.evaluate(probe).reg_rdata;
        probe.reg_addr = count_high_address;
        int high = controller_.evaluate(probe).reg_rdata;
        controller_.evaluate(inputs_);
        return low | high << 8;
    }

    // Host set-up after every reset release
    void queue_setup()
    {
        host_writes_.clear();
        double at = time_ + 4 * period_;
        int ctrl = 8;   // monitor_en
        if (stimulus_.auto_recal)
            ctrl |= 2;
        int forced = stimulus_.preset ? stimulus_.preset_band : stimulus_.force_band;
        if (forced >= 0) {
            host_writes_.push_back({at, band_address, forced});
            ctrl |= 4;
        }
        if (stimulus_.force_icp >= 0)
            host_writes_.push_back({at, icp_address, 0x80 | stimulus_.force_icp});
        host_writes_.push_back({at, ctrl_address, ctrl});
    }

    // EVENTS
    void reference_rise()
    {
        last_rise_ = time_;
        rises_.push_back(time_);
        double period = period_at(time_);
        pending_fall_ = time_ + 0.5 * period;
        pending_toggle_ = time_ + clock_delay_;
        next_rise_ = time_ + period;
        skip_gaps();

        // Forced wide reads after the first lock
        if (first_lock_ != never) {
            int cycle = cycles_since_lock_++;
            if (std::find(stimulus_.wide_after_lock.begin(), stimulus_.wide_after_lock.end(), cycle) !=
                stimulus_.wide_after_lock.end())
                hit_ = true;
        }

        samples_.push_back({time_, 0.0, state_.vctrl, int(outputs_.band), outputs_.lock, inputs_.wide});
        if (outputs_.lock && first_lock_ != never)
            note_held();

        // pfd
        if (reset_at_ != never || up_)
            return;
        up_ = true;
        up_time_ = time_;
        if (down_)
            start_reset();
        else
            wide_check_ = time_ + params_.comparator_up_s;
    }

    void feedback_rise()
    {
        feedback_.push_back(time_);
        if (reset_at_ != never || down_)
            return;
        down_ = true;
        down_time_ = time_;
        if (up_)
            start_reset();
        else
            wide_check_ = time_ + params_.comparator_dn_s;
    }

    void start_reset()
    {
        reset_at_ = time_ + params_.pfd_reset_s;
        wide_check_ = never;
        double error = down_time_ - up_time_;
        if (error > params_.comparator_up_s || -error > params_.comparator_dn_s)
            hit_ = true;
    }

    void pfd_reset()
    {
        up_ = false;
        down_ = false;
        reset_at_ = never;
        if (pumping())
            state_ = frozen_ ? state_ : filter_.kick(state_, offset_charge_);
    }

    void reference_fall()
    {
        pending_fall_ = never;
        capture_second_ = capture_first_;
        capture_first_ = hit_;
        hit_ = false;
        inputs_.wide = capture_first_ || capture_second_;
    }

    void clock_toggle()
    {
        pending_toggle_ = never;
        inputs_.clk_ctl = !inputs_.clk_ctl;
        inputs_.vint_hi = running() && state_.vint > params_.vint_high_v;
        inputs_.vint_lo = running() && state_.vint < params_.vint_low_v;
        if (inputs_.clk_ctl) {
            if (first_lock_ != never && inputs_.wide)
                ++wide_reads_;
            evaluate();
        } else {
            evaluate();
            drive_port();
            evaluate();
        }
    }

    void divider_edge(bool first)
    {
        if (first) {
            first_edge_ = never;
            divider_active_ = true;
            edge_count_ = 0;
            threshold_ = phase_ + params_.divide;
            if (!std::isnan(grid_phase_)) {
                if (grid_phase_ <= phase_)
                    throw Error("the grid latency puts the second feedback edge before the first");
                threshold_ = grid_phase_;
            }
        } else {
            ++edge_count_;
            threshold_ += params_.divide;
        }
        feedback_rise();
        inputs_.fb_half = edge_count_ % 2 == 0;
        evaluate();
    }

    void reset_event(bool release)
    {
        inputs_.rst_n = release;
        if (release) {
            last_release_ = time_;
            first_lock_ = never;
            first_lock_vctrl_ = -1.0;
            cycles_since_lock_ = 0;
            lock_rises_.clear();
            lock_falls_.clear();
            queue_setup();
        }
        evaluate();
    }

    // STOP RULE
    double quiet_time() const
    {
        double quiet = last_release_;
        for (const auto& event : reset_events_)
            quiet = std::max(quiet, event.first);
        for (const auto& gap : stimulus_.gaps)
            quiet = std::max(quiet, gap.at_s + gap.length_s);
        if (!temp_points_.empty())
            quiet = std::max(quiet, temp_points_.back().first);
        for (const auto& write : stimulus_.writes)
            quiet = std::max(quiet, write.at_s);
        quiet = std::max(quiet, stimulus_.ref_step_at_s);
        if (!stimulus_.wide_after_lock.empty()) {
            if (first_lock_ == never)
                return never;
            int last = *std::max_element(stimulus_.wide_after_lock.begin(), stimulus_.wide_after_lock.end());
            quiet = std::max(quiet, first_lock_ + (last + 2) * period_);
        }
        if (stimulus_.freq_error_after_lock_s >= 0.0 || !stimulus_.writes_after_lock.empty()) {
            if (!after_lock_queued_)
                return never;
            quiet = std::max(quiet, freq_onset_ == never ? 0.0 : freq_onset_);
            for (const auto& write : stimulus_.writes_after_lock)
                quiet = std::max(quiet, first_lock_ + write.at_s);
        }
        return quiet;
    }

    bool decided() const
    {
        double quiet = quiet_time();
        double base = quiet == never ? last_release_ : quiet;
        for (const auto& event : reset_events_)
            base = std::max(base, event.first);
        if (time_ >= base + cap_s)
            return true;
        if (quiet == never || time_ < quiet + quiet_s)
            return false;
        if (outputs_.lock && !lock_rises_.empty() && time_ - lock_rises_.back() >= settled_s)
            return true;
        return fail_time_ != never && time_ - fail_time_ >= fail_settled_s;
    }

    Figures figures();

    const Process& process_;
    const Stimulus& stimulus_;
    Tuning tuning_;
    Params params_;   // at the temperature of the last follow()
    Pump pump_;
    Filter filter_;
    std::vector<CycleRecord>* cycles_;
    Controller controller_;

    double target_hz_ = 0.0;
    double period_ = 0.0;
    double offset_charge_ = 0.0;
    double clock_delay_ = 0.0;
    double temp_start_c_ = 0.0;
    std::vector<std::pair<double, double>> temp_points_;
    std::vector<std::pair<double, bool>> reset_events_;
    std::vector<RegisterWrite> timed_writes_;
    std::vector<RegisterWrite> host_writes_;

    double time_ = 0.0;
    FilterState state_;
    double vtrack_ = 0.0;
    bool frozen_ = false;
    double phase_ = 0.0;

    ControllerInputs inputs_;
    ControllerOutputs outputs_;
    uint8_t status_ = 0;

    double next_rise_ = 0.0;
    double last_rise_ = 0.0;
    double pending_fall_ = never;
    double pending_toggle_ = never;

    // The linear loop wherever a locked loop goes: taken again once the temperature has moved by
    // held_step_c or a code has changed, because each analysis searches for the crossover
    void note_held()
    {
        held_vctrl_min_ = std::min(held_vctrl_min_, state_.vctrl);
        held_vctrl_max_ = std::max(held_vctrl_max_, state_.vctrl);
        if (state_.vctrl < params_.window_low_v || state_.vctrl > params_.window_high_v)
            break_hold();
        double temp = temperature(time_);
        int codes = outputs_.band | outputs_.track << 4 | outputs_.icp << 9;
        if (held_codes_ == codes && std::fabs(temp - held_temp_c_) < held_step_c)
            return;
        held_codes_ = codes;
        held_temp_c_ = temp;
        double kvco = tuning_.slope(outputs_.band, state_.vctrl, temp);
        double icp = 0.5 * (pump_.up(state_.vctrl) + pump_.down(state_.vctrl)) * pump_scale();
        if (!(kvco > 0.0) || !(icp > 0.0)) {
            held_gain_lost_ = true;
            break_hold();
            return;
        }
        LinearLoop loop{icp, kvco, params_.filter_r1_ohm, params_.filter_c1_f, params_.filter_c2_f,
                        params_.filter_r3_ohm, params_.filter_c3_f, 1.0 / period_, params_.divide,
                        params_.divider_latency_s};
        LinearResult result = analyse(loop);
        held_bandwidth_min_ = std::min(held_bandwidth_min_, result.bandwidth_hz);
        held_bandwidth_max_ = std::max(held_bandwidth_max_, result.bandwidth_hz);
        held_margin_min_ = std::min(held_margin_min_, result.phase_margin_deg);
        bool narrow = stimulus_.held_bandwidth_low_hz > 0.0 && result.bandwidth_hz < stimulus_.held_bandwidth_low_hz;
        bool wide = stimulus_.held_bandwidth_high_hz > 0.0 && result.bandwidth_hz > stimulus_.held_bandwidth_high_hz;
        if (narrow || wide || result.phase_margin_deg < stimulus_.held_margin_deg)
            break_hold();
    }

    double hold_broken_ = never;
    double held_vctrl_min_ = never;
    double held_vctrl_max_ = -never;
    double held_bandwidth_min_ = never;
    double held_bandwidth_max_ = -never;
    double held_margin_min_ = never;
    double held_temp_c_ = never;
    int held_codes_ = -1;
    bool held_gain_lost_ = false;
    int track_steps_ = 0;

    bool up_ = false;
    bool down_ = false;
    double up_time_ = 0.0;
    double down_time_ = 0.0;
    double reset_at_ = never;
    double wide_check_ = never;
    bool hit_ = false;
    bool capture_first_ = false;
    bool capture_second_ = false;

    bool divider_active_ = false;
    double first_edge_ = never;
    double threshold_ = 0.0;
    long edge_count_ = 0;
    bool step_used_ = false;
    double grid_phase_ = std::nan("");
    double divider_release_ = never;

    double last_release_ = 0.0;
    double first_lock_ = never;
    double first_lock_vctrl_ = -1.0;
    double fail_time_ = never;
    int cycles_since_lock_ = 0;
    long wide_reads_ = 0;
    int searches_ = 0;
    bool search_pending_ = false;
    bool acquiring_ = false;
    double peak_vctrl_ = -never;
    std::vector<double> lock_rises_;
    std::vector<double> lock_falls_;

    bool after_lock_queued_ = false;
    double freq_onset_ = never;
    double freq_error_end_ = never;
    double next_clear_ = never;
    long freq_flags_ = 0;
    long phase_flags_ = 0;
    std::vector<double> freq_rises_;
    std::vector<double> pump_stops_;
    std::vector<double> rises_;
    std::vector<double> feedback_;
    std::vector<CycleRecord> samples_;
};

Figures Simulation::run()
{
    double stop = stimulus_.stop_s > 0.0 ? stimulus_.stop_s : never;
    size_t next_reset = 0;
    evaluate();

    while (true) {
        double next = std::min({next_rise_, pending_fall_, pending_toggle_, reset_at_, wide_check_, first_edge_});
        if (next_reset < reset_events_.size())
            next = std::min(next, reset_events_[next_reset].first);
        if (next > stop)
            next = stop;
        if (advance(next)) {
            divider_edge(false);
            continue;
        }
        if (time_ >= stop)
            break;

        // Events due now, in a fixed order
        while (next_reset < reset_events_.size() && reset_events_[next_reset].first <= time_)
            reset_event(reset_events_[next_reset++].second);
        if (pending_fall_ <= time_)
            reference_fall();
        if (next_rise_ <= time_) {
            reference_rise();
            if (stimulus_.stop_s <= 0.0 && decided())
                break;
        }
        if (pending_toggle_ <= time_)
            clock_toggle();
        if (reset_at_ <= time_)
            pfd_reset();
        if (wide_check_ <= time_) {
            wide_check_ = never;
            if (up_ != down_)
                hit_ = true;
        }
        if (first_edge_ <= time_) {
            if (running())
                divider_edge(true);
            else
                first_edge_ = never;
        }
    }
    return figures();
}

Figures Simulation::figures()
{
    Figures out;
    out.set("target_hz", target_hz_);
    out.set("stop_us", time_ * 1e6);
    out.set("band", outputs_.band);
    out.set("searches", searches_);
    out.set("lock", outputs_.lock);
    out.set("cal_done", (status_ >> 1) & 1);
    out.set("cal_fail", (status_ >> 2) & 1);
    out.set("lost_lock", (status_ >> 3) & 1);
    out.set("ref_lost", (status_ >> 4) & 1);
    out.set("freq_err", (status_ >> 5) & 1);
    out.set("phase_err", (status_ >> 6) & 1);
    out.set("pump_on", outputs_.cp_en);
    out.set("hold", outputs_.hold);

    if (first_lock_ != never)
        out.set("cold_lock_us", (first_lock_ - last_release_) * 1e6);
    if (outputs_.lock && !lock_rises_.empty())
        out.set("lock_us", (lock_rises_.back() - last_release_) * 1e6);
    out.set("lock_falls", double(lock_falls_.size()));
    if (divider_release_ != never)
        out.set("div_release_us", divider_release_ * 1e6);

    // Relock after each gap, the worst of them
    if (!stimulus_.gaps.empty()) {
        double worst = 0.0;
        bool every = true;
        for (const auto& gap : stimulus_.gaps) {
            double back = gap.at_s + gap.length_s;
            auto rise = std::lower_bound(lock_rises_.begin(), lock_rises_.end(), back);
            if (rise == lock_rises_.end()) {
                every = false;
                break;
            }
            worst = std::max(worst, *rise - back);
        }
        if (every)
            out.set("relock_us", worst * 1e6);
    }

    if (peak_vctrl_ > -never)
        out.set("vctrl_peak_v", peak_vctrl_);
    if (first_lock_vctrl_ >= 0.0)
        out.set("vctrl_lock_v", first_lock_vctrl_);
    out.set("vctrl_final_v", state_.vctrl);
    out.set("vint_final_v", state_.vint);
    out.set("wide_reads_after_lock", double(wide_reads_));

    // Monitor
    out.set("freq_flags", double(freq_flags_));
    out.set("phase_flags", double(phase_flags_));
    out.set("fcount", read_count());
    if (freq_onset_ != never) {
        out.set("freq_onset_us", freq_onset_ * 1e6);
        auto rise = std::lower_bound(freq_rises_.begin(), freq_rises_.end(), freq_onset_);
        if (rise != freq_rises_.end())
            out.set("freq_flag_us", (*rise - freq_onset_) * 1e6);
    }
    if (!freq_rises_.empty()) {
        auto stop = std::lower_bound(pump_stops_.begin(), pump_stops_.end(), freq_rises_.front());
        if (stop != pump_stops_.end())
            out.set("recal_after_flag_us", (*stop - freq_rises_.front()) * 1e6);
    }
    out.set("temp_final_c", temperature(time_));

    // Tracking, pump code and the locked loop wherever it went
    out.set("track_code", outputs_.track);
    out.set("track_steps", track_steps_);
    out.set("track_end", (status_ >> 7) & 1);
    out.set("vtrack_final_v", vtrack_);
    out.set("icp_code", outputs_.icp);
    if (first_lock_ != never) {
        out.set("held_kept", hold_broken_ == never);
        out.set("held_end_c", temperature(hold_broken_ == never ? time_ : hold_broken_));
    }
    if (held_vctrl_min_ < never) {
        out.set("held_vctrl_min_v", held_vctrl_min_);
        out.set("held_vctrl_max_v", held_vctrl_max_);
    }
    if (held_bandwidth_min_ < never && !held_gain_lost_) {
        out.set("held_bandwidth_min_mhz", held_bandwidth_min_ * 1e-6);
        out.set("held_bandwidth_max_mhz", held_bandwidth_max_ * 1e-6);
        out.set("held_phase_margin_deg", held_margin_min_);
    }
    out.set("osc_final_hz", frequency(state_, temperature(time_), time_));

    // Pair every reference edge with the nearest feedback edge within half a period
    std::vector<CycleRecord> paired;
    for (auto& sample : samples_) {
        double half = 0.5 * period_at(sample.time_s);
        auto upper = std::lower_bound(feedback_.begin(), feedback_.end(), sample.time_s);
        double best = never;
        if (upper != feedback_.end())
            best = *upper - sample.time_s;
        if (upper != feedback_.begin() && std::fabs(*(upper - 1) - sample.time_s) < std::fabs(best))
            best = *(upper - 1) - sample.time_s;
        if (std::fabs(best) <= half) {
            sample.phase_error_s = best;
            paired.push_back(sample);
        }
    }
    if (!paired.empty()) {
        out.set("phase_error_final_ps", paired.back().phase_error_s * 1e12);
        size_t count = std::min<size_t>(32, paired.size());
        double sum = 0.0;
        double low = never;
        double high = -never;
        for (size_t index = paired.size() - count; index < paired.size(); ++index) {
            double error = paired[index].phase_error_s;
            sum += error;
            low = std::min(low, error);
            high = std::max(high, error);
        }
        out.set("phase_error_mean_ps", sum / double(count) * 1e12);
        out.set("phase_wander_ps", (high - low) * 1e12);
    }

    if (!stimulus_.dump_path.empty()) {
        std::ofstream dump(stimulus_.dump_path);
        if (!dump)
            throw Error("cannot write " + stimulus_.dump_path);
        dump << "time_s phase_error_s vctrl_v band lock wide\n";
        char line[160];
        for (const auto& record : paired) {
            std::snprintf(line, sizeof line, "%.12e %.6e %.6f %d %d %d\n", record.time_s, record.phase_error_s,
                          record.vctrl_v, record.band, int(record.lock), int(record.wide));
            dump << line;
        }
        dump.close();
        if (!dump)
            throw Error("cannot write " + stimulus_.dump_path);
    }
    if (cycles_)
        *cycles_ = paired;
    return out;
}

}

Figures run_loop(const Process& process, const Stimulus& stimulus, std::vector<CycleRecord>* cycles)
{
    Simulation simulation(process, stimulus, cycles);
    return simulation.run();
}

Figures run_loop(const Params& params, const Stimulus& stimulus, std::vector<CycleRecord>* cycles)
{
    return run_loop(Process(params), stimulus, cycles);
}

Figures run_loop(const Params& params, const Stimulus& stimulus)
{
    return run_loop(Process(params), stimulus, nullptr);
}

}
