#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "baseline/results.h"
#include "util.h"

namespace nadir {

namespace {

constexpr double kNanoseconds = 1e9;
constexpr double kPicofarads = 1e12;
constexpr double kPicowatts = 1e12;
constexpr size_t kMostInputs = 8;

// LOGIC FUNCTION

// An implicant: bits of `value` outside `free` are its literals.
struct Implicant {
  unsigned value = 0;
  unsigned free = 0;
  bool operator<(const Implicant& other) const {
    return value != other.value ? value < other.value : free < other.free;
  }
  bool covers(unsigned vector) const { return (vector & ~free) == (value & ~free); }
};

std::vector<Implicant> prime_implicants(const std::vector<unsigned>& minterms) {
  std::set<Implicant> current;
  for (unsigned minterm : minterms) current.insert({minterm, 0});
  std::set<Implicant> primes;
  while (!current.empty()) {
    std::set<Implicant> merged, next;
    for (auto first = current.begin(); first != current.end(); ++first)
      for (auto second = std::next(first); second != current.end(); ++second) {
        if (first->free != second->free) continue;
        unsigned differ = (first->value ^ second->value) & ~first->free;
        if (differ == 0 || (differ & (differ - 1)) != 0) continue;
        next.insert({first->value & ~differ, first->free | differ});
        merged.insert(*first);
        merged.insert(*second);
      }
    for (auto& implicant : current)
      if (!merged.count(implicant)) primes.insert(implicant);
    current = next;
  }
  return {primes.begin(), primes.end()};
}

int literals(const Implicant& implicant, size_t inputs) {
  int count = 0;
  for (size_t i = 0; i < inputs; ++i) count += !((implicant.free >> i) & 1);
  return count;
}

// Terms are ordered input by input: a true literal, then a negated one, then none.
std::vector<int> term_order(const Implicant& implicant, size_t inputs) {
  std::vector<int> order;
  for (size_t i = 0; i < inputs; ++i)
    order.push_back((implicant.free >> i) & 1 ? 2 : ((implicant.value >> i) & 1 ? 0 : 1));
  return order;
}

// The smallest set of primes covering every minterm, fewest literals on a tie.
std::vector<Implicant> minimal_cover(const std::vector<Implicant>& primes, const std::vector<unsigned>& minterms,
                                     size_t inputs) {
  size_t count = primes.size();
  for (size_t size = 1; size <= count; ++size) {
    std::vector<size_t> pick(size);
    for (size_t i = 0; i < size; ++i) pick[i] = i;
    std::vector<size_t> best;
    int best_literals = 0;
    while (true) {
      bool covered = std::all_of(minterms.begin(), minterms.end(), [&](unsigned minterm) {
        return std::any_of(pick.begin(), pick.end(), [&](size_t i) { return primes[i].covers(minterm); });
      });
      if (covered) {
        int total = 0;
        for (size_t i : pick) total += literals(primes[i], inputs);
        if (best.empty() || total < best_literals) {
          best = pick;
          best_literals = total;
        }
      }
      size_t position = size;
      while (position > 0 && pick[position - 1] == count - size + position - 1) --position;
      if (position == 0) break;
      ++pick[position - 1];
      for (size_t i = position; i < size; ++i) pick[i] = pick[i - 1] + 1;
    }
    if (!best.empty()) {
      std::vector<Implicant> cover;
      for (size_t i : best) cover.push_back(primes[i]);
      return cover;
    }
  }
  throw InputError("no cover of the truth table was found");
}

// CHECKS

bool is_name(const std::string& text) {
  static const std::regex name("[A-Za-z_][A-Za-z0-9_]*");
  return std::regex_match(text, name);
}

void expect_name(const std::string& text, const std::string& what) {
  if (!is_name(text)) throw InputError(what + " '" + text + "' is not a Liberty name");
}

double finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw InputError(what + " is not a finite number");
  return value;
}

double positive(double value, const std::string& what) {
  if (!std::isfinite(value) || value <= 0) throw InputError(what + " is absent or not a positive number");
  return value;
}

void expect_index(const std::vector<double>& index, const std::string& what) {
  if (index.empty()) throw InputError(what + " is absent");
  for (size_t i = 0; i < index.size(); ++i) {
    finite(index[i], what + " entry " + std::to_string(i));
    if (i > 0 && index[i] <= index[i - 1]) throw InputError(what + " does not increase at entry " + std::to_string(i));
  }
}

void expect_table(const TimingTable& table, const std::string& what) {
  expect_index(table.transitions, what + " index_1");
  expect_index(table.loads, what + " index_2");
  if (table.values.size() != table.transitions.size())
    throw InputError(what + " has " + std::to_string(table.values.size()) + " rows for " +
                     std::to_string(table.transitions.size()) + " transitions");
  for (size_t i = 0; i < table.values.size(); ++i) {
    if (table.values[i].size() != table.loads.size())
      throw InputError(what + " row " + std::to_string(i) + " has " + std::to_string(table.values[i].size()) +
                       " values for " + std::to_string(table.loads.size()) + " loads");
    for (size_t j = 0; j < table.values[i].size(); ++j)
      finite(table.values[i][j], what + " value " + std::to_string(i) + "," + std::to_string(j));
  }
}

void expect_values(const std::vector<double>& values, const std::string& what) {
  for (size_t i = 0; i < values.size(); ++i)
    if (!std::isfinite(values[i])) throw InputError(what + " value " + std::to_string(i) + " is absent or not a finite number");
}

void expect_immunity(const NoiseImmunityTable& table, const std::string& what) {
  expect_index(table.widths, what + " index_1");
  positive(table.load, what + " load");
  if (table.heights.size() != table.widths.size())
    throw InputError(what + " has " + std::to_string(table.heights.size()) + " values for " +
                     std::to_string(table.widths.size()) + " widths");
  expect_values(table.heights, what);
}

void expect_propagated(const PropagatedNoiseTable& table, const std::string& what) {
  expect_index(table.widths, what + " index_1");
  expect_index(table.heights, what + " index_2");
  if (table.values.size() != table.widths.size())
    throw InputError(what + " has " + std::to_string(table.values.size()) + " rows for " +
                     std::to_string(table.widths.size()) + " widths");
  for (size_t i = 0; i < table.values.size(); ++i) {
    if (table.values[i].size() != table.heights.size())
      throw InputError(what + " row " + std::to_string(i) + " has " + std::to_string(table.values[i].size()) +
                       " values for " + std::to_string(table.heights.size()) + " heights");
    expect_values(table.values[i], what + " row " + std::to_string(i));
  }
}

// NOISE TABLES
struct NoiseTables {
  std::vector<std::pair<const char*, const NoiseImmunityTable*>> immunity;
  std::vector<std::pair<const char*, const PropagatedNoiseTable*>> propagated;
};

NoiseTables noise_tables(const TimingGroup& group) {
  return {{{"noise_immunity_low", &group.noise_immunity_low}, {"noise_immunity_high", &group.noise_immunity_high}},
          {{"propagated_noise_height_low", &group.propagated_noise_height_low},
           {"propagated_noise_height_high", &group.propagated_noise_height_high},
           {"propagated_noise_width_low", &group.propagated_noise_width_low},
           {"propagated_noise_width_high", &group.propagated_noise_width_high}}};
}

// Whether the group carries its noise tables: all six, or none.
bool has_noise(const TimingGroup& group, const std::string& what) {
  auto tables = noise_tables(group);
  int written = 0;
  for (auto& [name, table] : tables.immunity) written += !table->widths.empty() || !table->heights.empty();
  for (auto& [name, table] : tables.propagated)
    written += !table->widths.empty() || !table->heights.empty() || !table->values.empty();
  if (written != 0 && written != 6)
    throw InputError(what + " carries " + std::to_string(written) + " of its six noise tables");
  return written == 6;
}

size_t input_index(const CellModel& cell, const std::string& pin, const std::string& what) {
  for (size_t i = 0; i < cell.inputs.size(); ++i)
    if (cell.inputs[i].name == pin) return i;
  throw InputError(what + " names " + pin + ", which is not an input of " + cell.name);
}

// The group's sense must hold in every input vector of its side state.
void expect_sense(const CellModel& cell, const TimingGroup& group, const std::string& what) {
  size_t related = input_index(cell, group.related_pin, what);
  unsigned side_mask = 0, side_value = 0;
  for (auto& [pin, level] : group.side) {
    size_t i = input_index(cell, pin, what + " side state");
    if (i == related) throw InputError(what + " holds its related pin in its side state");
    if (level != 0 && level != 1) throw InputError(what + " side level of " + pin + " is not 0 or 1");
    side_mask |= 1u << i;
    side_value |= static_cast<unsigned>(level) << i;
  }
  for (unsigned vector = 0; vector < cell.truth_table.size(); ++vector) {
    if ((vector >> related) & 1 || (vector & side_mask) != side_value) continue;
    int low = cell.truth_table[vector];
    int high = cell.truth_table[vector | (1u << related)];
    if (low == high) throw InputError(what + ": the output does not follow " + group.related_pin + " in its side state");
    if (group.inverting != (low == 1))
      throw InputError(what + ": the truth table gives the other timing_sense");
  }
}

// WRITING

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string number_list(const std::vector<double>& values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value * scale);
  return text;
}

std::string when_of(const std::vector<std::pair<std::string, int>>& levels) {
  std::string text;
  for (auto& [pin, level] : levels) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  return text;
}

std::string sdf_cond_of(const std::vector<std::pair<std::string, int>>& levels) {
  std::string text;
  for (auto& [pin, level] : levels)
    text += (text.empty() ? "" : " && ") + pin + " == 1'b" + std::to_string(level);
  return text;
}

// A side state in the cell's input order.
std::vector<std::pair<std::string, int>> side_levels(const CellModel& cell, const std::map<std::string, int>& side) {
  std::vector<std::pair<std::string, int>> levels;
  for (auto& pin : cell.inputs)
    if (side.count(pin.name)) levels.emplace_back(pin.name, side.at(pin.name));
  return levels;
}

// ABC's Liberty reader requires each table's index lengths to match its
// template's, so every table shape gets a template of its own.
std::string template_of(const TimingTable& table) {
  return "delay_template_" + std::to_string(table.transitions.size()) + "x" + std::to_string(table.loads.size());
}

std::string template_of(const NoiseImmunityTable& table) {
  return "noise_template_" + std::to_string(table.widths.size()) + "x1";
}

std::string template_of(const PropagatedNoiseTable& table) {
  return "propagation_template_" + std::to_string(table.widths.size()) + "x" + std::to_string(table.heights.size());
}

void write_values(std::ostringstream& out, const std::string& pad, const std::vector<std::vector<double>>& rows,
                  double scale) {
  std::string lead = pad + "  values (";
  for (size_t i = 0; i < rows.size(); ++i) {
    out << (i == 0 ? lead : std::string(lead.size(), ' ')) << "\"" << number_list(rows[i], scale) << "\"";
    out << (i + 1 < rows.size() ? ", \\\n" : ");\n");
  }
}

void write_noise_table(std::ostringstream& out, const char* kind, const NoiseImmunityTable& table) {
  const std::string pad = "        ";
  out << pad << kind << " (" << template_of(table) << ") {\n";
  out << pad << "  index_1 (\"" << number_list(table.widths, kNanoseconds) << "\");\n";
  out << pad << "  index_2 (\"" << number(table.load * kPicofarads) << "\");\n";
  std::vector<std::vector<double>> rows;
  for (double height : table.heights) rows.push_back({height});
  write_values(out, pad, rows, 1);
  out << pad << "}\n";
}

void write_noise_table(std::ostringstream& out, const char* kind, const PropagatedNoiseTable& table, double scale) {
  const std::string pad = "        ";
  out << pad << kind << " (" << template_of(table) << ") {\n";
  out << pad << "  index_1 (\"" << number_list(table.widths, kNanoseconds) << "\");\n";
  out << pad << "  index_2 (\"" << number_list(table.heights, 1) << "\");\n";
  write_values(out, pad, table.values, scale);
  out << pad << "}\n";
}

void write_table(std::ostringstream& out, const char* kind, const TimingTable& table, double scale) {
  const std::string pad = "        ";
  out << pad << kind << " (" << template_of(table) << ") {\n";
  out << pad << "  index_1 (\"" << number_list(table.transitions, kNanoseconds) << "\");\n";
  out << pad << "  index_2 (\"" << number_list(table.loads, kPicofarads) << "\");\n";
  write_values(out, pad, table.values, scale);
  out << pad << "}\n";
}

bool is_empty(const TimingTable& table) {
  return table.transitions.empty() && table.loads.empty() && table.values.empty();
}

// A level must lie inside the supply, and the low level below the high one
void expect_levels(double low, double high, double supply, const std::string& low_name, const std::string& high_name,
                   const std::string& what) {
  finite(low, what + " " + low_name);
  finite(high, what + " " + high_name);
  if (low < 0 || high > supply)
    throw InputError(what + " " + low_name + " " + number(low) + " or " + high_name + " " + number(high) +
                     " lies outside the supply of " + number(supply) + " V");
  if (!(low < high)) throw InputError(what + " " + low_name + " " + number(low) + " is not below " + high_name + " " + number(high));
}

// Library-level voltage groups are named after the cell and pin they belong to
std::string voltage_group_name(const CellModel& cell, const std::string& pin) { return cell.name + "_" + pin; }

// A kind the library does not hold must be empty in every cell, so that
// nothing characterised is silently dropped.
void expect_unmeasured(double level, const std::string& what) {
  if (!std::isnan(level)) throw InputError(what + " is measured, but the library holds no voltage groups");
}

void check_cell(const CellModel& cell, double supply, const TableKinds& kinds) {
  expect_name(cell.name, "cell name");
  std::string where = "cell " + cell.name;
  positive(cell.area, where + " area");
  if (cell.inputs.empty()) throw InputError(where + " has no input pins");
  if (cell.inputs.size() > kMostInputs) throw InputError(where + " has more inputs than the writer takes");
  std::set<std::string> names;
  for (auto& pin : cell.inputs) {
    expect_name(pin.name, where + " input");
    if (!names.insert(pin.name).second) throw InputError(where + " lists input " + pin.name + " twice");
    positive(pin.rise_capacitance, where + " pin " + pin.name + " rise_capacitance");
    positive(pin.fall_capacitance, where + " pin " + pin.name + " fall_capacitance");
    if (kinds.levels) {
      expect_levels(pin.vil, pin.vih, supply, "VIL", "VIH", where + " pin " + pin.name);
    } else {
      expect_unmeasured(pin.vil, where + " pin " + pin.name + " VIL");
      expect_unmeasured(pin.vih, where + " pin " + pin.name + " VIH");
    }
  }
  size_t states = size_t{1} << cell.inputs.size();
  if (cell.truth_table.size() != states)
    throw InputError(where + " has a truth table of " + std::to_string(cell.truth_table.size()) + " rows for " +
                     std::to_string(states) + " input vectors");
  for (int level : cell.truth_table)
    if (level != 0 && level != 1) throw InputError(where + " has a truth table entry that is not 0 or 1");
  expect_name(cell.output, where + " output");
  if (names.count(cell.output)) throw InputError(where + " output " + cell.output + " is also an input");
  if (kinds.levels) {
    expect_levels(cell.vol, cell.voh, supply, "VOL", "VOH", where + " output " + cell.output);
  } else {
    expect_unmeasured(cell.vol, where + " output " + cell.output + " VOL");
    expect_unmeasured(cell.voh, where + " output " + cell.output + " VOH");
  }
  if (cell.timing.empty()) throw InputError(where + " has no timing group");

  std::set<std::pair<std::string, std::map<std::string, int>>> groups;
  for (auto& group : cell.timing) {
    std::string what = where + " timing group " + group.related_pin + " " + when_of(side_levels(cell, group.side));
    if (!groups.insert({group.related_pin, group.side}).second) throw InputError(what + " is written twice");
    expect_sense(cell, group, what);
    for (auto [name, table] : {std::pair{"cell_rise", &group.cell_rise}, std::pair{"rise_transition", &group.rise_transition},
                               std::pair{"cell_fall", &group.cell_fall},
                               std::pair{"fall_transition", &group.fall_transition}}) {
      if (kinds.timing) expect_table(*table, what + " " + name);
      else if (!is_empty(*table)) throw InputError(what + " holds " + name + ", but the library holds no timing tables");
    }
    if (has_noise(group, what)) {
      if (!kinds.noise) throw InputError(what + " holds noise tables, but the library holds none");
      auto tables = noise_tables(group);
      for (auto& [name, table] : tables.immunity) expect_immunity(*table, what + " " + name);
      for (auto& [name, table] : tables.propagated) expect_propagated(*table, what + " " + name);
    }
  }

  if (cell.leakage.size() != states)
    throw InputError(where + " has " + std::to_string(cell.leakage.size()) + " leakage states for " +
                     std::to_string(states) + " input vectors");
  std::set<unsigned> seen;
  for (auto& state : cell.leakage) {
    if (state.inputs.size() != cell.inputs.size()) throw InputError(where + " has a leakage state without every input");
    unsigned vector = 0;
    for (auto& [pin, level] : state.inputs) {
      size_t i = input_index(cell, pin, where + " leakage state");
      if (level != 0 && level != 1) throw InputError(where + " leakage level of " + pin + " is not 0 or 1");
      vector |= static_cast<unsigned>(level) << i;
    }
    if (!seen.insert(vector).second) throw InputError(where + " has input vector " + std::to_string(vector) + " twice in its leakage");
    positive(state.power, where + " leakage power of vector " + std::to_string(vector));
  }
}

void write_voltage_groups(std::ostringstream& out, const CellModel& cell, double supply) {
  for (auto& pin : cell.inputs) {
    out << "  input_voltage (" << voltage_group_name(cell, pin.name) << ") {\n";
    out << "    vil : " << number(pin.vil) << ";\n";
    out << "    vih : " << number(pin.vih) << ";\n";
    out << "    vimin : 0;\n";
    out << "    vimax : " << number(supply) << ";\n";
    out << "  }\n";
  }
  out << "  output_voltage (" << voltage_group_name(cell, cell.output) << ") {\n";
  out << "    vol : " << number(cell.vol) << ";\n";
  out << "    voh : " << number(cell.voh) << ";\n";
  out << "    vomin : 0;\n";
  out << "    vomax : " << number(supply) << ";\n";
  out << "  }\n";
}

// The driver waveform's template and its two groups, rise and fall
const char* kDriverTemplate = "driver_waveform_template";
const char* kDriverRise = "nadir_driver_rise";
const char* kDriverFall = "nadir_driver_fall";

void check_driver(const DriverWaveform& driver, const std::string& library) {
  if (driver.empty()) throw InputError("library " + library + " has timing tables and no driver waveform");
  check_edge_shape(driver.rise, "library " + library + " driver rise");
  check_edge_shape(driver.fall, "library " + library + " driver fall");
  if (driver.rise.shares != driver.fall.shares)
    throw InputError("library " + library + ": the driver's rise and fall are sampled at different shares");
  if (driver.transitions.empty()) throw InputError("library " + library + ": the driver waveform has no transition");
  for (size_t i = 0; i < driver.transitions.size(); ++i)
    if (!(driver.transitions[i] > 0) || (i > 0 && driver.transitions[i] <= driver.transitions[i - 1]))
      throw InputError("library " + library + ": the driver waveform's transitions must be positive and rise");
}

void write_driver(std::ostringstream& out, const DriverWaveform& driver) {
  out << "  lu_table_template (" << kDriverTemplate << ") {\n";
  out << "    variable_1 : input_net_transition;\n";
  out << "    variable_2 : normalized_voltage;\n";
  out << "    index_1 (\"" << number_list(driver.transitions, kNanoseconds) << "\");\n";
  out << "    index_2 (\"" << number_list(driver.rise.shares, 1) << "\");\n";
  out << "  }\n";
  for (auto [name, shape] : {std::pair{kDriverRise, &driver.rise}, std::pair{kDriverFall, &driver.fall}}) {
    out << "  normalized_driver_waveform (" << kDriverTemplate << ") {\n";
    out << "    driver_waveform_name : \"" << name << "\";\n";
    out << "    index_1 (\"" << number_list(driver.transitions, kNanoseconds) << "\");\n";
    out << "    index_2 (\"" << number_list(shape->shares, 1) << "\");\n";
    std::vector<std::vector<double>> rows;
    for (double transition : driver.transitions) {
      rows.emplace_back();
      for (double time : shape->times) rows.back().push_back(time * transition);
    }
    write_values(out, "  ", rows, kNanoseconds);
    out << "  }\n";
  }
}

void write_cell(std::ostringstream& out, const CellModel& cell, const TableKinds& kinds) {
  std::vector<std::string> input_names;
  for (auto& pin : cell.inputs) input_names.push_back(pin.name);
  std::string function = liberty_function(input_names, cell.truth_table);

  std::vector<const LeakageState*> states(cell.leakage.size());
  double total = 0;
  for (auto& state : cell.leakage) {
    unsigned vector = 0;
    for (size_t i = 0; i < cell.inputs.size(); ++i) vector |= static_cast<unsigned>(state.inputs.at(cell.inputs[i].name)) << i;
    states[vector] = &state;
    total += state.power;
  }

  out << "  cell (" << cell.name << ") {\n";
  out << "    area : " << number(cell.area) << ";\n";
  if (kinds.timing) {
    out << "    driver_waveform_rise : \"" << kDriverRise << "\";\n";
    out << "    driver_waveform_fall : \"" << kDriverFall << "\";\n";
  }
  out << "    cell_leakage_power : " << number(total / states.size() * kPicowatts) << ";\n";
  for (auto* state : states) {
    std::vector<std::pair<std::string, int>> levels;
    for (auto& pin : cell.inputs) levels.emplace_back(pin.name, state->inputs.at(pin.name));
    out << "    leakage_power () {\n";
    out << "      when : \"" << when_of(levels) << "\";\n";
    out << "      value : " << number(state->power * kPicowatts) << ";\n";
    out << "    }\n";
  }

  for (auto& pin : cell.inputs) {
    out << "    pin (" << pin.name << ") {\n";
    out << "      direction : input;\n";
    out << "      capacitance : " << number(std::max(pin.rise_capacitance, pin.fall_capacitance) * kPicofarads) << ";\n";
    out << "      rise_capacitance : " << number(pin.rise_capacitance * kPicofarads) << ";\n";
    out << "      fall_capacitance : " << number(pin.fall_capacitance * kPicofarads) << ";\n";
    if (kinds.levels) out << "      input_voltage : " << voltage_group_name(cell, pin.name) << ";\n";
    out << "    }\n";
  }

  out << "    pin (" << cell.output << ") {\n";
  out << "      direction : output;\n";
  out << "      function : \"" << function << "\";\n";
  if (kinds.levels) out << "      output_voltage : " << voltage_group_name(cell, cell.output) << ";\n";
  for (auto& group : cell.timing) {
    auto levels = side_levels(cell, group.side);
    out << "      timing () {\n";
    out << "        related_pin : \"" << group.related_pin << "\";\n";
    out << "        timing_sense : " << (group.inverting ? "negative_unate" : "positive_unate") << ";\n";
    out << "        timing_type : combinational;\n";
    if (!levels.empty()) {
      out << "        when : \"" << when_of(levels) << "\";\n";
      out << "        sdf_cond : \"" << sdf_cond_of(levels) << "\";\n";
    }
    if (kinds.timing) {
      write_table(out, "cell_rise", group.cell_rise, kNanoseconds);
      write_table(out, "rise_transition", group.rise_transition, kNanoseconds);
      write_table(out, "cell_fall", group.cell_fall, kNanoseconds);
      write_table(out, "fall_transition", group.fall_transition, kNanoseconds);
    }
    if (has_noise(group, "")) {
      write_noise_table(out, "noise_immunity_low", group.noise_immunity_low);
      write_noise_table(out, "noise_immunity_high", group.noise_immunity_high);
      write_noise_table(out, "propagated_noise_height_low", group.propagated_noise_height_low, 1);
      write_noise_table(out, "propagated_noise_height_high", group.propagated_noise_height_high, 1);
      write_noise_table(out, "propagated_noise_width_low", group.propagated_noise_width_low, kNanoseconds);
      write_noise_table(out, "propagated_noise_width_high", group.propagated_noise_width_high, kNanoseconds);
    }
    out << "      }\n";
  }
  out << "    }\n";
  out << "  }\n";
}

// OPENING COMMENT

bool breaks_comment(const std::string& text) {
  return text.find("*/") != std::string::npos || text.find("/*") != std::string::npos ||
         text.find('\n') != std::string::npos;
}

// The command, then the provenance as the lines of a results table
std::string opening_comment(const Library& library) {
  if (trim(library.generated_by).empty()) throw InputError("the library does not name the command that wrote it");
  if (breaks_comment(library.generated_by))
    throw InputError("the generating command cannot stand in a block comment: " + library.generated_by);
  const Provenance& provenance = library.provenance;
  for (auto [absent, what] : {std::pair{provenance.ngspice.empty(), "ngspice version"},
                              std::pair{provenance.temperature.empty(), "temperature"},
                              std::pair{provenance.header.empty(), "header lines"},
                              std::pair{provenance.files.empty(), "model files"},
                              std::pair{provenance.cells.empty(), "cell netlists"}})
    if (absent) throw InputError("library " + library.name + " names no " + what + " in its provenance");

  std::string text = "/* Generated by `" + library.generated_by + "`. Do not edit.\n";
  for (auto& line : provenance_lines(provenance)) {
    if (breaks_comment(line)) throw InputError("a provenance line cannot stand in a block comment: " + line);
    text += "   " + line + "\n";
  }
  return text + "*/\n";
}

}  // namespace

std::string liberty_function(const std::vector<std::string>& inputs, const std::vector<int>& truth_table) {
  size_t count = inputs.size();
  if (count == 0 || count > kMostInputs) throw InputError("a function needs 1 to 8 inputs");
  if (truth_table.size() != (size_t{1} << count))
    throw InputError("a truth table of " + std::to_string(count) + " inputs has " +
                     std::to_string(truth_table.size()) + " rows");
  for (auto& input : inputs) expect_name(input, "input");

  std::vector<unsigned> minterms;
  for (unsigned vector = 0; vector < truth_table.size(); ++vector) {
    if (truth_table[vector] != 0 && truth_table[vector] != 1)
      throw InputError("truth table row " + std::to_string(vector) + " is not 0 or 1");
    if (truth_table[vector] == 1) minterms.push_back(vector);
  }
  if (minterms.empty() || minterms.size() == truth_table.size())
    throw InputError("the truth table is constant, so the output is no function of the inputs");

  auto cover = minimal_cover(prime_implicants(minterms), minterms, count);
  std::sort(cover.begin(), cover.end(), [&](const Implicant& a, const Implicant& b) {
    return term_order(a, count) < term_order(b, count);
  });

  std::string text;
  for (auto& term : cover) {
    std::string product;
    for (size_t i = 0; i < count; ++i) {
      if ((term.free >> i) & 1) continue;
      product += (product.empty() ? "" : "&") + std::string((term.value >> i) & 1 ? "" : "!") + inputs[i];
    }
    bool bracket = cover.size() > 1 && literals(term, count) > 1;
    text += (text.empty() ? "" : " | ") + (bracket ? "(" + product + ")" : product);
  }
  return text;
}

std::string write_liberty(const Library& library) {
  expect_name(library.name, "library name");
  expect_name(library.corner.name, "corner name");
  positive(library.corner.vdd, "corner supply");
  finite(library.corner.temperature, "corner temperature");
  std::string opening = opening_comment(library);
  if (library.cells.empty()) throw InputError("library " + library.name + " has no cells");
  if (!library.tables.timing && !library.tables.levels && !library.tables.noise)
    throw InputError("library " + library.name + " holds no kind of table");
  if (library.cells.front().timing.empty()) throw InputError("cell " + library.cells.front().name + " has no timing group");
  if (library.tables.timing) check_driver(library.driver, library.name);

  // The first table of each shape gives its template's index
  std::map<std::string, const TimingTable*> templates;
  std::vector<std::string> template_order;
  if (library.tables.timing)
    for (auto& cell : library.cells)
      for (auto& group : cell.timing)
        for (auto* table : {&group.cell_rise, &group.rise_transition, &group.cell_fall, &group.fall_transition}) {
          expect_table(*table, "cell " + cell.name + " pin " + group.related_pin);
          if (templates.emplace(template_of(*table), table).second) template_order.push_back(template_of(*table));
        }

  // The same for the noise tables, checked first so that a bad table is named
  std::map<std::string, const NoiseImmunityTable*> immunity_templates;
  std::map<std::string, const PropagatedNoiseTable*> propagation_templates;
  std::vector<std::string> immunity_order, propagation_order;
  for (auto& cell : library.cells)
    for (auto& group : cell.timing) {
      std::string what = "cell " + cell.name + " pin " + group.related_pin;
      if (!has_noise(group, what)) continue;
      auto tables = noise_tables(group);
      for (auto& [name, table] : tables.immunity) {
        expect_immunity(*table, what + " " + name);
        if (immunity_templates.emplace(template_of(*table), table).second) immunity_order.push_back(template_of(*table));
      }
      for (auto& [name, table] : tables.propagated) {
        expect_propagated(*table, what + " " + name);
        if (propagation_templates.emplace(template_of(*table), table).second)
          propagation_order.push_back(template_of(*table));
      }
    }

  std::ostringstream out;
  out << opening << "\n";
  out << "library (" << library.name << ") {\n";
  out << "  delay_model : table_lookup;\n";
  out << "  time_unit : \"1ns\";\n";
  out << "  voltage_unit : \"1V\";\n";
  out << "  current_unit : \"1uA\";\n";
  out << "  leakage_power_unit : \"1pW\";\n";
  out << "  capacitive_load_unit (1,pf);\n";
  out << "  pulling_resistance_unit : \"1kohm\";\n";
  for (const char* edge : {"rise", "fall"}) out << "  input_threshold_pct_" << edge << " : 50;\n";
  for (const char* edge : {"rise", "fall"}) out << "  output_threshold_pct_" << edge << " : 50;\n";
  for (const char* edge : {"rise", "fall"})
    out << "  slew_lower_threshold_pct_" << edge << " : " << format_number(100 * kSlewLower) << ";\n";
  for (const char* edge : {"rise", "fall"})
    out << "  slew_upper_threshold_pct_" << edge << " : " << format_number(100 * kSlewUpper) << ";\n";
  out << "  slew_derate_from_library : 1;\n";
  out << "  nom_process : 1;\n";
  out << "  nom_voltage : " << number(library.corner.vdd) << ";\n";
  out << "  nom_temperature : " << number(library.corner.temperature) << ";\n";
  out << "  operating_conditions (" << library.corner.name << ") {\n";
  out << "    process : 1;\n";
  out << "    voltage : " << number(library.corner.vdd) << ";\n";
  out << "    temperature : " << number(library.corner.temperature) << ";\n";
  out << "  }\n";
  out << "  default_operating_conditions : " << library.corner.name << ";\n";
  for (auto& name : template_order) {
    out << "  lu_table_template (" << name << ") {\n";
    out << "    variable_1 : input_net_transition;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << number_list(templates.at(name)->transitions, kNanoseconds) << "\");\n";
    out << "    index_2 (\"" << number_list(templates.at(name)->loads, kPicofarads) << "\");\n";
    out << "  }\n";
  }
  if (library.tables.timing) write_driver(out, library.driver);
  for (auto& name : immunity_order) {
    out << "  noise_lut_template (" << name << ") {\n";
    out << "    variable_1 : input_noise_width;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << number_list(immunity_templates.at(name)->widths, kNanoseconds) << "\");\n";
    out << "    index_2 (\"" << number(immunity_templates.at(name)->load * kPicofarads) << "\");\n";
    out << "  }\n";
  }
  for (auto& name : propagation_order) {
    out << "  propagation_lut_template (" << name << ") {\n";
    out << "    variable_1 : input_noise_width;\n";
    out << "    variable_2 : input_noise_height;\n";
    out << "    index_1 (\"" << number_list(propagation_templates.at(name)->widths, kNanoseconds) << "\");\n";
    out << "    index_2 (\"" << number_list(propagation_templates.at(name)->heights, 1) << "\");\n";
    out << "  }\n";
  }

  std::set<std::string> cells;
  for (auto& cell : library.cells) {
    if (!cells.insert(cell.name).second) throw InputError("cell " + cell.name + " is written twice");
    check_cell(cell, library.corner.vdd, library.tables);
    if (library.tables.levels) write_voltage_groups(out, cell, library.corner.vdd);
  }
  for (auto& cell : library.cells) write_cell(out, cell, library.tables);
  out << "}\n";
  return out.str();
}

}  // namespace nadir
