#pragma once

#include <string>
#include <vector>

namespace nadir {

// One [[spec]] row of a sign-off configuration.
struct SpecRow {
  std::string file;                  // the TOML file that holds the row
  std::vector<std::string> configs;          // names the configuration answers to in a pending key
  std::vector<std::string> config_patterns;  // its `name` with each $variable as *, when it has variables
  std::string name;                  // the row's name, the ITEM of NAME:spec:ITEM
  bool stretch = false;              // stretch = true: printed, gates nothing, may stand in pending
};

// Every [[spec]] row of every *.toml in the folder. A configuration's name is
// its file's name without .toml, or its top-level `name` as well when it sets
// one; X.limits.toml (or any file that another includes) takes the name of the
// configuration that includes it, and X when no file includes it. A missing
// folder, a folder with no configuration besides limits files, an unreadable or
// garbled TOML, or a row without a name is an input error.
std::vector<SpecRow> read_spec_rows(const std::string& folder);

// Rows of signoff/pending that name an accuracy check, which may never stand there:
// a row whose text names an accuracy figure as a whole word (direct_worst_mv,
// direct_failed, reference_worst_mv, drift_flagged, immunity_off_pct), a key
// NAME:arcs or NAME:reference, or a key NAME:spec, NAME:spec:ITEM that names a
// spec row without stretch = true (* in NAME and ITEM is a glob). Keys under
// plan: are the project's own and name no spec row. Comments and blank lines are skipped.
std::vector<std::string> accuracy_rows(const std::string& pending_text, const std::vector<SpecRow>& spec_rows);

// Whether text matches pattern, where * stands for any run of characters.
bool glob_match(const std::string& pattern, const std::string& text);

// The key of every row of a pending list, blank lines and comments left out
std::vector<std::string> pending_keys(const std::string& pending_text);

// The keys that no row of a pending list covers, a row's key matched with * as a wildcard
std::vector<std::string> keys_without_row(const std::vector<std::string>& keys, const std::string& pending_text);

inline constexpr long kBaselineLimitBytes = 200 * 1024;

// Files under the baselines folder larger than the limit. A missing folder is an error.
std::vector<std::string> oversized_baselines(const std::string& folder, long limit_bytes = kBaselineLimitBytes);

}  // namespace nadir
