#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

void write_mag(const Layout& layout, const std::string& path);

std::string mag_text(const Layout& layout);

}
