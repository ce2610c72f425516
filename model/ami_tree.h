// IBIS-AMI parameter tree
#pragma once

#include <string>
#include <vector>

namespace jerphi {

// A branch holds children; a leaf holds one or more values
struct AmiNode {
    std::string name;
    std::vector<std::string> values;
    std::vector<AmiNode> children;
};

// Parse "(root (name value) (branch (name value)))"; quoted values lose their quotes
bool parse_ami_tree(const std::string& text, AmiNode& root, std::string& error);

}  // namespace jerphi
