#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace synth {

class Random {
public:
    explicit Random(uint64_t seed) : state(seed) {}
    double uniform();   // in [0, 1)

private:
    uint64_t state;
};

struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
};

// Time points from start to stop with steps drawn between the two limits
std::vector<double> grid(double start, double stop, double min_step, double max_step, uint64_t seed);

// Clock with linear ramps of the given rise time centred on each edge
Pwl clock(const std::vector<double>& rising, const std::vector<double>& falling, double rise, double low,
          double high, bool start_high = false);

std::vector<double> periodic(double first, double period, size_t count);
std::vector<double> sample(const Pwl& wave, const std::vector<double>& time);

std::string table_text(const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns);
std::string write_file(const std::string& name, const std::string& text);

}
