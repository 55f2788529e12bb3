#include "liberty/model.h"

#include <toml++/toml.hpp>

#include "toml_file.h"
#include "util.h"

namespace nadir {

std::vector<LibertyCorner> load_liberty_corners(const std::string& path) {
  if (!file_exists(path)) throw InputError("Liberty limits file not found: " + path);
  toml::table table = read_toml(path);
  auto* entries = table["corner"].as_array();
  if (!entries || entries->empty()) throw InputError(path + ": no [[corner]] entries");

  std::vector<LibertyCorner> corners;
  for (auto& node : *entries) {
    if (!node.as_table()) throw InputError(path + ": a [[corner]] entry is not a table");
    toml::node_view<toml::node> view(node);
    auto name = view["name"].value<std::string>();
    if (!name || name->empty()) throw InputError(path + ": a [[corner]] entry has no name");
    std::string what = path + ": corner " + *name;

    LibertyCorner corner;
    corner.name = *name;
    auto process = view["process"].value<std::string>();
    if (!process || process->empty()) throw InputError(what + " has no process");
    corner.process = *process;
    auto vdd = view["vdd"].value<double>();
    if (!vdd || *vdd <= 0) throw InputError(what + " has no positive vdd");
    corner.vdd = *vdd;
    auto temperature = view["temp"].value<double>();
    if (!temperature) throw InputError(what + " has no temp");
    corner.temperature = *temperature;
    if (auto* unlike = view["unlike_kit"].node()) {
      auto reason = unlike->value<std::string>();
      if (!reason || reason->empty()) throw InputError(what + ": unlike_kit is not a reason");
      corner.unlike_kit = true;
    }

    for (auto& other : corners)
      if (other.name == corner.name) throw InputError(what + " is listed twice");
    corners.push_back(corner);
  }
  return corners;
}

LibertyCorner find_corner(const std::vector<LibertyCorner>& corners, const std::string& name,
                          const std::string& limits) {
  std::string known;
  for (auto& corner : corners) {
    if (corner.name == name) return corner;
    known += (known.empty() ? "" : ", ") + corner.name;
  }
  throw InputError("corner '" + name + "' is not in " + limits + "; its corners: " + known);
}

}  // namespace nadir
