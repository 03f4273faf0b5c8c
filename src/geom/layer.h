#pragma once

#include <string>
#include <vector>

namespace tumo {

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

// a bare name is the drawing purpose
const Layer& layer(const std::string& name);
bool is_layer(const std::string& name);

const Layer& pin_layer(const Layer& metal);
const Layer& label_layer(const Layer& metal);

bool is_conductor(const Layer& l);

}
