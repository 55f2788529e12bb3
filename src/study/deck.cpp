#include "study/deck.h"

#include "util.h"

namespace nadir {

namespace {

std::string substitute(std::string line, const Fields& fields, const Fields& extra, const std::string& what) {
  std::string out;
  size_t at = 0;
  while (true) {
    size_t open = line.find("{{", at);
    if (open == std::string::npos) break;
    size_t close = line.find("}}", open);
    if (close == std::string::npos) throw InputError(what + ": unclosed placeholder in '" + line + "'");
    std::string name = line.substr(open + 2, close - open - 2);
    auto found = extra.find(name);
    if (found == extra.end()) {
      found = fields.find(name);
      if (found == fields.end()) throw InputError(what + ": no value for {{" + name + "}}");
    }
    out += line.substr(at, open - at) + found->second;
    at = close + 2;
  }
  return out + line.substr(at);
}

}  // namespace

std::vector<std::string> fill_template(const std::string& text, const Fields& fields,
                                       const std::vector<Fields>& repeats, const std::string& what) {
  std::vector<std::string> lines;
  const std::string marker = "*repeat ";
  for (auto& line : split_lines(text)) {
    if (starts_with(line, marker)) {
      for (auto& entry : repeats) lines.push_back(substitute(line.substr(marker.size()), fields, entry, what));
    } else {
      lines.push_back(substitute(line, fields, {}, what));
    }
  }
  return lines;
}

std::vector<std::string> fill_template_lists(const std::string& text, const Fields& fields,
                                             const std::map<std::string, std::vector<Fields>>& repeats,
                                       const std::string& what) {
  std::vector<std::string> lines;
  const std::string marker = "*repeat ";
  for (auto& line : split_lines(text)) {
    if (!starts_with(line, marker)) {
      lines.push_back(substitute(line, fields, {}, what));
      continue;
    }
    size_t open = line.find("{{"), close = line.find("}}", open == std::string::npos ? 0 : open);
    if (open == std::string::npos || close == std::string::npos)
      throw InputError(what + ": a repeated line without a placeholder: '" + line + "'");
    auto list = repeats.find(line.substr(open + 2, close - open - 2));
    if (list == repeats.end()) throw InputError(what + ": no list for the repeated line '" + line + "'");
    for (auto& entry : list->second) lines.push_back(substitute(line.substr(marker.size()), fields, entry, what));
  }
  return lines;
}

std::string read_template(const std::string& path) {
  if (!file_exists(path)) throw InputError("deck template not found: " + path);
  return read_file(path);
}

}  // namespace nadir
