// ------------------------------------------------------------------------------------------------
// raw.cpp: ngspice raw and wrdata files
// ------------------------------------------------------------------------------------------------

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

#include "measure/measure.hpp"

namespace fracn::measure {

namespace {

std::string lower(std::string text) {
    for (auto& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// ngspice's v(x) as x, x#branch as i(x)
std::string normal_name(const std::string& name) {
    auto text = lower(name);
    const std::string branch = "#branch";
    if (text.size() > branch.size() && text.compare(text.size() - branch.size(), branch.size(), branch) == 0)
        return "i(" + text.substr(0, text.size() - branch.size()) + ")";
    if (text.size() > 3 && text.compare(0, 2, "v(") == 0 && text.back() == ')')
        return text.substr(2, text.size() - 3);
    return text;
}

std::string read_file(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Unmeasured(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

long whole_number(const std::string& text, const std::string& path, const std::string& key) {
    const auto value = trim(text);
    char* end = nullptr;
    const long number = std::strtol(value.c_str(), &end, 10);
    if (value.empty() || *end != '\0' || number < 0) throw Unmeasured(path + ": bad " + key + " '" + value + "'");
    return number;
}

double real_number(const std::string& text, const std::string& path) {
    char* end = nullptr;
    const double number = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0') throw Unmeasured(path + ": '" + text + "' is not a number");
    return number;
}

// next whitespace-delimited token of an ascii block
bool next_token(const std::string& data, std::size_t& at, std::string& token) {
    while (at < data.size() && std::isspace(static_cast<unsigned char>(data[at]))) ++at;
    if (at >= data.size()) return false;
    const auto start = at;
    while (at < data.size() && !std::isspace(static_cast<unsigned char>(data[at]))) ++at;
    token = data.substr(start, at - start);
    return true;
}

// only another plot or blanks may follow the first plot
void check_tail(const std::string& data, std::size_t at, const std::string& path) {
    while (at < data.size() && std::isspace(static_cast<unsigned char>(data[at]))) ++at;
    if (at < data.size() && data.compare(at, 6, "Title:") != 0)
        throw Unmeasured(path + ": unexpected data after the first plot");
}

}  // namespace

// ------------------------------------------------------------------------------------------------
// Raw files
// ------------------------------------------------------------------------------------------------

Raw read_raw(const std::string& path) {
    const auto data = read_file(path);
    Raw raw;
    long variables = -1, points = -1;
    bool binary = false, found_data = false, have_flags = false;
    std::size_t at = 0;

    // header
    while (at < data.size()) {
        auto end = data.find('\n', at);
        if (end == std::string::npos) break;
        const auto line = data.substr(at, end - at);
        at = end + 1;
        if (trim(line).empty()) continue;

        const auto colon = line.find(':');
        if (colon == std::string::npos) throw Unmeasured(path + ": garbled header line '" + line + "'");
        const auto key = line.substr(0, colon), value = line.substr(colon + 1);

        if (key == "Title" || key == "Date" || key == "Plotname" || key == "Command" || key == "Option") {
            continue;
        } else if (key == "Flags") {
            std::istringstream words(value);
            std::string flag;
            while (words >> flag) {
                if (flag == "complex") raw.complex = true;
                else if (flag != "real" && flag != "padded") throw Unmeasured(path + ": unknown flag '" + flag + "'");
            }
            have_flags = true;
        } else if (key == "No. Variables") {
            variables = whole_number(value, path, key);
        } else if (key == "No. Points") {
            points = whole_number(value, path, key);
        } else if (key == "Variables") {
            if (variables <= 0) throw Unmeasured(path + ": variables listed before their count");
            for (long index = 0; index < variables; ++index) {
                end = data.find('\n', at);
                if (end == std::string::npos) throw Unmeasured(path + ": the variable list ends early");
                std::istringstream fields(data.substr(at, end - at));
                at = end + 1;
                long number = -1;
                std::string name, type;
                if (!(fields >> number >> name >> type) || number != index)
                    throw Unmeasured(path + ": garbled variable " + std::to_string(index));
                raw.names.push_back(normal_name(name));
            }
        } else if (key == "Binary" || key == "Values") {
            binary = key == "Binary";
            found_data = true;
            break;
        } else {
            throw Unmeasured(path + ": unknown header line '" + line + "'");
        }
    }
    if (!found_data) throw Unmeasured(path + ": no Binary or Values block");
    if (!have_flags || variables <= 0 || points < 0 || static_cast<long>(raw.names.size()) != variables)
        throw Unmeasured(path + ": incomplete header");

    const auto count = static_cast<std::size_t>(variables), length = static_cast<std::size_t>(points);
    raw.columns.assign(count, std::vector<double>(length));
    if (raw.complex) raw.imaginary.assign(count, std::vector<double>(length));

    // values
    if (binary) {
        const std::size_t width = raw.complex ? 2 : 1, bytes = count * length * width * sizeof(double);
        if (data.size() - at < bytes)
            throw Unmeasured(path + ": binary block truncated (" + std::to_string(data.size() - at) + " of " +
                             std::to_string(bytes) + " bytes)");
        const char* cursor = data.data() + at;
        for (std::size_t point = 0; point < length; ++point)
            for (std::size_t index = 0; index < count; ++index) {
                double value[2] = {0.0, 0.0};
                std::memcpy(value, cursor, width * sizeof(double));
                cursor += width * sizeof(double);
                raw.columns[index][point] = value[0];
                if (raw.complex) raw.imaginary[index][point] = value[1];
            }
        check_tail(data, at + bytes, path);
    } else {
        std::string token;
        for (std::size_t point = 0; point < length; ++point) {
            if (!next_token(data, at, token) || whole_number(token, path, "point index") != static_cast<long>(point))
                throw Unmeasured(path + ": ascii point " + std::to_string(point) + " missing or out of order");
            for (std::size_t index = 0; index < count; ++index) {
                if (!next_token(data, at, token))
                    throw Unmeasured(path + ": ascii block truncated at point " + std::to_string(point));
                const auto comma = token.find(',');
                if (raw.complex != (comma != std::string::npos))
                    throw Unmeasured(path + ": value '" + token + "' does not match the plot's flags");
                if (raw.complex) {
                    raw.columns[index][point]   = real_number(token.substr(0, comma), path);
                    raw.imaginary[index][point] = real_number(token.substr(comma + 1), path);
                } else {
                    raw.columns[index][point] = real_number(token, path);
                }
            }
        }
        check_tail(data, at, path);
    }
    return raw;
}

// ------------------------------------------------------------------------------------------------
// wrdata files
// ------------------------------------------------------------------------------------------------

Raw read_wrdata(const std::string& path, const std::vector<std::string>& names) {
    if (names.empty()) throw Unmeasured(path + ": no vector names given");
    const auto data = read_file(path);
    Raw raw;
    raw.names.push_back("scale");
    for (const auto& name : names) raw.names.push_back(normal_name(name));
    raw.columns.resize(raw.names.size());

    // each vector with its own scale column
    std::istringstream lines(data);
    std::string line;
    std::size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (trim(line).empty()) continue;
        std::istringstream fields(line);
        std::vector<double> values;
        std::string token;
        while (fields >> token) values.push_back(real_number(token, path));
        if (values.size() != 2 * names.size())
            throw Unmeasured(path + ": line " + std::to_string(number) + " holds " + std::to_string(values.size()) +
                             " numbers, not " + std::to_string(2 * names.size()));
        raw.columns[0].push_back(values[0]);
        for (std::size_t index = 0; index < names.size(); ++index) {
            if (values[2 * index] != values[0])
                throw Unmeasured(path + ": line " + std::to_string(number) + " has unequal scale columns");
            raw.columns[index + 1].push_back(values[2 * index + 1]);
        }
    }
    if (raw.columns[0].empty()) throw Unmeasured(path + ": no data");
    return raw;
}

// ------------------------------------------------------------------------------------------------
// Columns
// ------------------------------------------------------------------------------------------------

bool has_column(const Raw& raw, const std::string& name) {
    return std::find(raw.names.begin(), raw.names.end(), normal_name(name)) != raw.names.end();
}

const std::vector<double>& column(const Raw& raw, const std::string& name) {
    const auto found = std::find(raw.names.begin(), raw.names.end(), normal_name(name));
    if (found == raw.names.end()) throw Unmeasured("no vector " + name + " in the run's output");
    return raw.columns.at(static_cast<std::size_t>(found - raw.names.begin()));
}

}  // namespace fracn::measure
