#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <map>
#include <utility>

#include "spice/session.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double kSupply = 1.2;

// A piecewise-linear waveform sampled at its own corners and at `times`.
std::vector<double> sample(const std::vector<std::pair<double, double>>& corners, const std::vector<double>& times) {
  std::vector<double> values;
  for (double t : times) {
    size_t i = 1;
    while (i + 1 < corners.size() && corners[i].first < t) ++i;
    auto [t0, v0] = corners[i - 1];
    auto [t1, v1] = corners[i];
    values.push_back(v0 + (t - t0) / (t1 - t0) * (v1 - v0));
  }
  return values;
}

struct Waves {
  std::vector<double> time, in, out;
};

// A 100 ps ramp (90 ps from 5 % to 95 %) held for 900 ps, so the return edge
// starts at 1000 ps and the run ends at 2000 ps.
const PulseShape kShape{90 * ps, straight_edge(), straight_edge(), 900 * ps};

Waves waves(const std::vector<std::pair<double, double>>& out) {
  std::vector<std::pair<double, double>> in = {
      {0, 0}, {100 * ps, kSupply}, {1000 * ps, kSupply}, {1100 * ps, 0}, {2000 * ps, 0}};
  Waves w;
  for (auto& corner : in) w.time.push_back(corner.first);
  for (auto& corner : out) w.time.push_back(corner.first);
  std::sort(w.time.begin(), w.time.end());
  w.time.erase(std::unique(w.time.begin(), w.time.end()), w.time.end());
  w.in = sample(in, w.time);
  w.out = sample(out, w.time);
  return w;
}

// Falls from 80 to 180 ps, rises from 1090 to 1290 ps.
Waves inverting() {
  return waves({{0, kSupply}, {80 * ps, kSupply}, {180 * ps, 0}, {1090 * ps, 0}, {1290 * ps, kSupply},
                {2000 * ps, kSupply}});
}

// Rises from 60 to 260 ps, falls from 1040 to 1100 ps.
Waves following() {
  return waves({{0, 0}, {60 * ps, 0}, {260 * ps, kSupply}, {1040 * ps, kSupply}, {1100 * ps, 0}, {2000 * ps, 0}});
}

void check_values(const TimingValues& values, const TimingValues& expected) {
  for (size_t k = 0; k < values.size(); ++k) {
    INFO(kTimingTables[k]);
    CHECK_THAT(values[k], WithinAbs(expected[k], 1e-6 * ps));
  }
}

double softplus(double x) { return x > 30 ? x : std::log1p(std::exp(x)); }

// Every interval middle and cell middle of the tables within 2.5 % or 1 ps of f.
void check_middles(const RefinedTables& refined, const std::function<TimingValues(double, double)>& f) {
  const auto& table = refined.tables[0];
  const auto& xs = table.transitions;
  const auto& ys = table.loads;
  auto check = [&](double x, double y) {
    auto truth = f(x, y);
    for (size_t k = 0; k < truth.size(); ++k) {
      double off = bilinear(refined.tables[k], x, y) - truth[k];
      INFO(kTimingTables[k] << " at " << x << " s, " << y << " F");
      CHECK(std::fabs(off) <= std::max(kMiddleShare * std::fabs(truth[k]), kMiddleSeconds));
    }
  };
  for (size_t i = 0; i < xs.size(); ++i)
    for (size_t j = 0; j < ys.size(); ++j) {
      if (i + 1 < xs.size()) check((xs[i] + xs[i + 1]) / 2, ys[j]);
      if (j + 1 < ys.size()) check(xs[i], (ys[j] + ys[j + 1]) / 2);
      if (i + 1 < xs.size() && j + 1 < ys.size()) check((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2);
    }
}

// The four tables of one delay-like function, each a little different.
std::function<TimingValues(double, double)> four_of(const std::function<double(double, double)>& delay) {
  return [delay](double x, double y) {
    double d = delay(x, y);
    return TimingValues{d, 1.2 * d, 0.8 * d + 2 * ps, 0.5 * d};
  };
}

}  // namespace

// AXES
TEST_CASE("the timing axes at a kit corner, and scaled by the inverter delays below 1 V") {
  LibertyCorner tt{"tt_1p20V_25C", "tt", 1.2, 25, false};
  auto axes = timing_axes(tt, 0, 0);
  std::vector<double> transitions = {0.02e-9, 0.04472e-9, 0.1e-9, 0.2236e-9, 0.5e-9, 1.118e-9, 2.5e-9};
  std::vector<double> loads = {1 * fF, 2.587 * fF, 6.694 * fF, 17.32 * fF, 44.81 * fF, 115.9 * fF, 300 * fF};
  REQUIRE(axes.transitions.size() == 7);
  REQUIRE(axes.loads.size() == 7);
  for (size_t i = 0; i < 7; ++i) {
    CHECK_THAT(axes.transitions[i], WithinRel(transitions[i], 1e-12));
    CHECK_THAT(axes.loads[i], WithinRel(loads[i], 1e-12));
  }

  LibertyCorner low{"ss_0p40V_27C", "ss", 0.4, 27, true};
  auto scaled = timing_axes(low, 35.3e-9, 25e-12);
  CHECK_THAT(scaled.transitions.front(), WithinRel(28.24e-9, 1e-12));
  CHECK_THAT(scaled.transitions[1], WithinRel(63.14e-9, 1e-12));
  CHECK_THAT(scaled.transitions.back(), WithinRel(3530e-9, 1e-12));
  CHECK(scaled.loads == axes.loads);
  CHECK_THROWS_AS(timing_axes(low, 0, 25e-12), InputError);
  CHECK_THROWS_AS(timing_axes(low, 35.3e-9, 0), InputError);
}

// MEASUREMENT
TEST_CASE("delay and transition of both edges of an inverting pulse, by hand") {
  auto w = inverting();
  // Input 50 % at 50 and 1050 ps; output 50 % at 130 and 1190 ps, 5 % to 95 % in 90 and 180 ps.
  check_values(measure_pulse(w.time, w.in, w.out, kSupply, kShape, true), {140 * ps, 80 * ps, 180 * ps, 90 * ps});
  auto fall = measure_edge(w.time, w.in, w.out, kSupply, 0, kShape.back(), true, false);
  CHECK_THAT(fall.delay, WithinAbs(80 * ps, 1e-6 * ps));
  CHECK_THAT(fall.transition, WithinAbs(90 * ps, 1e-6 * ps));
}

TEST_CASE("delay and transition of both edges of a non-inverting pulse, by hand") {
  auto w = following();
  // Output 50 % at 160 and 1070 ps, 5 % to 95 % in 180 and 54 ps.
  check_values(measure_pulse(w.time, w.in, w.out, kSupply, kShape, false), {110 * ps, 20 * ps, 180 * ps, 54 * ps});
}

TEST_CASE("an output that crosses its 50 % before the input's gives a negative delay") {
  auto w = waves({{0, kSupply}, {10 * ps, kSupply}, {60 * ps, 0}, {1000 * ps, 0}, {1020 * ps, kSupply},
                  {2000 * ps, kSupply}});
  // Output 50 % at 35 and 1010 ps against the input's 50 and 1050 ps.
  check_values(measure_pulse(w.time, w.in, w.out, kSupply, kShape, true), {-40 * ps, -15 * ps, 18 * ps, 45 * ps});
}

TEST_CASE("a missing or repeated crossing fails the edge") {
  auto w = inverting();
  // An output that never moves
  auto stuck = waves({{0, kSupply}, {2000 * ps, kSupply}});
  CHECK_THROWS_AS(measure_edge(stuck.time, stuck.in, stuck.out, kSupply, 0, kShape.back(), true, false), PointError);
  // Measured as the wrong sense
  CHECK_THROWS_AS(measure_edge(w.time, w.in, w.out, kSupply, 0, kShape.back(), true, true), PointError);
  CHECK_THROWS_AS(measure_pulse(w.time, w.in, w.out, kSupply, kShape, false), PointError);
  // Down through 5 %, back above 50 % and down again
  auto bounce = waves({{0, kSupply}, {80 * ps, kSupply}, {130 * ps, 0.05}, {180 * ps, 0.8}, {250 * ps, 0},
                       {1090 * ps, 0}, {1290 * ps, kSupply}, {2000 * ps, kSupply}});
  CHECK_THROWS_AS(measure_pulse(bounce.time, bounce.in, bounce.out, kSupply, kShape, true), PointError);
  // An input that never reaches half the supply
  auto flat = w;
  for (auto& v : flat.in) v = std::min(v, 0.5);
  CHECK_THROWS_AS(measure_edge(flat.time, flat.in, flat.out, kSupply, 0, kShape.back(), true, false), PointError);
}

TEST_CASE("an output that has not settled fails the pulse, just past the limit and not short of it") {
  double limit = kOutputSettleShare * kSupply;
  auto before_return = [&](double off) {
    return waves({{0, kSupply}, {80 * ps, kSupply}, {180 * ps, off}, {1000 * ps, off}, {1090 * ps, 0},
                  {1290 * ps, kSupply}, {2000 * ps, kSupply}});
  };
  auto slow = before_return(1.05 * limit);
  CHECK(!pulse_settled(slow.time, slow.out, kSupply, kShape, true));
  CHECK_THROWS_AS(measure_pulse(slow.time, slow.in, slow.out, kSupply, kShape, true), PointError);
  auto close = before_return(0.95 * limit);
  CHECK(pulse_settled(close.time, close.out, kSupply, kShape, true));
  CHECK_NOTHROW(measure_pulse(close.time, close.in, close.out, kSupply, kShape, true));

  auto at_end = [&](double off) {
    return waves({{0, kSupply}, {80 * ps, kSupply}, {180 * ps, 0}, {1090 * ps, 0}, {1290 * ps, kSupply - 0.05},
                  {2000 * ps, kSupply - off}});
  };
  auto creeping = at_end(1.05 * limit);
  CHECK(!pulse_settled(creeping.time, creeping.out, kSupply, kShape, true));
  CHECK_THROWS_AS(measure_pulse(creeping.time, creeping.in, creeping.out, kSupply, kShape, true), PointError);
  auto arrived = at_end(0.95 * limit);
  CHECK(pulse_settled(arrived.time, arrived.out, kSupply, kShape, true));

  // An output that starts off its rail
  auto off_rail = waves({{0, kSupply - 2 * limit}, {80 * ps, kSupply}, {180 * ps, 0}, {1090 * ps, 0},
                         {1290 * ps, kSupply}, {2000 * ps, kSupply}});
  CHECK_THROWS_AS(measure_pulse(off_rail.time, off_rail.in, off_rail.out, kSupply, kShape, true), PointError);
}

TEST_CASE("the input pulse is checked for its levels, edge times and ramp time") {
  auto w = inverting();
  CHECK_NOTHROW(check_pulse_input(w.time, w.in, kSupply, kShape, "in_a"));
  // A ramp of 101 ps
  std::vector<std::pair<double, double>> longer = {
      {0, 0}, {101 * ps, kSupply}, {1000 * ps, kSupply}, {1101 * ps, 0}, {2000 * ps, 0}};
  CHECK_THROWS_AS(check_pulse_input(w.time, sample(longer, w.time), kSupply, kShape, "in_a"), PointError);
  // A top of 1.1 V
  auto low = w.in;
  for (auto& v : low) v *= 1.1 / kSupply;
  CHECK_THROWS_AS(check_pulse_input(w.time, low, kSupply, kShape, "in_a"), PointError);
  // The return edge 10 ps late
  std::vector<std::pair<double, double>> late = {
      {0, 0}, {100 * ps, kSupply}, {1010 * ps, kSupply}, {1110 * ps, 0}, {2000 * ps, 0}};
  CHECK_THROWS_AS(check_pulse_input(w.time, sample(late, w.time), kSupply, kShape, "in_a"), PointError);
}

// INTERPOLATION
TEST_CASE("bilinear lookup off the grid in both axes, in the last interval and on the grid") {
  TimingTable table;
  table.transitions = {10 * ps, 30 * ps, 70 * ps};
  table.loads = {1 * fF, 2 * fF, 5 * fF};
  table.values = {{10 * ps, 14 * ps, 30 * ps}, {20 * ps, 26 * ps, 45 * ps}, {40 * ps, 49 * ps, 80 * ps}};
  // u = 0.5, v = 0.25 in the first cell: 0.375 * 10 + 0.125 * 14 + 0.375 * 20 + 0.125 * 26
  CHECK_THAT(bilinear(table, 20 * ps, 1.25 * fF), WithinAbs(16.25 * ps, 1e-9 * ps));
  // u = 0.75, v = 0.8 in the last cell: 0.05 * 26 + 0.2 * 45 + 0.15 * 49 + 0.6 * 80
  CHECK_THAT(bilinear(table, 60 * ps, 4.4 * fF), WithinAbs(65.65 * ps, 1e-9 * ps));
  // The last load, halfway along the last transition interval
  CHECK_THAT(bilinear(table, 50 * ps, 5 * fF), WithinAbs(62.5 * ps, 1e-9 * ps));
  // The last transition, a third along the first load interval
  CHECK_THAT(bilinear(table, 70 * ps, (1 + 1.0 / 3) * fF), WithinAbs(43 * ps, 1e-9 * ps));
  CHECK_THAT(bilinear(table, 30 * ps, 2 * fF), WithinAbs(26 * ps, 1e-9 * ps));
  CHECK_THAT(bilinear(table, 70 * ps, 5 * fF), WithinAbs(80 * ps, 1e-9 * ps));

  CHECK_THROWS_AS(bilinear(table, 71 * ps, 2 * fF), InputError);
  CHECK_THROWS_AS(bilinear(table, 20 * ps, 0.9 * fF), InputError);
  table.values[1].pop_back();
  CHECK_THROWS_AS(bilinear(table, 20 * ps, 2 * fF), InputError);
}

TEST_CASE("a bend in the transition gives that axis points and the loads none") {
  LibertyCorner tt{"tt_1p20V_25C", "tt", 1.2, 25, false};
  auto axes = timing_axes(tt, 0, 0);
  auto f = four_of([](double t, double c) {
    return 50 * ps + 4e3 * c + 0.1 * t + 0.05e-9 * softplus((t - 0.7e-9) / 0.1e-9);
  });
  std::map<std::pair<double, double>, int> calls;
  auto refined = refine_timing_tables(axes, [&](double t, double c) {
    ++calls[{t, c}];
    return f(t, c);
  });
  CHECK(refined.miss.empty());
  CHECK(refined.added_loads == 0);
  CHECK(refined.added_transitions == 2);
  const auto& transitions = refined.tables[0].transitions;
  REQUIRE(transitions.size() == 9);
  CHECK_THAT(transitions[5], WithinRel((0.5e-9 + 0.809e-9) / 2, 1e-12));
  CHECK_THAT(transitions[6], WithinRel((0.5e-9 + 1.118e-9) / 2, 1e-12));
  CHECK(refined.tables[3].loads == axes.loads);
  CHECK(refined.points == static_cast<int>(calls.size()));
  for (auto& [point, count] : calls) CHECK(count == 1);
  check_middles(refined, f);
}

TEST_CASE("a bend in the load on a coarse load axis gives that axis points and the transitions none") {
  TimingAxes coarse{{0.02e-9, 0.2e-9, 2.5e-9}, {1 * fF, 30 * fF, 300 * fF}};
  auto f = four_of([](double t, double c) {
    return 30 * ps + 0.2 * t + 1e3 * c + 2e3 * 20 * fF * softplus((c - 100 * fF) / (20 * fF));
  });
  auto refined = refine_timing_tables(coarse, f);
  CHECK(refined.miss.empty());
  CHECK(refined.added_transitions == 0);
  CHECK(refined.added_loads == 4);
  std::vector<double> loads = {1 * fF, 30 * fF, 63.75 * fF, 97.5 * fF, 131.25 * fF, 165 * fF, 300 * fF};
  REQUIRE(refined.tables[1].loads.size() == loads.size());
  for (size_t j = 0; j < loads.size(); ++j) CHECK_THAT(refined.tables[1].loads[j], WithinRel(loads[j], 1e-12));
  check_middles(refined, f);
}

TEST_CASE("a table that still misses after the allowed points fails with its measured error") {
  LibertyCorner tt{"tt_1p20V_25C", "tt", 1.2, 25, false};
  auto f = four_of([](double t, double c) {
    return 50 * ps + 4e3 * c + 0.1 * t + 0.05e-9 * softplus((t - 0.7e-9) / 0.1e-9);
  });
  auto once = refine_timing_tables(timing_axes(tt, 0, 0), f, 1);
  CHECK(once.added_transitions == 1);
  REQUIRE(!once.miss.empty());
  CHECK(once.miss.find("off by") != std::string::npos);
  auto none = refine_timing_tables(timing_axes(tt, 0, 0), f, 0);
  CHECK(none.added_transitions == 0);
  CHECK(!none.miss.empty());

  CHECK_THROWS_AS(refine_timing_tables({{1 * ps}, {1 * fF, 2 * fF}}, f), InputError);
  CHECK_THROWS_AS(refine_timing_tables({{2 * ps, 1 * ps}, {1 * fF, 2 * fF}}, f), InputError);
}

TEST_CASE("when more intervals miss than an axis may gain, the worst gets the point, in either order") {
  LibertyCorner tt{"tt_1p20V_25C", "tt", 1.2, 25, false};
  auto two_bends = [](double high_bend) {
    return four_of([high_bend](double t, double c) {
      return 50 * ps + 4e3 * c + 0.1 * t + high_bend * softplus((t - 0.7e-9) / 0.1e-9) +
             0.02e-9 * softplus((t - 0.15e-9) / 0.03e-9);
    });
  };
  auto has = [](const std::vector<double>& axis, double value) {
    return std::any_of(axis.begin(), axis.end(), [&](double entry) { return std::fabs(entry / value - 1) < 1e-12; });
  };
  double low_middle = (0.1e-9 + 0.2236e-9) / 2;
  double high_middle = (0.5e-9 + 1.118e-9) / 2;

  // The bend at 0.15 ns misses by 4.0 times the bound, the one at 0.7 ns by 2.4
  auto low_worse = refine_timing_tables(timing_axes(tt, 0, 0), two_bends(0.05e-9), 1);
  CHECK(low_worse.added_transitions == 1);
  CHECK(has(low_worse.tables[0].transitions, low_middle));
  CHECK(!has(low_worse.tables[0].transitions, high_middle));
  CHECK(!low_worse.miss.empty());

  // With the bend at 0.7 ns doubled, it misses by 4.9 times
  auto high_worse = refine_timing_tables(timing_axes(tt, 0, 0), two_bends(0.1e-9), 1);
  CHECK(high_worse.added_transitions == 1);
  CHECK(has(high_worse.tables[0].transitions, high_middle));
  CHECK(!has(high_worse.tables[0].transitions, low_middle));
  CHECK(!high_worse.miss.empty());

  auto enough = refine_timing_tables(timing_axes(tt, 0, 0), two_bends(0.05e-9));
  CHECK(enough.miss.empty());
  CHECK(enough.added_transitions == 4);
  CHECK(enough.added_loads == 0);
}
