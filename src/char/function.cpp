#include "char/function.h"

#include <cctype>
#include <stdexcept>
#include <vector>

namespace tumo {

struct Function::Node {
    char op = 0;  // 0 for a pin
    std::string pin;
    std::vector<std::shared_ptr<const Node>> operands;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;

class Parser {
public:
    Parser(const std::string& text, const std::set<std::string>& inputs, std::set<std::string>& uses)
        : text_(text), inputs_(inputs), uses_(uses) {}

    NodePointer whole() {
        auto node = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("function \"" + text_ + "\": " + what + " at character " + std::to_string(at_ + 1));
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    NodePointer join(char op, NodePointer (Parser::*next)()) {
        auto first = (this->*next)();
        if (!take(op)) return first;
        auto node = std::make_shared<Function::Node>();
        node->op = op;
        node->operands.push_back(first);
        do node->operands.push_back((this->*next)());
        while (take(op));
        return node;
    }

    NodePointer either() { return join('|', &Parser::both); }
    NodePointer both() { return join('&', &Parser::unary); }

    NodePointer unary() {
        if (take('!')) {
            auto node = std::make_shared<Function::Node>();
            node->op = '!';
            node->operands.push_back(unary());
            return node;
        }
        if (take('(')) {
            auto inner = either();
            if (!take(')')) fail("missing ')'");
            return inner;
        }
        skip();
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (start == at_) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "missing operand");
        auto node = std::make_shared<Function::Node>();
        node->pin = text_.substr(start, at_ - start);
        if (!inputs_.count(node->pin)) fail("'" + node->pin + "' is not an input of the cell");
        uses_.insert(node->pin);
        return node;
    }

    const std::string& text_;
    const std::set<std::string>& inputs_;
    std::set<std::string>& uses_;
    size_t at_ = 0;
};

bool evaluate(const Function::Node& node, const std::map<std::string, bool>& levels) {
    switch (node.op) {
    case 0: {
        auto it = levels.find(node.pin);
        if (it == levels.end()) throw std::runtime_error("no level given for input " + node.pin);
        return it->second;
    }
    case '!':
        return !evaluate(*node.operands[0], levels);
    case '&':
        for (const auto& o : node.operands)
            if (!evaluate(*o, levels)) return false;
        return true;
    default:
        for (const auto& o : node.operands)
            if (evaluate(*o, levels)) return true;
        return false;
    }
}

}

Function::Function(const std::string& text, const std::set<std::string>& inputs) : text_(text) {
    Parser parser(text, inputs, uses_);
    root_ = parser.whole();
}

bool Function::operator()(const std::map<std::string, bool>& levels) const {
    if (!root_) throw std::runtime_error("an empty function has no value");
    return evaluate(*root_, levels);
}

}
