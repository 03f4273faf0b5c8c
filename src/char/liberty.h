#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/model.h"
#include "spec/corner.h"

namespace tumo {

struct Span {
    double low = 0;
    double high = 0;
};

// each supply over the run's corners
std::map<std::string, Span> supply_spans(const std::vector<Corner>& corners);

std::string liberty_text(const std::string& library, const Corner& corner, const std::map<std::string, Span>& spans,
                         const Grid& grid, const std::vector<CellFigures>& cells);

// where the slowest output slew reaches the limit
double largest_load(const std::vector<const Table*>& slews, const std::vector<double>& loads, double limit);

}
