#pragma once

#include <cstddef>
#include <vector>

namespace measure {

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

struct Transition {
    double time;
    bool rising;
};

Trace slice(const Trace& trace, double from, double to);
Trace difference(const Trace& plus, const std::vector<double>& minus);
double midpoint(const std::vector<double>& value);
double value_at(const Trace& trace, double time);

std::vector<Transition> transitions(const Trace& trace, double level);
std::vector<double> crossings(const Trace& trace, double level, bool rising);

// FREQUENCY
struct Frequency {
    size_t edges;
    double period;
    double freq;
    double jitter;   // rms deviation of single periods
};

Frequency frequency(const std::vector<double>& edges);

// PHASE
struct PhasePoint {
    double time;    // reference edge
    double error;   // feedback minus reference, seconds
};

struct Phase {
    size_t cycles;
    double start_error;     // absolute
    double mean_error;      // over the last cycles
    double wander;          // max minus min over the last cycles
    double final_error;
    double max_abs_error;
    std::vector<PhasePoint> points;
};

Phase phase(const std::vector<double>& reference, const std::vector<double>& feedback,
            double from, size_t last, double trace_start, double trace_end);

// TONE
struct Tone {
    double amplitude;
    double phase_deg;   // of cos(2 pi f t), with t from zero
    double mean;
    size_t periods;
};

Tone tone(const Trace& trace, double freq, double from, double to);

// PULSES
struct Pulses {
    size_t count;
    double min_width;
    double max_width;
    double mean_width;
};

Pulses pulses(const Trace& trace, double level);

}
