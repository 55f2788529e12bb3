#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "liberty/playback.h"
#include "liberty/reader.h"
#include "immunity_countdown.h"
#include "util.h"

using namespace nadir;
using Catch::Approx;

namespace {

LibertyTable propagation(std::vector<double> widths, std::vector<double> heights, std::vector<double> values) {
  return {"propagated_noise_height_low", "t", {"input_noise_width", "input_noise_height", "total_output_net_capacitance"},
          {widths, heights, {0.004}}, values};
}

bool on_grid(const std::vector<double>& index, double x) {
  for (double entry : index)
    if (std::fabs(entry - x) < 1e-12) return true;
  return false;
}

}  // namespace

// PLAYBACK CHECKS

TEST_CASE("a low level must lie at or below every arc's and on one of them, in either order") {
  CHECK(low_level_error(0.527, {0.527, 0.531}) == Approx(0));
  CHECK(low_level_error(0.527, {0.531, 0.527}) == Approx(0));
  // The greater picked by mistake lies 4 mV above the other arc
  CHECK(low_level_error(0.531, {0.527, 0.531}) == Approx(0.004));
  CHECK(low_level_error(0.531, {0.531, 0.527}) == Approx(0.004));
  // Below every arc but on none of them
  CHECK(low_level_error(0.520, {0.527, 0.531}) == Approx(0.007));
  // Just inside and just past the 1 mV bound
  CHECK(low_level_error(0.5279, {0.527, 0.540}) <= kLevelBound);
  CHECK(low_level_error(0.5281, {0.527, 0.540}) > kLevelBound);
  CHECK_THROWS_AS(low_level_error(0.5, {}), InputError);
}

TEST_CASE("a high level must lie at or above every arc's and on one of them, in either order") {
  // nand2_2 at 1.2 V tt: VOL 47.1 and 49.1 mV, so the group's VOL is 49.1 mV
  CHECK(high_level_error(0.0491, {0.0471, 0.0491}) == Approx(0));
  CHECK(high_level_error(0.0491, {0.0491, 0.0471}) == Approx(0));
  CHECK(high_level_error(0.0471, {0.0471, 0.0491}) == Approx(0.002));
  CHECK(high_level_error(0.0471, {0.0491, 0.0471}) == Approx(0.002));
  CHECK(high_level_error(0.0500, {0.0471, 0.0491}) == Approx(0.0009));
  CHECK(high_level_error(0.0481, {0.0471, 0.0491}) > kLevelBound);
  CHECK(high_level_error(0.0482, {0.0471, 0.0491}) <= kLevelBound);
}

TEST_CASE("the bounds are 5 % or their floor, whichever is larger") {
  CHECK(peak_bound(0.030) == Approx(0.002));
  CHECK(peak_bound(0.050) == Approx(0.0025));
  CHECK(peak_bound(-0.050) == Approx(0.0025));
  CHECK(width_bound(30e-12) == Approx(2e-12));
  CHECK(width_bound(100e-12) == Approx(5e-12));
  CHECK(immunity_bound(0.5) == Approx(0.025));
  CHECK(immunity_bound(0.04) == Approx(0.002));
  CHECK(immunity_bound(0.0399) == Approx(0.002));
  CHECK(immunity_bound(0.0401) == Approx(0.002005));
}

// IMMUNITY HEIGHT

namespace {

constexpr double kSupply = 1.2;
constexpr double kHalf = kSupply / 2;
constexpr double kSearchBound = 0.0005 * kSupply;

// An output peak rising through half the supply at `crossing` with a gain of 60
std::function<double(double)> rising_through(double crossing) {
  return [crossing](double height) { return kHalf * std::exp(100 * (height - crossing)); };
}

ImmunityCheck check_against(double table, const std::function<double(double)>& peak) {
  double bound = immunity_bound(table);
  return check_immunity(table, kSupply, peak(table - bound), peak(table + bound), peak);
}

PlaybackItem item_of(double table, const ImmunityCheck& check) {
  return {"noise_immunity", "case", table, check.height, check.error, immunity_bound(table)};
}

}  // namespace

TEST_CASE("playback immunity: a true height just inside the bound agrees and one just past misses, on both sides") {
  // A table height of 500 mV has the bound 25 mV
  auto above_inside = check_against(0.5, rising_through(0.524));
  CHECK(above_inside.miss.empty());
  CHECK(above_inside.height == Approx(0.524).margin(1e-4));
  CHECK(above_inside.error == Approx(0.024).margin(1e-4));
  CHECK(item_of(0.5, above_inside).agrees());

  auto above_past = check_against(0.5, rising_through(0.526));
  CHECK(above_past.miss.find("true height lies above") != std::string::npos);
  CHECK(std::isnan(above_past.height));
  CHECK(above_past.error > immunity_bound(0.5));
  CHECK(above_past.steps == 0);
  CHECK_FALSE(item_of(0.5, above_past).agrees());

  auto below_inside = check_against(0.5, rising_through(0.476));
  CHECK(below_inside.miss.empty());
  CHECK(below_inside.height == Approx(0.476).margin(1e-4));
  CHECK(below_inside.error == Approx(0.024).margin(1e-4));
  CHECK(item_of(0.5, below_inside).agrees());

  auto below_past = check_against(0.5, rising_through(0.474));
  CHECK(below_past.miss.find("true height lies below") != std::string::npos);
  CHECK(below_past.error > immunity_bound(0.5));
  CHECK_FALSE(item_of(0.5, below_past).agrees());

  // At 30 mV the 2 mV floor holds
  CHECK(check_against(0.030, rising_through(0.0319)).miss.empty());
  CHECK_FALSE(check_against(0.030, rising_through(0.0321)).miss.empty());
}

TEST_CASE("playback immunity: the bracket holds for a peak under half the supply below and at or above it above") {
  CHECK(immunity_bracket(0.3, 0.9, kSupply) == ImmunityBracket::inside);
  CHECK(immunity_bracket(0.9, 0.3, kSupply) == ImmunityBracket::below);
  CHECK(immunity_bracket(0.3, 0.6, kSupply) == ImmunityBracket::inside);
  CHECK(immunity_bracket(0.6, 0.9, kSupply) == ImmunityBracket::below);
  CHECK(immunity_bracket(0.3, 0.5999, kSupply) == ImmunityBracket::above);
  CHECK(immunity_bracket(0.5999, 0.3, kSupply) == ImmunityBracket::above);

  // A peak that falls with height through half the supply is no bracket
  auto falling = [](double height) { return kHalf * std::exp(-100 * (height - 0.5)); };
  auto check = check_against(0.5, falling);
  CHECK_FALSE(check.miss.empty());
  CHECK_FALSE(item_of(0.5, check).agrees());
}

TEST_CASE("playback immunity: the search stays inside the bracket, and replayed by rounds it gives the same height") {
  auto peak = rising_through(0.51);
  std::vector<double> asked;
  auto direct = check_immunity(0.5, kSupply, peak(0.475), peak(0.525), [&](double height) {
    asked.push_back(height);
    return peak(height);
  });
  REQUIRE(direct.miss.empty());
  CHECK(std::fabs(peak(direct.height) - kHalf) <= kSearchBound);
  CHECK(direct.steps == static_cast<int>(asked.size()));
  CHECK(direct.steps > 1);
  for (double height : asked) {
    CHECK(height > 0.475);
    CHECK(height < 0.525);
  }

  std::vector<double> searched;
  ImmunityCheck replayed;
  for (int round = 0; round <= kImmunitySteps; ++round) {
    auto next = immunity_step(0.5, kSupply, peak(0.475), peak(0.525), searched, replayed);
    if (!next) break;
    REQUIRE(searched.size() < asked.size());
    CHECK(*next == asked[searched.size()]);
    searched.push_back(peak(*next));
  }
  CHECK(searched.size() == asked.size());
  CHECK(replayed.height == direct.height);
  CHECK(replayed.steps == direct.steps);

  // More peaks than the search asked for
  searched.push_back(kHalf);
  CHECK_THROWS_AS(immunity_step(0.5, kSupply, peak(0.475), peak(0.525), searched, replayed), InputError);
}

TEST_CASE("playback immunity: a search meeting its bound at step 20 agrees, one needing a 21st step misses") {
  Countdown twenty{20, kHalf, kSearchBound};
  auto met = check_immunity(0.5, kSupply, 0.3, 0.9, twenty.callback());
  CHECK(met.miss.empty());
  CHECK(met.steps == 20);
  // Every step falls short, so the search ends on the bracket's upper end
  CHECK(met.height == Approx(0.525));
  CHECK(item_of(0.5, met).agrees());

  Countdown past{21, kHalf, kSearchBound};
  auto missed = check_immunity(0.5, kSupply, 0.3, 0.9, past.callback());
  CHECK(past.calls == 20);
  CHECK(missed.steps == 20);
  CHECK(missed.miss.find("in 20 steps") != std::string::npos);
  CHECK(std::isnan(missed.height));
  CHECK_FALSE(item_of(0.5, missed).agrees());

  // Replayed, the failed search asks for no 21st glitch
  std::vector<double> short_peaks(20, kHalf - 1.01 * kSearchBound);
  ImmunityCheck replayed;
  CHECK_FALSE(immunity_step(0.5, kSupply, 0.3, 0.9, short_peaks, replayed).has_value());
  CHECK_FALSE(replayed.miss.empty());
  CHECK_FALSE(item_of(0.5, replayed).agrees());
}

TEST_CASE("playback immunity: a garbled or absent peak fails the check") {
  auto peak = rising_through(0.51);
  double nan = std::nan("");
  CHECK_THROWS_AS(immunity_bracket(nan, 0.9, kSupply), InputError);
  CHECK_THROWS_AS(immunity_bracket(0.3, nan, kSupply), InputError);
  CHECK_THROWS_AS(immunity_bracket(-0.1, 0.9, kSupply), InputError);
  CHECK_THROWS_AS(immunity_bracket(0.3, INFINITY, kSupply), InputError);
  CHECK_THROWS_AS(check_immunity(0.5, kSupply, nan, peak(0.525), peak), InputError);
  CHECK_THROWS_AS(check_immunity(0.5, kSupply, peak(0.475), peak(0.525), [](double) { return std::nan(""); }),
                  InputError);
  ImmunityCheck check;
  CHECK_THROWS_AS(immunity_step(0.5, kSupply, peak(0.475), peak(0.525), {nan}, check), InputError);
}

TEST_CASE("playback points lie off the grid, in the steepest height interval and in the last and first intervals") {
  // Peaks rise fastest between heights 0.4 and 0.5 at width 2, the lower entry of the middle width interval,
  // and between 0.3 and 0.4 at width 1, the lower entry of the first
  auto table = propagation({1, 2, 4, 8}, {0.2, 0.3, 0.4, 0.5, 0.6},
                           {0.01, 0.02, 0.10, 0.12, 0.15,  //
                            0.01, 0.02, 0.05, 0.25, 0.30,  //
                            0.01, 0.03, 0.10, 0.30, 0.35,  //
                            0.02, 0.05, 0.20, 0.40, 0.45});
  auto points = playback_points(table);
  REQUIRE(points.size() == 3);
  CHECK(points[0][0] == Approx(2 + 2.0 / 3));
  CHECK(points[0][1] == Approx(0.4 + 0.1 / 3));
  CHECK(points[0][2] == 0.004);
  CHECK(points[1][0] == Approx(4 + 4 * 2.0 / 3));
  CHECK(points[1][1] == Approx(0.5 + 0.1 * 2.0 / 3));
  CHECK(points[2][0] == Approx(1 + 2.0 / 3));
  CHECK(points[2][1] == Approx(0.3 + 0.1 * 2.0 / 3));
  for (auto& point : points) {
    CHECK_FALSE(on_grid(table.indices[0], point[0]));
    CHECK_FALSE(on_grid(table.indices[1], point[1]));
    CHECK_NOTHROW(lookup(table, point));
  }

  // The steepest interval short of the last is taken whichever way the steps are ordered
  auto flipped = propagation({1, 2, 4, 8}, {0.2, 0.3, 0.4, 0.5, 0.6},
                             {0.01, 0.11, 0.12, 0.13, 0.14,  //
                              0.01, 0.21, 0.25, 0.27, 0.30,  //
                              0.01, 0.03, 0.10, 0.30, 0.35,  //
                              0.02, 0.05, 0.20, 0.40, 0.45});
  CHECK(playback_points(flipped)[0][1] == Approx(0.2 + 0.1 / 3));
  CHECK(playback_points(flipped)[2][1] == Approx(0.2 + 0.1 * 2.0 / 3));

  // Two entries: a third and two thirds into the one interval, the repeat kept once
  LibertyTable immunity{"noise_immunity_low", "t", {"input_noise_width", "total_output_net_capacitance"},
                        {{1, 3}, {0.004}}, {0.6, 0.5}};
  points = playback_points(immunity);
  REQUIRE(points.size() == 2);
  CHECK(points[0][0] == Approx(1 + 2.0 / 3));
  CHECK(points[1][0] == Approx(1 + 4.0 / 3));
  CHECK(points[1][1] == 0.004);

  LibertyTable single{"noise_immunity_low", "t", {"input_noise_width", "total_output_net_capacitance"},
                      {{1}, {0.004}}, {0.6}};
  CHECK_THROWS_AS(playback_points(single), InputError);
}

TEST_CASE("a side state comes from when, and one left open or named wrongly fails") {
  std::vector<std::string> inputs = {"A1", "A2", "B1"};
  CHECK(side_from_when("A1&!B1", inputs, "A2") == std::map<std::string, int>{{"A1", 1}, {"B1", 0}});
  CHECK(side_from_when(" !B1 & A1 ", inputs, "A2") == std::map<std::string, int>{{"A1", 1}, {"B1", 0}});
  CHECK(side_from_when("", {"A"}, "A").empty());
  CHECK_THROWS_AS(side_from_when("A1", inputs, "A2"), InputError);
  CHECK_THROWS_AS(side_from_when("", inputs, "A2"), InputError);
  CHECK_THROWS_AS(side_from_when("A1&!B1&A2", inputs, "A2"), InputError);
  CHECK_THROWS_AS(side_from_when("A1&!A1&B1", inputs, "A2"), InputError);
  CHECK_THROWS_AS(side_from_when("A1&!C", inputs, "A2"), InputError);
}

TEST_CASE("a timing group written without noise tables needs its row in the pending list") {
  std::vector<std::string> arcs = {"sg13g2_buf_1/A/-", "sg13g2_nand2_2/B/A=1"};
  std::string pending = "plan:hbt   HBT devices are not built yet\n"
                        "noise_tables:playback:tt_1p20V_25C/sg13g2_buf_1/A/-   width table misses\n";
  CHECK(noise_keys_without_row(arcs, "tt_1p20V_25C", pending) ==
        std::vector<std::string>{"noise_tables:playback:tt_1p20V_25C/sg13g2_nand2_2/B/A=1"});
  CHECK(noise_keys_without_row(arcs, "ss_0p40V_27C", pending).size() == 2);
  CHECK(noise_keys_without_row(arcs, "tt_1p20V_25C", pending + "noise_tables:playback:*/sg13g2_nand2_2/*   x\n").empty());
  CHECK(noise_keys_without_row({}, "tt_1p20V_25C", "").empty());
  CHECK(noise_keys_without_row(arcs, "tt_1p20V_25C", "").size() == 2);
}

// CELLS INSIDE A TABLE

namespace {

// A propagated-noise table of given twist in each cell: f = 1 mV a width step, 4.3 mV a height step, an offset
// a width entry, and the twists of the cells below and left of each entry, so that every corner differs
// and cell (a, b) has the twist twists[a][b] exactly
LibertyTable twisted(const std::vector<double>& widths, const std::vector<double>& heights,
                     const std::vector<double>& offsets, const std::vector<std::vector<double>>& twists,
                     double width_step = 0.001, double height_step = 0.0043) {
  std::vector<double> values;
  for (size_t i = 0; i < widths.size(); ++i)
    for (size_t j = 0; j < heights.size(); ++j) {
      double value = width_step * i + height_step * j + offsets[i];
      for (size_t a = 0; a < i; ++a)
        for (size_t b = 0; b < j; ++b) value += twists[a][b];
      values.push_back(value);
    }
  return propagation(widths, heights, values);
}

bool chosen(const std::vector<TableCell>& cells, TableCell cell) {
  cell.push_back(0);  // the one load
  return std::find(cells.begin(), cells.end(), cell) != cells.end();
}

bool distinct(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  return std::adjacent_find(values.begin(), values.end()) == values.end();
}

}  // namespace

TEST_CASE("playback cells: the twist is taken relative to the bound of the cell's largest corner") {
  // Under 40 mV the peak bound is its 2 mV floor
  CHECK(cell_twist(propagation({1, 2}, {0.2, 0.3}, {0, 0, 0, 0.01}), {0, 0, 0}, 1) == Approx(5));
  // Twist 10 mV at 510 mV: 5 % of 510 mV is 25.5 mV
  CHECK(cell_twist(propagation({1, 2}, {0.2, 0.3}, {0.5, 0.5, 0.5, 0.51}), {0, 0, 0}, 1) == Approx(0.01 / 0.0255));
  // |0.4 - 0.1 - 0.1 + 0.1| = 0.3 against 20 mV, the bound of 0.4 and not of 0.1
  CHECK(cell_twist(propagation({1, 2}, {0.2, 0.3}, {0.4, 0.1, 0.1, 0.1}), {0, 0, 0}, 1) == Approx(15));
  CHECK(cell_twist(propagation({1, 2}, {0.2, 0.3}, {0.1, 0.1, 0.1, 0.4}), {0, 0, 0}, 1) == Approx(15));

  // A width table in ns: 4 ps of twist against 5 % of 104 ps, and against the 2 ps floor
  auto width = propagation({1, 2}, {0.2, 0.3}, {0.1, 0.1, 0.1, 0.104});
  width.kind = "propagated_noise_width_low";
  CHECK(cell_twist(width, {0, 0, 0}, 1e-9) == Approx(0.004 / 0.0052));
  width.values = {0.01, 0.01, 0.01, 0.014};
  CHECK(cell_twist(width, {0, 0, 0}, 1e-9) == Approx(2));

  // An additive table does not twist
  CHECK(cell_twist(propagation({1, 2, 4}, {0.2, 0.3}, {0.1, 0.2, 0.15, 0.25, 0.3, 0.4}), {1, 0, 0}, 1) == Approx(0));

  CHECK_THROWS_AS(cell_twist(width, {1, 0, 0}, 1e-9), InputError);
  CHECK_THROWS_AS(cell_twist(width, {0, 0}, 1e-9), InputError);
  width.kind = "cell_rise";
  CHECK_THROWS_AS(cell_twist(width, {0, 0, 0}, 1e-9), InputError);
}

TEST_CASE("playback cells: CI takes the last cell and the four of largest twist, the larger of two in either order") {
  const std::vector<double> widths = {1, 2, 4, 8}, heights = {0.2, 0.3, 0.4, 0.5};
  // Twists in mV, all values under 40 mV so the bound is 2 mV throughout. Cells (0, 2) and (1, 0) take 2 and
  // 1 mV in turn for the fourth place; the last cell has no twist and is taken all the same.
  auto table_of = [&](double first, double second) {
    return twisted(widths, heights, {0, 0, 0, 0},
                   {{0.005, 0.0005, first}, {second, 0.004, 0.0002}, {0.003, 0.0001, 0}});
  };

  for (auto [first, second] : {std::pair{0.002, 0.001}, std::pair{0.001, 0.002}}) {
    auto table = table_of(first, second);
    REQUIRE(distinct(table.values));
    REQUIRE(table.values.back() < 0.04);
    auto cells = playback_cells(table, 1, PlaybackSample::ci);
    REQUIRE(cells.size() == 5);
    CHECK(cells.front() == TableCell{2, 2, 0});
    CHECK(chosen(cells, {0, 0}));
    CHECK(chosen(cells, {1, 1}));
    CHECK(chosen(cells, {2, 0}));
    CHECK(chosen(cells, {0, 2}) == (first > second));
    CHECK(chosen(cells, {1, 0}) == (second > first));
    CHECK_FALSE(chosen(cells, {0, 1}));
    CHECK_FALSE(chosen(cells, {1, 2}));
    CHECK_FALSE(chosen(cells, {2, 1}));
  }

  // Equal twists, in steps of 2^-10 V so that they come out equal to the last bit: the lower number, cell
  // (0, 2), takes the place
  const double step = 1.0 / 1024;
  auto tied = twisted(widths, heights, {0, 0, 0, 0},
                      {{5 * step, step / 2, 2 * step}, {2 * step, 4 * step, step / 4}, {3 * step, step / 8, 0}}, step,
                      4.25 * step);
  REQUIRE(distinct(tied.values));
  REQUIRE(tied.values.back() < 0.04);
  REQUIRE(cell_twist(tied, {0, 2, 0}, 1) == cell_twist(tied, {1, 0, 0}, 1));
  auto cells = playback_cells(tied, 1, PlaybackSample::ci);
  CHECK(chosen(cells, {0, 2}));
  CHECK_FALSE(chosen(cells, {1, 0}));
}

TEST_CASE("playback cells: the ranking is relative to the bound, not the raw twist") {
  // The last width entry lies 500 mV up, so the cells of the second width interval have a bound near 27 mV.
  // Relative twists: (0, 2) 2.5, (0, 1) 2, (0, 0) 1.5, (1, 1) 30 mV over 28.7 mV, (1, 0) 20 mV over 26.5 mV.
  // By raw twist (0, 0) would be left out.
  auto table = twisted({1, 2, 4}, {0.2, 0.3, 0.4, 0.5}, {0, 0, 0.5},
                       {{0.003, 0.004, 0.005}, {0.020, 0.030, 0.001}});
  REQUIRE(distinct(table.values));
  CHECK(cell_twist(table, {1, 0, 0}, 1) == Approx(0.020 / peak_bound(table.values[2 * 4 + 1])));
  CHECK(cell_twist(table, {1, 0, 0}, 1) < cell_twist(table, {1, 1, 0}, 1));
  CHECK(cell_twist(table, {1, 1, 0}, 1) < cell_twist(table, {0, 0, 0}, 1));
  auto cells = playback_cells(table, 1, PlaybackSample::ci);
  REQUIRE(cells.size() == 5);
  CHECK(cells.front() == TableCell{1, 2, 0});
  CHECK(chosen(cells, {0, 0}));
  CHECK_FALSE(chosen(cells, {1, 0}));
}

TEST_CASE("playback cells: the point lies 0.3 into the width interval and 0.7 into the height interval") {
  auto table = twisted({1, 2, 4, 8}, {0.2, 0.3, 0.4, 0.5}, {0, 0, 0, 0},
                       {{0.005, 0, 0}, {0, 0, 0}, {0, 0, 0}});
  auto point = cell_point(table, {1, 2, 0});
  REQUIRE(point.size() == 3);
  CHECK(point[0] == 2 + 0.3 * (4 - 2));
  CHECK(point[1] == 0.4 + 0.7 * (0.5 - 0.4));
  CHECK(point[2] == 0.004);
  CHECK_FALSE(on_grid(table.indices[0], point[0]));
  CHECK_FALSE(on_grid(table.indices[1], point[1]));
  CHECK_THROWS_AS(cell_point(table, {3, 0, 0}), InputError);
  CHECK_THROWS_AS(cell_point(table, {0, 0, 1}), InputError);

  // The three points, then one in each of the five cells
  auto points = table_points(table, 1, PlaybackSample::ci);
  auto cells = playback_cells(table, 1, PlaybackSample::ci);
  REQUIRE(points.size() == 8);
  for (size_t k = 0; k < 3; ++k) CHECK(points[k] == playback_points(table)[k]);
  for (size_t k = 0; k < cells.size(); ++k) CHECK(points[3 + k] == cell_point(table, cells[k]));
  CHECK(points[3] == std::vector<double>{4 + 0.3 * (8 - 4), 0.4 + 0.7 * (0.5 - 0.4), 0.004});
}

TEST_CASE("playback cells: the full sample takes every cell") {
  auto table = twisted({1, 2, 4, 8}, {0.2, 0.3, 0.4, 0.5}, {0, 0, 0, 0},
                       {{0.005, 0, 0}, {0, 0, 0}, {0, 0, 0}});
  auto cells = playback_cells(table, 1, PlaybackSample::full);
  REQUIRE(cells.size() == 9);
  for (size_t a = 0; a < 3; ++a)
    for (size_t b = 0; b < 3; ++b) CHECK(cells[3 * a + b] == TableCell{a, b, 0});
  CHECK(table_points(table, 1, PlaybackSample::full).size() == 12);

  CHECK(playback_sample("ci") == PlaybackSample::ci);
  CHECK(playback_sample("full") == PlaybackSample::full);
  CHECK_THROWS_AS(playback_sample("nosuch"), InputError);
}

TEST_CASE("playback cells: a table of one row or one column ranks its intervals by the chord of their neighbours") {
  // Straight at 1 mV a step but for 4 mV up at the fourth entry: the entries around it lie 2 mV off their
  // chords and it 4 mV, so the first interval has no bend and is the one left out
  std::vector<double> straight = {0.010, 0.011, 0.012, 0.017, 0.014, 0.015, 0.016};
  auto row = propagation({2}, {0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8}, straight);
  CHECK(cell_twist(row, {0, 0, 0}, 1) == Approx(0));
  CHECK(cell_twist(row, {0, 1, 0}, 1) == Approx(1));
  CHECK(cell_twist(row, {0, 2, 0}, 1) == Approx(2));
  CHECK(cell_twist(row, {0, 5, 0}, 1) == Approx(0));
  auto cells = playback_cells(row, 1, PlaybackSample::ci);
  CHECK(cells == std::vector<TableCell>{{0, 5, 0}, {0, 2, 0}, {0, 3, 0}, {0, 1, 0}, {0, 4, 0}});
  CHECK(cell_point(row, {0, 5, 0}) == std::vector<double>{2, 0.7 + 0.7 * (0.8 - 0.7), 0.004});

  // The same values in ns down one column, against the 2 ps floor of a width
  auto column = propagation({1, 2, 3, 4, 5, 6, 7}, {0.3}, straight);
  column.kind = "propagated_noise_width_high";
  CHECK(cell_twist(column, {3, 0, 0}, 1e-9) == Approx(2));
  cells = playback_cells(column, 1e-9, PlaybackSample::ci);
  CHECK(cells == std::vector<TableCell>{{5, 0, 0}, {2, 0, 0}, {3, 0, 0}, {1, 0, 0}, {4, 0, 0}});
  CHECK(cell_point(column, {5, 0, 0}) == std::vector<double>{6 + 0.3 * (7 - 6), 0.3, 0.004});
  CHECK(playback_cells(column, 1e-9, PlaybackSample::full).size() == 6);
}

TEST_CASE("playback cells: an immunity table of five intervals or fewer is played in every interval") {
  LibertyTable immunity{"noise_immunity_low", "t", {"input_noise_width", "total_output_net_capacitance"},
                        {{1, 2, 4, 8, 16}, {0.004}}, {0.60, 0.55, 0.52, 0.50, 0.49}};
  // The chord at 2 misses by 23.3 mV against 30 mV and bends both intervals around it alike, so the lower
  // one comes first
  auto cells = playback_cells(immunity, 1, PlaybackSample::ci);
  CHECK(cell_twist(immunity, {0, 0}, 1) == Approx((0.6 - 0.08 / 3 - 0.55) / 0.03));
  CHECK(cells == std::vector<TableCell>{{3, 0}, {0, 0}, {1, 0}, {2, 0}});
  CHECK(cell_point(immunity, {3, 0}) == std::vector<double>{8 + 0.3 * 8, 0.004});
  // The first and middle points of today fall in the same place on two entries, and are run once
  immunity.indices[0] = {1, 3};
  immunity.values = {0.6, 0.5};
  CHECK(playback_cells(immunity, 1, PlaybackSample::ci) == std::vector<TableCell>{{0, 0}});
  CHECK(table_points(immunity, 1, PlaybackSample::ci).size() == 3);
}

TEST_CASE("playback cells: a table whose values do not match its index, or are no numbers, is refused") {
  auto table = twisted({1, 2, 4}, {0.2, 0.3, 0.4}, {0, 0, 0}, {{0.001, 0}, {0, 0}});
  auto extra = table;
  extra.values.push_back(0.05);
  auto short_of = table;
  short_of.values.pop_back();
  auto not_a_number = table;
  not_a_number.values[4] = std::nan("");
  for (auto* garbled : {&extra, &short_of, &not_a_number}) {
    CHECK_THROWS_AS(playback_points(*garbled), InputError);
    CHECK_THROWS_AS(playback_cells(*garbled, 1, PlaybackSample::ci), InputError);
    CHECK_THROWS_AS(playback_cells(*garbled, 1, PlaybackSample::full), InputError);
    CHECK_THROWS_AS(cell_twist(*garbled, {0, 0, 0}, 1), InputError);
    CHECK_THROWS_AS(cell_point(*garbled, {0, 0, 0}), InputError);
    CHECK_THROWS_AS(table_points(*garbled, 1, PlaybackSample::ci), InputError);
  }
  auto empty = table;
  empty.indices[1].clear();
  CHECK_THROWS_AS(playback_cells(empty, 1, PlaybackSample::ci), InputError);
  auto single = propagation({1}, {0.2}, {0.01});
  CHECK_THROWS_AS(playback_cells(single, 1, PlaybackSample::ci), InputError);
}
