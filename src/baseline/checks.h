#pragma once

#include <string>
#include <vector>

namespace nadir {

// Rows of signoff/pending that name an accuracy check, which may never stand there.
std::vector<std::string> accuracy_rows(const std::string& pending_text);

inline constexpr long kBaselineLimitBytes = 200 * 1024;

// Files under the baselines folder larger than the limit. A missing folder is an error.
std::vector<std::string> oversized_baselines(const std::string& folder, long limit_bytes = kBaselineLimitBytes);

}  // namespace nadir
