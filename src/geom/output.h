#pragma once

#include <string>
#include <utility>
#include <vector>

namespace tumo {

// Writes text to a neighbour file and renames it over the target, so a
// failed write leaves no partial output. Throws with the path on failure.
void write_whole(const std::string& path, const std::string& content);

// Writes several files so that either all appear or none of them changes.
void write_all(const std::vector<std::pair<std::string, std::string>>& files);

}
