#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

void write_gds(const Layout& layout, const std::string& path);
std::string gds_bytes(const Layout& layout);

}
