#pragma once

#include <string>
#include <vector>
#include <toml++/toml.hpp>

namespace nadir {

// Parses a TOML file. A missing file or a syntax error is an input error that
// names the file and the line.
toml::table read_toml(const std::string& path);

// Writes a table as a whole file, replaced at once.
void write_toml(const std::string& path, const toml::table& table);

// A list of numbers as a TOML array, and back. A missing array or an entry
// that is not a finite number is an input error naming `what`.
toml::array number_array(const std::vector<double>& values);
std::vector<double> numbers_of(const toml::node_view<const toml::node>& node, const std::string& what);

}  // namespace nadir
