#include "char/characterise.h"

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "cell/cell_file.h"
#include "char/bench.h"
#include "char/liberty.h"
#include "char/verilog.h"
#include "geom/output.h"
#include "spec/corner.h"
#include "spice/measure.h"
#include "spice/ngspice.h"

namespace fs = std::filesystem;

namespace tumo {

namespace {

std::string replace_corner(std::string pattern, const std::string& corner) {
    const std::string key = "{corner}";
    for (size_t at = pattern.find(key); at != std::string::npos; at = pattern.find(key, at + corner.size()))
        pattern.replace(at, key.size(), corner);
    return pattern;
}

// Refuse a missing folder before any run, so that a mistyped path costs no
// simulation and leaves no folder behind.
void check_folder(const fs::path& folder, const std::string& option) {
    if (folder.empty()) return;
    std::error_code error;
    if (!fs::exists(folder, error)) throw std::runtime_error(option + ": the folder " + folder.string() + " does not exist");
    if (!fs::is_directory(folder, error)) throw std::runtime_error(option + ": " + folder.string() + " is not a folder");
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}

Grid default_grid() {
    // 0.2 and 0.8 ns are there because interpolation across the gaps
    // between 0.1, 0.4 and 1.5 ns read delays short.
    return {{0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5}, {0.0005, 0.003, 0.01, 0.03, 0.1}};
}

void characterise(const CharOptions& options, std::ostream& progress) {
    check_index(options.grid.slews, "slew");
    check_index(options.grid.loads, "load");
    if (options.cells.empty()) throw std::runtime_error("no cell given");
    if (options.lib.empty()) throw std::runtime_error("no --lib given");
    auto corners = pick_corners(read_corners(options.limits), options.corners);
    if (corners.size() > 1 && options.lib.find("{corner}") == std::string::npos)
        throw std::runtime_error("--lib must hold {corner} when more than one corner is given");

    for (const auto& c : corners) {
        fs::path path = replace_corner(options.lib, c.name);
        check_folder(path.parent_path(), "--lib " + path.string());
        if (fs::is_directory(path)) throw std::runtime_error("--lib " + path.string() + " is a folder");
    }
    check_folder(options.verilog, "--verilog " + options.verilog);

    const Corner* typical = nullptr;
    if (!options.verilog.empty()) {
        for (const auto& c : corners)
            if (c.process == "tt") {
                if (typical) throw std::runtime_error("two typical corners given: " + typical->name + " and " + c.name);
                typical = &c;
            }
        if (!typical) throw std::runtime_error("--verilog needs a typical (tt) corner among --corners");
    }

    std::vector<CellPlan> plans;
    std::map<std::string, std::string> models;
    for (const auto& name : options.cells) {
        auto source = read_cell((fs::path(options.sources) / (name + ".cell")).string());
        if (source.name != name) throw std::runtime_error("cells/" + name + ".cell draws " + source.name);
        plans.push_back(make_plan(source, (fs::path(options.extracted) / (name + ".spice")).string()));
        if (typical) models[name] = read_text(fs::path(options.sources) / (name + ".v"));
    }

    // one ngspice process for each cell and corner
    std::vector<SpiceRun> runs;
    std::vector<Deck> decks;
    std::vector<std::pair<size_t, size_t>> owners;
    int points = 0;
    for (size_t k = 0; k < corners.size(); ++k)
        for (size_t c = 0; c < plans.size(); ++c) {
            decks.push_back(write_deck(plans[c], corners[k], options.grid));
            SpiceRun run;
            run.folder = (fs::path(options.work) / plans[c].name / corners[k].name).string();
            run.deck = decks.back().text;
            runs.push_back(run);
            owners.push_back({k, c});
            points += decks.back().points;
        }
    int done = 0;
    run_ngspice(runs, options.jobs, [&](const SpiceRun& run) {
        for (size_t i = 0; i < runs.size(); ++i)
            if (&runs[i] == &run) done += decks[i].points;
        progress << run.folder << ": " << done << " of " << points << " points done" << std::endl;
    });

    std::vector<std::vector<CellFigures>> figures(corners.size());
    for (size_t i = 0; i < runs.size(); ++i) {
        auto [k, c] = owners[i];
        auto measures = read_measures(runs[i].output, decks[i].measures, runs[i].folder + "/run.log");
        figures[k].push_back(read_figures(plans[c], corners[k], options.grid, measures));
    }

    auto spans = supply_spans(corners);
    std::vector<std::pair<std::string, std::string>> files;
    for (size_t k = 0; k < corners.size(); ++k) {
        std::string path = replace_corner(options.lib, corners[k].name);
        std::string library = replace_corner(options.library, corners[k].name);
        files.push_back({path, liberty_text(library, corners[k], spans, options.grid, figures[k])});
        if (&corners[k] == typical)
            for (const auto& cell : figures[k])
                files.push_back({(fs::path(options.verilog) / (cell.plan.name + ".v")).string(),
                                 with_specify(models.at(cell.plan.name), cell, options.grid)});
    }
    write_all(files);
    for (const auto& [path, text] : files) progress << "wrote " << path << "\n";
}

}
