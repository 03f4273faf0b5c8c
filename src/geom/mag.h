#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

// Writes a Magic layout for the sky130A technology (magscale 1 2, 5 nm
// units). Magic's own types stand for the drawn layers, and the implants
// and marker layers go in as mask hints, so that Magic's GDS of the file is
// the same as write_gds of the layout.
void write_mag(const Layout& layout, const std::string& path);

// The same text, for tests.
std::string mag_text(const Layout& layout);

}
