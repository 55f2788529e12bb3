#pragma once

#include <map>
#include <string>
#include <vector>

namespace nadir {

using Fields = std::map<std::string, std::string>;

// Fills {{NAME}} placeholders. A line that starts with "*repeat " is written once
// for each entry of `repeats`, with that entry's fields added. A placeholder
// left unfilled is an error.
std::vector<std::string> fill_template(const std::string& text, const Fields& fields,
                                       const std::vector<Fields>& repeats, const std::string& what);

std::string read_template(const std::string& path);

}  // namespace nadir
