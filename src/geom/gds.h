#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

// Writes one structure in GDSII stream format, 1 nm database units. The
// file appears whole or not at all.
void write_gds(const Layout& layout, const std::string& path);
std::string gds_bytes(const Layout& layout);

}
