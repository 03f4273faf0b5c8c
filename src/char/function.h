#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace tumo {

// Liberty's syntax, ! binding tightest and | loosest
class Function {
public:
    Function() = default;
    Function(const std::string& text, const std::set<std::string>& inputs);

    bool operator()(const std::map<std::string, bool>& levels) const;
    const std::string& text() const { return text_; }
    const std::set<std::string>& uses() const { return uses_; }

    struct Node;

private:
    std::string text_;
    std::set<std::string> uses_;
    std::shared_ptr<const Node> root_;
};

}
