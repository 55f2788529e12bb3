#pragma once

#include <array>
#include <functional>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "study/cells.h"

namespace nadir {

// Input transitions (slews, s) and output loads (F) of a timing table,
// both rising.
struct TimingAxes {
  std::vector<double> transitions;
  std::vector<double> loads;
};

// At a corner of 1 V or more: transitions 0.02 to 2.5 ns and loads 1 to 300 fF,
// each 7 points in geometric steps at 4 significant digits. Below 1 V the
// transitions are scaled by tau / tau_nominal, the inverter delays of decks/tau.sp
// at the corner and at tt_1p20V_25C.
TimingAxes timing_axes(const LibertyCorner& corner, double tau, double tau_nominal);

// The header must be the corner's: its first line names it, and its .temp and
// .param vdd are the corner's.
void check_corner_header(const std::string& header_path, const LibertyCorner& corner);

// The inverter delay of decks/tau.sp at the corner's supply, under its header.
double measure_corner_tau(const Kit& kit, const LibertyCorner& corner, const std::string& header_path,
                          const std::string& netlist_path, const std::string& decks_dir);

// MEASUREMENT
inline constexpr double kOutputSettleShare = 1e-3;  // of the supply, off the rail

// The figures of one grid point, in the order of kTimingTables.
using TimingValues = std::array<double, 4>;
inline constexpr std::array<const char*, 4> kTimingTables = {"cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition"};

// One pulse of the arc's input: a rising edge from 0 up to the supply, `hold`
// at the supply, a falling edge back down, then `hold` again to the end. Each
// edge takes `transition` between the slew thresholds in the shape of its EdgeShape.
struct PulseShape {
  double transition = 0;
  EdgeShape rise = straight_edge();
  EdgeShape fall = straight_edge();
  double hold = 0;
  double ramp() const { return rise.length() * transition; }  // the rising edge, 0 % to 100 %
  double back() const { return ramp() + hold; }                // start of the falling edge
  double stop() const { return back() + fall.length() * transition + hold; }
};

// The points of the pulse's two edges, each as the values of one PWL source
// of two in series: the rising edge with the hold after it, and the falling
// edge as a fall from 0 to minus the supply.
std::string rising_pwl(const PulseShape& shape, double supply);
std::string falling_pwl(const PulseShape& shape, double supply);

struct EdgeTiming {
  double delay = 0;       // input 50 % to output 50 %
  double transition = 0;  // output slew, of the rails 0 and supply
};

// The output edge that follows the input edge inside [from, to]. Each of the
// input's 50 % and the output's 50 % and slew threshold levels must be crossed exactly
// once there, in the edge's direction; otherwise the point fails.
EdgeTiming measure_edge(const std::vector<double>& time, const std::vector<double>& in,
                        const std::vector<double>& out, double supply, double from, double to, bool input_rises,
                        bool output_rises);

// The output lies within kOutputSettleShare of the supply off its rail before
// the return edge and at the end.
bool pulse_settled(const std::vector<double>& time, const std::vector<double>& out, double supply,
                   const PulseShape& shape, bool inverting);

// Both output edges of one pulse as cell_rise, cell_fall, rise_transition and
// fall_transition. An output that does not rest at its rail at t = 0 or has
// not settled fails the point.
TimingValues measure_pulse(const std::vector<double>& time, const std::vector<double>& in,
                           const std::vector<double>& out, double supply, const PulseShape& shape, bool inverting);

// The input must show the pulse that was altered in: its levels, its slew
// and the times of its edges.
void check_pulse_input(const std::vector<double>& time, const std::vector<double>& in, double supply,
                       const PulseShape& shape, const std::string& node);

// INTERPOLATION
// Bilinear value of a table at a point inside its axes; a point outside fails.
double bilinear(const TimingTable& table, double transition, double load);

// A table value's distance from its simulation in bounds of `share` of the
// simulation or `floor`, whichever is larger, so that above 1 it misses.
double bound_excess(double table, double simulated, double share, double floor);

// Half of signoff's between-points bound of 5 % or 2 ps
inline constexpr double kMiddleShare = 0.025;
inline constexpr double kMiddleSeconds = 1e-12;
inline constexpr int kMaxAddedPoints = 16;  // on each axis

struct RefinedTables {
  std::array<TimingTable, 4> tables;  // in the order of kTimingTables
  int added_transitions = 0;
  int added_loads = 0;
  int points = 0;  // distinct points run
  std::string miss;  // the worst middle point where the axes could not be refined enough; empty when they were
};

// Runs the grid, then the middle of every interval of each axis on every line
// of the other, and the middle of every cell, each against the bilinear value
// of the cell's corners. Where one differs by more than 2.5 % or 1 ps, whichever
// is larger, the axis gets that index value (a cell's middle goes to the axis
// whose own interval middles there miss more) and the new intervals are checked
// in turn. An axis gains at most max_added points, the worst intervals first;
// a table that still misses then carries its worst middle point in `miss`.
RefinedTables refine_timing_tables(const TimingAxes& start,
                                   const std::function<TimingValues(double transition, double load)>& run,
                                   int max_added = kMaxAddedPoints);

// SESSION
inline constexpr int kTimingStepDivisor = 20;
inline constexpr int kHoldDoublings = 8;

struct PulseSettings {
  double step_divisor = kTimingStepDivisor;
  int doublings = kHoldDoublings;
};

// What a point's transient is started from: the expected output transition,
// which sets the time step, and the first hold time.
struct TimingGuess {
  double transition = 0;
  double hold = 0;
};

struct PointRun {
  TimingValues values{};
  double step = 0;  // maximum time step of the run that was kept
  PulseShape shape;
  int doublings = 0;
  int transients = 0;
};

// Loads decks/timing.sp for one cell at a supply and returns its arcs, from the
// truth table at that supply.
std::vector<Arc> load_timing_deck(const Kit& kit, const CellPorts& cell, double supply, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir);

// One pulse on a deck of load_timing_deck at `supply`: the side inputs at their
// levels, the arc's input an edge of `driver` each way, the load altered in.
// The hold is doubled until the output settles, at most settings.doublings
// times, and the run is repeated with a finer step while the measured output
// transition is below the guess. The maximum step is min(ramp length,
// output transition) / settings.step_divisor.
PointRun run_timing_point(const CellPorts& cell, const Arc& arc, double supply, double transition, double load,
                          const TimingGuess& guess, const DriverWaveform& driver, const PulseSettings& settings = {});

// The timing groups of every arc of one cell at one corner, or of the arcs
// named in `only` by key, from one deck loaded once, each input edge in the
// shape of `driver`. The header must be the corner's. A key in `only` that is
// not an arc of the cell is an input error.
std::vector<TimingGroup> run_timing_session(const Kit& kit, const std::string& cell, const LibertyCorner& corner,
                                            const TimingAxes& axes, const DriverWaveform& driver,
                                            const std::string& header_path, const std::string& netlist_path,
                                            const std::string& decks_dir, const std::vector<std::string>& only = {});

}  // namespace nadir
