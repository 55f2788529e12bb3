#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "extract/figure.h"
#include "spice/session.h"

namespace nadir {

// A trapezoid glitch of width w at half height: edges of w/5 and a flat top of
// 4w/5, starting at t = 0.
struct GlitchShape {
  double edge = 0;
  double flat = 0;
  double end = 0;  // when the input is back at its static level
};
GlitchShape glitch_shape(double width);

inline constexpr double kSettleVolts = 1e-3;

// Largest deviation of the output from its level at t = 0, counted toward the
// other rail: downward when the output rests high, upward when it rests low.
double glitch_peak(const std::vector<double>& out, bool rests_high);

// The same from the output's level at t = 0 and its extremes, as a direct deck measures them.
double glitch_peak(double start, double lowest, double highest, bool rests_high);

// The output ends within 1 mV of its level at t = 0.
bool settled(const std::vector<double>& out);
bool settled(double start, double end);

// EARLY END OF THE SETTLE WINDOW
// A glitch transient may end before its window once the output has left the
// band of kSettleVolts around its level at t = 0 toward the other rail and is
// back inside it, at a sample after the input glitch has ended at which every
// watched node of the circuit is inside its own band around its own level at
// t = 0. A circuit whose every node is at its operating point has nothing left
// to propagate, whereas an output back inside alone can still be followed by a
// second hump from a stack node that is still away. A return of the output
// while the input glitch lasts ends nothing, and the output must leave again,
// so that a glitch arriving late through several stages is not cut off (R34).
struct SettleBand {
  double low = 0;
  double high = 0;
};
SettleBand settle_band(double level);

struct SettleScan {
  std::optional<size_t> end;          // the first sample at which the window may end
  bool away = false;                  // the output left toward the other rail since its last return within the glitch
  std::vector<std::string> outside;   // watched nodes outside their band at the last sample, the output first
};

// The rule over the samples so far, `after` being the end of the input glitch.
// `nodes` are the watched nodes besides the output. A node missing from the
// table, a vector of another length than the time and a sample that is not a
// number throw PointError.
SettleScan scan_settle(const Table& table, const std::string& output, const std::vector<std::string>& nodes,
                       bool rests_high, double after);

// The conditions of the breakpoint at which ngspice is to halt next, at most
// `room` characters, or nothing where the scan ends the window at the last
// sample. Before the output has left, ngspice halts where it leaves toward the
// other rail, and while the input glitch lasts, where the output is back in
// its band. After the glitch it halts where every watched node is inside its
// band, or, where their conditions take more than `room`, where those that fit
// are, the nodes outside first, so that no sample at which the window may end
// is passed over. Thresholds carry every digit, so that ngspice compares with
// the doubles of scan_settle.
std::optional<std::string> settle_breakpoint(const Table& table, const SettleScan& scan, const std::string& output,
                                             const std::vector<std::string>& nodes, bool rests_high, double after,
                                             size_t room);

// OUTPUT GLITCH WIDTH
// Half a peak under 1 mV lies inside the settle bound, where a settled output
// may end on either side of it.
inline constexpr double kWidthPeakVolts = 2 * kSettleVolts;

// The time the output spends beyond the level half its peak away from its
// level at t = 0, each crossing interpolated between samples. For a glitch of
// one hump this is the time between its two crossings of that level. Where a
// second hump passes the level its own stretch is added, so that the width
// grows from zero as that hump grows and never jumps, as a width taken from the
// first to the last crossing, or around the peak alone, does. The width is
// absent for a peak under kWidthPeakVolts, and an output that never comes back
// across that level throws PointError.
Figure glitch_width(const std::vector<double>& time, const std::vector<double>& out, bool rests_high);

// The same from a peak and the crossing times a direct deck measures with
// `meas when`, the k-th crossing away and the k-th back for each stretch, and
// whether it found one more crossing away than it measured. A stretch with one
// crossing and not the other, or more stretches than measured, leaves the
// width absent with its reason.
Figure glitch_width(double peak, const std::vector<Figure>& away, const std::vector<Figure>& back, bool more);

// GLITCH HEIGHT FOR HALF THE SUPPLY
inline constexpr double kImmunityShare = 0.0005;  // of the supply, around half the supply
inline constexpr int kImmunitySteps = 20;

struct Immunity {
  Figure height;     // as a share of the supply
  double peak = 0;   // output peak at that height, V
  int steps = 0;     // further transients run
};

// The grid's heights (shares of the supply, ascending) and their peaks bracket
// the height at which the peak reaches half the supply, and `peak_at` narrows
// the bracket by regula falsi with the Illinois modification until the peak
// lies within 0.05 % of the supply of half the supply. The immunity is absent
// where no grid height reaches half the supply, and a search that does not
// meet its bound in its steps throws PointError.
Immunity search_immunity(const std::vector<double>& heights, const std::vector<double>& peaks, double supply,
                         const std::function<double(double)>& peak_at);

}  // namespace nadir
