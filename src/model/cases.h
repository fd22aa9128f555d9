#pragma once

#include "loop.h"
#include "params.h"
#include "process.h"

#include <string>
#include <vector>

namespace model {

// A frequency given outright, as the nominal target, or against a band's
// frequency at vsearch: "band B X" is f(B, vsearch) plus X mean band steps
struct TargetSpec {
    enum class Kind { nominal, absolute, band } kind = Kind::nominal;
    double hz = 0.0;
    int band = 0;
    double steps = 0.0;
};

struct Expectation {
    int line;
    std::string name;
    std::string relation;              // =, <=, >=, in
    std::vector<std::string> values;
};

struct CaseFile {
    std::string path;
    std::string name;
    std::vector<std::string> params_paths;   // one process, one file for each temperature
    TargetSpec target;
    std::string force_band;            // empty, a code or "rule"
    bool has_ref_step = false;
    double ref_step_at_us = 0.0;
    TargetSpec ref_step_target;
    Stimulus stimulus;                 // target and forced band filled in at run time
    std::vector<Expectation> expectations;
};

CaseFile read_case(const std::string& path, const std::string& params_dir);

// Outcome of one check
struct CheckResult {
    std::string text;
    bool passed;
    std::string detail;
};

struct CaseResult {
    Figures figures;
    std::vector<CheckResult> checks;
};

CaseResult run_case(const CaseFile& file);

// Band the search picks by the design rule: the largest code whose frequency at
// vsearch is at or above the target, or -1 when the target lies beyond the bank
int search_rule(const Process& process, double target_hz, double temp_c);

}
