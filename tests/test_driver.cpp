#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/session.h"
#include "liberty_cases.h"
#include "study/driver.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;
using Catch::Approx;

namespace {

constexpr double ns = 1e-9;

// Samples of a waveform through its corners, every 1 ps
struct Samples {
  std::vector<double> time, v;
};

Samples through(const std::vector<std::pair<double, double>>& corners) {
  Samples samples;
  for (size_t i = 0; i + 1 < corners.size(); ++i) {
    auto [t0, v0] = corners[i];
    auto [t1, v1] = corners[i + 1];
    int steps = static_cast<int>(std::lround((t1 - t0) / 1e-12));
    for (int k = 0; k < steps; ++k) {
      samples.time.push_back(t0 + k * 1e-12);
      samples.v.push_back(v0 + (v1 - v0) * k / steps);
    }
  }
  samples.time.push_back(corners.back().first);
  samples.v.push_back(corners.back().second);
  return samples;
}

size_t at_share(const EdgeShape& shape, double share) {
  for (size_t i = 0; i < shape.shares.size(); ++i)
    if (shape.shares[i] == share) return i;
  FAIL("no share " << share);
  return 0;
}

}  // namespace

// EDGE SHAPES

TEST_CASE("the straight edge is a ramp of 1 / 0.9 of its 5 % to 95 % time") {
  auto ramp = straight_edge();
  CHECK_NOTHROW(check_edge_shape(ramp, "ramp"));
  CHECK(ramp.length() == Approx(1 / 0.9));
  CHECK(ramp.time_at(0.5) == Approx(0.5 / 0.9));
  // Off the points, in the last interval
  CHECK(ramp.time_at(0.97) == Approx(0.97 / 0.9));
  CHECK_THROWS_AS(ramp.time_at(1.01), InputError);
  CHECK_THROWS_AS(ramp.time_at(-0.01), InputError);
}

TEST_CASE("an edge shape off its form fails") {
  EdgeShape good{{0, 0.05, 0.5, 0.95, 1}, {0, 0.5, 1, 1.5, 2.5}};
  CHECK_NOTHROW(check_edge_shape(good, "good"));
  // A 5 % to 95 % time just past 1e-6 off 1, and just inside it
  auto wide = good;
  wide.times[3] = 1.5 + 2e-6;
  wide.times[4] = 2.5 + 2e-6;
  CHECK_THROWS_AS(check_edge_shape(wide, "wide"), InputError);
  wide.times[3] = 1.5 + 5e-7;
  CHECK_NOTHROW(check_edge_shape(wide, "wide"));
  auto late_start = good;
  late_start.times[0] = 0.1;
  CHECK_THROWS_AS(check_edge_shape(late_start, "late"), InputError);
  auto falling_times = good;
  falling_times.times[4] = 1.4;
  CHECK_THROWS_AS(check_edge_shape(falling_times, "falling"), InputError);
  auto no_half = good;
  no_half.shares[2] = 0.55;
  CHECK_THROWS_AS(check_edge_shape(no_half, "no half"), InputError);
  auto short_top = good;
  short_top.shares[4] = 0.99;
  CHECK_THROWS_AS(check_edge_shape(short_top, "short"), InputError);
  auto ragged = good;
  ragged.times.pop_back();
  CHECK_THROWS_AS(check_edge_shape(ragged, "ragged"), InputError);
  CHECK_THROWS_AS(check_edge_shape(EdgeShape{}, "empty"), InputError);
}

// NORMALISED EDGES

TEST_CASE("a straight rising edge normalises to the straight shape") {
  // 0 to 1 V from 1 ns to 2 ns: share s at 1 + s ns, the ends at 0.1 % and 99.9 %
  auto edge = through({{0, 0}, {1 * ns, 0}, {2 * ns, 1}, {3 * ns, 1}});
  auto shape = normalised_edge(edge.time, edge.v, 0, 3 * ns, true, "ramp");
  CHECK(shape.shares == kDriverShares);
  CHECK(shape.times.front() == 0);
  CHECK(shape.time_at(0.5) == Approx((0.5 - 0.001) / 0.9).epsilon(1e-4));
  CHECK(shape.length() == Approx(0.998 / 0.9).epsilon(1e-4));
  CHECK(shape.time_at(0.95) - shape.time_at(0.05) == Approx(1));
}

TEST_CASE("a slow tail lengthens the slew and the shape, and a falling edge is read down") {
  // Falls from 1 V: 1 to 0.2 V over 0.6 ns, then 0.2 V to 0 over 1.2 ns
  auto edge = through({{0, 1}, {1 * ns, 1}, {1.6 * ns, 0.2}, {2.8 * ns, 0}, {4 * ns, 0}});
  auto shape = normalised_edge(edge.time, edge.v, 0, 4 * ns, false, "tail");
  // 5 % of the fall at 1.0375 ns, 95 % in the tail at 2.5 ns, so the unit is
  // 1.4625 ns; 99.9 % at 1.6 + 1.2 * 0.199 / 0.2 ns
  double start = 1 * ns + 0.6 * ns * 0.001 / 0.8;
  CHECK(shape.time_at(0.95) - shape.time_at(0.05) == Approx(1));
  CHECK(shape.times[at_share(shape, 0.95)] == Approx((2.5 * ns - start) / (1.4625 * ns)).epsilon(1e-3));
  CHECK(shape.times[at_share(shape, 0.5)] == Approx((1.375 * ns - start) / (1.4625 * ns)).epsilon(1e-3));
  CHECK(shape.length() == Approx((1.6 * ns + 1.2 * ns * 0.199 / 0.2 - start) / (1.4625 * ns)).epsilon(1e-3));
  CHECK_THROWS_AS(normalised_edge(edge.time, edge.v, 0, 4 * ns, true, "tail"), PointError);
}

TEST_CASE("a bump before the edge leaves the shares below half their last crossing") {
  // Up to 30 % and back to 0 before the edge proper from 2 ns to 3 ns
  auto bump = through({{0, 0}, {0.5 * ns, 0.3}, {1 * ns, 0}, {2 * ns, 0}, {3 * ns, 1}, {4 * ns, 1}});
  auto clean = through({{0, 0}, {2 * ns, 0}, {3 * ns, 1}, {4 * ns, 1}});
  auto bumped = normalised_edge(bump.time, bump.v, 0, 4 * ns, true, "bump");
  auto plain = normalised_edge(clean.time, clean.v, 0, 4 * ns, true, "clean");
  CHECK(shape_distance(bumped, plain) < 1e-6);
}

TEST_CASE("an edge with no single half crossing, or short samples, fails") {
  auto twice = through({{0, 0}, {1 * ns, 1}, {2 * ns, 0.2}, {3 * ns, 1}, {4 * ns, 1}});
  CHECK_THROWS_AS(normalised_edge(twice.time, twice.v, 0, 4 * ns, true, "twice"), PointError);
  auto flat = through({{0, 0}, {4 * ns, 0}});
  CHECK_THROWS_AS(normalised_edge(flat.time, flat.v, 0, 4 * ns, true, "flat"), PointError);
  CHECK_THROWS_AS(normalised_edge({0, 1e-9}, {0, 1}, 0, 1e-9, true, "short"), PointError);
  CHECK_THROWS_AS(normalised_edge({0, 1e-9, 2e-9}, {0, 1}, 0, 2e-9, true, "ragged"), PointError);
}

TEST_CASE("the distance of two shapes is their largest difference, in either order") {
  EdgeShape one{{0, 0.05, 0.5, 0.95, 1}, {0, 0.5, 1, 1.5, 2.5}};
  EdgeShape other{{0, 0.05, 0.5, 0.95, 1}, {0, 0.6, 1, 1.5, 2.2}};
  CHECK(shape_distance(one, other) == Approx(0.3));
  CHECK(shape_distance(other, one) == Approx(0.3));
  auto near_end = other;
  near_end.times = {0, 0.9, 1, 1.5, 2.4};
  CHECK(shape_distance(one, near_end) == Approx(0.4));
  EdgeShape coarse{{0, 0.5, 1}, {0, 1, 2}};
  CHECK_THROWS_AS(shape_distance(one, coarse), InputError);
}

// THE PULSE OF A TIMING POINT

TEST_CASE("a pulse's two PWL sources carry its edges in their own shapes") {
  PulseShape shape{60e-12, {{0, 0.05, 0.5, 0.95, 1}, {0, 0.5, 1, 1.5, 2.5}},
                   {{0, 0.05, 0.5, 0.95, 1}, {0, 0.25, 0.75, 1.25, 2}}, 900e-12};
  // The rise lasts 150 ps, so the fall starts at 1050 ps and, 120 ps long, the run ends at 2070 ps
  CHECK(shape.ramp() == Approx(150e-12));
  CHECK(shape.back() == Approx(1050e-12));
  CHECK(shape.stop() == Approx(2070e-12));
  CHECK(rising_pwl(shape, 1.2) == "0 0 3e-11 0.06 6e-11 0.6 9e-11 1.14 1.5e-10 1.2 2.07e-09 1.2");
  CHECK(falling_pwl(shape, 1.2) ==
        "0 0 1.05e-09 -0 1.065e-09 -0.06 1.095e-09 -0.6 1.125e-09 -1.14 1.17e-09 -1.2 2.07e-09 -1.2");
  auto bad = shape;
  bad.fall.times[0] = 0.1;
  CHECK_THROWS_AS(falling_pwl(bad, 1.2), InputError);
}

// THE LIBRARY'S DRIVER WAVEFORM

TEST_CASE("the written driver waveform reads back as the shapes it was written from") {
  std::string text = write_liberty(hand_library());
  auto view = read_liberty_view(text, "hand");
  auto driver = view_driver_edges(view, 0.1e-9, "hand");
  auto hand = hand_driver();
  CHECK(shape_distance(driver.rise, hand.rise) < 1e-9);
  CHECK(shape_distance(driver.fall, hand.fall) < 1e-9);
  CHECK(shape_distance(driver.rise, driver.fall) > 0.2);
}

TEST_CASE("a library of timing tables without its driver waveform fails the writer") {
  Library library = hand_library();
  library.driver = {};
  CHECK_THROWS_WITH(write_liberty(library), Catch::Matchers::ContainsSubstring("no driver waveform"));
  library = hand_library();
  library.driver.transitions = {0.5e-9, 0.02e-9};
  CHECK_THROWS_AS(write_liberty(library), InputError);
  library = hand_library();
  library.driver.fall.shares = {0, 0.05, 0.5, 0.95, 1.0};
  library.driver.fall.times = {0, 0.3, 1, 1.3, 2};
  library.driver.fall.shares[1] = 0.21;
  CHECK_THROWS_AS(write_liberty(library), InputError);
}

TEST_CASE("each edge takes the row of its waveform nearest the transition, the first on a tie") {
  const std::string head = R"(library (rows) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (wave) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 3");
    index_2 ("0, 0.05, 0.5, 0.95, 1");
  }
  normalized_driver_waveform (wave) {
    driver_waveform_name : "up";
    values ("0, 1, 2, 3, 5", "0, 3, 6, 9, 12");
  }
  normalized_driver_waveform (wave) {
    driver_waveform_name : "down";
    values ("0, 0.5, 1, 1.5, 2", "0, 2, 3, 4, 8");
  }
)";
  auto cell = [](const std::string& name, const std::string& rise, const std::string& fall) {
    return "  cell (" + name + ") {\n    driver_waveform_rise : \"" + rise + "\";\n    driver_waveform_fall : \"" +
           fall + "\";\n  }\n";
  };
  auto view = read_liberty_view(head + cell("one", "up", "down") + cell("two", "up", "down") + "}\n", "rows");
  // 5 % to 95 % is 2 time units in each first row, 6 and 2 in the second rows
  auto low = view_driver_edges(view, 1.9e-9, "rows");
  CHECK(low.rise.times == std::vector<double>{0, 0.5, 1, 1.5, 2.5});
  CHECK(low.fall.times == std::vector<double>{0, 0.5, 1, 1.5, 2});
  auto high = view_driver_edges(view, 2.1e-9, "rows");
  CHECK(high.rise.times == std::vector<double>{0, 0.5, 1, 1.5, 2});
  CHECK(high.fall.times == std::vector<double>{0, 1, 1.5, 2, 4});
  auto tie = view_driver_edges(view, 2e-9, "rows");
  CHECK(tie.rise.times == low.rise.times);

  auto unlike = read_liberty_view(head + cell("one", "up", "down") + cell("two", "down", "up") + "}\n", "rows");
  CHECK_THROWS_AS(view_driver_edges(unlike, 1e-9, "rows"), InputError);
  CHECK_THROWS_AS(read_liberty_view(head + cell("one", "up", "sideways") + "}\n", "rows"), InputError);
  auto none = read_liberty_view(head + "  cell (one) {\n  }\n}\n", "rows");
  auto straight = view_driver_edges(none, 1e-9, "rows");
  CHECK(straight.rise.times == straight_edge().times);
  CHECK(straight.fall.times == straight_edge().times);
}

TEST_CASE("the driver waveform's TOML reads back whole, and a garbled one fails") {
  make_dirs("build/test-driver");
  auto hand = hand_driver();
  write_driver_waveform("build/test-driver/driver.toml", hand);
  auto back = read_driver_waveform("build/test-driver/driver.toml");
  CHECK(back.transitions == hand.transitions);
  CHECK(back.rise.times == hand.rise.times);
  CHECK(back.fall.times == hand.fall.times);
  write_file_atomic("build/test-driver/garbled.toml", "transitions = [1e-11]\n[rise]\nshares = [0, 0.5, 1]\n");
  CHECK_THROWS_AS(read_driver_waveform("build/test-driver/garbled.toml"), InputError);
  CHECK_THROWS_AS(read_driver_waveform("build/test-driver/missing.toml"), InputError);
}
