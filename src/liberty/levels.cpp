#include "liberty/levels.h"

#include <algorithm>

#include "util.h"

namespace nadir {

InputLevels pick_input_levels(const std::vector<ArcLevels>& arcs, const std::string& pin) {
  InputLevels levels;
  bool found = false;
  for (auto& arc : arcs) {
    if (arc.pin != pin) continue;
    levels.vil = found ? std::min(levels.vil, arc.vil) : arc.vil;
    levels.vih = found ? std::max(levels.vih, arc.vih) : arc.vih;
    found = true;
  }
  if (!found) throw InputError("input " + pin + " has no arc for its input_voltage group");
  return levels;
}

OutputLevels pick_output_levels(const std::vector<ArcLevels>& arcs) {
  if (arcs.empty()) throw InputError("the output has no arc for its output_voltage group");
  OutputLevels levels{arcs.front().vol, arcs.front().voh};
  for (auto& arc : arcs) {
    levels.vol = std::max(levels.vol, arc.vol);
    levels.voh = std::min(levels.voh, arc.voh);
  }
  return levels;
}

}  // namespace nadir
