#pragma once

#include <string>

#include "cell/draw.h"

namespace tumo {

std::string lef_text(const DrawnCell& cell);

}
