#pragma once

#include <functional>
#include <string>
#include <vector>

#include "extract/figure.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "study/noise.h"

namespace nadir {

// Glitch widths in multiples of the corner's tau and heights as shares of its
// supply, both rising, the heights ending at 1. The propagated-noise tables
// run at `widths`; the immunity is searched at `immunity_widths`, which hold
// every one of `widths` and may hold more.
struct NoiseGrid {
  std::vector<double> widths;
  std::vector<double> heights;
  std::vector<double> immunity_widths;
};

// The [sample.SAMPLE.noise] grid of studies/liberty.toml. Without
// immunity_widths the immunity widths are the widths; immunity widths that
// leave out one of the widths are an input error.
NoiseGrid load_noise_grid(const std::string& path, const std::string& sample);

// INDEX RULES
// Half the playback bound of 5 % or 2 mV, and for widths 5 % or 2 ps
inline constexpr double kNoiseMiddleShare = 0.025;
inline constexpr double kNoiseMiddleVolts = 1e-3;
inline constexpr double kNoiseMiddleSeconds = 1e-12;
inline constexpr int kMaxAddedHeights = 32;  // on each table
inline constexpr int kMaxAddedWidths = 32;   // on each table
inline constexpr int kMaxRefineRounds = 8;   // of heights, widths and cell centres
inline constexpr int kImmunityBisections = 4;  // toward a one-entry immunity table's last absent width

// An immunity table from the narrowest width whose immunity is present to the
// widest width of the grid. An absent immunity at a wider width stays in the
// table as NaN, which run_noise_tables names as the arc's miss and the writer
// refuses; with none present the table is empty.
NoiseImmunityTable immunity_table(const std::vector<double>& widths, const std::vector<Figure>& immunity,
                                  double load);

// One figure of a run, a peak (V) or an output width (s), NaN where absent.
using NoiseValue = std::function<double(size_t width, double height)>;

struct RefinedHeights {
  std::vector<double> heights;
  int added = 0;
  int middles = 0;   // middle points compared
  std::string miss;  // the worst middle point when the heights could not be refined enough
};

// The height index of one propagated-noise table over the grid's widths (in
// tau, for the miss text only), in shares of the supply. From the
// start heights, the middle of every interval is run at every width and
// compared with the straight line between its ends. Where one differs by more
// than 2.5 % of the run or `floor`, whichever is larger, the middle joins the
// index and the two new intervals are checked in turn, the worst first, until
// max_added heights are added; a table that still misses carries its worst
// middle point in `miss`. An interval with an absent end or middle is not split.
RefinedHeights refine_heights(const std::vector<double>& start, const std::vector<double>& widths,
                              const NoiseValue& value, double floor, const std::string& what,
                              int max_added = kMaxAddedHeights);

// One figure of a run by its width (tau) and height (share of the supply)
using GridValue = std::function<double(double width, double height)>;

struct RefinedTable {
  std::vector<double> widths;   // tau
  std::vector<double> heights;  // shares of the supply
  int added_widths = 0;
  int added_heights = 0;
  int middles = 0;
  int centres = 0;  // cell centres compared
  std::string miss;
};

// The axis along which a cell's value moves more: the absolute differences of
// its corners along each axis, summed over the cell's two edges of that axis.
// A tie goes to the width. Corners are named by width, then height.
enum class CellAxis { width, height };
CellAxis moves_more(double low_low, double low_high, double high_low, double high_high);

// Both indices of one propagated-noise table. A round refines the heights
// across the widths as refine_heights does, then the widths across the heights
// by the same rule on the middle of each width interval. In a round that adds
// no width the centre of every cell is run and compared with the mean of its
// four corners by the same rule, and a cell that misses gains the middle of
// the axis along which its value moves more, the worst cells first. The next
// round checks the new entries in turn, and the rounds end with one that adds
// neither a width nor an entry at a centre. A cell with an absent corner or
// centre is not split. A table that misses after max_heights added heights or
// max_widths added widths, whatever check added them, or still gains entries
// in round max_rounds, carries that in `miss`.
RefinedTable refine_table(const std::vector<double>& widths, const std::vector<double>& heights,
                          const GridValue& value, double floor, const std::string& what,
                          int max_heights = kMaxAddedHeights, int max_widths = kMaxAddedWidths,
                          int max_rounds = kMaxRefineRounds);

// The index of a propagated_noise_width table from the start heights, whose
// output width (s) is NaN where absent (a peak under 2 mV), refined as
// refine_table does with a floor of 1 ps. At low heights the peak comes from
// coupling and can dip under 2 mV above the lowest height, so the table keeps
// only the heights above the highest one at which any run for it, at a grid
// width, an added width or a middle, had no output width. A table left
// without a height carries that in `miss`.
RefinedTable refine_width_table(const std::vector<double>& widths, const std::vector<double>& start,
                                const GridValue& width, const std::string& what,
                                int max_heights = kMaxAddedHeights, int max_widths = kMaxAddedWidths,
                                int max_rounds = kMaxRefineRounds);

// The widths of an immunity table (tau): the immunity (V, NaN where absent)
// is searched at the middle of each width interval whose ends both have one,
// and the middle joins the widths where the straight line misses it by more
// than 2.5 % or 1 mV, the worst first, until max_added widths are added.
RefinedHeights refine_immunity_widths(const std::vector<double>& widths, const std::function<double(double)>& immunity,
                                      const std::string& what, int max_added = kMaxAddedWidths);

// The widths of an immunity table (tau) whose immunity (V, NaN where absent) is
// present at the widest width only. The interval below it is bisected, `steps`
// times at most, each middle whose immunity is absent becoming the new lower
// end, and the first middle with an immunity joins the widths. Where none is
// found the table would hold one entry, and `miss` names it. Other widths come
// back as given.
RefinedHeights bisect_immunity_widths(const std::vector<double>& widths, const std::function<double(double)>& immunity,
                                      const std::string& what, int steps = kImmunityBisections);

// The heights above the highest one whose value is absent at some width.
std::vector<double> present_from(const std::vector<double>& heights, size_t widths, const NoiseValue& value);

// ABSENT ENTRIES
// The first absent entry of a noise table (widths in s, heights in V), named
// by its table, its width in tau and its height as a share of the supply, or
// "NAME holds no entry" for an empty table; empty where every entry is present.
// An immunity table of one entry is named too, because it has no width
// interval to play back.
std::string absent_entry(const std::string& name, const NoiseImmunityTable& table, double tau, double supply);
std::string absent_entry(const std::string& name, const PropagatedNoiseTable& table, double tau, double supply);

// The same for each of a group's six noise tables that has one.
std::vector<std::string> absent_noise_entries(const TimingGroup& group, double tau, double supply);

// SESSION
// The six noise tables of each arc of one cell at a Liberty corner, or of the
// arcs named in `only`, in the deck and session loop of the noise study: its
// output drives one sg13g2_inv_1, its window, doublings and session step are
// those of `settings`, and tau is the corner's. Low and high are the input's
// static level 0 and 1. The grid is run at every immunity width and height,
// the immunity searched at every immunity width and at the bisections of
// bisect_immunity_widths, and the propagated-noise
// tables run at the widths from the grid's lowest height to the least immunity
// over the immunity widths, or to the full supply where no width has one,
// before their heights are refined.
// Widths are in s and heights in V; the immunity tables' load is left for the
// caller. The groups carry no timing tables, and `miss` names the propagated
// tables that missed their bound and every table left with an absent entry.
std::vector<TimingGroup> run_noise_tables(const Kit& kit, const std::string& cell, const LibertyCorner& corner,
                                          double tau, const NoiseGrid& grid, const NoiseStudy& settings,
                                          const std::string& header_path, const std::string& netlist_path,
                                          const std::string& decks_dir, const std::vector<std::string>& only = {});

}  // namespace nadir
