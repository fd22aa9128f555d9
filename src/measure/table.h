#pragma once

#include <cstddef>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

struct Table {
    std::vector<std::string> names;
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;   // wanted columns only

    const std::vector<double>& column(const std::string& name) const;
};

// Every field is checked, but only the wanted columns are kept, because long
// transients with many saved vectors would otherwise fill the memory.
Table parse_table(const std::string& text, const std::string& label,
                  const std::vector<std::string>& wanted);
Table read_table(const std::string& path, const std::vector<std::string>& wanted);

bool parse_number(const char* begin, const char* end, double& value);
bool parse_number(const std::string& text, double& value);

}
