// IBIS-AMI parameter tree
#include "ami_tree.h"

#include <cctype>

namespace jerphi {

namespace {

struct Token {
    enum Kind { kOpen, kClose, kAtom, kEnd } kind;
    std::string text;
    bool quoted = false;
};

class Lexer {
public:
    explicit Lexer(const std::string& text) : text_(text) {}

    bool next(Token& token, std::string& error) {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        if (position_ == text_.size()) {
            token = {Token::kEnd, ""};
            return true;
        }
        char c = text_[position_];
        if (c == '(' || c == ')') {
            ++position_;
            token = {c == '(' ? Token::kOpen : Token::kClose, std::string(1, c)};
            return true;
        }
        if (c == '"') {
            size_t close = text_.find('"', position_ + 1);
            if (close == std::string::npos) {
                error = "unterminated string at character " + std::to_string(position_ + 1);
                return false;
            }
            token = {Token::kAtom, text_.substr(position_ + 1, close - position_ - 1)};
            token.quoted = true;
            position_ = close + 1;
            return true;
        }
        size_t start = position_;
        while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
               text_[position_] != '(' && text_[position_] != ')' && text_[position_] != '"')
            ++position_;
        token = {Token::kAtom, text_.substr(start, position_ - start)};
        return true;
    }

private:
    const std::string& text_;
    size_t position_ = 0;
};

bool parse_node(Lexer& lexer, AmiNode& node, std::string& error, int depth) {
    if (depth > 16) {
        error = "parameter tree nested too deep";
        return false;
    }
    Token token;
    if (!lexer.next(token, error)) return false;
    if (token.kind != Token::kAtom || token.quoted || token.text.empty()) {
        error = "expected a name after '('";
        return false;
    }
    node.name = token.text;
    while (true) {
        if (!lexer.next(token, error)) return false;
        if (token.kind == Token::kClose) break;
        if (token.kind == Token::kEnd) {
            error = "missing ')' after " + node.name;
            return false;
        }
        if (token.kind == Token::kOpen) {
            AmiNode child;
            if (!parse_node(lexer, child, error, depth + 1)) return false;
            node.children.push_back(child);
        } else {
            node.values.push_back(token.text);
        }
    }
    if (!node.values.empty() && !node.children.empty()) {
        error = node.name + " mixes values and branches";
        return false;
    }
    if (node.values.empty() && node.children.empty()) {
        error = node.name + " is empty";
        return false;
    }
    return true;
}

}  // namespace

bool parse_ami_tree(const std::string& text, AmiNode& root, std::string& error) {
    Lexer lexer(text);
    Token token;
    if (!lexer.next(token, error)) return false;
    if (token.kind != Token::kOpen) {
        error = "the parameter string does not start with '('";
        return false;
    }
    AmiNode result;
    if (!parse_node(lexer, result, error, 0)) return false;
    if (!lexer.next(token, error)) return false;
    if (token.kind != Token::kEnd) {
        error = "text after the closing ')' of " + result.name;
        return false;
    }
    root = result;
    return true;
}

}  // namespace jerphi
