#include "baseline/checks.h"

#include <dirent.h>
#include <sys/stat.h>

#include <regex>

#include "util.h"

namespace nadir {

std::vector<std::string> accuracy_rows(const std::string& pending_text) {
  static const std::regex accuracy(
      R"(\b(direct_worst_mv|direct_failed|reference_worst_mv|drift_flagged)\b|^\S+:(arcs|reference)(:|\s|$))");
  std::vector<std::string> rows;
  for (auto& line : split_lines(pending_text)) {
    std::string row = trim(line);
    if (row.empty() || row[0] == '#') continue;
    if (std::regex_search(row, accuracy)) rows.push_back(row);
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
