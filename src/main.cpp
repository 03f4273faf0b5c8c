#include <cctype>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>

#include <CLI/CLI.hpp>

#include "cell/cell_file.h"
#include "cell/draw.h"
#include "cell/lef.h"
#include "char/bench.h"
#include "char/characterise.h"
#include "geom/gds.h"
#include "geom/mag.h"
#include "geom/output.h"
#include "pcell/fet.h"
#include "pcell/tap.h"
#include "pcell/via.h"

namespace fs = std::filesystem;

namespace {

bool ends_with(const std::string& s, const std::string& tail) {
    return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

constexpr int refused = 1;
constexpr int misused = 2;

std::string command_names(const CLI::App& app) {
    std::string list;
    auto commands = app.get_subcommands([](const CLI::App*) { return true; });
    for (size_t i = 0; i < commands.size(); ++i)
        list += (i == 0 ? "" : i + 1 == commands.size() ? " or " : ", ") + commands[i]->get_name();
    return list;
}

// CLI11 reports a word that is no command only as a missing one, so the word
// is found among those that the deepest parsed command left unread.
std::string parse_message(const CLI::App& app, const CLI::ParseError& error) {
    const CLI::App* deepest = &app;
    std::string path = "tumo";
    for (auto found = app.get_subcommands(); !found.empty(); found = found.front()->get_subcommands()) {
        deepest = found.front();
        path += " " + deepest->get_name();
    }
    bool wants_command = !deepest->get_subcommands([](const CLI::App*) { return true; }).empty() &&
                         deepest->get_subcommands().empty();
    if (wants_command) {
        auto words = deepest->remaining();
        std::string takes = path + " takes " + command_names(*deepest);
        if (words.empty()) return "no command given (" + takes + ")";
        std::string kind = words.front().rfind('-', 0) == 0 ? "option" : "command";
        return "unknown " + kind + " '" + words.front() + "' (" + takes + ")";
    }
    std::string message = error.what();
    if (message.size() > 1 && std::isupper(static_cast<unsigned char>(message[0])) &&
        std::islower(static_cast<unsigned char>(message[1])))
        message[0] = static_cast<char>(std::tolower(static_cast<unsigned char>(message[0])));
    return message;
}

void write_layout(const tumo::Layout& layout, std::string path) {
    if (path.empty()) {
        fs::create_directories("build");
        path = "build/" + layout.name + ".gds";
    }
    if (ends_with(path, ".gds"))
        tumo::write_gds(layout, path);
    else if (ends_with(path, ".mag"))
        tumo::write_mag(layout, path);
    else
        throw std::runtime_error("--out must end in .gds or .mag: " + path);
    std::cout << "wrote " << path << "\n";
}

}

int main(int argc, char** argv) {
    CLI::App app{"tumo: level-shifter and isolation cells for sky130_fd_sc_hd rows"};
    app.require_subcommand(1);

    auto* pcell = app.add_subcommand("pcell", "draw one device, via or tap from its parameters");
    pcell->require_subcommand(1);

    auto* fet = pcell->add_subcommand("fet", "a MOS device with shared-diffusion fingers");
    std::string type, fet_out;
    double w = 0, l = 0;
    int nf = 1;
    fet->add_option("--type", type, "nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt or pfet_01v8_lvt")->required();
    fet->add_option("--w", w, "finger width in um")->required();
    fet->add_option("--l", l, "gate length in um")->required();
    fet->add_option("--nf", nf, "number of fingers");
    fet->add_option("--out", fet_out, "output file, .gds or .mag");

    auto* via = pcell->add_subcommand("via", "a stack of cut arrays between two routing layers");
    std::string from, to, cuts = "1x1", via_out;
    via->add_option("--from", from, "lower layer: li1, met1, met2 or met3")->required();
    via->add_option("--to", to, "upper layer: met1 to met4")->required();
    via->add_option("--cuts", cuts, "cut array as ROWSxCOLUMNS");
    via->add_option("--out", via_out, "output file, .gds or .mag");

    auto* tap = pcell->add_subcommand("tap", "a contacted diffusion tap, n+ in an n-well or p+");
    std::string tap_type, tap_cuts = "1x1", tap_out;
    tap->add_option("--type", tap_type, "n or p")->required();
    tap->add_option("--cuts", tap_cuts, "licon array as ROWSxCOLUMNS");
    tap->add_option("--out", tap_out, "output file, .gds or .mag");

    auto* draw = app.add_subcommand("draw", "draw a cell from its .cell source");
    std::string cell_path, build = "build";
    draw->add_option("cell", cell_path, "cells/NAME.cell")->required();
    draw->add_option("--build", build, "folder for mag/, gds/ and lef/");

    auto* characterise = app.add_subcommand("char", "characterise extracted cells into Liberty and Verilog timing");
    tumo::CharOptions char_options;
    std::string corner_list, slew_list, load_list;
    characterise->add_option("cells", char_options.cells, "cell names")->required();
    characterise->add_option("--corners", corner_list, "corners of the specification, such as ss_100,tt_27")->required();
    characterise->add_option("--lib", char_options.lib, "Liberty file; {corner} stands for the corner's name")->required();
    characterise->add_option("--verilog", char_options.verilog, "folder for the Verilog models with specify blocks from the typical corner");
    characterise->add_option("--limits", char_options.limits, "the specification, for the corners");
    characterise->add_option("--sources", char_options.sources, "folder of C.cell and C.v");
    characterise->add_option("--extracted", char_options.extracted, "folder of the netlists that signoff extract writes");
    characterise->add_option("--work", char_options.work, "folder for the ngspice runs");
    characterise->add_option("--slews", slew_list, "input slew index, 20 % to 80 %, in ns");
    characterise->add_option("--loads", load_list, "load index in pF");
    characterise->add_option("-j,--jobs", char_options.jobs, "ngspice processes at a time");

    try {
        app.parse(argc, argv);
    } catch (const CLI::CallForHelp& e) {
        return app.exit(e);
    } catch (const CLI::CallForAllHelp& e) {
        return app.exit(e);
    } catch (const CLI::ParseError& e) {
        std::cerr << "tumo: " << parse_message(app, e) << "\n";
        return misused;
    }

    try {
        if (fet->parsed()) {
            tumo::FetParams p;
            p.type = tumo::parse_fet_type(type);
            p.w = tumo::to_nm(w, "--w");
            p.l = tumo::to_nm(l, "--l");
            p.nf = nf;
            write_layout(tumo::draw_fet(p), fet_out);
        } else if (via->parsed()) {
            tumo::ViaParams p;
            p.from = from;
            p.to = to;
            tumo::parse_cuts(cuts, p);
            write_layout(tumo::draw_via(p), via_out);
        } else if (tap->parsed()) {
            tumo::TapParams p;
            p.type = tumo::parse_tap_type(tap_type);
            tumo::ViaParams cut_array;
            tumo::parse_cuts(tap_cuts, cut_array);
            p.rows = cut_array.rows;
            p.columns = cut_array.columns;
            write_layout(tumo::draw_tap(p), tap_out);
        } else if (draw->parsed()) {
            auto source = tumo::read_cell(cell_path);
            auto cell = tumo::draw_cell(source);
            std::string gds = tumo::gds_bytes(cell.layout);
            std::string mag = tumo::mag_text(cell.layout);
            std::string lef = tumo::lef_text(cell);
            for (const char* sub : {"gds", "mag", "lef"}) fs::create_directories(fs::path(build) / sub);
            const std::string name = cell.layout.name;
            tumo::write_all({{(fs::path(build) / "gds" / (name + ".gds")).string(), gds},
                             {(fs::path(build) / "mag" / (name + ".mag")).string(), mag},
                             {(fs::path(build) / "lef" / (name + ".lef")).string(), lef}});
            std::cout << "drew " << name << ": " << cell.sites << " sites, " << cell.layout.shapes.size() << " shapes\n";
        } else if (characterise->parsed()) {
            std::stringstream corners(corner_list);
            for (std::string c; std::getline(corners, c, ',');) {
                if (c.empty()) throw std::runtime_error("--corners holds an empty name: " + corner_list);
                char_options.corners.push_back(c);
            }
            if (!corner_list.empty() && corner_list.back() == ',')
                throw std::runtime_error("--corners holds an empty name: " + corner_list);
            char_options.grid = tumo::default_grid();
            if (!slew_list.empty()) char_options.grid.slews = tumo::parse_index(slew_list, "slew");
            if (!load_list.empty()) char_options.grid.loads = tumo::parse_index(load_list, "load");
            if (char_options.jobs < 1) throw std::runtime_error("--jobs must be at least 1");
            tumo::characterise(char_options, std::cout);
        }
    } catch (const std::exception& e) {
        std::cerr << "tumo: " << e.what() << "\n";
        return refused;
    }
    return 0;
}
