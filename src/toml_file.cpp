#include "toml_file.h"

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

}  // namespace nadir
