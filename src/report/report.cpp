#include "report/report.h"

#include <algorithm>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "util.h"

namespace nadir {

namespace {

std::string millivolts(double volts) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f", volts * 1e3);
  return text;
}

std::string cell(const Figure& figure) {
  return figure.present() ? format_number(*figure.value) : "absent: " + figure.reason;
}

}  // namespace

std::string direct_csv(const DirectReport& direct) {
  std::ostringstream out;
  out << "key,figure,bench,direct,difference,bound,agrees\n";
  for (auto& item : direct.items)
    out << item.key << "," << item.figure << "," << cell(item.bench) << "," << cell(item.direct) << ","
        << format_number(item.difference) << "," << format_number(item.bound.value) << (item.bound.relative ? " relative" : "")
        << (item.bound.floor > 0 ? " or " + format_number(item.bound.floor) : "") << "," << (item.agrees ? "yes" : "no")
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
  if (direct.run) {
    out << "| direct figures compared | " << direct.compared << " |\n";
    if (direct.unsampled) out << "| figures outside the fixed direct sample | " << direct.unsampled << " |\n";
    out << "| direct worst difference | " << format_number(direct.worst_mv) << " mV |\n";
    out << "| direct disagreements | " << direct.failed << " |\n";
  } else {
    out << "| " << kDirectNotRun << " |\n";
  }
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

std::vector<DirectRow> read_direct_csv(const std::string& path) {
  auto lines = split_lines(read_file(path));
  if (lines.empty() || lines.front() != "key,figure,bench,direct,difference,bound,agrees")
    throw InputError(path + ": not a direct comparison table");
  std::vector<DirectRow> rows;
  for (size_t i = 1; i < lines.size(); ++i) {
    auto cells = split(lines[i], ',');
    if (cells.size() != 7 || (cells[6] != "yes" && cells[6] != "no"))
      throw InputError(path + " line " + std::to_string(i + 1) + ": not a comparison row");
    rows.push_back({cells[0], cells[1], cells[2], cells[3], cells[6] == "yes"});
  }
  return rows;
}

std::string margins_report(const std::vector<CellRun>& corners, const std::string& command) {
  if (corners.empty()) throw InputError("the margins report needs at least one corner");

  // cell -> supply -> corner -> worst NM, and cell -> corner -> lowest supply
  std::vector<std::string> cells;
  std::map<std::string, std::map<double, std::map<std::string, Figure>>> worst;
  std::map<std::string, std::map<std::string, Figure>> lowest;
  std::map<std::string, std::set<std::string>> missed;  // corner -> cells with a direct disagreement
  std::map<std::string, std::string> runs;
  for (auto& run : corners) {
    const auto& corner = run.results.corner;
    runs[corner] = "`build/nadir run --kit " + run.results.kit + " --corner " + corner + " --study cells --sample " +
                   run.results.sample + "` (" + run.results.provenance.ngspice + ")";
    for (auto& item : run.direct)
      if (!item.agrees) missed[corner].insert(split(item.key, '/').front());
    for (auto& row : run.results.rows) {
      auto parts = split(row.key, '/');
      if (row.figure == "lowest_supply" && parts.size() == 1) {
        if (std::find(cells.begin(), cells.end(), parts[0]) == cells.end()) cells.push_back(parts[0]);
        lowest[parts[0]][corner] = row.value;
      } else if (row.figure == "nm_worst" && parts.size() == 2 && starts_with(parts[1], "vdd")) {
        worst[parts[0]][parse_number(parts[1].substr(3), "supply of " + row.key)][corner] = row.value;
      }
    }
  }
  if (cells.empty()) throw InputError("the cell runs hold no cell's lowest supply");

  auto entry = [&](const std::map<std::string, Figure>& by_corner, const std::string& corner, const std::string& cell) {
    if (missed[corner].count(cell)) return std::string("left out");
    auto found = by_corner.find(corner);
    if (found == by_corner.end()) throw InputError("the " + corner + " run has no figure for " + cell);
    return found->second.present() ? millivolts(*found->second.value) : "absent";
  };

  std::ostringstream out;
  out << "<!-- Generated by `" << command << "` from the cell runs named below. Do not edit. -->\n\n";
  out << "# Noise margins against supply\n\n";
  out << "Worst NM over the arcs of each cell, in mV, at each supply step of the run, and the lowest step at which "
         "every arc has both unity-gain points and NM > 0. A negative NM is reported as measured, and \"absent\" "
         "means an arc had no valid unity-gain pair there. The runs are at 27 °C on nominal devices, without local "
         "mismatch. Cells can fail at these supplies under other conditions: a21oi_1 and xor2_1 at 150 mV at tt with "
         "local mismatch, and nand2_2, a21oi_1 and xor2_1 at 200 mV at ff and 125 °C.\n";
  for (auto& cell : cells) {
    out << "\n## " << cell << "\n\n| VDD (V) |";
    for (auto& run : corners) out << " " << run.results.corner << " |";
    out << "\n|---|";
    for (size_t i = 0; i < corners.size(); ++i) out << "---|";
    out << "\n";
    for (auto it = worst[cell].rbegin(); it != worst[cell].rend(); ++it) {
      out << "| " << format_number(it->first) << " |";
      for (auto& run : corners) out << " " << entry(it->second, run.results.corner, cell) << " |";
      out << "\n";
    }
    out << "| lowest functional supply (mV) |";
    for (auto& run : corners) out << " " << entry(lowest[cell], run.results.corner, cell) << " |";
    out << "\n";
  }

  bool any_missed = false;
  for (auto& [corner, names] : missed) any_missed = any_missed || !names.empty();
  if (any_missed) {
    out << "\n## Left out\n\nThese cells disagree with their direct decks at the corner named and stand in "
           "`signoff/pending` with their measured error:\n\n";
    for (auto& [corner, names] : missed)
      for (auto& name : names) out << "- " << name << " at " << corner << "\n";
  }
  out << "\nThe figures come from these runs, each compared with its direct decks:\n\n";
  for (auto& run : corners) out << "- " << run.results.corner << ": " << runs[run.results.corner] << "\n";
  return out.str();
}

std::string width_report(const Kit& kit, const std::vector<Results>& corners, const std::string& command) {
  if (corners.empty()) throw InputError("the width report needs at least one corner");
  const std::string prefix = "width/";
  std::ostringstream out;
  out << "<!-- Generated by `" << command << "` from the device runs named below. Do not edit. -->\n\n";
  out << "# Threshold against width\n\n";
  out << "Vth_cc (100 nA x W/L) of the width set at " << format_number(kit.bias.vds_low * 1e3)
      << " mV drain voltage and no body bias, in mV. PMOS values are |Vth_cc|.\n\n";

  out << "| W (um) | L (um) |";
  for (auto& device : kit.devices)
    for (auto& run : corners) out << " " << device.model << " " << run.corner << " |";
  out << "\n|---|---|";
  for (size_t i = 0; i < kit.devices.size() * corners.size(); ++i) out << "---|";
  out << "\n";

  auto geometries = kit.devices.front().geometries;
  size_t rows = 0;
  for (auto& geometry : geometries) {
    if (!starts_with(geometry.key, prefix)) continue;
    out << "| " << format_number(geometry.w_um) << " | " << format_number(geometry.l_um) << " |";
    for (auto& device : kit.devices) {
      for (auto& run : corners) {
        std::string key = device.model + "/" + geometry.key + "/vds" + format_number(kit.bias.vds_low) + "/vsb0";
        const Row* row = run.find(key, "vth_cc");
        if (!row) throw InputError("the " + run.corner + " run has no vth_cc for " + key);
        out << " " << (row->value.present() ? millivolts(*row->value.value) : "absent: " + row->value.reason)
            << " |";
      }
    }
    out << "\n";
    ++rows;
  }
  if (rows == 0) throw InputError("kit " + kit.name + " has no width set");

  out << "\nThe figures come from these runs, each compared with its direct decks and baseline:\n\n";
  for (auto& run : corners)
    out << "- " << run.corner << ": `build/nadir run --kit " << run.kit << " --corner " << run.corner
        << " --study devices` (" << run.provenance.ngspice << ")\n";
  return out.str();
}

namespace {

struct Curve {
  std::string cell;
  std::string arc;  // PIN/SIDE
  int level = 0;
  double supply = 0;
  double width = 0;
};

// ARC/levelL/vddS/wK, with ARC as CELL/PIN/SIDE
Curve parse_curve(const std::string& key) {
  auto parts = split(key, '/');
  if (parts.size() != 6 || (parts[3] != "level0" && parts[3] != "level1") || !starts_with(parts[4], "vdd") ||
      !starts_with(parts[5], "w"))
    throw InputError("not a noise curve key: '" + key + "'");
  Curve curve;
  curve.cell = parts[0];
  curve.arc = parts[1] + "/" + parts[2];
  curve.level = parts[3] == "level1" ? 1 : 0;
  curve.supply = parse_number(parts[4].substr(3), "supply of " + key);
  curve.width = parse_number(parts[5].substr(1), "width of " + key);
  return curve;
}

std::string arc_title(const std::string& cell, const std::string& arc) {
  auto parts = split(arc, '/');
  return cell + ", input " + parts[0] + (parts[1] == "-" ? "" : " with " + parts[1]);
}

}  // namespace

std::string immunity_report(const std::vector<NoiseRun>& corners, const std::map<double, double>& tau,
                            const std::string& command) {
  if (corners.empty()) throw InputError("the immunity report needs at least one corner");

  // ARCS AND CURVES OF ALL RUNS
  std::vector<std::pair<std::string, std::string>> arcs;  // cell, arc in order of appearance
  std::map<std::pair<std::string, std::string>, std::vector<std::pair<std::string, Curve>>> curves;
  std::set<double> supplies;
  for (auto& run : corners) {
    if (run.results.study != "noise")
      throw InputError("the " + run.results.corner + " run is a " + run.results.study + " run, not a noise run");
    bool any = false;
    for (auto& row : run.results.rows) {
      if (row.figure != "immunity_height") continue;
      any = true;
      auto curve = parse_curve(row.key);
      auto arc = std::make_pair(curve.cell, curve.arc);
      auto& list = curves[arc];
      if (list.empty()) arcs.push_back(arc);
      if (std::none_of(list.begin(), list.end(), [&](auto& entry) { return entry.first == row.key; }))
        list.emplace_back(row.key, curve);
      supplies.insert(curve.supply);
    }
    if (!any) throw InputError("the " + run.results.corner + " noise run holds no immunity height");
  }
  for (auto& [arc, list] : curves)
    std::sort(list.begin(), list.end(), [](auto& a, auto& b) {
      if (a.second.supply != b.second.supply) return a.second.supply > b.second.supply;
      if (a.second.level != b.second.level) return a.second.level < b.second.level;
      return a.second.width < b.second.width;
    });

  // An absent immunity must have a full-height peak short of half the supply.
  std::vector<std::string> reasons;
  auto entry = [&](const NoiseRun& run, const std::string& key, const Curve& curve) {
    const auto& corner = run.results.corner;
    const Row* row = run.results.find(key, "immunity_height");
    if (!row) throw InputError("the " + corner + " noise run has no immunity height for " + key);
    if (row->value.present()) return millivolts(*row->value.value);
    const Row* full = run.results.find(key + "/h1", "glitch_peak");
    if (!full || !full->value.present())
      throw InputError("the " + corner + " noise run has no full-height glitch peak for " + key);
    if (*full->value.value >= curve.supply / 2)
      throw InputError("the " + corner + " noise run has no immunity for " + key + ", but its full-height peak of " +
                       millivolts(*full->value.value) + " mV reaches half the supply");
    auto found = std::find(reasons.begin(), reasons.end(), row->value.reason);
    if (found == reasons.end()) found = reasons.insert(reasons.end(), row->value.reason);
    return "absent (" + std::to_string(found - reasons.begin() + 1) + "), full-height peak " +
           millivolts(*full->value.value);
  };

  std::ostringstream tables;
  for (auto& arc : arcs) {
    tables << "\n## " << arc_title(arc.first, arc.second) << "\n\n| VDD (V) | input | width (τ) |";
    for (auto& run : corners) tables << " " << run.results.corner << " |";
    tables << "\n|---|---|---|";
    for (size_t i = 0; i < corners.size(); ++i) tables << "---|";
    tables << "\n";
    for (auto& [key, curve] : curves[arc]) {
      tables << "| " << format_number(curve.supply) << " | " << (curve.level ? "high" : "low") << " | "
             << format_number(curve.width) << " |";
      for (auto& run : corners) tables << " " << entry(run, key, curve) << " |";
      tables << "\n";
    }
  }

  std::ostringstream out;
  out << "<!-- Generated by `" << command << "` from the noise runs named below. Do not edit. -->\n\n";
  out << "# Noise immunity\n\n";
  out << "The immunity height is the input glitch height, in mV, at which the output peak reaches half the supply. "
         "The grid heights bracket it, and further transients narrow the bracket by regula falsi with the Illinois "
         "modification until the peak lies within 0.05 % of the supply of half the supply. Each cell's output drives "
         "one sg13g2_inv_1.\n\n";
  out << "The input rests low, with the glitch rising toward the supply, or high, with the glitch falling toward "
         "ground. Widths are taken at half height, in multiples of the tt delay τ of an sg13g2_inv_1 at each "
         "supply, so every corner sees the same absolute widths:\n\n";
  out << "| VDD (V) | τ (ns) |\n|---|---|\n";
  for (auto it = supplies.rbegin(); it != supplies.rend(); ++it) {
    auto found = tau.find(*it);
    if (found == tau.end()) throw InputError("the noise study has no tau at " + format_number(*it) + " V");
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", found->second * 1e9);
    out << "| " << format_number(*it) << " | " << text << " |\n";
  }
  if (!reasons.empty()) {
    out << "\nAn absent height carries the number of its reason below, and the output peak in mV at full height. "
           "The reasons are those the runs give:\n\n";
    for (size_t i = 0; i < reasons.size(); ++i) out << i + 1 << ". " << reasons[i] << "\n";
  }
  out << tables.str();

  out << "\nThe figures come from these runs, each compared with its direct decks:\n\n";
  for (auto& run : corners)
    out << "- " << run.results.corner << ": `" << run.command << "` (kit " << run.results.kit << ", sample "
        << run.results.sample << ", " << run.results.provenance.ngspice << ")\n";
  return out.str();
}

}  // namespace nadir
