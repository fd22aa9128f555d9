#include "cases.h"
#include "common.h"
#include "filter.h"
#include "loop.h"
#include "process.h"
#include "tuning.h"

#include <fstream>

using model::Process;
using model::Tuning;

namespace {

// FILES AT -40 AND 60 C
// The hot file's pump gives 600 uA where the cold one gives 500 uA, R1 is 20k against 16k,
// the clamp 1.02 V against 1.12 V, the vint hold path 800 ohm against 620 ohm, the fb-late
// threshold 80 ps against 60 ps, the divider latency 0.3 ns against 0.2 ns, and every band runs
// 100 MHz lower. Neither file drifts.
std::string cold_text()
{
    std::string text = read_text(test_params_path());
    text = replace_line(text, "temp_c", "temp_c = -40");
    return replace_line(text, "tuning_drift_ppm_k", "tuning_drift_ppm_k = 0");
}

std::string hot_text()
{
    std::string text = cold_text();
    text = replace_line(text, "temp_c", "temp_c = 60");
    text = replace_line(text, "pump_up_a", "pump_up_a = 600e-6 600e-6 600e-6 600e-6 600e-6 360e-6 0");
    text = replace_line(text, "filter_r1_ohm", "filter_r1_ohm = 20e3");
    text = replace_line(text, "pump_clamp_v", "pump_clamp_v = 1.02");
    text = replace_line(text, "pump_hold_vint_ohm", "pump_hold_vint_ohm = 800");
    text = replace_line(text, "comparator_up_s", "comparator_up_s = 80e-12");
    text = replace_line(text, "divider_latency_s", "divider_latency_s = 0.3e-9");
    model::Params cold = model::parse_params(cold_text(), "cold");
    for (int band = 0; band < 16; ++band) {
        std::string line = "tuning_band_" + std::to_string(band) + "_hz =";
        for (double hz : cold.tuning_band_hz[band])
            line += " " + check::show(hz - 100e6);
        text = replace_line(text, "tuning_band_" + std::to_string(band) + "_hz", line);
    }
    return text;
}

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = check::work_dir + "/" + name;
    std::ofstream(path) << text;
    return path;
}

Process pair()
{
    return Process({model::parse_params(cold_text(), "cold"), model::parse_params(hot_text(), "hot")}, {"cold", "hot"});
}

}

// INTERPOLATION
TEST(process_midway_values)
{
    Process process = pair();
    model::Params at = process.at(10.0);   // halfway from -40 to 60
    CHECK_NEAR(at.temp_c, 10.0, 0.0);
    CHECK_NEAR(at.filter_r1_ohm, 18e3, 1e-9);
    CHECK_NEAR(at.pump_clamp_v, 1.07, 1e-12);
    CHECK_NEAR(at.pump_hold_vint_ohm, 710.0, 1e-9);
    CHECK_NEAR(at.comparator_up_s, 70e-12, 1e-24);
    CHECK_NEAR(at.comparator_dn_s, 60e-12, 1e-24);
    CHECK_NEAR(at.divider_latency_s, 0.25e-9, 1e-21);
    CHECK_NEAR(at.pump_up_a[3], 550e-6, 1e-15);
    CHECK_NEAR(at.pump_up_a[5], 330e-6, 1e-15);
    CHECK_NEAR(at.tuning_band_hz[6][2], 4.929e9, 1e-3);

    model::Pump pump(process.at(35.0));    // three quarters of the way
    CHECK_NEAR(pump.up(0.7), 575e-6, 1e-15);
    CHECK_NEAR(pump.down(0.7), 500e-6, 1e-15);
    CHECK_NEAR(model::filter_values(process.at(35.0)).r1_ohm, 19e3, 1e-9);
    CHECK_NEAR(model::filter_values(process.at(35.0)).hold_vint_ohm, 755.0, 1e-9);
}

TEST(process_tuning_between_files)
{
    Tuning tuning(pair());
    CHECK_NEAR(tuning.frequency(6, 0.7, -40.0), 4.99e9, 1.0);
    CHECK_NEAR(tuning.frequency(6, 0.7, 10.0), 4.94e9, 1.0);
    CHECK_NEAR(tuning.frequency(6, 0.7, 35.0), 4.915e9, 1.0);
    CHECK_NEAR(tuning.frequency(6, 0.7, 60.0), 4.89e9, 1.0);
    CHECK_NEAR(tuning.slope(6, 0.7, 10.0), 110e6, 1.0);
    CHECK_FAILS_WITH(tuning.frequency(6, 0.7, 61.0), "outside the parameter files");
    CHECK_FAILS_WITH(tuning.frequency(6, 0.7, -41.0), "outside the parameter files");

    // Band 6 reaches 4.97664 GHz at vsearch (0.86 V) at -40 C only, so the rule picks 6 there and 5 at 10 C
    CHECK(model::search_rule(pair(), 4.97664e9, -40.0) == 6);
    CHECK(model::search_rule(pair(), 4.97664e9, 10.0) == 5);
}

TEST(process_files_in_any_order)
{
    Process process({model::parse_params(hot_text(), "hot"), model::parse_params(cold_text(), "cold")},
                    {"hot", "cold"});
    CHECK_NEAR(process.home().temp_c, 60.0, 0.0);
    CHECK_NEAR(process.low_c(), -40.0, 0.0);
    CHECK_NEAR(process.at(10.0).filter_r1_ohm, 18e3, 1e-9);
}

TEST(process_one_file_keeps_its_drift)
{
    auto params = test_params();
    Process process(params);
    CHECK(process.single());
    CHECK_NEAR(process.at(90.0).filter_r1_ohm, params.filter_r1_ohm, 0.0);
    CHECK_NEAR(process.at(90.0).temp_c, 27.0, 0.0);
    Tuning tuning(process);
    CHECK_NEAR(tuning.frequency(6, 0.7, 37.0), 4.99e9 * (1.0 - 130e-6 * 10.0), 1e-3);
}

// THE LOOP BETWEEN FILES
TEST(process_loop_and_case_between_files)
{
    std::string cold = write_file("process_cold.txt", cold_text());
    std::string hot = write_file("process_hot.txt", hot_text());
    model::Stimulus stimulus;
    stimulus.temp_c = 10.0;
    auto figures = model::run_loop(Process::read({cold, hot}), stimulus, nullptr);
    CHECK(figures.get("lock") == 1.0);
    CHECK(figures.get("band") == 5.0);

    std::string path = write_file("process_two_files.case", "params = process_cold.txt process_hot.txt\n"
                                                            "temp_c = 10\ntemp_ramp = 3 -40 5\n\n"
                                                            "expect band = start_rule\nexpect lock = reach\n");
    auto file = model::read_case(path, "");
    CHECK(file.params_paths.size() == 2);
    auto result = model::run_case(file);
    for (const auto& check : result.checks)
        if (!check.passed)
            check::fail(__FILE__, __LINE__, check.text + ": " + check.detail);
    CHECK(result.figures.get("temp_final_c") == -40.0);
}

// BAD SECOND FILES
TEST(process_bad_second_file_fails)
{
    std::string cold = write_file("process_cold.txt", cold_text());
    CHECK_FAILS_WITH(Process::read({cold, check::work_dir + "/process_absent.txt"}), "cannot open");

    std::string text = hot_text();
    int line = line_of(text, "filter_c1_f");
    std::string garbled = write_file("process_garbled.txt", replace_line(text, "filter_c1_f", "filter_c1_f = 40p"));
    CHECK_FAILS_WITH(Process::read({cold, garbled}),
                     "process_garbled.txt:" + std::to_string(line) + ": filter_c1_f: not a number");
    std::string cut = write_file("process_cut.txt", replace_line(text, "comparator_dn_s", ""));
    CHECK_FAILS_WITH(Process::read({cold, cut}), "process_cut.txt: missing key comparator_dn_s");

    std::string twin = write_file("process_twin.txt", replace_line(text, "temp_c", "temp_c = -40"));
    CHECK_FAILS_WITH(Process::read({cold, twin}), "are both at -40 C");
    std::string other = write_file("process_other.txt", replace_line(text, "corner", "corner = ss"));
    CHECK_FAILS_WITH(Process::read({cold, other}), "process_other.txt: corner differs");
    std::string fewer = write_file("process_fewer.txt", replace_line(text, "tuning_band_4_hz", ""));
    CHECK_FAILS_WITH(Process::read({cold, fewer}), "band 4 is measured in one file");

    model::Stimulus hotter;
    hotter.temp_c = 10.0;
    hotter.ramps.push_back({3e-6, 80.0, 5e-6});
    std::string hot = write_file("process_hot.txt", hot_text());
    CHECK_FAILS_WITH(model::run_loop(Process::read({cold, hot}), hotter, nullptr), "80 C lies outside");
}
