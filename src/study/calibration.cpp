#include "study/calibration.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "toml_file.h"
#include "util.h"

namespace nadir {

namespace {

const char* kNumber = R"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)";
const char* kExpectedLine = "Expected measurements:";
const char* kTangentSection = "Two ways to extract a threshold";

// The first line at or after `from` holding `marker`, which must match `pattern`.
double number_in_section(const std::vector<std::string>& lines, size_t from, const std::string& marker,
                         const std::string& pattern, const std::string& what) {
  for (size_t at = from; at < lines.size(); ++at) {
    if (lines[at].find(marker) == std::string::npos) continue;
    std::smatch match;
    if (!std::regex_search(lines[at], match, std::regex(pattern)))
      throw InputError(what + " line " + std::to_string(at + 1) + ": '" + marker +
                       "' is not followed by a value in the expected form");
    return parse_number(match[1], what + " line " + std::to_string(at + 1));
  }
  throw InputError(what + ": no line with '" + marker + "' in section \"" + kTangentSection + "\"");
}

std::string text_of(const Figure& figure, double scale, const char* format) {
  if (!figure.present()) return "absent (" + figure.reason + ")";
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, format, *figure.value * scale);
  return buffer;
}

std::string fixed(double value, const char* format) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, format, value);
  return buffer;
}

}  // namespace

// REFERENCE NOTES

Reference parse_reference(const std::string& text, const std::string& what) {
  Reference reference;
  auto lines = split_lines(text);

  size_t expected_at = lines.size();
  for (size_t at = 0; at < lines.size(); ++at) {
    if (!starts_with(lines[at], kExpectedLine)) continue;
    if (expected_at != lines.size())
      throw InputError(what + " lines " + std::to_string(expected_at + 1) + " and " + std::to_string(at + 1) +
                       " both start '" + kExpectedLine + "'");
    expected_at = at;
  }
  if (expected_at == lines.size()) throw InputError(what + ": no line starts '" + kExpectedLine + "'");

  std::string where = what + " line " + std::to_string(expected_at + 1);
  std::string rest = lines[expected_at].substr(std::string(kExpectedLine).size());
  static const std::regex pair(std::string(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*()") + kNumber + R"()(?=\s|$))");
  std::set<std::string> names;
  std::smatch match;
  while (!trim(rest).empty()) {
    if (!std::regex_search(rest, match, pair))
      throw InputError(where + ": '" + trim(rest).substr(0, 40) + "' is not a 'name = number' pair");
    if (!names.insert(match[1]).second) throw InputError(where + ": " + match[1].str() + " stands twice");
    reference.thresholds.emplace_back(match[1], parse_number(match[2], where));
    rest = match.suffix();
  }
  if (reference.thresholds.empty()) throw InputError(where + ": no 'name = number' pairs");
  if (names.count(kTangentName)) throw InputError(where + ": " + kTangentName + " is the name kept for the tangent");

  size_t section = lines.size();
  for (size_t at = 0; at < lines.size() && section == lines.size(); ++at)
    if (trim(lines[at]) == kTangentSection) section = at;
  if (section == lines.size()) throw InputError(what + ": no section \"" + kTangentSection + "\"");

  std::string number = std::string("(") + kNumber + ")";
  double tangent = number_in_section(lines, section, "gives Vth =", "gives Vth = " + number + " V\\.", what);
  reference.thresholds.emplace_back(kTangentName, tangent);
  reference.gm_peak = 1e-6 * number_in_section(lines, section, "gm peaks at", "gm peaks at " + number + " µS", what);
  reference.vgs_gm_peak =
      number_in_section(lines, section, "touches the curve at", "touches the curve at " + number + " V\\b", what);
  return reference;
}

// MAPPING

CalibrationPlan load_calibration_plan(const std::string& path) {
  if (!file_exists(path)) throw InputError("calibration plan not found: " + path);
  toml::table table = read_toml(path);
  auto text = [&](const toml::node_view<toml::node>& node, const std::string& name) {
    auto value = node.value<std::string>();
    if (!value || value->empty()) throw InputError(path + ": missing or mistyped '" + name + "'");
    return *value;
  };

  CalibrationPlan plan;
  plan.kit = text(table["kit"], "kit");
  plan.reference = text(table["reference"], "reference");
  plan.peak_key = text(table["peak"]["key"], "peak.key");
  auto* entries = table["threshold"].as_array();
  if (!entries || entries->empty()) throw InputError(path + ": no [[threshold]] entries");
  std::set<std::string> names;
  for (auto& node : *entries) {
    toml::node_view<toml::node> entry(node);
    Mapped mapped{text(entry["name"], "threshold.name"), text(entry["key"], "threshold.key"),
                  text(entry["figure"], "threshold.figure")};
    if (!names.insert(mapped.name).second) throw InputError(path + ": threshold " + mapped.name + " is mapped twice");
    plan.thresholds.push_back(mapped);
  }
  return plan;
}

// COMPARISON

Calibration calibrate(const Reference& reference, const CalibrationPlan& plan, const std::vector<Row>& rows) {
  std::map<std::string, double> values(reference.thresholds.begin(), reference.thresholds.end());
  std::set<std::string> mapped;
  for (auto& entry : plan.thresholds) {
    mapped.insert(entry.name);
    if (!values.count(entry.name))
      throw InputError("calibration: " + entry.name + " is mapped but the reference notes give no such figure");
  }
  for (auto& [name, value] : reference.thresholds)
    if (!mapped.count(name)) throw InputError("calibration: the reference figure " + name + " is not mapped to a key");

  std::map<std::pair<std::string, std::string>, const Row*> found;
  for (auto& row : rows) found[{row.key, row.figure}] = &row;

  Calibration calibration;
  auto pair_up = [&](const std::string& name, const std::string& key, const std::string& figure,
                     const std::string& unit, double value) {
    CalibrationItem item{name, key, figure, unit, value, Figure::absent("no row"), 0};
    auto row = found.find({key, figure});
    if (row == found.end()) {
      calibration.missing.push_back(name + ": no row " + key + " " + figure);
      return item;
    }
    if (row->second->unit != unit)
      throw InputError("calibration: " + key + " " + figure + " is in '" + row->second->unit + "', not '" + unit + "'");
    item.ours = row->second->value;
    if (!item.ours.present()) {
      calibration.missing.push_back(name + ": " + key + " " + figure + " is absent (" + item.ours.reason + ")");
      return item;
    }
    item.difference = *item.ours.value - value;
    return item;
  };

  for (auto& entry : plan.thresholds) {
    auto item = pair_up(entry.name, entry.key, entry.figure, "V", values.at(entry.name));
    if (item.ours.present()) calibration.worst_mv = std::max(calibration.worst_mv, std::fabs(item.difference) * 1e3);
    calibration.thresholds.push_back(item);
  }
  calibration.gm_peak = pair_up("gm_peak", plan.peak_key, "gm_peak", "A/V", reference.gm_peak);
  calibration.vgs_gm_peak = pair_up("vgs_gm_peak", plan.peak_key, "vgs_gm_peak", "V", reference.vgs_gm_peak);
  return calibration;
}

bool within_reference(const Calibration& calibration) {
  return calibration.missing.empty() && calibration.worst_mv <= kReferenceBoundMv;
}

std::string calibration_markdown(const Calibration& calibration, const std::string& command, const Results& run,
                                 const std::string& summary) {
  std::ostringstream out;
  out << "<!-- Generated by build/nadir (src/study/calibration.cpp) with: " << command << " -->\n";
  out << "# SKY130 calibration\n\n";
  out << "This file is written by `" << command << "`, so it is not edited by hand.\n";
  out << "We compare our " << run.kit << " thresholds at " << run.corner << " and " << run.provenance.temperature
      << " °C with the expected measurements of the reference notes \"Threshold and the regions\", and with the "
         "tangent threshold and the gm peak of their 2/0.15 NMOS from section \"Two ways to extract a threshold\". "
         "Our figures come from the device study of this run on "
      << run.provenance.ngspice << ", with the same header as signoff writes for this corner.\n\n";

  out << "| reference | our key | figure | notes (V) | ours (V) | difference (mV) |\n";
  out << "|---|---|---|---|---|---|\n";
  for (auto& item : calibration.thresholds)
    out << "| " << item.name << " | " << item.key << " | " << item.figure << " | " << format_number(item.reference)
        << " | " << text_of(item.ours, 1, "%.7f") << " | "
        << (item.ours.present() ? fixed(item.difference * 1e3, "%+.3f") : "") << " |\n";
  out << "\n";
  if (calibration.missing.empty()) {
    out << "The largest difference is " << fixed(calibration.worst_mv, "%.3f") << " mV against a bound of "
        << format_number(kReferenceBoundMv) << " mV, so the calibration "
        << (within_reference(calibration) ? "holds" : "fails") << ".\n\n";
  } else {
    out << "The run failed, because these reference figures have no figure of ours:\n\n";
    for (auto& line : calibration.missing) out << "- " << line << "\n";
    out << "\n";
  }

  out << "The gm peak of the 2/0.15 NMOS at the low drain voltage (" << calibration.gm_peak.key << ") is reported "
         "and not bounded, because the notes give it to three digits.\n\n";
  out << "| figure | notes | ours |\n|---|---|---|\n";
  out << "| gm peak (µS) | " << format_number(calibration.gm_peak.reference * 1e6) << " | "
      << text_of(calibration.gm_peak.ours, 1e6, "%.2f") << " |\n";
  out << "| VGS at the gm peak (V) | " << format_number(calibration.vgs_gm_peak.reference) << " | "
      << text_of(calibration.vgs_gm_peak.ours, 1, "%.3f") << " |\n\n";
  out << summary;
  return out.str();
}

}  // namespace nadir
