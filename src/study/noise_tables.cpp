#include "study/noise_tables.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <set>
#include <toml++/toml.hpp>

#include "extract/glitch.h"
#include "spice/session.h"
#include "study/timing.h"
#include "toml_file.h"
#include "util.h"

namespace nadir {

namespace {

constexpr double kAbsent = std::numeric_limits<double>::quiet_NaN();

std::vector<double> rising_numbers(const toml::node_view<const toml::node>& node, const std::string& what) {
  auto* array = node.as_array();
  if (!array || array->size() < 2) throw InputError(what + " needs two values or more");
  std::vector<double> values;
  for (auto& item : *array) {
    auto value = item.value<double>();
    if (!value || !(*value > 0)) throw InputError(what + " holds a value that is not a positive number");
    if (!values.empty() && *value <= values.back()) throw InputError(what + " must rise");
    values.push_back(*value);
  }
  return values;
}

PropagatedNoiseTable table_of(const std::vector<double>& widths, const std::vector<double>& heights,
                              const NoiseValue& value, double tau, double supply) {
  PropagatedNoiseTable table;
  for (double width : widths) table.widths.push_back(width * tau);
  for (double height : heights) table.heights.push_back(height * supply);
  for (size_t i = 0; i < widths.size(); ++i) {
    table.values.emplace_back();
    for (double height : heights) table.values.back().push_back(value(i, height));
  }
  return table;
}

}  // namespace

NoiseGrid load_noise_grid(const std::string& path, const std::string& sample) {
  auto file = read_toml(path);
  const toml::node_view<const toml::node> root{file};
  auto node = root["sample"][sample]["noise"];
  std::string what = path + ": sample." + sample + ".noise";
  if (!node.as_table()) throw InputError(what + " is missing");
  NoiseGrid grid{rising_numbers(node["widths"], what + ".widths"), rising_numbers(node["heights"], what + ".heights"), {}};
  if (grid.heights.back() != 1.0) throw InputError(what + ".heights must end at 1, the full supply");
  if (node["immunity_widths"]) {
    grid.immunity_widths = rising_numbers(node["immunity_widths"], what + ".immunity_widths");
    for (double width : grid.widths)
      if (std::find(grid.immunity_widths.begin(), grid.immunity_widths.end(), width) == grid.immunity_widths.end())
        throw InputError(what + ".immunity_widths leaves out the width " + format_number(width) + " of the widths");
  } else {
    grid.immunity_widths = grid.widths;
  }
  for (auto& [key, value] : *node.as_table())
    if (key != "widths" && key != "heights" && key != "immunity_widths")
      throw InputError(what + " has a key it does not know: " + std::string(key.str()));
  return grid;
}

// INDEX RULES
NoiseImmunityTable immunity_table(const std::vector<double>& widths, const std::vector<Figure>& immunity,
                                  double load) {
  if (widths.size() != immunity.size()) throw InputError("an immunity table needs one immunity for each width");
  NoiseImmunityTable table;
  table.load = load;
  size_t first = 0;
  while (first < immunity.size() && !immunity[first].present()) ++first;
  for (size_t i = first; i < widths.size(); ++i) {
    table.widths.push_back(widths[i]);
    table.heights.push_back(immunity[i].present() ? *immunity[i].value : kAbsent);
  }
  return table;
}

std::vector<double> present_from(const std::vector<double>& heights, size_t widths, const NoiseValue& value) {
  auto absent = [&](double height) {
    for (size_t i = 0; i < widths; ++i)
      if (std::isnan(value(i, height))) return true;
    return false;
  };
  auto last = std::find_if(heights.rbegin(), heights.rend(), absent);
  return {last.base(), heights.end()};
}

namespace {

// One axis of a table refined across the entries of the other; `across` holds
// the other axis's entries, `value` takes this axis's value and an index into
// `across`, and `at` words a point for the miss text. `before` entries were
// added in earlier rounds and count against `max_added`.
RefinedHeights refine_axis(const std::vector<double>& start, size_t across,
                           const std::function<double(double, size_t)>& value, double floor, const std::string& what,
                           int max_added, int before, const std::string& entries,
                           const std::function<std::string(double, size_t)>& at) {
  for (size_t j = 1; j < start.size(); ++j)
    if (!(start[j] > start[j - 1])) throw InputError("the " + entries + " of " + what + " must rise");
  bool volts = floor == kNoiseMiddleVolts;
  double scale = volts ? 1e3 : 1e12;
  const char* unit = volts ? "mV" : "ps";

  RefinedHeights result;
  result.heights = start;
  std::set<std::pair<double, double>> passed;
  while (result.heights.size() >= 2) {
    const auto& heights = result.heights;
    std::vector<double> excess(heights.size() - 1, 0);
    double worst = 0;
    std::string worst_text;
    for (size_t j = 0; j + 1 < heights.size(); ++j) {
      if (passed.count({heights[j], heights[j + 1]})) continue;
      double middle = (heights[j] + heights[j + 1]) / 2;
      for (size_t i = 0; i < across; ++i) {
        double low = value(heights[j], i);
        double high = value(heights[j + 1], i);
        double simulated = value(middle, i);
        if (std::isnan(low) || std::isnan(high) || std::isnan(simulated)) continue;
        ++result.middles;
        double line = (low + high) / 2;
        double off = line - simulated;
        double share = std::fabs(off) / std::max(kNoiseMiddleShare * std::fabs(simulated), floor);
        excess[j] = std::max(excess[j], share);
        if (share > worst) {
          worst = share;
          char text[320];
          std::snprintf(text, sizeof text,
                        ": table %.4g %s, simulation %.4g %s, off by %.4g %s against 2.5 %% or 1 %s",
                        line * scale, unit, simulated * scale, unit, std::fabs(off) * scale, unit, unit);
          worst_text = what + " at " + at(middle, i) + text;
        }
      }
      if (excess[j] <= 1) passed.insert({heights[j], heights[j + 1]});
    }

    // The worst intervals first, as many as the table may still gain
    std::vector<size_t> missing;
    for (size_t j = 0; j < excess.size(); ++j)
      if (excess[j] > 1) missing.push_back(j);
    if (missing.empty()) break;
    int allowed = max_added - before - result.added;
    if (allowed <= 0) {
      result.miss = worst_text + ", with " + std::to_string(before + result.added) + " " + entries +
                    " added of at most " + std::to_string(max_added);
      break;
    }
    std::stable_sort(missing.begin(), missing.end(), [&](size_t a, size_t b) { return excess[a] > excess[b]; });
    if (missing.size() > static_cast<size_t>(allowed)) missing.resize(allowed);
    std::vector<double> refined;
    for (size_t j = 0; j < heights.size(); ++j) {
      refined.push_back(heights[j]);
      if (std::find(missing.begin(), missing.end(), j) != missing.end())
        refined.push_back((heights[j] + heights[j + 1]) / 2);
    }
    result.added += static_cast<int>(missing.size());
    result.heights = refined;
  }
  return result;
}

std::string share_text(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

std::string grid_point(double width, double height) {
  return "width " + share_text(width) + " tau and height " + share_text(height) + " of the supply";
}

RefinedHeights refine_heights_after(const std::vector<double>& start, const std::vector<double>& widths,
                                    const NoiseValue& value, double floor, const std::string& what, int max_added,
                                    int before) {
  return refine_axis(
      start, widths.size(), [&](double height, size_t i) { return value(i, height); }, floor, what, max_added, before,
      "heights", [&](double height, size_t i) { return grid_point(widths[i], height); });
}

}  // namespace

RefinedHeights refine_heights(const std::vector<double>& start, const std::vector<double>& widths,
                              const NoiseValue& value, double floor, const std::string& what, int max_added) {
  return refine_heights_after(start, widths, value, floor, what, max_added, 0);
}

RefinedHeights refine_immunity_widths(const std::vector<double>& widths, const std::function<double(double)>& immunity,
                                      const std::string& what, int max_added) {
  return refine_axis(
      widths, 1, [&](double width, size_t) { return immunity(width); }, kNoiseMiddleVolts, what, max_added, 0, "widths",
      [&](double width, size_t) { return "width " + share_text(width) + " tau"; });
}

RefinedTable refine_table(const std::vector<double>& widths, const std::vector<double>& heights,
                          const GridValue& value, double floor, const std::string& what, int max_heights,
                          int max_widths, int max_rounds) {
  RefinedTable table;
  table.widths = widths;
  table.heights = heights;
  for (int round = 0;; ++round) {
    auto by_index = [&](size_t i, double height) { return value(table.widths[i], height); };
    auto along_heights =
        refine_heights_after(table.heights, table.widths, by_index, floor, what, max_heights, table.added_heights);
    table.heights = along_heights.heights;
    table.added_heights += along_heights.added;
    table.middles += along_heights.middles;
    table.miss = along_heights.miss;
    if (!table.miss.empty()) return table;

    auto along_widths = refine_axis(
        table.widths, table.heights.size(), [&](double width, size_t j) { return value(width, table.heights[j]); },
        floor, what, max_widths, table.added_widths, "widths",
        [&](double width, size_t j) { return grid_point(width, table.heights[j]); });
    table.widths = along_widths.heights;
    table.added_widths += along_widths.added;
    table.middles += along_widths.middles;
    table.miss = along_widths.miss;
    if (!table.miss.empty()) return table;
    if (along_widths.added == 0) return table;
    if (round + 1 >= max_rounds) {
      table.miss = what + " still gained widths in round " + std::to_string(round + 1) + " of at most " +
                   std::to_string(max_rounds);
      return table;
    }
  }
}

RefinedTable refine_width_table(const std::vector<double>& widths, const std::vector<double>& start,
                                const GridValue& width, const std::string& what, int max_heights, int max_widths,
                                int max_rounds) {
  // Every height at which a run for this table, at any width, had no output width
  std::set<double> absent;
  GridValue recorded = [&](double tau, double height) {
    double value = width(tau, height);
    if (std::isnan(value)) absent.insert(height);
    return value;
  };
  auto above_absent = [&](const std::vector<double>& heights) {
    std::vector<double> kept;
    for (double height : heights)
      if (absent.empty() || height > *absent.rbegin()) kept.push_back(height);
    return kept;
  };

  NoiseValue by_index = [&](size_t i, double height) { return recorded(widths[i], height); };
  auto table = refine_table(widths, present_from(start, widths.size(), by_index), recorded, kNoiseMiddleSeconds, what,
                            max_heights, max_widths, max_rounds);

  // A width or middle of the refinement may have no output width above the start
  NoiseValue refined = [&](size_t i, double height) { return recorded(table.widths[i], height); };
  for (size_t i = 0; i < table.widths.size(); ++i)
    for (double height : table.heights) refined(i, height);
  table.heights = above_absent(table.heights);
  if (table.heights.empty()) {
    std::string text = what + " has no height with an output width at every width";
    if (!absent.empty())
      text += ", the peak of some width lying under 2 mV up to height " + share_text(*absent.rbegin()) +
              " of the supply";
    table.miss += (table.miss.empty() ? "" : "; ") + text;
  }
  return table;
}

// ABSENT ENTRIES
namespace {

std::string width_text(double seconds, double tau) {
  char text[64];
  std::snprintf(text, sizeof text, "width %.4g tau (%.4g ps)", seconds / tau, seconds * 1e12);
  return text;
}

std::string height_text(double volts, double supply) {
  char text[64];
  std::snprintf(text, sizeof text, "height %.4g of the supply (%.4g mV)", volts / supply, volts * 1e3);
  return text;
}

}  // namespace

std::string absent_entry(const std::string& name, const NoiseImmunityTable& table, double tau, double) {
  if (table.widths.empty() || table.heights.empty()) return name + " holds no entry";
  for (size_t i = 0; i < table.heights.size() && i < table.widths.size(); ++i)
    if (!std::isfinite(table.heights[i])) return name + " is absent at " + width_text(table.widths[i], tau);
  return "";
}

std::string absent_entry(const std::string& name, const PropagatedNoiseTable& table, double tau, double supply) {
  if (table.widths.empty() || table.heights.empty() || table.values.empty()) return name + " holds no entry";
  for (size_t i = 0; i < table.values.size() && i < table.widths.size(); ++i)
    for (size_t j = 0; j < table.values[i].size() && j < table.heights.size(); ++j)
      if (!std::isfinite(table.values[i][j]))
        return name + " is absent at " + width_text(table.widths[i], tau) + " and " +
               height_text(table.heights[j], supply);
  return "";
}

std::vector<std::string> absent_noise_entries(const TimingGroup& group, double tau, double supply) {
  std::vector<std::string> entries;
  auto note = [&](const std::string& text) {
    if (!text.empty()) entries.push_back(text);
  };
  note(absent_entry("noise_immunity_low", group.noise_immunity_low, tau, supply));
  note(absent_entry("noise_immunity_high", group.noise_immunity_high, tau, supply));
  note(absent_entry("propagated_noise_height_low", group.propagated_noise_height_low, tau, supply));
  note(absent_entry("propagated_noise_height_high", group.propagated_noise_height_high, tau, supply));
  note(absent_entry("propagated_noise_width_low", group.propagated_noise_width_low, tau, supply));
  note(absent_entry("propagated_noise_width_high", group.propagated_noise_width_high, tau, supply));
  return entries;
}

// SESSION
std::vector<TimingGroup> run_noise_tables(const Kit& kit, const std::string& cell_name, const LibertyCorner& corner,
                                          double tau, const NoiseGrid& grid, const NoiseStudy& settings,
                                          const std::string& header_path, const std::string& netlist_path,
                                          const std::string& decks_dir, const std::vector<std::string>& only) {
  check_corner_header(header_path, corner);
  if (!(tau > 0)) throw InputError("the noise tables of " + corner.name + " need the corner's tau");
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  auto arcs = load_noise_deck(kit, cell, corner.vdd, header_path, netlist_path, decks_dir);
  if (arcs.empty()) throw InputError("cell " + cell.name + " has no arc at " + corner.name);
  arcs = arcs_named(arcs, only, cell.name, corner.name);

  NoiseStudy study = settings;
  study.tau = {{corner.vdd, tau}};
  study.sample = {{}, {corner.vdd}, grid.widths, grid.heights};
  study.direct = {};

  std::vector<TimingGroup> groups;
  for (auto& arc : arcs) {
    TimingGroup group;
    group.related_pin = arc.pin;
    group.side = arc.side;
    group.inverting = arc.inverting;
    std::vector<std::string> misses;

    for (int level : {0, 1}) {
      GlitchPoint point{arc, level, corner.vdd, tau, 0, 0};
      std::string where = arc.key() + " at " + corner.name + " level " + std::to_string(level);
      try {
        set_static_level(cell, point);
      } catch (const PointError& error) {
        throw PointError(where + ": " + error.what());
      }

      std::map<std::pair<double, double>, GlitchRun> runs;
      auto run_at = [&](double width, double height) -> const GlitchRun& {
        auto found = runs.find({width, height});
        if (found != runs.end()) return found->second;
        point.width_tau = width;
        point.height = height;
        try {
          return runs.emplace(std::make_pair(width, height), run_glitch(study, point)).first->second;
        } catch (const PointError& error) {
          throw PointError(glitch_key(point) + " at " + corner.name + ": " + error.what());
        }
      };
      for (double width : grid.immunity_widths)
        for (double height : grid.heights) run_at(width, height);

      // IMMUNITY
      std::map<double, Figure> searched;
      auto immunity_at = [&](double width) -> const Figure& {
        auto found = searched.find(width);
        if (found != searched.end()) return found->second;
        std::vector<double> peaks;
        for (double height : grid.heights) peaks.push_back(run_at(width, height).peak);
        auto result =
            search_immunity(grid.heights, peaks, corner.vdd, [&](double height) { return run_at(width, height).peak; });
        return searched.emplace(width, result.height.present() ? Figure::of(*result.height.value * corner.vdd)
                                                               : result.height)
            .first->second;
      };
      std::string low_high = level == 0 ? "_low" : "_high";
      auto immunity_widths = refine_immunity_widths(
          grid.immunity_widths,
          [&](double width) {
            const auto& figure = immunity_at(width);
            return figure.present() ? *figure.value : kAbsent;
          },
          "noise_immunity" + low_high);
      if (!immunity_widths.miss.empty()) misses.push_back(where + ": " + immunity_widths.miss);
      std::vector<Figure> immunity;
      double least = grid.heights.back();
      for (double width : immunity_widths.heights) {
        immunity.push_back(immunity_at(width));
        if (immunity.back().present()) least = std::min(least, *immunity.back().value / corner.vdd);
      }

      // PROPAGATED NOISE
      // Above the least immunity over the widths the output passes half the
      // supply at the widest width, which the immunity table covers.
      std::vector<double> start;
      for (double height : grid.heights)
        if (height < least) start.push_back(height);
      start.push_back(least);
      GridValue peak = [&](double width, double height) { return run_at(width, height).peak; };
      GridValue output_width = [&](double width, double height) {
        const auto& run = run_at(width, height);
        return run.width.present() ? *run.width.value : kAbsent;
      };
      auto peak_table = refine_table(grid.widths, start, peak, kNoiseMiddleVolts, "propagated_noise_height" + low_high);
      auto width_table = refine_width_table(grid.widths, start, output_width, "propagated_noise_width" + low_high);
      for (auto* refined : {&peak_table, &width_table})
        if (!refined->miss.empty()) misses.push_back(where + ": " + refined->miss);
      NoiseValue refined_width = [&](size_t i, double height) { return output_width(width_table.widths[i], height); };

      std::vector<double> immunity_seconds;
      for (double width : immunity_widths.heights) immunity_seconds.push_back(width * tau);
      auto immunity_heights = immunity_table(immunity_seconds, immunity, 0);
      auto heights = table_of(peak_table.widths, peak_table.heights,
                              [&](size_t i, double height) { return peak(peak_table.widths[i], height); }, tau,
                              corner.vdd);
      auto output_widths = table_of(width_table.widths, width_table.heights, refined_width, tau, corner.vdd);

      // An absent entry is never filled, so the arc is written without its tables
      auto absent = absent_entry("noise_immunity" + low_high, immunity_heights, tau, corner.vdd);
      if (!absent.empty()) {
        auto present = [](const Figure& figure) { return figure.present(); };
        auto first = std::find_if(immunity.begin(), immunity.end(), present);
        auto gap = std::find_if_not(first == immunity.end() ? immunity.begin() : first, immunity.end(), present);
        misses.push_back(where + ": " + absent + (gap == immunity.end() ? "" : " (" + gap->reason + ")"));
      }
      for (auto [name, table] : {std::pair{"propagated_noise_height", &heights},
                                 std::pair{"propagated_noise_width", &output_widths}}) {
        absent = absent_entry(name + low_high, *table, tau, corner.vdd);
        if (!absent.empty()) misses.push_back(where + ": " + absent);
      }
      if (level == 0) {
        group.noise_immunity_low = immunity_heights;
        group.propagated_noise_height_low = heights;
        group.propagated_noise_width_low = output_widths;
      } else {
        group.noise_immunity_high = immunity_heights;
        group.propagated_noise_height_high = heights;
        group.propagated_noise_width_high = output_widths;
      }
    }
    for (auto& miss : misses) group.miss += (group.miss.empty() ? "" : "; ") + miss;
    groups.push_back(group);
  }
  return groups;
}

}  // namespace nadir
