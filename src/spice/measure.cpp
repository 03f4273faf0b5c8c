#include "spice/measure.h"

#include <cctype>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace tumo {

const char* const end_of_run = "tumo: end of run";

namespace {

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

bool parse_number(const std::string& text, double& value) {
    static const std::regex number(R"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)");
    if (!std::regex_match(text, number)) return false;
    value = std::strtod(text.c_str(), nullptr);
    return true;
}

}

std::map<std::string, double> read_measures(const std::string& output, const std::vector<std::string>& expected,
                                            const std::string& where) {
    std::set<std::string> wanted;
    for (const auto& name : expected) wanted.insert(lower(name));

    static const std::regex value_line(R"(^\s*([A-Za-z_][\w.#()]*)\s*=\s*(\S+)(.*)$)");
    static const std::regex failed_measure(R"(^\s*Error: measure\s+(\S+))");
    static const std::regex trailing(R"((\s+\w+=\s*\S+)*\s*)");

    std::map<std::string, double> values;
    bool ended = false;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::smatch m;
        if (std::regex_search(line, m, failed_measure))
            throw std::runtime_error(where + ": measure " + lower(m[1]) + " failed: " + line);
        if (line.find(end_of_run) != std::string::npos) {
            ended = true;
            continue;
        }
        if (lower(line).rfind("error", 0) == 0 || line.find("fatal") != std::string::npos)
            throw std::runtime_error(where + ": ngspice reported: " + line);
        if (!std::regex_match(line, m, value_line)) continue;
        std::string name = lower(m[1]);
        if (!wanted.count(name)) continue;
        double value = 0;
        if (!parse_number(m[2], value) || !std::regex_match(m[3].str(), trailing))
            throw std::runtime_error(where + ": cannot read " + name + " from: " + line);
        if (values.count(name)) throw std::runtime_error(where + ": " + name + " printed twice");
        values[name] = value;
    }
    if (!ended) throw std::runtime_error(where + ": the run stopped before its end");
    for (const auto& name : wanted)
        if (!values.count(name)) throw std::runtime_error(where + ": measure " + name + " came back missing");
    return values;
}

}
