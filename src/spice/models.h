#pragma once

#include <string>

namespace tumo {

struct Corner;

// the files of signoff's own runs, in their order
std::string model_header(const Corner& corner);

// the kit folder from PDK_ROOT and PDK
std::string kit_root();

}
