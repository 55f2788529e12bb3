#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "study/timing.h"

namespace nadir {

// The shares of the swing at which a driver edge is sampled. The edge's
// start and end, shares 0 and 1, are where it is kEdgeEndShare off its levels.
inline const std::vector<double> kDriverShares = {0,   0.005, 0.01, 0.02, 0.05, 0.1,  0.15, 0.2,  0.3,  0.4,  0.5, 0.6,
                                                  0.7, 0.8,   0.85, 0.9,  0.93, 0.95, 0.97, 0.98, 0.99, 0.995, 1};
inline constexpr double kEdgeEndShare = 1e-3;

// Halving the driver deck's step may move a share's time by at most this
// part of the edge's slew.
inline constexpr double kDriverStepBound = 0.01;
inline constexpr int kDriverStepDivisor = 40;

// The normalised shape of the edge of `v` inside [from, to], from its level at
// `from` to its level at `to`, at kDriverShares. Half the swing must be crossed
// exactly once there, in the edge's direction, each share below half last
// before that crossing and each share above half first after it; an edge
// without such crossings, or whose times do not rise, fails.
EdgeShape normalised_edge(const std::vector<double>& time, const std::vector<double>& v, double from, double to,
                          bool rising, const std::string& what);

// The largest difference of two shapes' times at their shares, which must be the same
double shape_distance(const EdgeShape& one, const EdgeShape& other);

// The driver waveform's deck in a folder of decks, as the measurement reads it
// and the library's provenance hashes it
inline std::string driver_deck_path(const std::string& decks_dir) { return decks_dir + "/driver.sp"; }

struct DriverRun {
  DriverWaveform waveform;      // rise and fall; the caller sets its transitions
  double transition = 0;        // s, the slew of the straight ramp into the chain
  double output_rise = 0;       // s, the slew of the measured stage's rise
  double output_fall = 0;
  double step = 0;              // s, of the run whose shapes are kept
  double step_move = 0;         // against the run at twice the step, in slews
  int transients = 0;
};

// The edges of net n3 of decks/driver.sp at the corner's supply: a chain of
// sg13g2_inv_1 whose every net has four inv_1 receivers, the next stage and
// three that each drive one more inv_1, and whose first stage is driven by a
// straight ramp of `transition`.
// Receivers that switch late in an edge pull its end back, so the edge ends as
// a net between cells does, not as one into a capacitor. The run is repeated
// at half the step, and a shape time that moves by more than kDriverStepBound
// fails.
DriverRun measure_driver_waveform(const Kit& kit, double supply, double transition, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir);

// The driver waveform of a corner's timing tables: the chain driven at the
// middle transition of the axes, with rows at their first and last transitions.
DriverRun corner_driver_waveform(const Kit& kit, const LibertyCorner& corner, const TimingAxes& axes,
                                 const std::string& header_path, const std::string& netlist_path,
                                 const std::string& decks_dir);

// A driver waveform as TOML, for the timing shards, and back. A file that is
// missing or garbled, or a shape that fails check_edge_shape, is an input error.
void write_driver_waveform(const std::string& path, const DriverWaveform& waveform);
DriverWaveform read_driver_waveform(const std::string& path);

}  // namespace nadir
