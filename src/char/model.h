#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/function.h"

namespace tumo {

struct Grid {
    std::vector<double> slews;  // ns, 20 % to 80 %
    std::vector<double> loads;  // pF
};

void check_index(const std::vector<double>& index, const std::string& what);
std::vector<double> parse_index(const std::string& text, const std::string& what);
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

struct Arc {
    std::string input;
    std::string output;
    std::map<std::string, bool> side;  // the other inputs' levels
    bool positive = true;
    bool conditional = false;  // other side states switch it too, so Liberty gets a when
};

// one for each side state that lets the input switch the output
std::vector<Arc> plan_arcs(const CellPlan& cell);

struct ArcFigures {
    Arc arc;
    Table rise_delay, fall_delay;   // by the output's edge
    Table rise_slew, fall_slew;
    // pJ from each supply, less its leakage and a rising load's C V^2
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
