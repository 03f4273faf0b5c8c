#pragma once

#include <string>
#include <utility>
#include <vector>

namespace tumo {

void write_whole(const std::string& path, const std::string& content);

// all of the files or none
void write_all(const std::vector<std::pair<std::string, std::string>>& files);

}
