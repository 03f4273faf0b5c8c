#pragma once

#include <string>

#include "cell/draw.h"

namespace tumo {

// The cell's abstract: size and site, its pins on their metal, and every
// other piece of li1 and metal as an obstruction.
std::string lef_text(const DrawnCell& cell);

}
