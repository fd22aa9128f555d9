#pragma once

#include "check.h"
#include "params.h"

#include <fstream>
#include <sstream>
#include <string>

inline std::string test_params_path()
{
    return check::cases_dir + "/model_test_params.txt";
}

inline std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

inline model::Params test_params()
{
    return model::read_params(test_params_path());
}

// Line number (from 1) of the first line that starts with the key
inline int line_of(const std::string& text, const std::string& key)
{
    std::istringstream input(text);
    std::string line;
    for (int number = 1; std::getline(input, line); ++number)
        if (line.compare(0, key.size() + 1, key + " ") == 0)
            return number;
    return -1;
}

inline std::string replace_line(const std::string& text, const std::string& key, const std::string& replacement)
{
    std::istringstream input(text);
    std::string out;
    std::string line;
    while (std::getline(input, line)) {
        if (line.compare(0, key.size() + 1, key + " ") == 0)
            out += replacement.empty() ? std::string() : replacement + "\n";
        else
            out += line + "\n";
    }
    return out;
}
