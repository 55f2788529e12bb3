#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/reader.h"
#include "study/cells.h"
#include "study/noise.h"

namespace nadir {

struct PlaybackSetting {
  std::string kit_name = "ihp-sg13g2";
  std::string corner;
  std::string library;  // the .lib to read back
  std::string limits = "signoff/liberty.limits.toml";
  std::string noise_study = "studies/noise.toml";
  std::string out;      // the run folder
  int workers = 1;
};

// One figure of the library against its direct deck, in SI units.
struct PlaybackItem {
  std::string kind;   // input_voltage, output_voltage, noise_immunity, propagated_noise_height, propagated_noise_width
  std::string where;  // cell, pin, figure and point
  double library = 0;
  double simulated = 0;
  double error = 0;
  double bound = 0;
  bool agrees() const { return error <= bound; }
};

struct PlaybackOutcome {
  std::string library;
  std::vector<PlaybackItem> items;
  std::vector<std::string> without_tables;  // timing groups that carry no noise table
  int decks = 0;
};

// The pending keys, noise_tables:playback:CORNER/ARC, of the timing groups
// written without noise tables that no row of the pending list names, a row's
// key being matched with * as a wildcard.
std::vector<std::string> noise_keys_without_row(const std::vector<std::string>& arcs, const std::string& corner,
                                                const std::string& pending_text);

// The kinds of playback item in the order they are printed.
const std::vector<std::string>& playback_kinds();

// THE CHECKS

// Bounds: 1 mV for the voltage groups, 5 % or 2 mV for a peak, 5 % or 2 ps for
// a width, and 5 % or 2 mV for an immunity height. The immunity's bound is
// taken of the table's height, because the glitches that bracket the true
// height are run at that bound before the true height is known.
double peak_bound(double simulated);
double width_bound(double simulated);
double immunity_bound(double height);
inline constexpr double kLevelBound = 1e-3;

// How far a pin's group level lies from the arcs' direct levels. A low level
// (VIL, VOH) must lie at or below every arc's and a high level (VIH, VOL) at
// or above, so that the group holds for each arc, and it must equal one arc's:
// the larger of the worst excess and the distance to the nearest arc.
double low_level_error(double group, const std::vector<double>& arcs);
double high_level_error(double group, const std::vector<double>& arcs);

// The points a noise table is played back at, one coordinate per variable in
// the table's units: a third of the way into the middle interval of each axis,
// two thirds into the last, and two thirds into the first. On
// input_noise_height the first and the middle point take the interval with
// the steepest rise short of the last, at the other axes' lower entries. An
// axis of one entry keeps it, a point that falls twice is kept once, and a
// table whose axes all hold one entry is an input error.
std::vector<std::vector<double>> playback_points(const LibertyTable& table);

// The side state of a timing group from its `when`, such as "A&!B": every
// input but the related pin named once. A cell of one input needs none.
std::map<std::string, int> side_from_when(const std::string& when, const std::vector<std::string>& inputs,
                                          const std::string& related_pin);

// IMMUNITY HEIGHT
// A table's immunity height h at a width is judged against the true immunity
// there, the input height whose output peak reaches half the supply. Glitches
// at h - b and h + b, b the bound, bracket the true height when the peak lies
// under half the supply at h - b and at or above it at h + b.

enum class ImmunityBracket {
  inside,
  above,  // the peak at h + b is under half the supply
  below,  // the peak at h - b already reaches half the supply
};

// A peak that is not a finite number at or above zero throws InputError.
ImmunityBracket immunity_bracket(double low_peak, double high_peak, double supply);

struct ImmunityCheck {
  double height = 0;  // true height, V, NaN where none was found
  double error = 0;   // V, infinite where no true height was found
  int steps = 0;      // glitches run inside the bracket
  std::string miss;   // why no true height was found
};

// The true height inside the bracket by search_immunity, the noise study's
// regula falsi with the Illinois modification, which stops when the peak lies
// within 0.05 % of the supply of half the supply and fails after 20 steps.
// `table` is h in V, the peaks are those at h - b and h + b, and `peak_at`
// gives the output peak at a height in V. Without a bracket, or with a search
// that fails, the true height is unknown and the error infinite, so that the
// item misses. A garbled peak throws InputError.
ImmunityCheck check_immunity(double table, double supply, double low_peak, double high_peak,
                             const std::function<double(double)>& peak_at);

// The same check replayed over the peaks `searched` its first steps were
// given, so that the steps of many items can run as one batch of decks: the
// height in V the next step asks for, or none when `check` holds the outcome.
std::optional<double> immunity_step(double table, double supply, double low_peak, double high_peak,
                                    const std::vector<double>& searched, ImmunityCheck& check);

// DIRECT GLITCHES

struct GlitchSpec {
  Arc arc;
  int level = 0;      // static level of the glitched input
  double width = 0;   // s, at half height
  double height = 0;  // share of the supply
  std::string key;
};

struct GlitchResult {
  double peak = 0;   // V, toward the other rail
  double width = 0;  // s, at half the peak
};

// Each glitch as a direct deck from decks/direct/noise.sp, its own ngspice
// process, `workers` at a time, at a maximum step of min(w, tau) over the noise
// study's direct divisor. The window runs window_tau after the glitch and is
// doubled for a point whose output has not settled within 1 mV, at most
// `doublings` times; a point still unsettled throws PointError.
std::vector<GlitchResult> run_glitches(const Kit& kit, const NoiseStudy& study, const std::vector<GlitchSpec>& specs,
                                       double supply, double tau, const std::string& header,
                                       const std::string& netlist, const std::string& folder, int workers,
                                       int& decks);

// Reads the library written for the corner back and runs every pin's voltage
// levels against direct transfer decks and every timing group's noise tables
// against direct glitch decks. The library is read and checked whole, each
// cell against the kit's netlist and each group with its tables, before the
// run folder is emptied and the first deck runs. An unreadable library, one
// written for another supply, a group that cannot be played back or a deck
// that fails is an input error.
PlaybackOutcome run_playback(const PlaybackSetting& setting);

}  // namespace nadir
