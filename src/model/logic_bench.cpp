#include "cases.h"

#include <chrono>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <string>
#include <vector>

using namespace model;

namespace {

const char* figure_names[] = {"band", "searches", "cold_lock_us", "relock_us", "vctrl_peak_v", "wide_reads_after_lock",
                              "freq_flag_us", "freq_flags", "phase_flags", "fcount"};

}

int main(int argc, char** argv)
{
    std::string params_dir;
    std::vector<std::string> paths;
    for (int index = 1; index < argc; ++index) {
        if (std::strcmp(argv[index], "--params-dir") == 0 && index + 1 < argc)
            params_dir = argv[++index];
        else
            paths.push_back(argv[index]);
    }
    if (paths.empty()) {
        std::fprintf(stderr, "usage: logic_bench [--params-dir DIR] CASE...\n");
        return 2;
    }

    int failures = 0;
    int broken = 0;
    for (const auto& path : paths) {
        std::clock_t start = std::clock();
        try {
            CaseFile file = read_case(path, params_dir);
            CaseResult result = run_case(file);
            int failed = 0;
            for (const auto& check : result.checks)
                failed += check.passed ? 0 : 1;
            failures += failed;
            double seconds = double(std::clock() - start) / CLOCKS_PER_SEC;

            std::printf("%-28s %s  %zu checks, %d failed, %.2f s cpu,", file.name.c_str(), failed ? "FAIL" : "pass",
                        result.checks.size(), failed, seconds);
            for (const char* name : figure_names)
                if (result.figures.has(name))
                    std::printf(" %s %.4g", name, result.figures.get(name));
            std::printf("\n");
            for (const auto& check : result.checks)
                if (!check.passed)
                    std::printf("    %s: %s\n", check.text.c_str(), check.detail.c_str());
        } catch (const std::exception& error) {
            ++broken;
            ++failures;
            std::printf("%-28s could not run: %s\n", path.c_str(), error.what());
        }
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", paths.size() - size_t(broken));
    if (broken)
        return 2;
    return failures ? 1 : 0;
}
