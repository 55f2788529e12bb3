#pragma once

#include <optional>
#include <string>
#include <vector>

#include "baseline/results.h"

namespace nadir {

struct Flag {
  std::string key;
  std::string figure;
  std::string what;
};

struct Drift {
  std::vector<Flag> flags;
  std::vector<std::string> provenance_changes;  // informative, except a library section
  std::vector<std::string> option_changes;
  std::string largest_shift;                    // figure that moved most against its tolerance
  double largest_ratio = 0;                     // that move over its tolerance
};

// Drift tolerance of a figure, in its unit. The lowest functional supply and
// the peak gain have none: drift is judged on the margins, and the peak gain
// against its direct deck. An unknown figure is an error.
std::optional<double> drift_tolerance(const std::string& figure);

Drift compare_baseline(const Results& run, const Results& baseline);

}  // namespace nadir
