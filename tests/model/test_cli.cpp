#include "common.h"
#include "linear.h"

#include <cstdlib>
#include <map>
#include <sys/wait.h>

namespace {

struct Result {
    int status = -1;
    std::vector<std::string> lines;
    std::vector<std::string> errors;
    std::map<std::string, double> figures;
    bool well_formed = true;

    double operator[](const std::string& name) const
    {
        auto found = figures.find(name);
        return found == figures.end() ? std::nan("") : found->second;
    }
};

std::string quote(const std::string& word)
{
    std::string result = "'";
    for (char c : word)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

Result run(const std::vector<std::string>& arguments)
{
    static int counter = 0;
    std::string stem = check::work_dir + "/cli" + std::to_string(++counter);
    std::string command = quote(check::model_binary);
    for (const auto& word : arguments)
        command += " " + quote(word);
    command += " >" + quote(stem + ".out") + " 2>" + quote(stem + ".err");

    Result result;
    int status = std::system(command.c_str());
    if (status != -1 && WIFEXITED(status))
        result.status = WEXITSTATUS(status);
    result.lines = read_lines(stem + ".out");
    result.errors = read_lines(stem + ".err");
    for (const auto& line : result.lines) {
        size_t equals = line.find(" = ");
        double value = 0.0;
        if (equals == std::string::npos || line.find(' ') != equals ||
            !model::parse_number(line.substr(equals + 3), value)) {
            result.well_formed = false;
            continue;
        }
        result.figures[line.substr(0, equals)] = value;
    }
    return result;
}

bool succeeded(const Result& result)
{
    return result.status == 0 && result.errors.empty() && result.well_formed && !result.lines.empty();
}

bool failed_with(const Result& result, const std::string& text)
{
    return result.status == 1 && result.lines.empty() && result.errors.size() == 1 &&
           result.errors[0].find(text) != std::string::npos;
}

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = check::work_dir + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// Band N rises at its own gain through the window
std::string steeper_band(const std::string& text, int band, double gain)
{
    std::string values;
    double base = 5200e6 - 35e6 * band;
    for (double v : {0.0, 0.3, 0.6, 0.9, 1.2})
        values += " " + std::to_string(base + gain * (v - 0.7));
    values += " " + std::to_string(base + gain * 0.5 + 20e6) + " " + std::to_string(base + gain * 0.5 - 30e6);
    std::string key = "tuning_band_" + std::to_string(band) + "_hz";
    return replace_line(text, key, key + " =" + values);
}

}

// RUN
TEST(cli_run_prints_figures_and_dump)
{
    std::string dump = check::work_dir + "/dump.txt";
    Result result = run({"run", test_params_path(), "--stop-us", "7", "--force-icp", "2", "--dump", dump});
    CHECK(succeeded(result));
    CHECK(result["band"] == 6);
    CHECK(result["icp_code"] == 2);
    CHECK(result["lock"] == 1);
    CHECK(result["cold_lock_us"] > 1.0 && result["cold_lock_us"] < 6.0);
    CHECK_NEAR(result["stop_us"], 7.0, 1e-9);

    auto lines = read_lines(dump);
    CHECK(lines.size() > 100);
    if (lines.empty())
        return;
    CHECK(lines[0] == "time_s phase_error_s vctrl_v band lock wide");
    std::istringstream last(lines.back());
    double time = 0, error = 0, vctrl = 0, band = 0, lock = 0, wide = 0;
    CHECK(static_cast<bool>(last >> time >> error >> vctrl >> band >> lock >> wide));
    CHECK(time > 6.9e-6 && band == 6 && lock == 1 && wide == 0);
    CHECK_NEAR(error, 20e-12, 2e-12);
}

TEST(cli_run_rejects_bad_input)
{
    std::string params = test_params_path();
    std::string text = read_text(params);
    std::string garbled = write_file("garbled.txt", replace_line(text, "filter_c1_f", "filter_c1_f = 40p"));
    int line = line_of(text, "filter_c1_f");
    CHECK(failed_with(run({"run", garbled}), "garbled.txt:" + std::to_string(line) + ": filter_c1_f: not a number"));
    CHECK(failed_with(run({"run", check::work_dir + "/absent.txt"}), "cannot open"));
    CHECK(failed_with(run({"run", params, "--gap", "3"}), "option --gap needs 2 numbers"));
    CHECK(failed_with(run({"run", params, "--gap", "3:x"}), "option --gap needs 2 numbers"));
    CHECK(failed_with(run({"run", params, "--force-band", "16"}), "--force-band needs a whole number"));
    CHECK(failed_with(run({"run", params, "--force-icp", "4"}), "--force-icp needs a whole number"));
    CHECK(failed_with(run({"run", params, "--stop-us", "5", "--stop-us", "6"}), "given twice"));
    CHECK(failed_with(run({"run", params, "--speed"}), "unknown option --speed"));
    CHECK(failed_with(run({"run", params, "--step-ps", "30"}), "--step-ps needs --preset"));
    CHECK(failed_with(run({"run", params, "--preset", "6:0.8", "--grid-latency-ps", "250"}),
                      "--grid-latency-ps needs --step-ps"));
    CHECK(failed_with(run({"run", params, "--preset", "6:0.8", "--step-ps", "930", "--clk-ctl-delay-ps", "3300"}),
                      "add up to less than half a reference period"));
    CHECK(failed_with(run({"run"}), "run takes the parameter files of one process"));
    CHECK(failed_with(run({}), "usage"));
}

TEST(cli_run_monitor)
{
    std::string params = test_params_path();
    Result locked = run({"run", params, "--stop-us", "40", "--clear-every", "6:96"});
    CHECK(succeeded(locked));
    CHECK(locked["freq_flags"] == 0 && locked["phase_flags"] == 0);
    CHECK(locked["fcount"] >= 511 && locked["fcount"] <= 513);

    // A 1% error flagged within two windows, a 1% window being 5.12 counts off
    for (const char* error : {"1:8", "-1:8"}) {
        Result flagged = run({"run", params, "--stop-us", "40", "--freq-error", error});
        CHECK(succeeded(flagged));
        CHECK(flagged["freq_flag_us"] > 0.0 && flagged["freq_flag_us"] <= 13.2);
        CHECK(std::fabs(flagged["fcount"] - 512) >= 4 && std::fabs(flagged["fcount"] - 512) <= 6);
    }

    CHECK(failed_with(run({"run", params, "--freq-error", "-100:5"}), "option --freq-error needs"));
    CHECK(failed_with(run({"run", params, "--clear-every", "6:0"}), "option --clear-every needs"));
    CHECK(failed_with(run({"run", params, "--write-after-lock", "1:8:300"}), "a register write after lock needs"));
}

// LINEAR
TEST(cli_linear_explicit_values)
{
    Result result = run({"linear", "--icp-a", "500e-6", "--kvco-hz-v", "110e6", "--r1-ohm", "16e3", "--c1-f", "40e-12",
                         "--c2-f", "0.35e-12", "--r3-ohm", "2e3", "--c3-f", "0.3e-12", "--f-ref-hz", "155.52e6",
                         "--divide", "32", "--delay-s", "1e-9"});
    CHECK(succeeded(result));
    model::LinearLoop loop{500e-6, 110e6, 16e3, 40e-12, 0.35e-12, 2e3, 0.3e-12, 155.52e6, 32, 1e-9};
    auto expected = model::analyse(loop);
    CHECK_NEAR(result["phase_margin_deg"], expected.phase_margin_deg, 1e-6);
    CHECK_NEAR(result["bandwidth_mhz"], expected.bandwidth_hz * 1e-6, 1e-6);
    CHECK_NEAR(result["delay_ns"], 0.5e9 / 155.52e6 + 1.0, 1e-6);

    CHECK(failed_with(run({"linear", "--icp-a", "500e-6"}), "needs --kvco-hz-v"));
    CHECK(failed_with(run({"linear", test_params_path(), "--icp-a", "500e-6"}), "does not go with a parameter file"));
}

TEST(cli_linear_band_at_lock_point)
{
    Result result = run({"linear", test_params_path(), "--band", "7"});
    CHECK(succeeded(result));
    CHECK_NEAR(result["kvco_mhz_v"], 110.0, 1e-6);
    CHECK_NEAR(result["icp_ua"], 500.0, 1e-6);
    CHECK_NEAR(result["vctrl_lock_v"], 0.7 + (4.97664e9 - 4.955e9) / 110e6, 1e-6);
    CHECK(failed_with(run({"linear", test_params_path(), "--band", "3"}), "does not reach"));
}

TEST(cli_linear_picks_worst_band_in_both_orders)
{
    std::string text = read_text(test_params_path());
    for (int steep : {6, 7}) {
        int other = steep == 6 ? 7 : 6;
        std::string path = write_file("steep" + std::to_string(steep) + ".txt", steeper_band(text, steep, 170e6));
        Result result = run({"linear", path});
        CHECK(succeeded(result));
        CHECK(result["bands_in_window"] == 2);
        Result steep_band = run({"linear", path, "--band", std::to_string(steep)});
        Result other_band = run({"linear", path, "--band", std::to_string(other)});
        CHECK(steep_band["phase_margin_deg"] < other_band["phase_margin_deg"]);
        CHECK(result["phase_margin_band"] == steep);
        CHECK_NEAR(result["phase_margin_deg"], steep_band["phase_margin_deg"], 1e-9);

        // The steep band's bandwidth lies nearer 5 MHz
        CHECK(result["bandwidth_band"] == steep);
        CHECK_NEAR(result["bandwidth_mhz"], steep_band["bandwidth_mhz"], 1e-9);
    }
}
