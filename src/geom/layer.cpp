#include "geom/layer.h"

#include <stdexcept>

namespace tumo {

// numbers from the kit's KLayout layer properties
const std::vector<Layer>& layer_table() {
    static const std::vector<Layer> table = {
        {"nwell", "drawing", 64, 20},
        {"nwell", "pin", 64, 16},
        {"nwell", "label", 64, 5},
        {"pwell", "drawing", 64, 44},
        {"pwell", "pin", 122, 16},
        {"pwell", "label", 64, 59},
        {"diff", "drawing", 65, 20},
        {"tap", "drawing", 65, 44},
        {"poly", "drawing", 66, 20},
        {"poly", "pin", 66, 16},
        {"poly", "label", 66, 5},
        {"licon1", "drawing", 66, 44},
        {"npc", "drawing", 95, 20},
        {"nsdm", "drawing", 93, 44},
        {"psdm", "drawing", 94, 20},
        {"hvtp", "drawing", 78, 44},
        {"lvtn", "drawing", 125, 44},
        {"li1", "drawing", 67, 20},
        {"li1", "pin", 67, 16},
        {"li1", "label", 67, 5},
        {"mcon", "drawing", 67, 44},
        {"met1", "drawing", 68, 20},
        {"met1", "pin", 68, 16},
        {"met1", "label", 68, 5},
        {"via", "drawing", 68, 44},
        {"met2", "drawing", 69, 20},
        {"met2", "pin", 69, 16},
        {"met2", "label", 69, 5},
        {"via2", "drawing", 69, 44},
        {"met3", "drawing", 70, 20},
        {"met3", "pin", 70, 16},
        {"met3", "label", 70, 5},
        {"via3", "drawing", 70, 44},
        {"met4", "drawing", 71, 20},
        {"met4", "pin", 71, 16},
        {"met4", "label", 71, 5},
        {"areaid.standardc", "drawing", 81, 4},
        {"prBoundary", "boundary", 235, 4},
    };
    return table;
}

const Layer& layer(const std::string& name) {
    std::string base = name;
    std::string purpose = "drawing";
    if (name != "areaid.standardc") {
        auto dot = name.find('.');
        if (dot != std::string::npos) {
            base = name.substr(0, dot);
            purpose = name.substr(dot + 1);
        }
    }
    if (base == "prBoundary" && name.find('.') == std::string::npos) purpose = "boundary";
    for (const auto& l : layer_table())
        if (l.name == base && l.purpose == purpose) return l;
    throw std::runtime_error("unknown layer '" + name + "'");
}

bool is_layer(const std::string& name) {
    try {
        layer(name);
        return true;
    } catch (const std::runtime_error&) {
        return false;
    }
}

const Layer& pin_layer(const Layer& metal) { return layer(metal.name + ".pin"); }

const Layer& label_layer(const Layer& metal) { return layer(metal.name + ".label"); }

bool is_conductor(const Layer& l) {
    static const char* names[] = {"poly", "li1", "met1", "met2", "met3", "met4", "nwell"};
    if (l.purpose != "drawing") return false;
    for (const char* n : names)
        if (l.name == n) return true;
    return false;
}

}
