#include "spice/models.h"

#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "spec/corner.h"

namespace fs = std::filesystem;

namespace tumo {

std::string kit_root() {
    const char* root = std::getenv("PDK_ROOT");
    const char* kit = std::getenv("PDK");
    return (fs::path(root && *root ? root : "/opt/pdk") / (kit && *kit ? kit : "sky130A")).string();
}

std::string model_header(const Corner& corner) {
    fs::path combined = fs::path(kit_root()) / "libs.tech" / "combined";
    fs::path continuous = combined / "continuous";
    const std::string& p = corner.process;
    const fs::path files[] = {
        continuous / ("parameters_fet_" + p + ".spice"),
        continuous / "parameters_res_nom.spice",
        continuous / "parameters_cap_nom.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        combined / "corners" / (p + ".spice"),
        combined / "corners" / p / "specialized_cells.spice",
        combined / "rescap" / "res_typical__cap_typical.spice",
        combined / "rescap" / "res_typical__cap_typical__lin.spice",
    };

    std::ostringstream out;
    out << ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
        << ".param process_mc_factor=1\n.param mismatch_factor=1\n";
    for (const auto& f : files) {
        if (!fs::is_regular_file(f)) throw std::runtime_error("model file missing for corner " + corner.name + ": " + f.string());
        out << ".include " << f.string() << "\n";
    }
    return out.str();
}

}
