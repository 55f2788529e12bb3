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

// How far a figure may move from its baseline. Each tolerance carries the unit
// the figure is stored in; a row in another unit is an input error.
struct Tolerance {
  double amount = 0;      // in `unit`, or a fraction of the baseline's magnitude when relative
  std::string unit;
  bool relative = false;
  double floor = 0;       // with a relative tolerance, the move always allowed, in `unit`

  // The allowed move from a baseline value.
  double limit(double before) const;
};

// Drift tolerance of a figure. Levels, thresholds and margins: 1 mV in V (the
// body-effect shift and the worst margin too, a glitch peak 2 mV, an immunity
// height 5 mV); the output glitch width 5 % or 2 ps; DIBL 0.002 V/V; SS_dec and SS_min 0.0005 V/dec; n_dec and n_min
// 0.01 in "1"; the peak gain 1 % of its baseline, in V/V, and the peak gm 1 %
// in A/V with its gate voltage 1 mV. The lowest functional supply has none: its
// drift is judged on the margins. An unknown figure is an error.
std::optional<Tolerance> drift_tolerance(const std::string& figure);

// The inputs that differ between two provenances, each named, and the
// .option settings apart.
struct ProvenanceChanges {
  std::vector<std::string> inputs;
  std::vector<std::string> options;
};

ProvenanceChanges compare_provenance(const Provenance& now, const Provenance& before);

Drift compare_baseline(const Results& run, const Results& baseline);

}  // namespace nadir
