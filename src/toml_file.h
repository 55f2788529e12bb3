#pragma once

#include <string>
#include <toml++/toml.hpp>

namespace nadir {

// Parses a TOML file. A missing file or a syntax error is an input error that
// names the file and the line.
toml::table read_toml(const std::string& path);

}  // namespace nadir
