#pragma once

#include <map>
#include <string>
#include <vector>

#include "baseline/drift.h"
#include "baseline/results.h"
#include "direct/direct.h"
#include "kit/kit.h"

namespace nadir {

// The report's row of a run whose direct decks another bench runs
inline constexpr const char* kDirectNotRun = "direct decks | not run, left to the bench noise_direct";

std::string summary_markdown(const Results& results, const Drift* drift, const DirectReport& direct,
                             const std::string& command);

std::string direct_csv(const DirectReport& direct);

// A row of the table direct_csv writes.
struct DirectRow {
  std::string key;
  std::string figure;
  std::string bench;
  std::string direct;
  bool agrees = false;
};
std::vector<DirectRow> read_direct_csv(const std::string& path);

struct CellRun {
  Results results;
  std::vector<DirectRow> direct;
};

// Each cell's worst NM at each supply step and its lowest functional supply,
// one column per corner. A cell with any direct disagreement at a corner is
// left out of that corner's column and named below the table.
std::string margins_report(const std::vector<CellRun>& corners, const std::string& command);

// Vth_cc against W at the width set's length, at the low drain voltage, one
// column per device type and corner. Every corner's run must hold every row.
std::string width_report(const Kit& kit, const std::vector<Results>& corners, const std::string& command);

// A noise run of one corner and the command that made it.
struct NoiseRun {
  Results results;
  std::string command;
};

// The immunity height of each cell's arcs in mV, at every supply, level and
// width of the runs, one column per corner. Every corner's run must hold every
// curve and its full-height peak, and an absent immunity shows its reason.
std::string immunity_report(const std::vector<NoiseRun>& corners, const std::map<double, double>& tau,
                            const std::string& command);

}  // namespace nadir
