#include "baseline/checks.h"

#include <dirent.h>
#include <sys/stat.h>

#include <algorithm>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "toml_file.h"
#include "util.h"

namespace nadir {

bool glob_match(const std::string& pattern, const std::string& text) {
  // Iterative matching with backtracking to the last star.
  size_t p = 0, t = 0, star = std::string::npos, resume = 0;
  while (t < text.size()) {
    if (p < pattern.size() && pattern[p] == '*') {
      star = p++;
      resume = t;
    } else if (p < pattern.size() && pattern[p] == text[t]) {
      ++p;
      ++t;
    } else if (star != std::string::npos) {
      p = star + 1;
      t = ++resume;
    } else {
      return false;
    }
  }
  while (p < pattern.size() && pattern[p] == '*') ++p;
  return p == pattern.size();
}

namespace {

struct ConfigFile {
  std::string base;  // file name in the folder
  std::string path;
  toml::table table;
};

bool ends_with(const std::string& text, const std::string& suffix) {
  return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string base_name(const std::string& path) {
  auto slash = path.find_last_of('/');
  return slash == std::string::npos ? path : path.substr(slash + 1);
}

// Replaces $NAME and ${NAME} in text: with the [vars] entry when `values` has
// it and `as_star` is false, else with *. Reports whether text held any variable.
std::string substitute(const std::string& text, const std::map<std::string, std::string>& values, bool as_star,
                       bool& had_variable) {
  static const std::regex variable(R"(\$\{([A-Za-z_][A-Za-z0-9_]*)\}|\$([A-Za-z_][A-Za-z0-9_]*))");
  std::string out;
  auto begin = std::sregex_iterator(text.begin(), text.end(), variable);
  size_t last = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    had_variable = true;
    const auto& match = *it;
    out += text.substr(last, match.position() - last);
    std::string name = match[1].matched ? match[1].str() : match[2].str();
    auto found = values.find(name);
    out += (!as_star && found != values.end()) ? found->second : "*";
    last = match.position() + match.length();
  }
  return out + text.substr(last);
}

ConfigFile parse_config(const std::string& folder, const std::string& base) {
  ConfigFile config;
  config.base = base;
  config.path = folder + "/" + base;
  config.table = read_toml(config.path);
  return config;
}

std::vector<std::string> includes_of(const ConfigFile& config) {
  std::vector<std::string> out;
  auto node = config.table["include"];
  if (!node) return out;
  if (auto text = node.value<std::string>()) {
    out.push_back(base_name(*text));
    return out;
  }
  auto* list = node.as_array();
  if (!list) throw InputError(config.path + ": include is neither a path nor a list of paths");
  for (auto& item : *list) {
    auto text = item.value<std::string>();
    if (!text) throw InputError(config.path + ": include lists something other than a path");
    out.push_back(base_name(*text));
  }
  return out;
}

// The names a configuration file answers to on its own: its file name without
// .toml (and without .limits), and its top-level name, with [vars] filled in,
// or as a pattern when the name holds variables.
void own_names(const ConfigFile& config, std::set<std::string>& literals, std::set<std::string>& patterns) {
  std::string stem = config.base.substr(0, config.base.size() - 5);
  if (ends_with(stem, ".limits")) stem = stem.substr(0, stem.size() - 7);
  literals.insert(stem);
  auto node = config.table["name"];
  if (!node) return;
  auto name = node.value<std::string>();
  if (!name || name->empty()) throw InputError(config.path + ": name is not a non-empty string");
  std::map<std::string, std::string> values;
  if (auto* vars = config.table["vars"].as_table())
    for (auto& [key, value] : *vars) {
      if (auto text = value.value_exact<std::string>()) values[std::string(key.str())] = *text;
      else if (auto whole = value.value_exact<int64_t>()) values[std::string(key.str())] = std::to_string(*whole);
    }
  bool had_variable = false;
  std::string filled = substitute(*name, values, false, had_variable);
  if (!had_variable) {
    literals.insert(*name);
    return;
  }
  if (filled.find('*') == std::string::npos) literals.insert(filled);
  patterns.insert(substitute(*name, values, true, had_variable));
}

}  // namespace

std::vector<SpecRow> read_spec_rows(const std::string& folder) {
  DIR* dir = opendir(folder.c_str());
  if (!dir) throw InputError("cannot read folder " + folder);
  std::vector<std::string> bases;
  while (auto* entry = readdir(dir)) {
    std::string name = entry->d_name;
    if (name.size() > 5 && ends_with(name, ".toml")) bases.push_back(name);
  }
  closedir(dir);
  std::sort(bases.begin(), bases.end());
  if (std::none_of(bases.begin(), bases.end(), [](const std::string& base) { return !ends_with(base, ".limits.toml"); }))
    throw InputError("no sign-off configuration in " + folder + "; the pending list cannot be judged without one");

  std::vector<ConfigFile> configs;
  for (auto& base : bases) configs.push_back(parse_config(folder, base));

  // Which files of the folder include which: an included file answers to the
  // names of every configuration that includes it.
  std::map<std::string, std::vector<size_t>> included_by;
  for (size_t i = 0; i < configs.size(); ++i)
    for (auto& base : includes_of(configs[i]))
      if (base != configs[i].base) included_by[base].push_back(i);

  std::function<void(size_t, std::set<size_t>&, std::set<std::string>&, std::set<std::string>&)> names_of =
      [&](size_t i, std::set<size_t>& seen, std::set<std::string>& literals, std::set<std::string>& patterns) {
        if (!seen.insert(i).second) return;
        own_names(configs[i], literals, patterns);
        auto found = included_by.find(configs[i].base);
        if (found == included_by.end()) return;
        for (size_t includer : found->second) names_of(includer, seen, literals, patterns);
      };

  std::vector<SpecRow> rows;
  for (size_t i = 0; i < configs.size(); ++i) {
    auto& config = configs[i];
    std::set<size_t> seen;
    std::set<std::string> literals, patterns;
    names_of(i, seen, literals, patterns);
    auto node = config.table["spec"];
    if (!node) continue;
    auto* list = node.as_array();
    if (!list) throw InputError(config.path + ": spec is not a list of [[spec]] rows");
    size_t number = 0;
    for (auto& item : *list) {
      ++number;
      std::string where = config.path + ": [[spec]] row " + std::to_string(number);
      auto* table = item.as_table();
      if (!table) throw InputError(where + " is not a table");
      SpecRow row;
      row.file = config.path;
      row.configs.assign(literals.begin(), literals.end());
      row.config_patterns.assign(patterns.begin(), patterns.end());
      auto name = (*table)["name"].value<std::string>();
      if (!name || name->empty()) throw InputError(where + " has no name");
      row.name = *name;
      if (auto stretch = (*table)["stretch"]) {
        auto flag = stretch.value<bool>();
        if (!stretch.is_boolean() || !flag) throw InputError(where + " (" + row.name + "): stretch is not true or false");
        row.stretch = *flag;
      }
      rows.push_back(row);
    }
  }
  return rows;
}

namespace {

// The spec row that a pending key names, or null. Keys are NAME:CHECK or
// NAME:CHECK:ITEM with * in NAME and ITEM; NAME:spec alone covers every row,
// and ITEM/SUB (such as ROW/schematic) belongs to the row ITEM.
const SpecRow* named_spec_row(const std::string& key, const std::vector<SpecRow>& spec_rows) {
  auto first = key.find(':');
  if (first == std::string::npos) return nullptr;
  std::string name = key.substr(0, first);
  if (name == "plan") return nullptr;
  auto second = key.find(':', first + 1);
  std::string check = key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
  if (check != "spec") return nullptr;
  std::string item = second == std::string::npos ? "" : key.substr(second + 1);
  std::string item_row = item.substr(0, item.find('/'));
  for (auto& row : spec_rows) {
    if (row.stretch) continue;
    bool config = false;
    for (auto& literal : row.configs) config = config || glob_match(name, literal);
    for (auto& pattern : row.config_patterns) config = config || glob_match(pattern, name);
    if (!config) continue;
    if (item.empty() || glob_match(item, row.name) || glob_match(item_row, row.name)) return &row;
  }
  return nullptr;
}

}  // namespace

std::vector<std::string> pending_keys(const std::string& pending_text) {
  std::vector<std::string> keys;
  for (auto& line : split_lines(pending_text)) {
    std::string row = trim(line);
    if (row.empty() || row[0] == '#') continue;
    keys.push_back(row.substr(0, row.find_first_of(" \t")));
  }
  return keys;
}

std::vector<std::string> keys_without_row(const std::vector<std::string>& keys, const std::string& pending_text) {
  auto rows = pending_keys(pending_text);
  std::vector<std::string> missing;
  for (auto& key : keys) {
    bool listed = false;
    for (auto& row : rows) listed = listed || glob_match(row, key);
    if (!listed) missing.push_back(key);
  }
  return missing;
}

std::vector<std::string> accuracy_rows(const std::string& pending_text, const std::vector<SpecRow>& spec_rows) {
  static const std::regex accuracy(
      R"(\b(direct_worst_mv|direct_failed|reference_worst_mv|drift_flagged|immunity_off_pct)\b|^\S+:(arcs|reference)(:|\s|$))");
  std::vector<std::string> rows;
  for (auto& line : split_lines(pending_text)) {
    std::string row = trim(line);
    if (row.empty() || row[0] == '#') continue;
    std::string key = row.substr(0, row.find_first_of(" \t"));
    if (auto* spec = named_spec_row(key, spec_rows))
      rows.push_back(row + "   [names spec row " + spec->name + " of " + spec->file + "]");
    else if (std::regex_search(row, accuracy))
      rows.push_back(row);
  }
  return rows;
}

namespace {

void walk(const std::string& folder, long limit, std::vector<std::string>& out) {
  DIR* dir = opendir(folder.c_str());
  if (!dir) throw InputError("cannot read folder " + folder);
  while (auto* entry = readdir(dir)) {
    std::string name = entry->d_name;
    if (name == "." || name == "..") continue;
    std::string path = folder + "/" + name;
    struct stat info;
    if (lstat(path.c_str(), &info) != 0) throw InputError("cannot stat " + path);
    if (S_ISDIR(info.st_mode)) walk(path, limit, out);
    else if (info.st_size > limit) out.push_back(path + " (" + std::to_string(info.st_size) + " bytes)");
  }
  closedir(dir);
}

}  // namespace

std::vector<std::string> oversized_baselines(const std::string& folder, long limit_bytes) {
  std::vector<std::string> out;
  walk(folder, limit_bytes, out);
  return out;
}

}  // namespace nadir
