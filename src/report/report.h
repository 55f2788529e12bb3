#pragma once

#include <string>

#include "baseline/drift.h"
#include "baseline/results.h"
#include "direct/direct.h"
#include "kit/kit.h"

namespace nadir {

std::string summary_markdown(const Results& results, const Drift* drift, const DirectReport& direct,
                             const std::string& command);

std::string direct_csv(const DirectReport& direct);

// Vth_cc against W at the width set's length, at the low drain voltage, one
// column per device type and corner. Every corner's run must hold every row.
std::string width_report(const Kit& kit, const std::vector<Results>& corners, const std::string& command);

}  // namespace nadir
