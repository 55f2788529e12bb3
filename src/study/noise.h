#pragma once

#include <map>
#include <string>
#include <vector>

#include "baseline/results.h"
#include "extract/figure.h"
#include "direct/direct.h"
#include "kit/kit.h"
#include "study/cells.h"

namespace nadir {

// One sample of the noise study: the arcs, supply steps and the grid of
// glitch heights (shares of the supply) and widths (multiples of tau).
struct NoiseSample {
  std::vector<std::string> arcs;  // arc keys, or every arc when empty
  std::vector<double> supplies;
  std::vector<double> widths;
  std::vector<double> heights;
};

struct NoiseStudy {
  std::vector<std::string> cells;
  std::map<double, double> tau;  // tt delay of sg13g2_inv_1 into sg13g2_inv_1, by supply
  NoiseSample sample;
  NoiseSample direct;            // the points also run as direct decks
  double window_tau = 20;        // after the glitch, before any doubling
  int doublings = 5;
  double session_step = 0;       // the session's maximum time step is min(w, tau) / session_step
  double direct_step = 0;        // the same for the direct decks
};

// Reads studies/noise.toml for one sample. Every supply needs its tau, and the
// heights must rise to 1.
NoiseStudy load_noise_study(const std::string& path, const std::string& sample);

// The same file's settings of every sample: the session and direct time steps,
// with the window and its doublings; no cells, tau or grid.
NoiseStudy load_noise_settings(const std::string& path);

// The supplies of one sample, read before any tau exists.
std::vector<double> load_noise_study_supplies(const std::string& path, const std::string& sample);

struct GlitchPoint {
  Arc arc;
  int level = 0;       // static level of the glitched input
  double supply = 0;
  double tau = 0;
  double width_tau = 0;
  double height = 0;   // share of the supply
};

std::string glitch_key(const GlitchPoint& point);  // ARC/levelL/vddS/wK/hH
std::string curve_key(const GlitchPoint& point);   // ARC/levelL/vddS/wK

// Whether the arc's output rests high for this level of its input.
bool output_rests_high(const Arc& arc, int level);

struct GlitchRun {
  double peak = 0;
  Figure width;       // output width at half the peak, s
  double stop = 0;    // end of the final window, s
  double end = 0;     // where the session's transient ended, at or before stop, s
  int doublings = 0;
};

// The divisor of the step a glitch runs at again after "Timestep too small"
inline constexpr double kFinerStep = 1.001;

// Loads decks/noise.sp for one cell, its output driving one sg13g2_inv_1, and
// returns the cell's arcs from its truth table at `supply`. The cell's internal
// nets and the load's output are saved too, for the early end to watch.
std::vector<Arc> load_noise_deck(const Kit& kit, const CellPorts& cell, double supply, const std::string& header_path,
                                 const std::string& netlist_path, const std::string& decks_dir);

// Sets the supply and every input of the loaded noise deck to its static level
// for the point's arc, level and supply, with no glitch.
void set_static_level(const CellPorts& cell, const GlitchPoint& point);

// One glitch transient in the session's loaded noise deck, its window doubled
// until the output settles within 1 mV. The transient ends before its window
// where scan_settle allows, and an output that never settles fails the point.
GlitchRun run_glitch(const NoiseStudy& study, const GlitchPoint& point);

// A point to run again as a direct deck, with the session's final window in
// full, never cut at the session's early end.
struct DirectGlitch {
  GlitchPoint point;
  std::string key;
  std::string figure;
  double stop = 0;
};

// The shards of a noise run, one arc each: the sample's listed arcs, or every
// arc of every cell from its truth table in this process's session. Cells with
// more devices come first, so that the longest shards start first.
std::vector<std::string> noise_shards(const Kit& kit, const NoiseStudy& study, const std::string& header_path,
                                      const std::string& netlist_path, const std::string& decks_dir);

// Glitch peaks and noise immunity of one cell's arcs, from one deck loaded once.
std::vector<Row> run_noise_session(const Kit& kit, const NoiseStudy& study, const std::string& cell,
                                   const std::string& header_path, const std::string& netlist_path,
                                   const std::string& decks_dir, std::vector<DirectGlitch>& direct);

// The direct deck of one glitch point, its window ending at `stop` and its
// maximum time step min(w, tau) / step_divisor.
std::vector<std::string> direct_noise_deck(const Kit& kit, const CellPorts& cell, const GlitchPoint& point,
                                           double stop, double step_divisor, const std::string& key,
                                           const std::string& header_path, const std::string& netlist_path,
                                           const std::string& decks_dir);

// What a direct noise deck measured: the output peak and its width at half the
// peak, both absent when the output has not settled. A deck that ended
// elsewhere than `stop` is an input error.
struct DirectNoise {
  double start = 0;
  bool settled = false;
  Figure peak, width;
};
DirectNoise read_direct_noise(const Measures& measures, const GlitchPoint& point, double stop,
                              const std::string& key);

// The same peaks from one fresh `ngspice -b` process per point, at a maximum
// time step of min(w, tau) / step_divisor.
std::vector<Row> run_noise_direct(const Kit& kit, const std::string& cell, double step_divisor,
                                  const std::vector<DirectGlitch>& points, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir,
                                  const std::string& work_dir);

// TAU
struct Delay {
  double supply = 0;
  double fall = 0;  // input rising, output falling
  double rise = 0;
  double tau() const { return (fall + rise) / 2; }
};

// Delay from node a to node b of a tau deck, at each supply: in decks/tau.sp an
// sg13g2_inv_1 driven by one whose input is a step, and driving one.
std::vector<Delay> measure_tau(const Kit& kit, const std::vector<double>& supplies, const std::string& header_path,
                               const std::string& netlist_path, const std::string& deck_path);

// studies/noise.toml with its generated tau table replaced.
std::string with_tau_table(const std::string& study_text, const std::vector<Delay>& delays,
                           const std::string& command, const std::string& ngspice);

}  // namespace nadir
