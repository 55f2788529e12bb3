#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "study/cells.h"

namespace nadir {

// The input must lie this share of the supply from its rail when the output
// crosses half the supply
constexpr double kRailShare = 1e-3;

struct PinSettings {
  double load = 1e-15;         // F, the smallest table load
  double ramp_share = 0.01;    // each input edge, 0 to 100 %, as a share of the window
  double first_window = 1e-9;  // s, each edge's settling span before any doubling
  int doublings = 14;
  double step_divisor = 1000;  // the maximum time step is the window over this
};

// Charge delivered by an input source over one edge, and what shows whether
// the cell had settled by the end of the edge's span.
struct EdgeCharge {
  double to_delay = 0;          // C, from the edge's start until the output first crosses half the supply
  double charge = 0;            // C, over the whole span
  double tail = 0;              // C, over the last half of the settling window
  double output_deviation = 0;  // V, the output's largest distance from its rail over that last half
};

// The first of the crossings of `level` in [from, to] in the sense given. None
// is a PointError.
double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level, bool rising,
                      double from, double to);

// Why an edge has not settled, or empty: the output must lie within 1 mV of
// its rail over the whole last half of the window.
std::string edge_unsettled(const EdgeCharge& edge);

// Integral of samples over [from, to], each sample interval taking the value at
// its end, as backward Euler does. With the deck's first-order integration the
// sum of a source's current so taken equals the change of the charge it feeds
// at any time step. A span outside the samples is an error.
double integrate(const std::vector<double>& time, const std::vector<double>& values, double from, double to);

struct PinFigures {
  TruthTable truth_table;
  std::vector<Arc> arcs;
  std::vector<InputPin> inputs;
  std::vector<LeakageState> leakage;
  std::vector<double> input_currents;         // per leakage state, net current the input sources deliver, A
  std::map<std::string, double> windows;      // each input's settled window, s
  std::map<std::string, double> tail_shares;  // larger share of an edge's charge drawn in the window's last half
  long transients = 0;
};

// Input capacitance for each input, in the side state of its first arc: the
// charge the input draws from the start of its edge until the cell's output
// first crosses half the supply, over the supply, with the input at its rail by
// then. Also the supply's leakage power in every input state. One deck loaded
// once at the header's corner and `supply`.
PinFigures run_pins_session(const Kit& kit, const std::string& cell_name, double supply,
                            const std::string& header_path, const std::string& netlist_path,
                            const std::string& decks_dir, const PinSettings& settings = {});

}  // namespace nadir
