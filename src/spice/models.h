#pragma once

#include <string>

namespace tumo {

struct Corner;

// the files of signoff's own runs, in their order
std::string model_header(const Corner& corner);

// $PDK_ROOT/$PDK, else /opt/pdk/sky130A
std::string kit_root();

}
