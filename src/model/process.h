#pragma once

#include "params.h"

#include <string>
#include <vector>

namespace model {

// Parameter files of one process, each measured at its own temperature. With one
// file every value stays at that file's temperature and only the tuning table moves,
// by tuning_drift_ppm_k. With more, every value is linear in temperature between the
// two files around it, and a temperature outside the files is an error.
class Process {
public:
    explicit Process(const Params& params);
    Process(const std::vector<Params>& files, const std::vector<std::string>& labels);

    static Process read(const std::vector<std::string>& paths);

    const Params& home() const { return home_; }                   // first file named
    const std::vector<Params>& files() const { return files_; }    // by temperature
    bool single() const { return files_.size() == 1; }
    double low_c() const { return files_.front().temp_c; }
    double high_c() const { return files_.back().temp_c; }
    void check_range(double temp_c) const;

    // Files on either side of temp_c and the weight of the upper one
    struct Span {
        size_t low;
        size_t high;
        double weight;
    };
    Span span(double temp_c) const;

    // Every value at temp_c, the upper file's tables resampled onto the lower file's grids
    Params at(double temp_c) const;

private:
    Params home_;
    std::vector<Params> files_;
};

}
