#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"

namespace nadir {

// PARSED TEXT

// A simple attribute (NAME : VALUE;) holds one value, a complex one
// (NAME (A, B);) its arguments.
struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
};

struct LibertyGroup {
  std::string kind;
  std::vector<std::string> names;
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  int line = 0;

  std::string name() const;  // the first name, or empty
  const LibertyAttribute* find(const std::string& attribute) const;
  std::optional<std::string> simple(const std::string& attribute) const;  // the value of a simple attribute
  std::vector<const LibertyGroup*> children(const std::string& kind) const;
};

// The library group of a Liberty text, with comments, line continuations and
// quoted strings. Unbalanced braces or parentheses, a missing semicolon, an
// unterminated comment or string, and text after the library group are input
// errors naming `what` and the line.
LibertyGroup parse_liberty(const std::string& text, const std::string& what);

// TABLES

// A lookup table in the library's units. The values run along the last index
// fastest: values[(i * n2 + j) * n3 + k] for index_1[i], index_2[j], index_3[k].
struct LibertyTable {
  std::string kind;  // such as cell_rise or propagated_noise_height_low
  std::string template_name;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
  std::vector<double> values;
};

// The table's value at a point with one coordinate per variable, linear along
// each axis between the two index entries around the coordinate, the last
// interval taking its own upper entry. An axis of one entry holds only its own
// value. A point outside an index is an input error.
double lookup(const LibertyTable& table, const std::vector<double>& point);

// VIEW OF A LIBRARY

struct LibertyVoltage {
  double low = 0;   // vil or vol, in the library's voltage unit
  double high = 0;  // vih or voh
  double least = 0;  // vimin or vomin
  double most = 0;   // vimax or vomax
};

struct LibertyTiming {
  std::string related_pin;
  std::string timing_sense;
  std::string when;  // empty when the group has none
  std::map<std::string, LibertyTable> tables;  // by kind
};

struct LibertyPin {
  std::string name;
  std::string direction;
  std::string function;          // as written, or empty
  std::vector<int> truth_table;  // of the function over the cell's inputs, empty without one
  std::string input_voltage;     // the name of a library-level group, or empty
  std::string output_voltage;
  std::vector<LibertyTiming> timing;
};

struct LibertyCell {
  std::string name;
  std::string driver_rise;  // driver_waveform_rise, else driver_waveform, or empty
  std::string driver_fall;
  std::vector<LibertyPin> pins;
};

struct LibertyView {
  std::string name;
  double nom_voltage = 0;
  double time_unit = 0;         // s
  double voltage_unit = 0;      // V
  double capacitance_unit = 0;  // F
  std::map<std::string, LibertyVoltage> input_voltages;
  std::map<std::string, LibertyVoltage> output_voltages;
  std::map<std::string, LibertyTable> driver_waveforms;  // normalized_driver_waveform by driver_waveform_name
  std::vector<LibertyCell> cells;
};

// FUNCTIONS

// A pin's function as a truth table over the cell's inputs in their order,
// row r setting input i to bit i of r, the order of liberty_function's table.
// Inversion (! before a term, ' after it) binds first, then ^, then and (&, *
// or a blank between two terms), then or (| or +), with parentheses and the
// constants 0 and 1. A parenthesis left open or closed with none open, an
// unknown operator, an operator missing a term, empty parentheses and a name
// that is no input are input errors.
std::vector<int> function_truth_table(const std::string& function, const std::vector<std::string>& inputs);

// Reads the units, the input_voltage and output_voltage groups, and each
// cell's pins with their references to those groups, their functions and
// every table of their timing groups. A table naming an unknown template or a
// template of another kind, an index that does not increase, a value count
// that does not match the index, a reference to a group that is not there, a
// number that does not parse and a function that does not parse are input
// errors, the function's naming its line.
LibertyView read_liberty_view(const std::string& text, const std::string& what);
LibertyView read_liberty_view_file(const std::string& path);

// The input edges that a library's cells name with driver_waveform_rise and
// driver_waveform_fall, each the row of its normalized_driver_waveform nearest
// `transition` (s), the first on a tie, normalised to its own slew;
// straight edges when no cell names one. Cells that name different
// waveforms, a name without its group, and a row that check_edge_shape
// refuses are input errors.
DriverWaveform view_driver_edges(const LibertyView& view, double transition, const std::string& what);

// PROVENANCE

// The provenance in a library's opening comment: after the line naming the
// command, one line of a results table's provenance each. Text that opens
// with no comment, a comment that does not open with the command or holds no
// provenance, a line that is not provenance, a hash that is not a SHA-256, and
// a provenance without its ngspice version, temperature, header, model files
// or cells are input errors.
Provenance read_liberty_provenance(const std::string& text, const std::string& what);

}  // namespace nadir
