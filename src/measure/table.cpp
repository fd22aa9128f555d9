#include "table.h"

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = columns.find(name);
    if (found == columns.end())
        throw Error("column " + name + " was not read");
    return found->second;
}

bool parse_number(const char* begin, const char* end, double& value)
{
    if (begin != end && *begin == '+') {
        ++begin;
        if (begin != end && *begin == '-')
            return false;
    }
    if (begin == end)
        return false;
    double parsed = 0.0;
    auto result = std::from_chars(begin, end, parsed);
    if (result.ec == std::errc::result_out_of_range) {
        // from_chars refuses values below the normal range, which strtod rounds
        std::string copy(begin, end);
        char* stop = nullptr;
        parsed = std::strtod(copy.c_str(), &stop);
        if (stop != copy.c_str() + copy.size())
            return false;
    } else if (result.ec != std::errc() || result.ptr != end) {
        return false;
    }
    if (!std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

bool parse_number(const std::string& text, double& value)
{
    return parse_number(text.data(), text.data() + text.size(), value);
}

namespace {

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

// Split one line
void split(const std::string& text, size_t begin, size_t end, std::vector<std::pair<size_t, size_t>>& fields)
{
    fields.clear();
    size_t position = begin;
    while (position < end) {
        while (position < end && is_space(text[position]))
            ++position;
        if (position == end)
            break;
        size_t start = position;
        while (position < end && !is_space(text[position]))
            ++position;
        fields.emplace_back(start, position);
    }
}

}

Table parse_table(const std::string& text, const std::string& label,
                  const std::vector<std::string>& wanted)
{
    Table table;
    std::vector<std::pair<size_t, size_t>> fields;
    size_t position = 0;
    size_t line_number = 0;
    bool have_header = false;
    std::vector<std::vector<double>*> targets;

    while (position < text.size()) {
        size_t end = text.find('\n', position);
        if (end == std::string::npos)
            end = text.size();
        ++line_number;
        split(text, position, end, fields);
        position = end + 1;
        if (fields.empty())
            continue;

        // Header
        if (!have_header) {
            have_header = true;
            for (const auto& span : fields)
                table.names.push_back(text.substr(span.first, span.second - span.first));
            targets.assign(table.names.size(), nullptr);
            for (const auto& name : wanted) {
                size_t matches = 0;
                for (size_t index = 0; index < table.names.size(); ++index) {
                    if (table.names[index] == name) {
                        ++matches;
                        targets[index] = &table.columns[name];
                    }
                }
                if (matches == 0)
                    throw Error(label + ": no column named " + name);
                if (matches > 1)
                    throw Error(label + ": column name " + name + " is not unique");
            }
            continue;
        }

        // Data row
        if (fields.size() != table.names.size())
            throw Error(label + ":" + std::to_string(line_number) + ": " + std::to_string(fields.size()) +
                        " fields, expected " + std::to_string(table.names.size()));
        for (size_t index = 0; index < fields.size(); ++index) {
            const char* begin = text.data() + fields[index].first;
            const char* end = text.data() + fields[index].second;
            double value = 0.0;
            if (!parse_number(begin, end, value))
                throw Error(label + ":" + std::to_string(line_number) + ": field " + std::to_string(index + 1) +
                            " is not a finite number: " + std::string(begin, end));
            if (index == 0) {
                if (!table.time.empty() && value < table.time.back())
                    throw Error(label + ":" + std::to_string(line_number) + ": time goes backwards");
                table.time.push_back(value);
            }
            if (targets[index])
                targets[index]->push_back(value);
        }
    }

    if (!have_header)
        throw Error(label + ": empty table");
    if (table.time.empty())
        throw Error(label + ": no data rows");
    return table;
}

Table read_table(const std::string& path, const std::vector<std::string>& wanted)
{
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw Error("cannot open " + path);
    std::ostringstream buffer;
    buffer << input.rdbuf();
    if (input.bad())
        throw Error("cannot read " + path);
    return parse_table(buffer.str(), path, wanted);
}

}
