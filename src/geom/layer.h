#pragma once

#include <string>
#include <vector>

namespace tumo {

// A layer of the kit by its name and purpose, as the kit's KLayout layer
// properties spell them (li1.drawing is 67/20).
struct Layer {
    std::string name;
    std::string purpose;
    int gds_layer = 0;
    int gds_datatype = 0;

    std::string full_name() const { return name + "." + purpose; }
    bool operator==(const Layer& other) const {
        return gds_layer == other.gds_layer && gds_datatype == other.gds_datatype;
    }
    bool operator<(const Layer& other) const {
        return gds_layer != other.gds_layer ? gds_layer < other.gds_layer
                                            : gds_datatype < other.gds_datatype;
    }
};

const std::vector<Layer>& layer_table();

// "li1" means li1.drawing; "li1.pin" names a purpose. Throws on an unknown name.
const Layer& layer(const std::string& name);
bool is_layer(const std::string& name);

// The pin and label layers that go with a metal, for port shapes and their text.
const Layer& pin_layer(const Layer& metal);
const Layer& label_layer(const Layer& metal);

// Layers that carry a net: a label on one of them names the net.
bool is_conductor(const Layer& l);

}
