#include "char/verilog.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace tumo {

namespace {

size_t position(const std::vector<double>& index, double value, const std::string& what) {
    for (size_t i = 0; i < index.size(); ++i)
        if (std::fabs(index[i] - value) <= 1e-9 * value) return i;
    char text[64];
    std::snprintf(text, sizeof text, "%g", value);
    throw std::runtime_error(std::string("the ") + what + " index lacks " + text + ", where the Verilog delays are read");
}

std::string delay(double ns) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", ns);
    return text;
}

}

std::string with_specify(const std::string& model, const CellFigures& cell, const Grid& grid) {
    size_t s = position(grid.slews, specify_slew, "slew");
    size_t c = position(grid.loads, specify_load, "load");

    std::string block = "    specify\n        // written by tumo char from the typical library at 30 ps and 10 fF\n";
    for (const auto& a : cell.arcs) {
        std::string condition;
        for (const auto& [pin, high] : a.arc.side)
            if (a.arc.conditional) condition += (condition.empty() ? "" : " && ") + std::string(high ? "" : "!") + pin;
        block += "        ";
        if (!condition.empty()) block += "if (" + condition + ") ";
        block += "(" + a.arc.input + (a.arc.positive ? " +=> " : " -=> ") + a.arc.output + ") = (" +
                 delay(a.rise_delay[s][c]) + ", " + delay(a.fall_delay[s][c]) + ");\n";
    }
    block += "    endspecify\n";

    std::string text = model;
    size_t begin = text.find("    specify\n");
    if (begin != std::string::npos) {
        size_t end = text.find("    endspecify\n", begin);
        if (end == std::string::npos) throw std::runtime_error(cell.plan.name + ".v: a specify block has no end");
        text.replace(begin, end + std::string("    endspecify\n").size() - begin, block);
        return text;
    }
    size_t at = text.find("\nendmodule");
    if (at == std::string::npos) throw std::runtime_error(cell.plan.name + ".v has no endmodule");
    text.insert(at + 1, block + "\n");
    return text;
}

}
