#include "geom/output.h"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <stdexcept>

namespace tumo {

void write_whole(const std::string& path, const std::string& content) {
    std::string temporary = path + ".partial";
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw std::runtime_error("cannot write " + path + ": " + std::strerror(errno));
        out.write(content.data(), static_cast<std::streamsize>(content.size()));
        out.flush();
        if (!out) {
            std::remove(temporary.c_str());
            throw std::runtime_error("cannot write " + path);
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::string reason = std::strerror(errno);
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot write " + path + ": " + reason);
    }
}

void write_all(const std::vector<std::pair<std::string, std::string>>& files) {
    std::vector<std::string> written;
    auto discard = [&] {
        for (const auto& w : written) std::remove(w.c_str());
    };
    for (const auto& [path, content] : files) {
        std::string temporary = path + ".partial";
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) {
            std::string reason = std::strerror(errno);
            discard();
            throw std::runtime_error("cannot write " + path + ": " + reason);
        }
        written.push_back(temporary);
        out.write(content.data(), static_cast<std::streamsize>(content.size()));
        out.flush();
        if (!out) {
            discard();
            throw std::runtime_error("cannot write " + path);
        }
    }
    // every file is ready, so a rename failure is all that is left
    for (std::size_t i = 0; i < files.size(); ++i)
        if (std::rename(written[i].c_str(), files[i].first.c_str()) != 0) {
            std::string reason = std::strerror(errno);
            for (std::size_t k = 0; k < i; ++k) std::remove(files[k].first.c_str());
            for (std::size_t k = i; k < files.size(); ++k) std::remove(written[k].c_str());
            throw std::runtime_error("cannot write " + files[i].first + ": " + reason);
        }
}

}
