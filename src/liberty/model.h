#pragma once

#include <algorithm>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace nadir {

// One corner of signoff/liberty.limits.toml.
struct LibertyCorner {
  std::string name;     // such as tt_0p60V_27C
  std::string process;  // tt, ss or ff
  double vdd = 0;
  double temperature = 0;
  bool unlike_kit = false;
};

// The corners of a locked limits file, in its order. A missing or garbled file,
// or a corner without its process, supply or temperature, is an input error.
std::vector<LibertyCorner> load_liberty_corners(const std::string& path);

// The corner of that name; one the limits file `limits` lacks is an input error.
LibertyCorner find_corner(const std::vector<LibertyCorner>& corners, const std::string& name,
                          const std::string& limits);

// The slew thresholds of every library, table and edge shape, as shares of the
// swing. At 0.4 V and 0.6 V a receiving gate switches late in its input's
// edge, so the end of the edge sets most of its delay. A net whose receivers
// switch together is held back there, and a 90 % threshold fell on that
// shoulder and moved with the receivers' count, so the slew runs to 95 %.
constexpr double kSlewLower = 0.05;
constexpr double kSlewUpper = 0.95;

// A normalised input edge: the time at which it makes each share of its swing,
// in units of its slew (kSlewLower to kSlewUpper) and from 0 at share 0. A
// falling edge makes share s of its fall at time s gives.
struct EdgeShape {
  std::vector<double> shares;  // from 0 to 1, rising, holding kSlewLower, 0.5 and kSlewUpper
  std::vector<double> times;   // from 0, rising

  double time_at(double share) const;  // linear between the points
  double length() const { return times.empty() ? 0 : times.back(); }
  bool empty() const { return shares.empty(); }
};

// The straight ramp: 0 to 1 in 1 / 0.9 of its slew
EdgeShape straight_edge();

// Shares not from 0 to 1, not rising or without kSlewLower, 0.5 and
// kSlewUpper, times not from 0 or not rising, or a slew other than 1 (to 1e-6)
// are input errors.
void check_edge_shape(const EdgeShape& shape, const std::string& what);

// The input edges that a library's timing tables were taken with, and that its
// normalized_driver_waveform groups give every input pin, one row at each of
// `transitions` (s), all rows of one edge the same shape.
struct DriverWaveform {
  EdgeShape rise, fall;
  std::vector<double> transitions;

  bool empty() const { return rise.empty() && fall.empty(); }
  // s, the longer of the two edges from 0 % to 100 % at a transition
  double longest_edge(double transition) const { return std::max(rise.length(), fall.length()) * transition; }
};

// A table over input transition (index_1, s) and output load (index_2, F), in
// SI units; values[i][j] belongs to index_1[i] and index_2[j].
struct TimingTable {
  std::vector<double> transitions;
  std::vector<double> loads;
  std::vector<std::vector<double>> values;
};

// The input glitch height (V) at which the output reaches half the supply,
// against input_noise_width (index_1, s) at one output load (index_2, F).
// An entry that is not a finite number is absent and fails the writer.
struct NoiseImmunityTable {
  std::vector<double> widths;
  double load = 0;
  std::vector<double> heights;  // one for each width
};

// Output peak (V) or output width at half that peak (s) against
// input_noise_width (index_1, s) and input_noise_height (index_2, V);
// values[i][j] belongs to widths[i] and heights[j].
struct PropagatedNoiseTable {
  std::vector<double> widths;
  std::vector<double> heights;
  std::vector<std::vector<double>> values;
};

// One timing group: an input pin to the output in one side state.
struct TimingGroup {
  std::string related_pin;
  std::map<std::string, int> side;  // the other inputs, for when and sdf_cond
  bool inverting = true;            // negative_unate, else positive_unate
  TimingTable cell_rise, cell_fall, rise_transition, fall_transition;
  std::string miss;  // the worst middle point when refinement could not meet the bound; empty when the tables hold

  // Noise tables, all six or none. Low and high name the static level of the
  // related pin, on which the input glitch rides toward the other rail.
  NoiseImmunityTable noise_immunity_low, noise_immunity_high;
  PropagatedNoiseTable propagated_noise_height_low, propagated_noise_height_high;
  PropagatedNoiseTable propagated_noise_width_low, propagated_noise_width_high;
};

// A level not yet measured, which the writer refuses
inline constexpr double kUnmeasured = std::numeric_limits<double>::quiet_NaN();

struct InputPin {
  std::string name;
  double rise_capacitance = 0;  // F, charge over swing
  double fall_capacitance = 0;
  double vil = kUnmeasured;     // V, the pin's input_voltage group at the corner's supply
  double vih = kUnmeasured;
};

// Leakage of one input state, from a DC operating point.
struct LeakageState {
  std::map<std::string, int> inputs;
  double power = 0;  // W
};

struct CellModel {
  std::string name;
  double area = 0;                  // um2, from the kit's LEF
  std::vector<InputPin> inputs;     // in subcircuit order
  std::string output;
  double vol = kUnmeasured;         // V, the output's output_voltage group at the corner's supply
  double voh = kUnmeasured;
  std::vector<int> truth_table;     // output level per input vector, bit i of the index being input i
  std::vector<TimingGroup> timing;
  std::vector<LeakageState> leakage;
};

// The kinds of table a library is characterised for. Timing is the four delay
// and transition tables of each timing group, levels the input_voltage and
// output_voltage groups, noise the six noise tables of each timing group. The
// cells, their pins, leakage and timing groups are written with any kind.
struct TableKinds {
  bool timing = true;
  bool levels = true;
  bool noise = true;

  std::string text() const;  // such as "timing, levels, noise"
};

// A comma-separated list of kinds, such as "timing" or "levels,noise". An
// empty list, an unknown kind and a kind named twice are input errors.
TableKinds parse_table_kinds(const std::string& list);

struct Library {
  std::string name;  // sg13g2_nadir_CORNER
  LibertyCorner corner;
  std::string generated_by;  // the command that wrote it
  Provenance provenance;     // what it was made from, for its opening comment
  TableKinds tables;         // the kinds written, each held by every cell
  DriverWaveform driver;     // with timing tables, required
  std::vector<CellModel> cells;
};

}  // namespace nadir
