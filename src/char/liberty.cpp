#include "char/liberty.h"

#include <algorithm>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace tumo {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string index(const std::vector<double>& values) {
    std::string text;
    for (double v : values) text += (text.empty() ? "" : ", ") + number(v);
    return "\"" + text + "\"";
}

std::string condition(const std::map<std::string, bool>& levels) {
    std::string text;
    for (const auto& [pin, high] : levels) text += (text.empty() ? "" : " & ") + std::string(high ? "" : "!") + pin;
    return text;
}

class Writer {
public:
    void open(const std::string& head) {
        line(head + " {");
        ++depth_;
    }
    void close() {
        --depth_;
        line("}");
    }
    void attribute(const std::string& key, const std::string& value) { line(key + " : " + value + ";"); }
    void quoted(const std::string& key, const std::string& value) { attribute(key, "\"" + value + "\""); }
    void line(const std::string& text) { out_ << std::string(2 * depth_, ' ') << text << "\n"; }

    void table(const std::string& kind, const std::string& tmpl, const Grid& grid, const Table& values) {
        open(kind + " (\"" + tmpl + "\")");
        line("index_1 (" + index(grid.slews) + ");");
        line("index_2 (" + index(grid.loads) + ");");
        line("values ( \\");
        for (size_t s = 0; s < values.size(); ++s)
            line("  " + index(values[s]) + (s + 1 < values.size() ? ", \\" : " \\"));
        line(");");
        close();
    }

    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
    int depth_ = 0;
};

const char* const delay_template = "delay_template";
const char* const energy_template = "energy_template";

}

std::map<std::string, Span> supply_spans(const std::vector<Corner>& corners) {
    if (corners.empty()) throw std::runtime_error("no corner to take the supplies' spans from");
    std::map<std::string, Span> spans;
    for (const std::string rail : {"VPWR", "VDDL"}) {
        auto given = [&](const Corner& c) { return rail == "VPWR" || c.params.count("vddl") > 0; };
        if (!std::all_of(corners.begin(), corners.end(), given)) continue;
        Span span{corners[0].volts(rail), corners[0].volts(rail)};
        for (const auto& c : corners) {
            span.low = std::min(span.low, c.volts(rail));
            span.high = std::max(span.high, c.volts(rail));
        }
        spans[rail] = span;
    }
    return spans;
}

double largest_load(const std::vector<const Table*>& slews, const std::vector<double>& loads, double limit) {
    if (slews.empty()) throw std::runtime_error("no slew table to bound the load by");
    std::vector<double> slowest(loads.size(), 0);
    for (const auto* table : slews)
        for (const auto& row : *table) {
            if (row.size() != loads.size()) throw std::runtime_error("a slew table's row does not match the load index");
            for (size_t c = 0; c < loads.size(); ++c) slowest[c] = std::max(slowest[c], row[c]);
        }
    if (slowest[0] > limit)
        throw std::runtime_error("the output slew is " + number(slowest[0]) + " ns at the smallest load, past the largest slew of " +
                                 number(limit) + " ns");
    for (size_t c = 1; c < loads.size(); ++c)
        if (slowest[c] > limit)
            return loads[c - 1] + (limit - slowest[c - 1]) / (slowest[c] - slowest[c - 1]) * (loads[c] - loads[c - 1]);
    return loads.back();
}

std::string liberty_text(const std::string& library, const Corner& corner, const std::map<std::string, Span>& spans,
                         const Grid& grid, const std::vector<CellFigures>& cells) {
    auto range = [&](const std::string& rail) {
        auto it = spans.find(rail);
        if (it == spans.end()) throw std::runtime_error("no span of " + rail + " over the corners for a voltage range");
        return "(" + number(it->second.low) + ", " + number(it->second.high) + ");";
    };

    Writer w;
    w.line("/* written by tumo char from the extracted netlists at " + corner.name + "; make views renews it */");
    w.open("library (\"" + library + "\")");
    w.line("technology (\"cmos\");");
    w.attribute("delay_model", "table_lookup");
    w.quoted("time_unit", "1ns");
    w.quoted("voltage_unit", "1V");
    w.quoted("current_unit", "1mA");
    w.quoted("leakage_power_unit", "1nW");
    w.quoted("pulling_resistance_unit", "1kohm");
    w.line("capacitive_load_unit (1, \"pf\");");
    w.attribute("nom_process", "1");
    w.attribute("nom_temperature", number(corner.temp));
    w.attribute("nom_voltage", number(corner.vdd));
    for (const char* rail : {"VPWR", "VGND", "VDDL", "VPB", "VNB"}) {
        std::string r = rail;
        if (r == "VDDL" && !corner.params.count("vddl")) continue;
        double v = r == "VPB" ? corner.volts("VPWR") : r == "VNB" ? 0 : corner.volts(r);
        w.line("voltage_map (\"" + r + "\", " + number(v) + ");");
    }
    for (const char* edge : {"rise", "fall"}) {
        w.attribute(std::string("input_threshold_pct_") + edge, "50");
        w.attribute(std::string("output_threshold_pct_") + edge, "50");
        w.attribute(std::string("slew_lower_threshold_pct_") + edge, "20");
        w.attribute(std::string("slew_upper_threshold_pct_") + edge, "80");
    }
    w.attribute("slew_derate_from_library", "1");
    w.attribute("default_max_transition", number(grid.slews.back()));
    w.attribute("default_input_pin_cap", "0");
    w.attribute("default_output_pin_cap", "0");
    w.attribute("default_inout_pin_cap", "0");
    w.attribute("default_fanout_load", "1");
    w.attribute("default_cell_leakage_power", "0");
    w.attribute("default_leakage_power_density", "0");
    w.open("operating_conditions (\"" + corner.name + "\")");
    w.attribute("process", "1");
    w.attribute("temperature", number(corner.temp));
    w.attribute("voltage", number(corner.vdd));
    w.close();
    w.quoted("default_operating_conditions", corner.name);

    for (const auto& [kind, name, slew] :
         {std::tuple{"lu_table_template", delay_template, "input_net_transition"},
          std::tuple{"power_lut_template", energy_template, "input_transition_time"}}) {
        w.open(std::string(kind) + " (\"" + name + "\")");
        w.attribute("variable_1", slew);
        w.attribute("variable_2", "total_output_net_capacitance");
        w.line("index_1 (" + index(grid.slews) + ");");
        w.line("index_2 (" + index(grid.loads) + ");");
        w.close();
    }

    for (const auto& cell : cells) {
        const auto& plan = cell.plan;
        bool shifter = false, isolation = false;
        std::string from = "VPWR", to = "VPWR";
        for (const auto& p : plan.pins) {
            if (p.enable) isolation = true;
            if (p.direction == "input" && p.supply != "VPWR") from = p.supply;
            if (p.direction == "output") to = p.supply;
        }
        for (const auto& p : plan.pins)
            for (const auto& q : plan.pins)
                if (p.direction == "input" && q.direction == "output" && p.supply != q.supply) shifter = true;

        w.open("cell (\"" + plan.name + "\")");
        w.attribute("area", number(plan.area));
        if (shifter) {
            w.attribute("is_level_shifter", "true");
            w.attribute("level_shifter_type", from == "VDDL" && to == "VPWR" ? "LH" : "HL");
        }
        if (isolation) w.attribute("is_isolation_cell", "true");

        double total = 0;
        for (const auto& s : cell.leakage) total += s.total();
        w.attribute("cell_leakage_power", number(total / cell.leakage.size()));
        for (const auto& s : cell.leakage)
            for (const auto& [rail, nw] : s.power) {
                w.open("leakage_power ()");
                w.quoted("when", condition(s.inputs));
                w.quoted("related_pg_pin", rail);
                w.attribute("value", number(nw));
                w.close();
            }

        std::vector<std::string> rails{"VPWR", "VGND"};
        if (plan.has_vddl()) rails.push_back("VDDL");
        for (const auto& r : rails) {
            w.open("pg_pin (\"" + r + "\")");
            w.quoted("voltage_name", r);
            w.attribute("pg_type", r == "VGND" ? "primary_ground" : "primary_power");
            if (r == "VPWR") w.quoted("related_bias_pin", "VPB");
            if (r == "VPWR" && plan.has_vddl()) w.attribute("std_cell_main_rail", "true");
            if (r == "VGND") w.quoted("related_bias_pin", "VNB");
            w.close();
        }
        for (const char* well : {"VPB", "VNB"}) {
            w.open("pg_pin (\"" + std::string(well) + "\")");
            w.quoted("voltage_name", well);
            w.attribute("pg_type", std::string(well) == "VPB" ? "nwell" : "pwell");
            w.attribute("physical_connection", "device_layer");
            w.close();
        }

        for (const auto& p : plan.pins) {
            w.open("pin (\"" + p.name + "\")");
            w.attribute("direction", p.direction);
            w.quoted("related_power_pin", p.supply);
            w.quoted("related_ground_pin", "VGND");
            if (p.direction == "input") {
                const auto& c = cell.capacitance.at(p.name);
                w.attribute("capacitance", number((c.rise + c.fall) / 2));
                w.attribute("rise_capacitance", number(c.rise));
                w.attribute("fall_capacitance", number(c.fall));
                w.attribute("max_transition", number(grid.slews.back()));
                if (p.supply != "VPWR") {
                    w.quoted("input_signal_level", p.supply);
                    w.line("input_voltage_range " + range(p.supply));
                }
                if (shifter && p.supply != "VPWR") w.attribute("level_shifter_data_pin", "true");
                if (p.enable) {
                    w.attribute("isolation_cell_enable_pin", "true");
                    if (shifter) w.attribute("level_shifter_enable_pin", "true");
                } else if (isolation) {
                    w.attribute("isolation_cell_data_pin", "true");
                }
                w.close();
                continue;
            }

            w.quoted("function", p.function.text());
            if (shifter) w.line("output_voltage_range " + range(p.supply));
            std::vector<const Table*> slews;
            for (const auto& a : cell.arcs)
                if (a.arc.output == p.name) slews.insert(slews.end(), {&a.rise_slew, &a.fall_slew});
            double load = 0;
            try {
                load = largest_load(slews, grid.loads, grid.slews.back());
            } catch (const std::runtime_error& e) {
                throw std::runtime_error(plan.name + " " + p.name + " at " + corner.name + ": " + e.what());
            }
            w.attribute("max_capacitance", number(load));
            w.attribute("max_transition", number(grid.slews.back()));
            std::string down = "!VPWR | VGND";
            if (plan.has_vddl() && !isolation) down = "!VDDL | " + down;
            w.quoted("power_down_function", down);
            for (const auto& a : cell.arcs) {
                if (a.arc.output != p.name) continue;
                w.open("timing ()");
                w.quoted("related_pin", a.arc.input);
                w.attribute("timing_sense", a.arc.positive ? "positive_unate" : "negative_unate");
                w.attribute("timing_type", "combinational");
                if (a.arc.conditional) {
                    w.quoted("when", condition(a.arc.side));
                    w.quoted("sdf_cond", condition(a.arc.side));
                }
                w.table("cell_rise", delay_template, grid, a.rise_delay);
                w.table("rise_transition", delay_template, grid, a.rise_slew);
                w.table("cell_fall", delay_template, grid, a.fall_delay);
                w.table("fall_transition", delay_template, grid, a.fall_slew);
                w.close();
            }
            for (const auto& a : cell.arcs) {
                if (a.arc.output != p.name) continue;
                for (const auto& [rail, rise] : a.rise_energy) {
                    w.open("internal_power ()");
                    w.quoted("related_pin", a.arc.input);
                    w.quoted("related_pg_pin", rail);
                    if (a.arc.conditional) w.quoted("when", condition(a.arc.side));
                    w.table("rise_power", energy_template, grid, rise);
                    w.table("fall_power", energy_template, grid, a.fall_energy.at(rail));
                    w.close();
                }
            }
            w.close();
        }
        w.close();
    }
    w.close();
    return w.text();
}

}
