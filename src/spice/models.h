#pragma once

#include <string>

namespace tumo {

struct Corner;

// The model lines of a corner's deck: the kit's continuous models with the
// corner's parameter file, as signoff's own runs include them.
std::string model_header(const Corner& corner);

// $PDK_ROOT/$PDK, with the kit's defaults when they are unset
std::string kit_root();

}
