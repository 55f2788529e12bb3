#pragma once

#include <string>
#include <vector>

namespace nadir {

// VIL, VIH, VOL and VOH of one arc at a corner, V.
struct ArcLevels {
  std::string pin;  // the arc's input
  double vil = 0;
  double vih = 0;
  double vol = 0;
  double voh = 0;
};

struct InputLevels {
  double vil = 0;
  double vih = 0;
};

struct OutputLevels {
  double vol = 0;
  double voh = 0;
};

// VIL is the least and VIH the greatest over the arcs through the pin, so that
// the pin's input_voltage group holds for every arc. A pin with no arc is an
// input error.
InputLevels pick_input_levels(const std::vector<ArcLevels>& arcs, const std::string& pin);

// VOL is the greatest and VOH the least over the arcs to the output, so that
// the output_voltage group holds for every arc.
OutputLevels pick_output_levels(const std::vector<ArcLevels>& arcs);

}  // namespace nadir
