#include "check.h"

#include <cstdio>
#include <exception>

namespace check {

std::string model_binary;
std::string work_dir;
std::string cases_dir;

namespace {
int failures_in_case = 0;
}

std::vector<Case>& cases()
{
    static std::vector<Case> list;
    return list;
}

void fail(const char* file, int line, const std::string& message)
{
    ++failures_in_case;
    std::printf("  %s:%d: %s\n", file, line, message.c_str());
}

int run_all()
{
    int passed = 0;
    int failed = 0;
    for (const auto& entry : cases()) {
        failures_in_case = 0;
        try {
            entry.body();
        } catch (const std::exception& error) {
            fail(__FILE__, __LINE__, std::string("exception: ") + error.what());
        }
        if (failures_in_case == 0) {
            ++passed;
        } else {
            ++failed;
            std::printf("FAIL %s\n", entry.name);
        }
    }
    std::printf("model: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: run_tests MODEL_BINARY WORK_DIR CASES_DIR\n");
        return 2;
    }
    check::model_binary = argv[1];
    check::work_dir = argv[2];
    check::cases_dir = argv[3];
    return check::run_all();
}
