#include "report/report.h"

#include <sstream>

#include "util.h"

namespace nadir {

namespace {

std::string cell(const Figure& figure) {
  return figure.present() ? format_number(*figure.value) : "absent: " + figure.reason;
}

}  // namespace

std::string direct_csv(const DirectReport& direct) {
  std::ostringstream out;
  out << "key,figure,bench,direct,difference,bound,agrees\n";
  for (auto& item : direct.items)
    out << item.key << "," << item.figure << "," << cell(item.bench) << "," << cell(item.direct) << ","
        << format_number(item.difference) << "," << format_number(item.bound.value) << (item.bound.relative ? " relative" : "") << "," << (item.agrees ? "yes" : "no")
        << "\n";
  return out.str();
}

std::string summary_markdown(const Results& results, const Drift* drift, const DirectReport& direct,
                             const std::string& command) {
  std::ostringstream out;
  int absent = 0;
  for (auto& row : results.rows) absent += row.value.present() ? 0 : 1;
  out << "# " << results.study << " at " << results.corner << "\n\n";
  out << "Kit " << results.kit << ", sample " << results.sample << ", " << results.provenance.ngspice
      << ", made by `" << command << "`.\n\n";
  out << "| item | value |\n|---|---|\n";
  out << "| figures | " << results.rows.size() << " (" << absent << " absent) |\n";
  out << "| direct figures compared | " << direct.compared << " |\n";
  out << "| direct worst difference | " << format_number(direct.worst_mv) << " mV |\n";
  out << "| direct disagreements | " << direct.failed << " |\n";
  if (drift) out << "| drift flags | " << drift->flags.size() << " |\n";
  out << "\n";

  if (direct.failed) {
    out << "## Direct disagreements\n\n| key | figure | bench | direct |\n|---|---|---|---|\n";
    for (auto& item : direct.items)
      if (!item.agrees)
        out << "| " << item.key << " | " << item.figure << " | " << cell(item.bench) << " | " << cell(item.direct)
            << " |\n";
    out << "\n";
  }
  if (!drift) {
    out << "No baseline was compared.\n";
    return out.str();
  }
  if (!drift->flags.empty()) {
    out << "## Drift\n\n| key | figure | change |\n|---|---|---|\n";
    for (auto& flag : drift->flags) out << "| " << flag.key << " | " << flag.figure << " | " << flag.what << " |\n";
    out << "\n";
  }
  if (!drift->provenance_changes.empty()) {
    out << "## Provenance changes\n\n";
    for (auto& change : drift->provenance_changes) out << "- " << change << "\n";
    out << "\n";
  }
  if (!drift->option_changes.empty()) {
    out << "## Simulator options\n\n";
    for (auto& change : drift->option_changes) out << "- option changed: " << change << "\n";
    if (drift->largest_ratio > 1 + 1e-9)
      out << "- largest shift: " << drift->largest_shift << "\n";
    else
      out << "- no figure shifted beyond its tolerance"
          << (drift->largest_shift.empty() ? "" : " (largest: " + drift->largest_shift + ")") << "\n";
  }
  return out.str();
}

}  // namespace nadir
