#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/function.h"

namespace tumo {

// Input slew (20 % to 80 %, ns) down the rows and output load (pF) across.
struct Grid {
    std::vector<double> slews;
    std::vector<double> loads;
};

// Refuses an index that is empty, not positive or not strictly increasing.
void check_index(const std::vector<double>& index, const std::string& what);

// Reads "0.01,0.03,0.1" into an index and checks it.
std::vector<double> parse_index(const std::string& text, const std::string& what);

// Where a value that a figure is read at sits in an index; an index without
// it is an error that names the reader.
size_t index_of(const std::vector<double>& index, double value, const std::string& what, const std::string& reader);

using Table = std::vector<std::vector<double>>;  // [slew][load]

struct SignalPin {
    std::string name;
    std::string direction;
    std::string supply;
    bool enable = false;
    Function function;
};

struct CellPlan {
    std::string name;
    double area = 0;        // um2
    std::vector<std::string> ports;  // in the extracted subcircuit's order
    std::vector<SignalPin> pins;
    std::string netlist;    // the extracted subcircuit

    const SignalPin& pin(const std::string& name) const;
    std::vector<std::string> inputs() const;
    bool has_vddl() const;
};

// One timing arc: the input that switches, the levels of the other inputs,
// and whether the output follows the input (positive) or opposes it.
struct Arc {
    std::string input;
    std::string output;
    std::map<std::string, bool> side;
    bool positive = true;
    bool conditional = false;  // other side states switch the output too, so Liberty gets a when
};

// Arcs where the input switches the output, one for each side state that
// lets it. An output that is not unate in its input is refused.
std::vector<Arc> plan_arcs(const CellPlan& cell);

struct ArcFigures {
    Arc arc;
    Table rise_delay, fall_delay;   // by the output's edge
    Table rise_slew, fall_slew;
    // pJ drawn from each supply, less its leakage and, on the output's own
    // supply, the load's C V^2 of a rising edge
    std::map<std::string, Table> rise_energy, fall_energy;
};

struct LeakageState {
    std::map<std::string, bool> inputs;
    std::map<std::string, double> power;  // nW from each supply

    double total() const;
};

struct PinCapacitance {
    double rise = 0;  // pF
    double fall = 0;
};

struct CellFigures {
    CellPlan plan;
    std::vector<ArcFigures> arcs;
    std::vector<LeakageState> leakage;
    std::map<std::string, PinCapacitance> capacitance;
};

}
