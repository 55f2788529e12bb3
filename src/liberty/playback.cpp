#include "liberty/playback.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <cstdio>
#include <optional>

#include "baseline/checks.h"
#include "direct/direct.h"
#include "extract/glitch.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "run/run.h"
#include "spice/session.h"
#include "study/cells.h"
#include "study/deck.h"
#include "study/noise.h"
#include "study/timing.h"
#include "util.h"

namespace nadir {

namespace {

constexpr double kNearShare = 1.0 / 3;
constexpr double kLastShare = 2.0 / 3;
constexpr double kInfinite = std::numeric_limits<double>::infinity();

// The _low and _high tables are those of the glitched input's static level,
// the level of the noise study's glitch points
const char* kLevelNames[] = {"low", "high"};

double inside(const std::vector<double>& index, size_t interval, double share) {
  return index[interval] + share * (index[interval + 1] - index[interval]);
}

// Steps of the table along one axis, every other axis held at `at`
std::vector<double> values_along(const LibertyTable& table, size_t axis, std::vector<size_t> at) {
  std::vector<double> values;
  for (size_t i = 0; i < table.indices[axis].size(); ++i) {
    at[axis] = i;
    size_t flat = 0;
    for (size_t a = 0; a < at.size(); ++a) flat = flat * table.indices[a].size() + at[a];
    values.push_back(table.values.at(flat));
  }
  return values;
}

std::string mv(double volts) { return format_number(std::round(volts * 1e6) / 1e3) + " mV"; }

std::string ps(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g ps", seconds * 1e12);
  return text;
}

// DIRECT GLITCH DECKS

// A table's glitch as a point of the noise study at the corner's tau
GlitchPoint point_of(const GlitchSpec& spec, double supply, double tau) {
  return GlitchPoint{spec.arc, spec.level, supply, tau, spec.width / tau, spec.height};
}

}  // namespace

std::vector<GlitchResult> run_glitches(const Kit& kit, const NoiseStudy& study, const std::vector<GlitchSpec>& specs,
                                       double supply, double tau, const std::string& header,
                                       const std::string& netlist, const std::string& folder, int workers,
                                       int& decks) {
  std::map<std::string, CellPorts> cells;
  for (auto& spec : specs)
    if (!cells.count(spec.arc.cell)) cells.emplace(spec.arc.cell, ports_from_file(kit, netlist, spec.arc.cell));

  std::vector<std::optional<GlitchResult>> results(specs.size());
  std::vector<int> doubled(specs.size(), 0);
  std::vector<size_t> pending(specs.size());
  for (size_t i = 0; i < specs.size(); ++i) pending[i] = i;
  while (!pending.empty()) {
    std::vector<Job> jobs;
    std::vector<std::string> folders;
    std::vector<double> stops;
    for (size_t i : pending) {
      const auto& spec = specs[i];
      double stop = glitch_shape(spec.width).end + study.window_tau * tau * std::pow(2.0, doubled[i]);
      std::string deck_folder = folder + "/glitch" + std::to_string(i) + "_window" + std::to_string(doubled[i]);
      jobs.push_back(direct_deck_job(kit,
                                     direct_noise_deck(kit, cells.at(spec.arc.cell), point_of(spec, supply, tau), stop,
                                                       study.direct_step, spec.key, header, netlist, "decks"),
                                     deck_folder));
      folders.push_back(deck_folder);
      stops.push_back(stop);
    }
    auto status = run_jobs(jobs, workers);
    decks += static_cast<int>(jobs.size());

    std::vector<size_t> next;
    for (size_t k = 0; k < pending.size(); ++k) {
      size_t i = pending[k];
      const auto& spec = specs[i];
      auto measures = read_direct_job(folders[k], status[k]);
      auto direct = read_direct_noise(measures, point_of(spec, supply, tau), stops[k], spec.key);
      if (!direct.settled) {
        if (doubled[i] >= study.doublings)
          throw PointError(spec.key + ": output not settled within 1 mV " + format_number(stops[k] / tau) +
                           " tau after the glitch starts");
        ++doubled[i];
        next.push_back(i);
        continue;
      }
      if (!direct.width.present()) throw PointError(spec.key + ": no width at half the peak: " + direct.width.reason);
      GlitchResult result;
      result.peak = *direct.peak.value;
      result.width = *direct.width.value;
      results[i] = result;
    }
    pending = next;
  }

  std::vector<GlitchResult> done;
  for (auto& result : results) done.push_back(*result);
  return done;
}

namespace {

// A table coordinate as a glitch: its width in s and its height as a share of the supply
struct TablePoint {
  double width = -1;
  double height = -1;
};

TablePoint table_point(const LibertyTable& table, const std::vector<double>& point, const LibertyView& view,
                       double supply, const std::string& where) {
  TablePoint glitch;
  for (size_t axis = 0; axis < table.variables.size(); ++axis) {
    const auto& variable = table.variables[axis];
    if (variable == "input_noise_width") {
      glitch.width = point[axis] * view.time_unit;
    } else if (variable == "input_noise_height") {
      glitch.height = point[axis] * view.voltage_unit / supply;
    } else if (variable == "total_output_net_capacitance") {
      if (table.indices[axis].size() != 1)
        throw InputError(where + " " + table.kind + " runs over " + std::to_string(table.indices[axis].size()) +
                         " loads, and the playback's deck drives the one load of an sg13g2_inv_1");
    } else {
      throw InputError(where + " " + table.kind + " has the variable " + variable + ", which the playback does not run");
    }
  }
  if (glitch.width <= 0) throw InputError(where + " " + table.kind + " has no input_noise_width");
  return glitch;
}

// ARCS OF A CELL

struct CellArcs {
  const LibertyCell* cell = nullptr;
  std::vector<std::string> inputs;
  const LibertyPin* output = nullptr;
  std::vector<Arc> arcs;  // one per timing group of the output, in its order
};

CellArcs arcs_of(const LibertyCell& cell, const std::string& what) {
  CellArcs found;
  found.cell = &cell;
  for (auto& pin : cell.pins) {
    if (pin.direction == "input") {
      found.inputs.push_back(pin.name);
    } else if (pin.direction == "output") {
      if (found.output) throw InputError(what + " cell " + cell.name + " has more than one output");
      found.output = &pin;
    }
  }
  if (!found.output || found.inputs.empty()) throw InputError(what + " cell " + cell.name + " lacks an input or output pin");
  if (found.output->timing.empty()) throw InputError(what + " cell " + cell.name + " has no timing group");
  for (auto& timing : found.output->timing) {
    Arc arc;
    arc.cell = cell.name;
    arc.pin = timing.related_pin;
    if (std::find(found.inputs.begin(), found.inputs.end(), arc.pin) == found.inputs.end())
      throw InputError(what + " cell " + cell.name + " has a timing group of " + arc.pin + ", which is no input");
    arc.side = side_from_when(timing.when, found.inputs, arc.pin);
    if (timing.timing_sense == "negative_unate") arc.inverting = true;
    else if (timing.timing_sense == "positive_unate") arc.inverting = false;
    else throw InputError(what + " " + arc.key() + " has timing_sense '" + timing.timing_sense + "', neither unate");
    found.arcs.push_back(arc);
  }
  return found;
}

std::string names_text(const std::vector<std::string>& names) {
  std::string text;
  for (auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

// Every input and output the kit's netlist gives the cell, and no other
void check_ports(const Kit& kit, const std::string& netlist, const CellArcs& cell, const std::string& what) {
  auto ports = ports_from_file(kit, netlist, cell.cell->name);
  auto library = cell.inputs;
  auto kit_inputs = ports.inputs;
  std::sort(library.begin(), library.end());
  std::sort(kit_inputs.begin(), kit_inputs.end());
  if (library != kit_inputs || ports.output != cell.output->name)
    throw InputError(what + " cell " + cell.cell->name + " has the inputs " + names_text(library) + " and the output " +
                     cell.output->name + ", where the kit's netlist has " + names_text(kit_inputs) + " and " +
                     ports.output);
}

// VOLTAGE GROUPS

// A pin's group level against the direct levels of the arcs through the pin
struct LevelCheck {
  std::string kind;
  std::string where;
  double group = 0;          // V
  std::vector<size_t> arcs;  // into the cell's arcs
  std::string figure;        // vil, vih, vol or voh
  bool low = false;          // the group level must lie at or below every arc's
};

std::vector<LevelCheck> level_checks(const CellArcs& cell, const LibertyView& view) {
  std::vector<LevelCheck> checks;
  const auto& name = cell.cell->name;
  for (auto& pin : cell.cell->pins) {
    if (pin.direction != "input") continue;
    std::string where = name + "/" + pin.name;
    if (pin.input_voltage.empty()) throw InputError("pin " + where + " has no input_voltage group");
    std::vector<size_t> through;
    for (size_t i = 0; i < cell.arcs.size(); ++i)
      if (cell.arcs[i].pin == pin.name) through.push_back(i);
    if (through.empty()) throw InputError("pin " + where + " has no timing group through it");
    const auto& group = view.input_voltages.at(pin.input_voltage);
    checks.push_back({"input_voltage", where, group.low * view.voltage_unit, through, "vil", true});
    checks.push_back({"input_voltage", where, group.high * view.voltage_unit, through, "vih", false});
  }
  std::string where = name + "/" + cell.output->name;
  if (cell.output->output_voltage.empty()) throw InputError("pin " + where + " has no output_voltage group");
  std::vector<size_t> all;
  for (size_t i = 0; i < cell.arcs.size(); ++i) all.push_back(i);
  const auto& group = view.output_voltages.at(cell.output->output_voltage);
  checks.push_back({"output_voltage", where, group.low * view.voltage_unit, all, "vol", false});
  checks.push_back({"output_voltage", where, group.high * view.voltage_unit, all, "voh", true});
  return checks;
}

void play_levels(const Kit& kit, const CellArcs& cell, const std::vector<LevelCheck>& checks, double supply,
                 const std::string& header, const std::string& netlist, const std::string& folder,
                 PlaybackOutcome& outcome) {
  auto rows = run_cells_direct(kit, cell.cell->name, cell.arcs, {supply}, header, netlist, "decks", folder);
  outcome.decks += static_cast<int>(cell.arcs.size());
  auto figure_of = [&](const Arc& arc, const std::string& name) {
    std::string key = arc.key() + "/" + supply_key(supply);
    for (auto& row : rows)
      if (row.key == key && row.figure == name) return row.value;
    throw InputError("the direct transfer deck of " + key + " gave no " + name);
  };

  for (auto& check : checks) {
    std::vector<double> levels;
    std::string absent;
    for (size_t i : check.arcs) {
      const Arc& arc = cell.arcs[i];
      auto value = figure_of(arc, check.figure);
      if (value.present()) levels.push_back(*value.value);
      else absent = arc.key() + " has no direct " + check.figure + " (" + value.reason + ")";
    }
    PlaybackItem item{check.kind, check.where + " " + check.figure, check.group, 0, 0, kLevelBound};
    if (!absent.empty()) {
      item.simulated = std::nan("");
      item.error = kInfinite;
      item.where += ": " + absent;
    } else {
      item.simulated = check.low ? *std::min_element(levels.begin(), levels.end())
                                 : *std::max_element(levels.begin(), levels.end());
      item.error = check.low ? low_level_error(check.group, levels) : high_level_error(check.group, levels);
    }
    outcome.items.push_back(item);
  }
}

// NOISE TABLES

const char* kNoiseTables[] = {"noise_immunity", "propagated_noise_height", "propagated_noise_width"};

// A comparison waiting for its glitch, or for its immunity search
struct PendingItem {
  PlaybackItem item;
  size_t glitch = 0;  // the immunity entry's index for an immunity item
  bool immunity = false;
  bool width = false;
};

// An immunity item between rounds of decks
struct ImmunityEntry {
  Arc arc;
  int level = 0;
  double width = 0;
  double table = 0;
  size_t low_glitch = 0;
  size_t high_glitch = 0;
  std::vector<double> searched;  // peaks of the search's steps so far
  ImmunityCheck check;
};

double checked_peak(double peak, const std::string& where) {
  if (!std::isfinite(peak) || peak < 0)
    throw InputError("the immunity glitch " + where + " gave the peak '" + format_number(peak) + "', which is no peak");
  return peak;
}

// Thrown by a replayed search at the first step whose peak has not been run
struct AwaitPeak {
  double height = 0;
};

// Every glitch the noise tables ask for, and the comparisons that wait for them
struct NoisePlan {
  std::vector<GlitchSpec> specs;
  std::vector<PendingItem> pending;
  std::vector<ImmunityEntry> immunities;
  std::vector<std::string> without_tables;
};

}  // namespace

std::vector<std::string> noise_keys_without_row(const std::vector<std::string>& arcs, const std::string& corner,
                                                const std::string& pending_text) {
  std::vector<std::string> keys;
  for (auto& arc : arcs) keys.push_back("noise_tables:playback:" + corner + "/" + arc);
  return keys_without_row(keys, pending_text);
}

const std::vector<std::string>& playback_kinds() {
  static const std::vector<std::string> kinds = {"input_voltage", "output_voltage", "noise_immunity",
                                                 "propagated_noise_height", "propagated_noise_width"};
  return kinds;
}

double peak_bound(double simulated) { return std::max(0.05 * std::fabs(simulated), 2e-3); }
double width_bound(double simulated) { return std::max(0.05 * std::fabs(simulated), 2e-12); }
double immunity_bound(double height) { return std::max(0.05 * std::fabs(height), 2e-3); }

// IMMUNITY HEIGHT

ImmunityBracket immunity_bracket(double low_peak, double high_peak, double supply) {
  checked_peak(low_peak, "at h - b");
  checked_peak(high_peak, "at h + b");
  double half = supply / 2;
  if (low_peak >= half) return ImmunityBracket::below;
  if (high_peak < half) return ImmunityBracket::above;
  return ImmunityBracket::inside;
}

ImmunityCheck check_immunity(double table, double supply, double low_peak, double high_peak,
                             const std::function<double(double)>& peak_at) {
  double bound = immunity_bound(table);
  double low = table - bound;
  double high = table + bound;
  ImmunityCheck check;
  check.height = std::nan("");
  check.error = kInfinite;

  switch (immunity_bracket(low_peak, high_peak, supply)) {
    case ImmunityBracket::above:
      check.miss = "no bracket, the peak at " + mv(high) + " is " + mv(high_peak) +
                   ", under half the supply, so the true height lies above";
      return check;
    case ImmunityBracket::below:
      check.miss = "no bracket, the peak at " + mv(low) + " is " + mv(low_peak) +
                   ", half the supply or more, so the true height lies below";
      return check;
    case ImmunityBracket::inside:
      break;
  }

  // The search only interpolates between its heights, so they are given in V
  // and the true height comes back without a round trip through the supply.
  auto counted = [&](double height) {
    ++check.steps;
    return checked_peak(peak_at(height), "at " + mv(height));
  };
  try {
    auto found = search_immunity({low, high}, {low_peak, high_peak}, supply, counted);
    check.height = *found.height.value;

    // Taken from the bracket's ends, so that a height on an end reads the bound
    // itself and not the bound and a rounding over it
    check.error = check.height >= table ? bound - (high - check.height) : bound - (check.height - low);
  } catch (const PointError& error) {
    check.miss = error.what();
  }
  return check;
}

std::optional<double> immunity_step(double table, double supply, double low_peak, double high_peak,
                                    const std::vector<double>& searched, ImmunityCheck& check) {
  size_t given = 0;
  try {
    check = check_immunity(table, supply, low_peak, high_peak, [&](double height) {
      if (given == searched.size()) throw AwaitPeak{height};
      return searched[given++];
    });
  } catch (const AwaitPeak& await) {
    return await.height;
  }
  if (given != searched.size())
    throw InputError("the immunity search ended after " + std::to_string(given) + " of the " +
                     std::to_string(searched.size()) + " peaks it was given");
  return std::nullopt;
}

double low_level_error(double group, const std::vector<double>& arcs) {
  if (arcs.empty()) throw InputError("a level with no arc to compare");
  double excess = -kInfinite, nearest = kInfinite;
  for (double arc : arcs) {
    excess = std::max(excess, group - arc);
    nearest = std::min(nearest, std::fabs(group - arc));
  }
  return std::max(excess, nearest);
}

double high_level_error(double group, const std::vector<double>& arcs) {
  if (arcs.empty()) throw InputError("a level with no arc to compare");
  double excess = -kInfinite, nearest = kInfinite;
  for (double arc : arcs) {
    excess = std::max(excess, arc - group);
    nearest = std::min(nearest, std::fabs(group - arc));
  }
  return std::max(excess, nearest);
}

std::vector<std::vector<double>> playback_points(const LibertyTable& table) {
  size_t axes = table.indices.size();
  bool varies = false;
  for (auto& index : table.indices) varies = varies || index.size() > 1;
  if (!varies) throw InputError(table.kind + " has one entry on every axis, so no point lies off its grid");

  struct Placement {
    bool last = false;   // the last interval, else the middle or first one
    bool first = false;
    double share = 0;
  };
  const Placement placements[] = {{false, false, kNearShare}, {true, false, kLastShare}, {false, true, kLastShare}};

  std::vector<std::vector<double>> points;
  for (auto& placement : placements) {
    std::vector<size_t> interval(axes, 0);
    for (size_t axis = 0; axis < axes; ++axis) {
      size_t count = table.indices[axis].size();
      if (count == 1) continue;
      interval[axis] = placement.last ? count - 2 : placement.first ? 0 : (count - 2) / 2;
    }

    // The steepest height interval short of the last, along the height at the other axes' lower entries
    for (size_t axis = 0; axis < axes; ++axis) {
      const auto& index = table.indices[axis];
      if (placement.last || table.variables[axis] != "input_noise_height" || index.size() < 3) continue;
      auto values = values_along(table, axis, interval);
      size_t steepest = 0;
      for (size_t i = 1; i + 2 < index.size(); ++i)
        if (std::fabs(values[i + 1] - values[i]) > std::fabs(values[steepest + 1] - values[steepest])) steepest = i;
      interval[axis] = steepest;
    }

    std::vector<double> point(axes);
    for (size_t axis = 0; axis < axes; ++axis) {
      const auto& index = table.indices[axis];
      point[axis] = index.size() == 1 ? index.front() : inside(index, interval[axis], placement.share);
    }
    if (std::find(points.begin(), points.end(), point) == points.end()) points.push_back(point);
  }
  return points;
}

std::map<std::string, int> side_from_when(const std::string& when, const std::vector<std::string>& inputs,
                                          const std::string& related_pin) {
  std::map<std::string, int> side;
  std::string text = trim(when);
  if (!text.empty()) {
    for (auto& term : split(text, '&')) {
      std::string name = trim(term);
      int level = 1;
      if (!name.empty() && name[0] == '!') {
        level = 0;
        name = trim(name.substr(1));
      }
      if (name == related_pin) throw InputError("when '" + when + "' names the related pin " + related_pin);
      if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
        throw InputError("when '" + when + "' names '" + name + "', which is no input of the cell");
      if (!side.emplace(name, level).second) throw InputError("when '" + when + "' names " + name + " twice");
    }
  }
  for (auto& input : inputs)
    if (input != related_pin && !side.count(input))
      throw InputError("the timing group of " + related_pin + (text.empty() ? " has no when" : " has when '" + when + "'") +
                       " and leaves the level of input " + input + " open");
  return side;
}

namespace {

NoisePlan plan_noise(const std::vector<CellArcs>& cells, const LibertyView& view, double supply,
                     const std::string& library) {
  NoisePlan plan;
  std::map<std::string, size_t> spec_index;
  auto glitch_of = [&](const Arc& arc, int level, double width, double height) {
    GlitchSpec spec{arc, level, width, height, ""};
    spec.key = arc.key() + "/" + kLevelNames[level] + "/w" + format_number(width) + "/h" + format_number(height);
    auto found = spec_index.emplace(spec.key, plan.specs.size());
    if (found.second) plan.specs.push_back(spec);
    return found.first->second;
  };

  for (auto& cell : cells) {
    const auto& timings = cell.output->timing;
    for (size_t g = 0; g < timings.size(); ++g) {
      const Arc& arc = cell.arcs[g];
      const auto& tables = timings[g].tables;
      int present = 0;
      for (const char* kind : kNoiseTables)
        for (const char* level : kLevelNames) present += tables.count(std::string(kind) + "_" + level);
      if (present == 0) {
        plan.without_tables.push_back(arc.key());
        continue;
      }
      if (present != 6)
        throw InputError(library + ": " + arc.key() + " carries " + std::to_string(present) + " of the six noise tables");

      for (int level = 0; level < 2; ++level) {
        std::string suffix = std::string("_") + kLevelNames[level];
        std::string where = arc.key() + " " + kLevelNames[level];

        // Immunity: the table's height at an unseen width against the true immunity there
        const auto& immunity = tables.at("noise_immunity" + suffix);
        for (auto& point : playback_points(immunity)) {
          auto glitch = table_point(immunity, point, view, supply, where);
          if (glitch.height >= 0) throw InputError(where + " noise_immunity" + suffix + " runs over input_noise_height");
          double height = lookup(immunity, point) * view.voltage_unit;
          double bound = immunity_bound(height);
          if (!(height - bound > 0 && height <= supply))
            throw InputError(where + " noise_immunity" + suffix + " reads " + mv(height) +
                             ", outside the supply or within its bound of zero");
          ImmunityEntry search;
          search.arc = arc;
          search.level = level;
          search.width = glitch.width;
          search.table = height;
          search.low_glitch = glitch_of(arc, level, glitch.width, (height - bound) / supply);
          search.high_glitch = glitch_of(arc, level, glitch.width, (height + bound) / supply);
          PendingItem entry;
          entry.item = {"noise_immunity", where + " w " + ps(glitch.width), height, 0, 0, bound};
          entry.glitch = plan.immunities.size();
          entry.immunity = true;
          plan.immunities.push_back(search);
          plan.pending.push_back(entry);
        }

        // Propagated noise: peak and width at unseen heights and widths
        for (const char* kind : {"propagated_noise_height", "propagated_noise_width"}) {
          const auto& table = tables.at(kind + suffix);
          for (auto& point : playback_points(table)) {
            auto glitch = table_point(table, point, view, supply, where);
            if (glitch.height < 0) throw InputError(where + " " + kind + suffix + " has no input_noise_height");
            bool width = std::string(kind) == "propagated_noise_width";
            double value = lookup(table, point) * (width ? view.time_unit : view.voltage_unit);
            PendingItem entry;
            entry.item = {kind, where + " w " + ps(glitch.width) + " h " + mv(glitch.height * supply), value, 0, 0, 0};
            entry.glitch = glitch_of(arc, level, glitch.width, glitch.height);
            entry.width = width;
            plan.pending.push_back(entry);
          }
        }
      }
    }
  }
  return plan;
}

}  // namespace

PlaybackOutcome run_playback(const PlaybackSetting& setting) {
  Kit kit = load_kit("kits", setting.kit_name);
  if (kit.cells.netlist.empty()) throw InputError("kit " + kit.name + " names no cell netlist");
  auto corner = find_corner(load_liberty_corners(setting.limits), setting.corner, setting.limits);
  auto view = read_liberty_view_file(setting.library);
  if (std::fabs(view.nom_voltage - corner.vdd) > 1e-6)
    throw InputError(setting.library + " states nom_voltage " + format_number(view.nom_voltage) + " for corner " +
                     corner.name + " of " + format_number(corner.vdd) + " V");
  if (view.cells.empty()) throw InputError(setting.library + " holds no cell");
  auto study = load_noise_study(setting.noise_study, "ci");
  std::string netlist = absolute_path(kit.cells.netlist);

  // THE WHOLE LIBRARY
  // Every group and table is checked before the run folder is emptied and
  // any deck runs, so that a library that cannot be played back costs no run.
  std::vector<CellArcs> cells;
  std::vector<std::vector<LevelCheck>> levels;
  for (auto& cell : view.cells) {
    cells.push_back(arcs_of(cell, setting.library));
    check_ports(kit, netlist, cells.back(), setting.library);
    levels.push_back(level_checks(cells.back(), view));
  }
  auto plan = plan_noise(cells, view, corner.vdd, setting.library);

  PlaybackOutcome outcome;
  outcome.library = setting.library;
  outcome.without_tables = plan.without_tables;
  prepare_run_folder(setting.out);
  std::string header = absolute_path(write_header_file(
      kit.header(corner.name, corner.process, corner.vdd, corner.temperature), setting.out + "/header.spice"));

  // VOLTAGE GROUPS
  for (size_t i = 0; i < cells.size(); ++i)
    play_levels(kit, cells[i], levels[i], corner.vdd, header, netlist,
                setting.out + "/transfer/" + cells[i].cell->name, outcome);

  // NOISE TABLES
  auto& specs = plan.specs;
  auto& immunities = plan.immunities;
  if (!specs.empty()) {
    auto& session = Session::get();
    for (auto& line : kit.init) session.command(line);
    double tau = measure_corner_tau(kit, corner, header, netlist, "decks");
    auto results = run_glitches(kit, study, specs, corner.vdd, tau, header, netlist, setting.out + "/noise/round0",
                                setting.workers, outcome.decks);

    // IMMUNITY SEARCH
    // Every open search's next step runs in one batch, so that the workers
    // stay busy, and each search is replayed over the peaks it has been given.
    std::vector<size_t> open(immunities.size());
    for (size_t i = 0; i < open.size(); ++i) open[i] = i;
    for (int round = 1;; ++round) {
      std::vector<GlitchSpec> steps;
      std::vector<size_t> asking;
      for (size_t i : open) {
        auto& search = immunities[i];
        auto next = immunity_step(search.table, corner.vdd, results[search.low_glitch].peak,
                                  results[search.high_glitch].peak, search.searched, search.check);
        if (!next) continue;
        GlitchSpec spec{search.arc, search.level, search.width, *next / corner.vdd, ""};
        spec.key = search.arc.key() + "/" + kLevelNames[search.level] + "/w" + format_number(search.width) + "/search" +
                   std::to_string(search.searched.size() + 1) + "/h" + format_number(spec.height);
        steps.push_back(spec);
        asking.push_back(i);
      }
      if (steps.empty()) break;
      auto found = run_glitches(kit, study, steps, corner.vdd, tau, header, netlist,
                                setting.out + "/noise/round" + std::to_string(round), setting.workers, outcome.decks);
      for (size_t k = 0; k < asking.size(); ++k) immunities[asking[k]].searched.push_back(found[k].peak);
      open = asking;
    }

    for (auto& entry : plan.pending) {
      auto item = entry.item;
      if (entry.immunity) {
        const auto& check = immunities[entry.glitch].check;
        item.simulated = check.height;
        item.error = check.error;
        if (!check.miss.empty()) item.where += ": " + check.miss;
        outcome.items.push_back(item);
        continue;
      }
      const auto& result = results[entry.glitch];
      if (entry.width) {
        item.simulated = result.width;
        item.error = std::fabs(item.library - result.width);
        item.bound = width_bound(result.width);
      } else {
        item.simulated = result.peak;
        item.error = std::fabs(item.library - result.peak);
        item.bound = peak_bound(result.peak);
      }
      outcome.items.push_back(item);
    }
  }
  return outcome;
}

}  // namespace nadir
