#include "baseline/drift.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "util.h"

namespace nadir {

namespace {

std::string describe(const Figure& figure) {
  return figure.present() ? format_number(*figure.value) : "absent (" + figure.reason + ")";
}

// File name and section of each .lib card, to catch a corner loading another library.
std::map<std::string, std::string> library_sections(const std::vector<std::string>& header) {
  std::map<std::string, std::string> sections;
  for (auto& line : header) {
    std::istringstream words(line);
    std::string card, path, section;
    words >> card >> path >> section;
    if (lower(card) != ".lib") continue;
    auto slash = path.find_last_of('/');
    sections[slash == std::string::npos ? path : path.substr(slash + 1)] = lower(section);
  }
  return sections;
}

std::string or_none(const std::string& text) { return text.empty() ? "none recorded" : text; }

}  // namespace

double Tolerance::limit(double before) const {
  return relative ? std::max(amount * std::fabs(before), floor) : amount;
}

std::optional<Tolerance> drift_tolerance(const std::string& figure) {
  static const std::map<std::string, Tolerance> tolerances = {
      {"vth_cc", {1e-3, "V"}},       {"vth_lin", {1e-3, "V"}},         {"vth_sat", {1e-3, "V"}},
      {"dvth_body", {1e-3, "V"}},    {"dibl", {2e-3, "V/V"}},          {"ss_dec", {5e-4, "V/dec"}},
      {"ss_min", {5e-4, "V/dec"}},   {"n_dec", {0.01, "1"}},           {"n_min", {0.01, "1"}},
      {"vil", {1e-3, "V"}},          {"vih", {1e-3, "V"}},             {"vol", {1e-3, "V"}},
      {"voh", {1e-3, "V"}},          {"vm", {1e-3, "V"}},              {"nml", {1e-3, "V"}},
      {"nmh", {1e-3, "V"}},          {"nm", {1e-3, "V"}},              {"nm_worst", {1e-3, "V"}},
      {"glitch_peak", {2e-3, "V"}},  {"immunity_height", {5e-3, "V"}}, {"immunity_peak", {2e-3, "V"}}, {"gain_peak", {0.01, "V/V", true}},
      {"gm_peak", {0.01, "A/V", true}}, {"vgs_gm_peak", {1e-3, "V"}}, {"glitch_width", {0.05, "s", true, 2e-12}}};
  static const std::set<std::string> not_compared = {"lowest_supply", "window_doublings"};
  auto found = tolerances.find(figure);
  if (found != tolerances.end()) return found->second;
  if (not_compared.count(figure)) return std::nullopt;
  throw InputError("no drift tolerance for figure " + figure);
}

ProvenanceChanges compare_provenance(const Provenance& now, const Provenance& before) {
  ProvenanceChanges changes;
  auto& inputs = changes.inputs;
  if (now.ngspice != before.ngspice) inputs.push_back("ngspice " + before.ngspice + " -> " + now.ngspice);
  if (now.ngspice_direct != before.ngspice_direct)
    inputs.push_back("ngspice of the direct decks " + or_none(before.ngspice_direct) + " -> " +
                     or_none(now.ngspice_direct));
  if (now.temperature != before.temperature)
    inputs.push_back("temperature " + before.temperature + " -> " + now.temperature);
  auto init_text = [](const std::vector<std::string>& lines) {
    std::string text;
    for (auto& line : lines) text += (text.empty() ? "" : "; ") + line;
    return or_none(text);
  };
  if (now.init != before.init)
    inputs.push_back("session init " + init_text(before.init) + " -> " + init_text(now.init));
  std::set<std::string> base_header(before.header.begin(), before.header.end());
  std::set<std::string> run_header(now.header.begin(), now.header.end());
  for (auto& line : base_header)
    if (!run_header.count(line)) inputs.push_back("header line dropped: " + line);
  for (auto& line : run_header)
    if (!base_header.count(line)) inputs.push_back("header line added: " + line);
  std::map<std::string, std::string> base_files(before.files.begin(), before.files.end());
  std::map<std::string, std::string> run_files(now.files.begin(), now.files.end());
  for (auto& [path, hash] : base_files) {
    auto found = run_files.find(path);
    if (found == run_files.end()) inputs.push_back("file no longer loaded: " + path);
    else if (found->second != hash) inputs.push_back("file changed: " + path + " sha256 " + found->second);
  }
  for (auto& [path, hash] : run_files)
    if (!base_files.count(path)) inputs.push_back("file newly loaded: " + path);
  for (auto& [cell, hash] : before.cells) {
    auto found = now.cells.find(cell);
    if (found == now.cells.end()) inputs.push_back("cell no longer studied: " + cell);
    else if (found->second != hash) inputs.push_back("cell netlist changed: " + cell);
  }
  for (auto& [cell, hash] : now.cells)
    if (!before.cells.count(cell)) inputs.push_back("cell newly studied: " + cell);

  // A changed tau moves every glitch width of its supply, so it is named like a model file.
  std::set<double> supplies;
  for (auto& [supply, tau] : before.tau) supplies.insert(supply);
  for (auto& [supply, tau] : now.tau) supplies.insert(supply);
  auto tau_text = [](const std::map<double, double>& table, double supply) {
    auto found = table.find(supply);
    return found == table.end() ? std::string("none recorded") : format_number(found->second);
  };
  for (double supply : supplies) {
    std::string was = tau_text(before.tau, supply), is = tau_text(now.tau, supply);
    if (was != is) inputs.push_back("tau at " + format_number(supply) + " V " + was + " -> " + is + " s");
  }

  std::set<std::string> settings;
  for (auto& [name, value] : before.settings) settings.insert(name);
  for (auto& [name, value] : now.settings) settings.insert(name);
  for (auto& name : settings) {
    auto text = [&](const std::map<std::string, double>& table) {
      auto found = table.find(name);
      return found == table.end() ? std::string("none recorded") : format_number(found->second);
    };
    std::string was = text(before.settings), is = text(now.settings);
    if (was != is) inputs.push_back("study setting " + name + " " + was + " -> " + is);
  }

  std::set<std::string> names;
  for (auto& [name, value] : before.options) names.insert(name);
  for (auto& [name, value] : now.options) names.insert(name);
  for (auto& name : names) {
    auto was = before.options.count(name) ? before.options.at(name) : "unset";
    auto is = now.options.count(name) ? now.options.at(name) : "unset";
    if (was != is) changes.options.push_back(name + " " + was + " -> " + is);
  }
  return changes;
}

Drift compare_baseline(const Results& run, const Results& baseline) {
  Drift drift;

  auto run_sections = library_sections(run.provenance.header);
  auto base_sections = library_sections(baseline.provenance.header);
  for (auto& [file, section] : base_sections) {
    auto found = run_sections.find(file);
    std::string now = found == run_sections.end() ? "none" : found->second;
    if (now != section)
      drift.flags.push_back({"header", file, "library section " + now + " where the baseline loaded " + section});
  }
  for (auto& [file, section] : run_sections)
    if (!base_sections.count(file))
      drift.flags.push_back({"header", file, "library section " + section + " that the baseline did not load"});

  std::map<std::pair<std::string, std::string>, const Row*> base_rows;
  for (auto& row : baseline.rows) base_rows[{row.key, row.figure}] = &row;
  for (auto& row : run.rows) {
    auto found = base_rows.find({row.key, row.figure});
    if (found == base_rows.end()) {
      drift.flags.push_back({row.key, row.figure, "not in the baseline"});
      continue;
    }
    const Row& base_row = *found->second;
    const Figure& before = base_row.value;
    base_rows.erase(found);
    const Figure& now = row.value;
    auto limit = drift_tolerance(row.figure);
    if (!limit) continue;
    for (auto* side : {&row, &base_row})
      if (side->unit != limit->unit)
        throw InputError("drift: " + row.key + " " + row.figure + " is in '" + side->unit + "' " +
                         (side == &row ? "in this run" : "in the baseline") + " where its tolerance is in '" +
                         limit->unit + "'");
    if (before.present() != now.present()) {
      drift.flags.push_back({row.key, row.figure, "baseline " + describe(before) + ", now " + describe(now)});
      continue;
    }
    if (!now.present()) continue;
    double tolerance = limit->limit(*before.value);
    double shift = std::fabs(*now.value - *before.value);
    double ratio = tolerance > 0 ? shift / tolerance : (shift > 0 ? HUGE_VAL : 0);
    if (ratio > drift.largest_ratio) {
      drift.largest_ratio = ratio;
      drift.largest_shift = row.key + " " + row.figure + " moved " + format_number(*now.value - *before.value) + " " +
                            row.unit + " (tolerance " + format_number(tolerance) +
                            (limit->relative ? ", " + format_number(limit->amount * 100) + " % of the baseline" : "") +
                            ")";
    }
    // A relative guard keeps a move of exactly the tolerance from flagging on rounding.
    if (shift > tolerance * (1 + 1e-9))
      drift.flags.push_back({row.key, row.figure,
                             "moved from " + describe(before) + " to " + describe(now) + " " + row.unit});
  }
  for (auto& [key, row] : base_rows) drift.flags.push_back({row->key, row->figure, "missing from this run"});

  auto changes = compare_provenance(run.provenance, baseline.provenance);
  drift.provenance_changes = changes.inputs;
  drift.option_changes = changes.options;
  return drift;
}

}  // namespace nadir
