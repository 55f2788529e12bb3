#include "liberty/model.h"

#include <algorithm>
#include <cmath>

#include <toml++/toml.hpp>

#include "toml_file.h"
#include "util.h"

namespace nadir {

// EDGE SHAPES
double EdgeShape::time_at(double share) const {
  if (shares.size() < 2 || times.size() != shares.size() || !(share >= 0 && share <= 1))
    throw InputError("an edge shape is read at share " + format_number(share) + " outside it");
  size_t i = std::min<size_t>(std::upper_bound(shares.begin(), shares.end(), share) - shares.begin(), shares.size() - 1) - 1;
  return times[i] + (share - shares[i]) * (times[i + 1] - times[i]) / (shares[i + 1] - shares[i]);
}

EdgeShape straight_edge() {
  double length = 1 / (kSlewUpper - kSlewLower);
  return {{0, kSlewLower, 0.5, kSlewUpper, 1}, {0, kSlewLower * length, 0.5 * length, kSlewUpper * length, length}};
}

void check_edge_shape(const EdgeShape& shape, const std::string& what) {
  const auto& shares = shape.shares;
  const auto& times = shape.times;
  if (shares.size() < 3 || times.size() != shares.size())
    throw InputError(what + ": an edge shape needs three points or more, a time for each share");
  if (shares.front() != 0 || shares.back() != 1)
    throw InputError(what + ": an edge shape's shares must run from 0 to 1");
  if (times.front() != 0) throw InputError(what + ": an edge shape's times must start at 0");
  for (size_t i = 1; i < shares.size(); ++i)
    if (!(shares[i] > shares[i - 1]) || !(times[i] > times[i - 1]))
      throw InputError(what + ": an edge shape's shares and times must both rise");
  for (double mark : {kSlewLower, 0.5, kSlewUpper})
    if (std::find(shares.begin(), shares.end(), mark) == shares.end())
      throw InputError(what + ": an edge shape must hold the share " + format_number(mark));
  double span = shape.time_at(kSlewUpper) - shape.time_at(kSlewLower);
  if (std::fabs(span - 1) > 1e-6)
    throw InputError(what + ": an edge shape's slew is " + format_number(span) + ", not 1");
}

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

std::string TableKinds::text() const {
  std::string text;
  for (auto [held, name] : {std::pair{timing, "timing"}, std::pair{levels, "levels"}, std::pair{noise, "noise"}})
    if (held) text += (text.empty() ? "" : ", ") + std::string(name);
  return text.empty() ? "none" : text;
}

TableKinds parse_table_kinds(const std::string& list) {
  TableKinds kinds{false, false, false};
  std::string rest = list;
  while (true) {
    size_t comma = rest.find(',');
    std::string name = trim(rest.substr(0, comma));
    bool* held = name == "timing" ? &kinds.timing : name == "levels" ? &kinds.levels
                                                   : name == "noise"  ? &kinds.noise
                                                                      : nullptr;
    if (!held)
      throw InputError("table kind '" + name + "' in '" + list + "' is none of timing, levels and noise");
    if (*held) throw InputError("table kind " + name + " is named twice in '" + list + "'");
    *held = true;
    if (comma == std::string::npos) break;
    rest = rest.substr(comma + 1);
  }
  return kinds;
}

}  // namespace nadir
