#pragma once

#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "geom/region.h"

namespace tumo::testing_support {

inline std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("test input missing: " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("test input lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

// empty when the call throws nothing
inline std::string message_of(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return {};
}

// the call must throw, and its message must hold every part
inline void expect_message(const std::function<void()>& call, const std::vector<std::string>& parts) {
    std::string message = message_of(call);
    ASSERT_FALSE(message.empty()) << "nothing thrown, expected: " << parts.front();
    for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << "expected '" << part << "' in: " << message;
}

inline Region drawn(const Layout& L, const std::string& name) {
    Region r;
    for (const auto& s : L.shapes)
        if (s.layer.name == name && s.layer.purpose == "drawing") r.add(s.rect);
    return r;
}

}
