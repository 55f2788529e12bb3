#include "toml_file.h"

#include <cmath>
#include <sstream>

#include "util.h"

namespace nadir {

toml::table read_toml(const std::string& path) {
  std::string text = read_file(path);
  try {
    return toml::parse(text, path);
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << path << ": " << error.description() << " at line " << error.source().begin.line;
    throw InputError(message.str());
  }
}

void write_toml(const std::string& path, const toml::table& table) {
  std::ostringstream text;
  text << table << "\n";
  write_file_atomic(path, text.str());
}

toml::array number_array(const std::vector<double>& values) {
  toml::array array;
  for (double value : values) array.push_back(value);
  return array;
}

std::vector<double> numbers_of(const toml::node_view<const toml::node>& node, const std::string& what) {
  auto* array = node.as_array();
  if (!array) throw InputError(what + " is missing");
  std::vector<double> values;
  for (auto& item : *array) {
    auto value = item.value<double>();
    if (!value || !std::isfinite(*value)) throw InputError(what + " holds a value that is not a number");
    values.push_back(*value);
  }
  return values;
}

}  // namespace nadir
