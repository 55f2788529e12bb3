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

// The same for a template with several repeated lines: each "*repeat " line is
// written once for each entry of the list named by its first placeholder. A
// repeated line without a placeholder, or whose first one names no list, is
// an error.
std::vector<std::string> fill_template_lists(const std::string& text, const Fields& fields,
                                             const std::map<std::string, std::vector<Fields>>& repeats,
                                       const std::string& what);

std::string read_template(const std::string& path);

}  // namespace nadir
