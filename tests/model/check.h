#pragma once

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

namespace check {

using Body = void (*)();

struct Case {
    const char* name;
    Body body;
};

std::vector<Case>& cases();
void fail(const char* file, int line, const std::string& message);

struct Register {
    Register(const char* name, Body body) { cases().push_back({name, body}); }
};

// Set from the command line before any case runs
extern std::string model_binary;
extern std::string work_dir;
extern std::string cases_dir;

template <typename T>
std::string show(const T& value)
{
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

}

#define TEST(name)                                               \
    static void name();                                          \
    static check::Register name##_register(#name, name);         \
    static void name()

#define CHECK(condition)                                         \
    do {                                                         \
        if (!(condition))                                        \
            check::fail(__FILE__, __LINE__, #condition);         \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                                        \
    do {                                                                                               \
        double actual_ = (actual);                                                                     \
        double expected_ = (expected);                                                                 \
        if (!(std::fabs(actual_ - expected_) <= (tolerance)))                                          \
            check::fail(__FILE__, __LINE__,                                                            \
                        std::string(#actual) + " = " + check::show(actual_) + ", expected " +          \
                            check::show(expected_) + " within " + check::show(tolerance));            \
    } while (0)

// The error must be the model's own and its message must hold the text given
#define CHECK_FAILS_WITH(statement, text)                                                   \
    do {                                                                                    \
        std::string message_;                                                               \
        bool thrown_ = false;                                                               \
        try {                                                                               \
            statement;                                                                      \
        } catch (const model::Error& error_) {                                              \
            thrown_ = true;                                                                 \
            message_ = error_.what();                                                       \
        }                                                                                   \
        if (!thrown_)                                                                       \
            check::fail(__FILE__, __LINE__, std::string("no error from ") + #statement);    \
        else if (message_.find(text) == std::string::npos)                                  \
            check::fail(__FILE__, __LINE__, "error \"" + message_ + "\" lacks \"" + (text) + "\""); \
    } while (0)
