#include "char/verilog.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace tumo {

namespace {

std::string delay(double ns) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", ns);
    return text;
}

}

std::string with_specify(const std::string& model, const CellFigures& cell, const Grid& grid) {
    size_t s = index_of(grid.slews, specify_slew, "slew", "the Verilog delays are read");
    size_t c = index_of(grid.loads, specify_load, "load", "the Verilog delays are read");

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
