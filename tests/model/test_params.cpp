#include "common.h"

using model::parse_params;

// GOOD FILE
TEST(params_read_every_key)
{
    auto params = test_params();
    CHECK(params.corner == "tt");
    CHECK(params.divide == 32);
    CHECK_NEAR(params.f_ref_hz, 155.52e6, 1e-3);
    CHECK_NEAR(params.window_low_v, 0.3, 0.0);
    CHECK_NEAR(params.window_high_v, 1.1, 0.0);
    CHECK(params.tuning_vctrl_v.size() == 7);
    CHECK(params.tuning_band_hz[15].size() == 7);
    CHECK_NEAR(params.tuning_band_hz[15][1], 4.631e9, 1.0);
    CHECK_NEAR(params.tuning_drift_ppm_k, -130, 0.0);
    CHECK(params.pump_dn_a.size() == 7);
    CHECK_NEAR(params.filter_r1_ohm, 16e3, 0.0);
    CHECK_NEAR(params.filter_c3_f, 0.3e-12, 0.0);
    CHECK_NEAR(params.pfd_offset_s, 20e-12, 0.0);
    CHECK_NEAR(params.comparator_dn_s, 60e-12, 0.0);
}

TEST(params_accept_comments_and_blank_lines)
{
    std::string text = read_text(test_params_path());
    text = replace_line(text, "divide", "divide = 32   # oscillator to fb\n\n   \t");
    auto params = parse_params("# head\n" + text, "t");
    CHECK(params.divide == 32);
}

TEST(params_take_a_subset_of_bands)
{
    std::string text = read_text(test_params_path());
    for (int band = 1; band < 16; ++band)
        if (band != 9)
            text = replace_line(text, "tuning_band_" + std::to_string(band) + "_hz", "");
    auto params = parse_params(text, "t");
    CHECK(!params.tuning_band_hz[0].empty());
    CHECK(!params.tuning_band_hz[9].empty());
    CHECK(params.tuning_band_hz[5].empty());
}

// BAD FILES
TEST(params_missing_key_fails)
{
    std::string text = read_text(test_params_path());
    CHECK_FAILS_WITH(parse_params(replace_line(text, "filter_c2_f", ""), "t"), "missing key filter_c2_f");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "corner", ""), "t"), "missing key corner");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "pump_hold_vint_ohm", ""), "t"), "missing key pump_hold_vint_ohm");
    std::string no_bands = text;
    for (int band = 0; band < 16; ++band)
        no_bands = replace_line(no_bands, "tuning_band_" + std::to_string(band) + "_hz", "");
    CHECK_FAILS_WITH(parse_params(no_bands, "t"), "missing key tuning_band_N_hz");
}

TEST(params_repeated_key_fails)
{
    std::string text = read_text(test_params_path());
    int first = line_of(text, "divide");
    std::string repeated = text + "divide = 32\n";
    int count = 0;
    for (char c : text)
        count += c == '\n';
    CHECK_FAILS_WITH(parse_params(repeated, "t"),
                     "t:" + std::to_string(count + 1) + ": divide repeats line " + std::to_string(first));
    std::string band_twice = text + "tuning_band_3_hz = 1 2 3 4 5 6 7\n";
    CHECK_FAILS_WITH(parse_params(band_twice, "t"), "tuning_band_3_hz repeats");
}

TEST(params_unknown_key_fails)
{
    std::string text = read_text(test_params_path());
    int line = line_of(text, "filter_c3_f");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "filter_c3_f", "filter_c3_f = 0.3e-12\nfilter_c4_f = 1e-12"), "t"),
                     "t:" + std::to_string(line + 1) + ": unknown key filter_c4_f");
    CHECK_FAILS_WITH(parse_params(text + "tuning_band_16_hz = 1 2 3 4 5 6 7\n", "t"), "unknown key tuning_band_16_hz");
    CHECK_FAILS_WITH(parse_params(text + "tuning_band_07_hz = 1 2 3 4 5 6 7\n", "t"), "unknown key tuning_band_07_hz");
    CHECK_FAILS_WITH(parse_params(text + "just words\n", "t"), "expected name = value");
    CHECK_FAILS_WITH(parse_params(text + "two names = 1\n", "t"), "expected one name");
}

TEST(params_garbled_number_fails)
{
    std::string text = read_text(test_params_path());
    int line = line_of(text, "filter_r1_ohm");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "filter_r1_ohm", "filter_r1_ohm = 16e3x"), "t"),
                     "t:" + std::to_string(line) + ": filter_r1_ohm: not a number: 16e3x");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "pump_up_a", "pump_up_a = 5e-4 5e-4 nan 5e-4 5e-4 3e-4 0"), "t"),
                     "not a number: nan");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "temp_c", "temp_c = 1,5"), "t"), "not a number: 1,5");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "divide", "divide = 32.5"), "t"), "whole number");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "filter_c1_f", "filter_c1_f = -40e-12"), "t"), "must be positive");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "corner", "corner = t-t"), "t"), "not a word");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "divide", "divide ="), "t"), "divide has no value");
}

TEST(params_wrong_count_fails)
{
    std::string text = read_text(test_params_path());
    int band_line = line_of(text, "tuning_band_4_hz");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "tuning_band_4_hz", "tuning_band_4_hz = 5e9 5e9 5e9 5e9 5e9 5e9"), "t"),
                     "t:" + std::to_string(band_line) + ": tuning_band_4_hz has 6 values, the grid has 7");
    int pump_line = line_of(text, "pump_dn_a");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "pump_dn_a", "pump_dn_a = 0 3e-4 5e-4 5e-4 5e-4 5e-4 5e-4 5e-4"), "t"),
                     "t:" + std::to_string(pump_line) + ": pump_dn_a has 8 values");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "window_v", "window_v = 0.3 1.1 1.2"), "t"), "window_v takes 2 values");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "filter_r3_ohm", "filter_r3_ohm = 2e3 2e3"), "t"),
                     "filter_r3_ohm takes 1 value, got 2");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "pump_vctrl_v", "pump_vctrl_v = 0 1 1.8"), "t"), "at least 4 values");
}

TEST(params_non_increasing_grid_fails)
{
    std::string text = read_text(test_params_path());
    int line = line_of(text, "tuning_vctrl_v");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "tuning_vctrl_v", "tuning_vctrl_v = 0 0.3 0.6 0.6 1.2 1.5 1.8"), "t"),
                     "t:" + std::to_string(line) + ": tuning_vctrl_v: grid does not increase at value 4");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "pump_vctrl_v", "pump_vctrl_v = 0 0.1 0.3 0.2 1.5 1.7 1.8"), "t"),
                     "pump_vctrl_v: grid does not increase");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "window_v", "window_v = 1.1 0.3"), "t"), "high end");
}

TEST(params_missing_file_fails)
{
    CHECK_FAILS_WITH(model::read_params(check::work_dir + "/no_such_params.txt"), "cannot open");
}

// TRACKING PATH AND PUMP CODE
TEST(params_read_the_tracking_path)
{
    auto params = test_params();
    CHECK(params.track_code_v.size() == 32);
    CHECK_NEAR(params.track_code_v[16], 0.714, 0.0);
    CHECK_NEAR(params.track_tau_s, 10e-6, 0.0);
    CHECK_NEAR(params.track_offset_hz.back(), 43.6e6, 0.0);
    CHECK_NEAR(params.vint_low_v, 0.45, 0.0);
    CHECK_NEAR(params.vint_high_v, 0.95, 0.0);
    CHECK_NEAR(params.pump_code_ratio[3], 1.125, 0.0);
}

TEST(params_bad_tracking_lines_fail)
{
    std::string text = read_text(test_params_path());
    CHECK_FAILS_WITH(parse_params(replace_line(text, "track_code_v", "track_code_v = 0.25 0.5"), "t"),
                     "track_code_v takes 32 values, got 2");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "vint_window_v", "vint_window_v = 0.95 0.45"), "t"),
                     "high level must lie above the low level");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "pump_code_ratio", "pump_code_ratio = 0.75 1 1.125"), "t"),
                     "pump_code_ratio takes 4 values, got 3");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "track_offset_hz", "track_offset_hz = 0 1e6"), "t"),
                     "track_offset_hz has 2 values, the grid has 3");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "track_mid_v", "track_mid_v = 1.3"), "t"),
                     "track_mid_v lies outside track_vtrack_v");
    CHECK_FAILS_WITH(parse_params(replace_line(text, "track_tau_s", ""), "t"), "missing key track_tau_s");
}
