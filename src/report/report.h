#pragma once

#include <string>

#include "baseline/drift.h"
#include "baseline/results.h"
#include "direct/direct.h"

namespace nadir {

std::string summary_markdown(const Results& results, const Drift* drift, const DirectReport& direct,
                             const std::string& command);

std::string direct_csv(const DirectReport& direct);

}  // namespace nadir
