#include "liberty/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <ctime>
#include <fstream>
#include <sstream>
#include <toml++/toml.hpp>

#include "liberty/lef.h"
#include "liberty/levels.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "run/run.h"
#include "spice/session.h"
#include "study/cells.h"
#include "study/noise.h"
#include "study/noise_tables.h"
#include "study/pins.h"
#include "study/timing.h"
#include "toml_file.h"
#include "util.h"

namespace nadir {

namespace {

const char* kNominalCorner = "tt_1p20V_25C";
const char* kLoadCell = "sg13g2_inv_1";

std::string corner_header(const Kit& kit, const LibertyCorner& corner, const std::string& path) {
  return write_header_file(kit.header(corner.name, corner.process, corner.vdd, corner.temperature), path);
}

size_t device_count(const std::string& netlist, const std::string& cell) {
  size_t count = 0;
  for (auto& line : split_lines(subckt_text(netlist, cell))) {
    char card = static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));
    if (card == 'm' || card == 'x') ++count;
  }
  return count;
}

// SERIALISATION
toml::table table_of(const TimingTable& table) {
  toml::array rows;
  for (auto& row : table.values) rows.push_back(number_array(row));
  return toml::table{{"transitions", number_array(table.transitions)},
                     {"loads", number_array(table.loads)},
                     {"values", rows}};
}

TimingTable timing_table_of(const toml::node_view<const toml::node>& node, const std::string& what) {
  TimingTable table;
  table.transitions = numbers_of(node["transitions"], what + ".transitions");
  table.loads = numbers_of(node["loads"], what + ".loads");
  auto* rows = node["values"].as_array();
  if (!rows) throw InputError(what + ".values is missing");
  for (auto& row : *rows) table.values.push_back(numbers_of(toml::node_view<const toml::node>(row), what + ".values"));
  if (table.values.size() != table.transitions.size())
    throw InputError(what + " has " + std::to_string(table.values.size()) + " rows for " +
                     std::to_string(table.transitions.size()) + " transitions");
  for (auto& row : table.values)
    if (row.size() != table.loads.size()) throw InputError(what + " has a row that does not match its loads");
  return table;
}

// An absent noise table entry stands as nan.
std::vector<double> noise_numbers_of(const toml::node_view<const toml::node>& node, const std::string& what) {
  auto* array = node.as_array();
  if (!array) throw InputError(what + " is missing");
  std::vector<double> values;
  for (auto& item : *array) {
    auto value = item.value<double>();
    if (!value || std::isinf(*value)) throw InputError(what + " holds a value that is not a number or nan");
    values.push_back(*value);
  }
  return values;
}

toml::table immunity_of(const NoiseImmunityTable& table) {
  return toml::table{{"widths", number_array(table.widths)},
                     {"load", table.load},
                     {"heights", number_array(table.heights)}};
}

NoiseImmunityTable immunity_table_of(const toml::node_view<const toml::node>& node, const std::string& what) {
  NoiseImmunityTable table;
  table.widths = numbers_of(node["widths"], what + ".widths");
  auto load = node["load"].value<double>();
  if (!load || !std::isfinite(*load)) throw InputError(what + ".load is missing");
  table.load = *load;
  table.heights = noise_numbers_of(node["heights"], what + ".heights");
  if (table.heights.size() != table.widths.size())
    throw InputError(what + " has " + std::to_string(table.heights.size()) + " heights for " +
                     std::to_string(table.widths.size()) + " widths");
  return table;
}

toml::table propagated_of(const PropagatedNoiseTable& table) {
  toml::array rows;
  for (auto& row : table.values) rows.push_back(number_array(row));
  return toml::table{{"widths", number_array(table.widths)},
                     {"heights", number_array(table.heights)},
                     {"values", rows}};
}

PropagatedNoiseTable propagated_table_of(const toml::node_view<const toml::node>& node, const std::string& what) {
  PropagatedNoiseTable table;
  table.widths = numbers_of(node["widths"], what + ".widths");
  table.heights = numbers_of(node["heights"], what + ".heights");
  auto* rows = node["values"].as_array();
  if (!rows) throw InputError(what + ".values is missing");
  for (auto& row : *rows)
    table.values.push_back(noise_numbers_of(toml::node_view<const toml::node>(row), what + ".values"));
  if (table.values.size() != table.widths.size())
    throw InputError(what + " has " + std::to_string(table.values.size()) + " rows for " +
                     std::to_string(table.widths.size()) + " widths");
  for (auto& row : table.values)
    if (row.size() != table.heights.size()) throw InputError(what + " has a row that does not match its heights");
  return table;
}

toml::table levels_of(const std::map<std::string, int>& levels) {
  toml::table table;
  for (auto& [pin, level] : levels) table.insert(pin, level);
  return table;
}

std::map<std::string, int> levels_from(const toml::node_view<const toml::node>& node, const std::string& what) {
  std::map<std::string, int> levels;
  auto* table = node.as_table();
  if (!table) throw InputError(what + " is missing");
  for (auto& [pin, value] : *table) {
    auto level = value.value<int64_t>();
    if (!level || (*level != 0 && *level != 1)) throw InputError(what + "." + std::string(pin.str()) + " is not 0 or 1");
    levels[std::string(pin.str())] = static_cast<int>(*level);
  }
  return levels;
}

std::string required_text(const toml::node_view<const toml::node>& node, const std::string& what) {
  auto text = node.value<std::string>();
  if (!text) throw InputError(what + " is missing");
  return *text;
}

// A figure as NAME = value, or NAME_absent = reason
void insert_figure(toml::table& table, const std::string& name, const Figure& figure) {
  if (figure.present()) table.insert(name, *figure.value);
  else table.insert(name + "_absent", figure.reason.empty() ? std::string("no reason given") : figure.reason);
}

Figure figure_from(const toml::node_view<const toml::node>& node, const std::string& name, const std::string& what) {
  auto value = node[name].value<double>();
  auto reason = node[name + "_absent"].value<std::string>();
  if (value && reason) throw InputError(what + " holds both " + name + " and its absence");
  if (value) {
    if (!std::isfinite(*value)) throw InputError(what + "." + name + " is not a finite number");
    return Figure::of(*value);
  }
  if (reason && !reason->empty()) return Figure::absent(*reason);
  throw InputError(what + "." + name + " is missing");
}

// The transfer-curve figures of each arc from the rows of the cell study
std::vector<ArcTransfer> transfers_of(const std::vector<Arc>& arcs, const std::vector<Row>& rows, double supply) {
  std::vector<ArcTransfer> transfers;
  for (auto& arc : arcs) {
    ArcTransfer transfer{arc.key(), arc.pin, arc.side, {}, {}, {}, {}};
    std::string key = arc.key() + "/" + supply_key(supply);
    for (auto [name, figure] : {std::pair{"vil", &transfer.vil}, std::pair{"vih", &transfer.vih},
                                std::pair{"vol", &transfer.vol}, std::pair{"voh", &transfer.voh}}) {
      auto found = std::find_if(rows.begin(), rows.end(),
                                [&](const Row& row) { return row.key == key && row.figure == name; });
      if (found == rows.end()) throw InputError("the cell study gave no " + std::string(name) + " for " + key);
      *figure = found->value;
    }
    transfers.push_back(transfer);
  }
  return transfers;
}

}  // namespace

void write_timing_groups(const std::string& path, const std::vector<TimingGroup>& groups) {
  toml::array list;
  for (auto& group : groups) {
    list.push_back(toml::table{{"related_pin", group.related_pin},
                               {"side", levels_of(group.side)},
                               {"inverting", group.inverting},
                               {"miss", group.miss},
                               {"cell_rise", table_of(group.cell_rise)},
                               {"cell_fall", table_of(group.cell_fall)},
                               {"rise_transition", table_of(group.rise_transition)},
                               {"fall_transition", table_of(group.fall_transition)}});
  }
  write_toml(path, toml::table{{"group", list}});
}

std::vector<TimingGroup> read_timing_groups(const std::string& path) {
  auto file = read_toml(path);
  auto* list = file["group"].as_array();
  if (!list || list->empty()) throw InputError(path + ": no timing group");
  std::vector<TimingGroup> groups;
  for (auto& item : *list) {
    toml::node_view<const toml::node> node(item);
    std::string what = path + ": group " + std::to_string(groups.size() + 1);
    TimingGroup group;
    group.related_pin = required_text(node["related_pin"], what + ".related_pin");
    group.side = levels_from(node["side"], what + ".side");
    auto inverting = node["inverting"].value<bool>();
    if (!inverting) throw InputError(what + ".inverting is missing");
    group.inverting = *inverting;
    group.miss = required_text(node["miss"], what + ".miss");
    group.cell_rise = timing_table_of(node["cell_rise"], what + ".cell_rise");
    group.cell_fall = timing_table_of(node["cell_fall"], what + ".cell_fall");
    group.rise_transition = timing_table_of(node["rise_transition"], what + ".rise_transition");
    group.fall_transition = timing_table_of(node["fall_transition"], what + ".fall_transition");
    groups.push_back(group);
  }
  return groups;
}

void write_noise_groups(const std::string& path, const std::vector<TimingGroup>& groups) {
  toml::array list;
  for (auto& group : groups) {
    list.push_back(toml::table{{"related_pin", group.related_pin},
                               {"side", levels_of(group.side)},
                               {"inverting", group.inverting},
                               {"miss", group.miss},
                               {"noise_immunity_low", immunity_of(group.noise_immunity_low)},
                               {"noise_immunity_high", immunity_of(group.noise_immunity_high)},
                               {"propagated_noise_height_low", propagated_of(group.propagated_noise_height_low)},
                               {"propagated_noise_height_high", propagated_of(group.propagated_noise_height_high)},
                               {"propagated_noise_width_low", propagated_of(group.propagated_noise_width_low)},
                               {"propagated_noise_width_high", propagated_of(group.propagated_noise_width_high)}});
  }
  write_toml(path, toml::table{{"group", list}});
}

std::vector<TimingGroup> read_noise_groups(const std::string& path) {
  auto file = read_toml(path);
  auto* list = file["group"].as_array();
  if (!list || list->empty()) throw InputError(path + ": no noise group");
  std::vector<TimingGroup> groups;
  for (auto& item : *list) {
    toml::node_view<const toml::node> node(item);
    std::string what = path + ": group " + std::to_string(groups.size() + 1);
    TimingGroup group;
    group.related_pin = required_text(node["related_pin"], what + ".related_pin");
    group.side = levels_from(node["side"], what + ".side");
    auto inverting = node["inverting"].value<bool>();
    if (!inverting) throw InputError(what + ".inverting is missing");
    group.inverting = *inverting;
    group.miss = required_text(node["miss"], what + ".miss");
    group.noise_immunity_low = immunity_table_of(node["noise_immunity_low"], what + ".noise_immunity_low");
    group.noise_immunity_high = immunity_table_of(node["noise_immunity_high"], what + ".noise_immunity_high");
    for (auto [name, table] : {std::pair{"propagated_noise_height_low", &group.propagated_noise_height_low},
                               std::pair{"propagated_noise_height_high", &group.propagated_noise_height_high},
                               std::pair{"propagated_noise_width_low", &group.propagated_noise_width_low},
                               std::pair{"propagated_noise_width_high", &group.propagated_noise_width_high}})
      *table = propagated_table_of(node[name], what + "." + name);
    groups.push_back(group);
  }
  return groups;
}

void write_pin_model(const std::string& path, const CellModel& cell) {
  toml::array inputs, leakage, truth;
  for (auto& pin : cell.inputs)
    inputs.push_back(toml::table{{"name", pin.name}, {"rise", pin.rise_capacitance}, {"fall", pin.fall_capacitance}});
  for (auto& state : cell.leakage) leakage.push_back(toml::table{{"inputs", levels_of(state.inputs)}, {"power", state.power}});
  for (int level : cell.truth_table) truth.push_back(level);
  write_toml(path, toml::table{{"name", cell.name},
                               {"output", cell.output},
                               {"truth_table", truth},
                               {"input", inputs},
                               {"leakage", leakage}});
}

CellModel read_pin_model(const std::string& path) {
  auto file = read_toml(path);
  toml::node_view<const toml::node> root(file);
  CellModel cell;
  cell.name = required_text(root["name"], path + ": name");
  cell.output = required_text(root["output"], path + ": output");
  auto* truth = root["truth_table"].as_array();
  auto* inputs = root["input"].as_array();
  auto* leakage = root["leakage"].as_array();
  if (!truth || !inputs || inputs->empty() || !leakage) throw InputError(path + ": needs truth_table, input and leakage");
  for (auto& level : *truth) {
    auto value = level.value<int64_t>();
    if (!value || (*value != 0 && *value != 1)) throw InputError(path + ": truth_table holds a value that is not 0 or 1");
    cell.truth_table.push_back(static_cast<int>(*value));
  }
  for (auto& item : *inputs) {
    toml::node_view<const toml::node> node(item);
    auto rise = node["rise"].value<double>();
    auto fall = node["fall"].value<double>();
    if (!rise || !fall) throw InputError(path + ": an input lacks its rise or fall capacitance");
    cell.inputs.push_back({required_text(node["name"], path + ": input name"), *rise, *fall});
  }
  for (auto& item : *leakage) {
    toml::node_view<const toml::node> node(item);
    auto power = node["power"].value<double>();
    if (!power) throw InputError(path + ": a leakage state lacks its power");
    cell.leakage.push_back({levels_from(node["inputs"], path + ": leakage inputs"), *power});
  }
  if (cell.truth_table.size() != (size_t{1} << cell.inputs.size()) || cell.leakage.size() != cell.truth_table.size())
    throw InputError(path + ": the truth table and leakage states do not cover every input vector");
  return cell;
}

void write_arc_transfers(const std::string& path, const std::vector<ArcTransfer>& arcs) {
  toml::array list;
  for (auto& arc : arcs) {
    toml::table entry{{"key", arc.key}, {"pin", arc.pin}, {"side", levels_of(arc.side)}};
    insert_figure(entry, "vil", arc.vil);
    insert_figure(entry, "vih", arc.vih);
    insert_figure(entry, "vol", arc.vol);
    insert_figure(entry, "voh", arc.voh);
    list.push_back(entry);
  }
  write_toml(path, toml::table{{"arc", list}});
}

std::vector<ArcTransfer> read_arc_transfers(const std::string& path) {
  auto file = read_toml(path);
  auto* list = file["arc"].as_array();
  if (!list || list->empty()) throw InputError(path + ": no arc");
  std::vector<ArcTransfer> arcs;
  for (auto& item : *list) {
    toml::node_view<const toml::node> node(item);
    std::string what = path + ": arc " + std::to_string(arcs.size() + 1);
    ArcTransfer arc;
    arc.key = required_text(node["key"], what + ".key");
    arc.pin = required_text(node["pin"], what + ".pin");
    arc.side = levels_from(node["side"], what + ".side");
    arc.vil = figure_from(node, "vil", what);
    arc.vih = figure_from(node, "vih", what);
    arc.vol = figure_from(node, "vol", what);
    arc.voh = figure_from(node, "voh", what);
    arcs.push_back(arc);
  }
  return arcs;
}

std::string set_cell_levels(CellModel& cell, const std::vector<ArcTransfer>& arcs, const std::string& corner) {
  for (auto& group : cell.timing) {
    bool found = std::any_of(arcs.begin(), arcs.end(), [&](const ArcTransfer& arc) {
      return arc.pin == group.related_pin && arc.side == group.side;
    });
    if (!found) throw InputError("cell " + cell.name + ": the timing group of " + group.related_pin + " has no transfer curve");
  }

  std::string misses;
  std::vector<ArcLevels> levels;
  for (auto& arc : arcs) {
    bool timed = std::any_of(cell.timing.begin(), cell.timing.end(), [&](const TimingGroup& group) {
      return arc.pin == group.related_pin && arc.side == group.side;
    });
    if (!timed) throw InputError("cell " + cell.name + ": arc " + arc.key + " has no timing group");
    std::string absent;
    for (auto [name, figure] : {std::pair{"VIL", &arc.vil}, std::pair{"VIH", &arc.vih}, std::pair{"VOL", &arc.vol},
                                std::pair{"VOH", &arc.voh}})
      if (!figure->present()) absent += (absent.empty() ? "" : "/") + std::string(name);
    if (!absent.empty()) {
      std::string reason = !arc.vil.present() ? arc.vil.reason : !arc.vih.present() ? arc.vih.reason
                           : !arc.vol.present() ? arc.vol.reason : arc.voh.reason;
      misses += (misses.empty() ? "" : "; ") + arc.key + " has no " + absent + " at " + corner + " (" + reason + ")";
      continue;
    }
    levels.push_back({arc.pin, *arc.vil.value, *arc.vih.value, *arc.vol.value, *arc.voh.value});
  }
  if (!misses.empty()) {
    for (auto& pin : cell.inputs) pin.vil = pin.vih = kUnmeasured;
    cell.vol = cell.voh = kUnmeasured;
    return misses;
  }

  for (auto& pin : cell.inputs) {
    auto input = pick_input_levels(levels, pin.name);
    pin.vil = input.vil;
    pin.vih = input.vih;
  }
  auto output = pick_output_levels(levels);
  cell.vol = output.vol;
  cell.voh = output.voh;
  return "";
}

std::vector<std::string> merge_noise_groups(std::vector<TimingGroup>& timing, const std::vector<TimingGroup>& noise,
                                            const std::string& arc, double load, double tau, double supply) {
  std::vector<std::string> left_out;
  for (auto& group : timing) {
    auto found = std::find_if(noise.begin(), noise.end(), [&](const TimingGroup& other) {
      return other.related_pin == group.related_pin && other.side == group.side;
    });
    if (found == noise.end()) throw InputError("no noise tables for " + arc);

    // Noise tables that miss, or hold an absent entry, leave the arc's six out and the cell in
    if (!found->miss.empty()) {
      left_out.push_back(arc + ": " + found->miss);
      continue;
    }
    auto absent = absent_noise_entries(*found, tau, supply);
    if (!absent.empty()) {
      std::string text;
      for (auto& entry : absent) text += (text.empty() ? "" : "; ") + entry;
      left_out.push_back(arc + ": " + text);
      continue;
    }
    group.noise_immunity_low = found->noise_immunity_low;
    group.noise_immunity_high = found->noise_immunity_high;
    for (auto* table : {&group.noise_immunity_low, &group.noise_immunity_high}) table->load = load;
    group.propagated_noise_height_low = found->propagated_noise_height_low;
    group.propagated_noise_height_high = found->propagated_noise_height_high;
    group.propagated_noise_width_low = found->propagated_noise_width_low;
    group.propagated_noise_width_high = found->propagated_noise_width_high;
  }
  return left_out;
}

std::vector<std::string> load_liberty_cells(const std::string& path, const std::string& sample) {
  auto table = read_toml(path);
  auto* cells = table["sample"][sample]["cells"].as_array();
  if (!cells || cells->empty()) throw InputError(path + ": needs sample." + sample + ".cells");
  std::vector<std::string> names;
  for (auto& cell : *cells) {
    auto name = cell.value<std::string>();
    if (!name || name->empty()) throw InputError(path + ": a cell name is not a string");
    names.push_back(*name);
  }
  return names;
}

std::vector<std::string> load_cells_without_noise(const std::string& path, const std::string& sample) {
  auto table = read_toml(path);
  auto node = table["sample"][sample]["without_noise"];
  if (!node) return {};
  auto* cells = node.as_array();
  if (!cells) throw InputError(path + ": sample." + sample + ".without_noise is not a list");
  auto known = load_liberty_cells(path, sample);
  std::vector<std::string> names;
  for (auto& cell : *cells) {
    auto name = cell.value<std::string>();
    if (!name || std::find(known.begin(), known.end(), *name) == known.end())
      throw InputError(path + ": sample." + sample + ".without_noise names a cell outside the sample's cells");
    names.push_back(*name);
  }
  return names;
}

std::string liberty_path(const std::string& sample, const std::string& corner) {
  return "build/liberty/" + (sample == "ci" ? "" : sample + "/") + "sg13g2_nadir_" + corner + ".lib";
}

std::string committed_liberty_path(const std::string& sample, const std::string& corner) {
  return "liberty/" + sample + "/sg13g2_nadir_" + corner + ".lib";
}

Provenance library_provenance(const Kit& kit, const std::vector<std::string>& header,
                              const std::vector<std::string>& cells, const NoiseStudy& noise,
                              const std::string& driver_deck, const std::string& ngspice) {
  Provenance provenance = provenance_of(header, kit.osdi, ngspice);
  provenance.init = kit.init;
  for (auto& path : {kit.cells.netlist, kit.cells.lef}) {
    if (!file_exists(path)) throw InputError("cell file not found: " + path);
    provenance.files.emplace_back(fold_pdk_root(path), sha256_file(path));
  }
  if (!file_exists(driver_deck)) throw InputError("driver waveform deck not found: " + driver_deck);
  provenance.files.emplace_back(driver_deck, sha256_file(driver_deck));
  std::string netlist = read_file(kit.cells.netlist);
  for (auto& cell : cells) provenance.cells[cell] = sha256_hex(subckt_text(netlist, cell));
  provenance.settings["noise.session_step"] = noise.session_step;
  provenance.settings["noise.window_tau"] = noise.window_tau;
  provenance.settings["noise.doublings"] = noise.doublings;
  return provenance;
}

ProvenanceCheck check_provenance(const Provenance& now, const std::string& committed) {
  ProvenanceCheck check;
  check.committed = committed;
  if (!file_exists(committed)) {
    check.not_compared = "no library is committed at " + committed;
    return check;
  }
  // A committed library that names no provenance is reported, not taken as unchanged
  try {
    check.changes = compare_provenance(now, read_liberty_provenance(read_file(committed), committed));
  } catch (const InputError& error) {
    check.not_compared = error.what();
  }
  return check;
}

LibertyOutcome run_liberty(const LibertySetting& setting) {
  auto corners = load_liberty_corners(setting.limits);
  auto corner = find_corner(corners, setting.corner, setting.limits);
  auto nominal = find_corner(corners, kNominalCorner, setting.limits);

  // The earlier library goes before anything can fail, so that a run that
  // fails or is killed leaves none that a later check could take as current.
  // A run refused for the lock leaves it to the run that holds the lock.
  prepare_run_folder(setting.out);
  remove_written_file(setting.library);

  Kit kit = load_kit("kits", setting.kit_name);
  if (kit.cells.netlist.empty() || kit.cells.lef.empty())
    throw InputError("kit " + kit.name + " names no cell netlist and LEF for a Liberty view");
  auto cells = load_liberty_cells(setting.study, setting.sample);
  auto without_noise = load_cells_without_noise(setting.study, setting.sample);
  auto noise_of = [&](const std::string& cell) {
    return std::find(without_noise.begin(), without_noise.end(), cell) == without_noise.end();
  };
  std::string netlist_path = absolute_path(kit.cells.netlist);
  std::string netlist = read_file(netlist_path);

  auto header_lines = kit.header(corner.name, corner.process, corner.vdd, corner.temperature);
  std::string header = absolute_path(write_header_file(header_lines, setting.out + "/header.spice"));
  std::string nominal_header = absolute_path(corner_header(kit, nominal, setting.out + "/nominal_header.spice"));

  // PROVENANCE
  // The inputs are hashed before any shard runs, so that the library names what it was made from.
  LibertyOutcome outcome;
  auto& session = Session::get();
  Provenance provenance = library_provenance(kit, header_lines, cells, load_noise_settings(setting.noise_study),
                                             driver_deck_path("decks"), session.version());
  outcome.provenance = check_provenance(provenance, setting.committed);

  // TAU AND ARCS
  for (auto& line : kit.init) session.command(line);
  outcome.tau = measure_corner_tau(kit, corner, header, netlist_path, "decks");
  outcome.tau_nominal = measure_corner_tau(kit, nominal, nominal_header, netlist_path, "decks");

  // DRIVER WAVEFORM
  // The timing tables take their input edges from a chain of inverters loaded
  // by switching receivers, since a straight ramp, or an edge into a
  // capacitor, ends too soon, and the stage after a real cell waits for the
  // end at low supplies.
  const TableKinds& tables = setting.tables;
  std::string driver_path = absolute_path(setting.out) + "/driver.toml";
  if (tables.timing) {
    outcome.driver = corner_driver_waveform(kit, corner, timing_axes(corner, outcome.tau, outcome.tau_nominal), header,
                                            netlist_path, "decks");
    write_driver_waveform(driver_path, outcome.driver.waveform);
  }

  // Only the shards of the kinds asked for run, and the pins shards always
  std::vector<std::pair<size_t, std::string>> noise_parts, timing_parts;
  std::vector<std::string> parts;
  std::map<std::string, std::vector<Arc>> cell_arcs;
  for (auto& cell_name : cells) {
    auto cell = ports_from_file(kit, netlist_path, cell_name);
    load_cell_deck(kit, cell, "decks/cells.sp", cell_fields(cell, kit.cells, header, netlist_path, corner.vdd));
    auto arcs = discover_arcs(cell, read_truth_table(cell, corner.vdd));
    if (arcs.empty()) throw InputError("cell " + cell_name + " has no arc at " + corner.name);
    for (auto& arc : arcs) {
      if (tables.noise && noise_of(cell_name))
        noise_parts.emplace_back(device_count(netlist, cell_name), "noise:" + arc.key());
      if (tables.timing) timing_parts.emplace_back(device_count(netlist, cell_name), "timing:" + arc.key());
    }
    cell_arcs[cell_name] = arcs;
    parts.push_back("pins:" + cell_name);
    if (tables.levels) parts.push_back("cells:" + cell_name);
  }
  // The noise shards run the most transients, so they start first.
  std::vector<std::string> ordered;
  for (auto* list : {&noise_parts, &timing_parts}) {
    std::stable_sort(list->begin(), list->end(), [](auto& a, auto& b) { return a.first > b.first; });
    for (auto& part : *list) ordered.push_back(part.second);
  }
  ordered.insert(ordered.end(), parts.begin(), parts.end());

  // SHARDS
  std::vector<Job> jobs;
  std::vector<std::string> folders;
  for (size_t i = 0; i < ordered.size(); ++i) {
    std::string folder = setting.out + "/shard" + std::to_string(i);
    jobs.push_back({{self_path(), "liberty-shard", "--kit", kit.name, "--corner", corner.name, "--limits",
                     setting.limits, "--part", ordered[i], "--header", header, "--netlist", netlist_path, "--tau",
                     format_number(outcome.tau), "--tau-nominal", format_number(outcome.tau_nominal), "--study",
                     setting.study, "--sample", setting.sample, "--noise-study", setting.noise_study, "--driver",
                     driver_path, "--out", folder},
                    folder + "/shard.log"});
    folders.push_back(folder);
  }
  auto status = run_jobs(jobs, setting.workers, shard_progress(ordered, folders));
  for (size_t i = 0; i < jobs.size(); ++i) {
    if (status[i] != 0) throw PointError(shard_failure(jobs[i], folders[i], status[i]));
    auto work = shard_work(folders[i]);
    outcome.transients += work.transients;
    outcome.session_seconds += work.session_seconds;
    if (starts_with(ordered[i], "noise:")) {
      outcome.noise_transients += work.transients;
      outcome.noise_seconds += work.session_seconds;
    }
  }
  auto folder_of = [&](const std::string& part) {
    auto found = std::find(ordered.begin(), ordered.end(), part);
    if (found == ordered.end()) throw InputError("no shard ran " + part);
    return folders[found - ordered.begin()];
  };

  // The immunity tables' load: one sg13g2_inv_1 input at this corner
  double load = 0;
  if (tables.noise) {
    if (std::find(cells.begin(), cells.end(), kLoadCell) == cells.end())
      throw InputError("the noise tables are loaded by one " + std::string(kLoadCell) + " input, which sample " +
                       setting.sample + " does not hold");
    const auto load_pin = read_pin_model(folder_of("pins:" + std::string(kLoadCell)) + "/pins.toml").inputs.at(0);
    load = std::max(load_pin.rise_capacitance, load_pin.fall_capacitance);
  }

  // LIBRARY
  Library& library = outcome.library;
  library.name = "sg13g2_nadir_" + corner.name;
  library.corner = corner;
  library.generated_by = setting.command;
  library.provenance = provenance;
  library.tables = tables;
  if (tables.timing) library.driver = outcome.driver.waveform;
  for (auto& cell_name : cells) {
    CellModel cell = read_pin_model(folder_of("pins:" + cell_name) + "/pins.toml");
    if (cell.name != cell_name) throw InputError("the pins shard of " + cell_name + " holds " + cell.name);
    cell.area = lef_macro_area_from_file(kit.cells.lef, cell_name);
    std::string misses;
    for (auto& arc : cell_arcs.at(cell_name)) {
      std::string key = arc.key();
      std::vector<TimingGroup> groups;
      if (tables.timing) {
        groups = read_timing_groups(folder_of("timing:" + key) + "/timing.toml");
        for (auto& group : groups)
          if (!group.miss.empty()) misses += (misses.empty() ? "" : "; ") + group.miss;
      } else {
        TimingGroup group;
        group.related_pin = arc.pin;
        group.side = arc.side;
        group.inverting = arc.inverting;
        groups.push_back(group);
      }
      if (tables.noise && noise_of(cell_name)) {
        auto noise = read_noise_groups(folder_of("noise:" + key) + "/noise.toml");
        for (auto& line : merge_noise_groups(groups, noise, key, load, outcome.tau, corner.vdd))
          outcome.noise_left_out.push_back(line);
      } else if (tables.noise) {
        outcome.noise_left_out.push_back(key + ": not run, the cell is in sample." + setting.sample +
                                         ".without_noise of " + setting.study);
      }
      cell.timing.insert(cell.timing.end(), groups.begin(), groups.end());
    }
    if (tables.levels) {
      std::string absent = set_cell_levels(cell, read_arc_transfers(folder_of("cells:" + cell_name) + "/cells.toml"),
                                           corner.name);
      if (!absent.empty()) misses += (misses.empty() ? "" : "; ") + absent;
    }
    if (!misses.empty()) outcome.left_out.push_back(cell_name + ": " + misses);
    else library.cells.push_back(cell);
  }
  if (!library.cells.empty()) write_file_atomic(setting.library, write_liberty(library));
  return outcome;
}

void run_liberty_shard(const LibertyShard& shard) {
  if (shard.out.empty() || shard.header_path.empty() || shard.part.empty() || shard.netlist_path.empty())
    throw InputError("liberty-shard needs --part, --header, --netlist and --out");
  Kit kit = load_kit("kits", shard.kit_name);
  auto corner = find_corner(load_liberty_corners(shard.limits), shard.corner, shard.limits);
  auto& session = Session::get();
  for (auto& line : kit.init) session.command(line);
  std::clock_t started = std::clock();
  make_dirs(shard.out);

  long transients = 0;
  if (starts_with(shard.part, "pins:")) {
    std::string cell_name = shard.part.substr(5);
    auto figures = run_pins_session(kit, cell_name, corner.vdd, shard.header_path, shard.netlist_path, "decks");
    CellModel cell;
    cell.name = cell_name;
    cell.output = ports_from_file(kit, shard.netlist_path, cell_name).output;
    cell.inputs = figures.inputs;
    cell.truth_table = figures.truth_table;
    cell.leakage = figures.leakage;
    transients = figures.transients;
    write_pin_model(shard.out + "/pins.toml", cell);
  } else if (starts_with(shard.part, "cells:")) {
    std::string cell_name = shard.part.substr(6);
    std::vector<Arc> arcs;
    auto rows = run_cells_session(kit, cell_name, {corner.vdd}, shard.header_path, shard.netlist_path, "decks", arcs);
    write_arc_transfers(shard.out + "/cells.toml", transfers_of(arcs, rows, corner.vdd));
  } else if (starts_with(shard.part, "timing:")) {
    std::string arc = shard.part.substr(7);
    std::string cell_name = arc.substr(0, arc.find('/'));
    auto axes = timing_axes(corner, shard.tau, shard.tau_nominal);
    auto groups = run_timing_session(kit, cell_name, corner, axes, read_driver_waveform(shard.driver),
                                     shard.header_path, shard.netlist_path, "decks", {arc});
    transients = session.transients();
    write_timing_groups(shard.out + "/timing.toml", groups);
  } else if (starts_with(shard.part, "noise:")) {
    std::string arc = shard.part.substr(6);
    std::string cell_name = arc.substr(0, arc.find('/'));
    auto groups = run_noise_tables(kit, cell_name, corner, shard.tau, load_noise_grid(shard.study, shard.sample),
                                   load_noise_settings(shard.noise_study), shard.header_path, shard.netlist_path,
                                   "decks", {arc});
    transients = session.transients();
    write_noise_groups(shard.out + "/noise.toml", groups);
  } else {
    throw InputError("liberty-shard part '" + shard.part + "' is not pins:CELL, cells:CELL, timing:ARC or noise:ARC");
  }
  write_shard_work(shard.out, std::max(transients, session.transients()),
                   static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC);
}

}  // namespace nadir
