#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <limits>

#include "spice/session.h"
#include "extract/waveform.h"
#include "study/pins.h"

using namespace nadir;
using Catch::Approx;

TEST_CASE("charge integral takes each interval's end value, off the samples at either end") {
  std::vector<double> time = {0, 1, 3, 4};
  std::vector<double> current = {5, 1, 2, 3};
  CHECK(integrate(time, current, 0, 4) == 8);
  CHECK(integrate(time, current, 0.5, 3.5) == 6);
  CHECK(integrate(time, current, 3.25, 3.75) == 1.5);
  CHECK(integrate(time, current, 2, 2) == 0);
}

TEST_CASE("with backward Euler currents the integral is the change of charge at any step") {
  std::vector<double> time = {0, 1e-12, 3e-12, 3.5e-12, 10e-12, 40e-12};
  std::vector<double> charge = {0, 2e-15, 5e-15, 4e-15, 7e-15, 7.5e-15};
  std::vector<double> current = {1e-6};
  for (size_t i = 1; i < time.size(); ++i) current.push_back((charge[i] - charge[i - 1]) / (time[i] - time[i - 1]));
  CHECK(std::fabs(integrate(time, current, 0, 40e-12) - 7.5e-15) < 1e-28);
  CHECK(std::fabs(integrate(time, current, 3e-12, 10e-12) - 2e-15) < 1e-28);
}

TEST_CASE("a charge integral outside its samples or over garbled samples fails") {
  std::vector<double> time = {0, 1, 3, 4};
  std::vector<double> current = {5, 1, 2, 3};
  CHECK_NOTHROW(integrate(time, current, 0, 4 + 1e-9));
  CHECK_THROWS_AS(integrate(time, current, -1e-8, 4), PointError);
  CHECK_THROWS_AS(integrate(time, current, 0, 4 + 1e-7), PointError);
  CHECK_THROWS_AS(integrate(time, current, 3, 2), PointError);
  CHECK_THROWS_AS(integrate(time, {5, 1, 2}, 0, 3), PointError);
  CHECK_THROWS_AS(integrate({0}, {1}, 0, 0), PointError);
}

TEST_CASE("an edge has settled with its output within 1 mV of its rail, and not just past it") {
  EdgeCharge edge{3e-15, 1e-18, 1e-3};
  CHECK(edge_unsettled(edge).empty());
  edge.output_deviation = std::nextafter(1e-3, 1.0);
  CHECK_FALSE(edge_unsettled(edge).empty());
  edge = {std::nan(""), 1e-18, 0};
  CHECK_FALSE(edge_unsettled(edge).empty());
  edge = {3e-15, 1e-18, std::numeric_limits<double>::infinity()};
  CHECK_FALSE(edge_unsettled(edge).empty());
}

TEST_CASE("the output's first crossing of half the supply is interpolated, in its own sense and window") {
  std::vector<double> time = {0, 1, 2, 3, 4, 5};
  std::vector<double> out = {1.2, 1.0, 0.4, 0.8, 0.2, 0.0};
  // Falling through 0.6 between 1 and 2: 1 + 0.4 / 0.6
  CHECK(first_crossing(time, out, 0.6, false, 0, 5) == Approx(1 + 0.4 / 0.6));
  // The rise back through 0.6 between 2 and 3, and the second fall after it
  CHECK(first_crossing(time, out, 0.6, true, 0, 5) == Approx(2.5));
  CHECK(first_crossing(time, out, 0.6, false, 2.5, 5) == Approx(3 + 0.2 / 0.6));
  // A crossing just before the window's start is not taken, nor one just after its end
  CHECK(first_crossing(time, out, 0.6, false, 1.7, 3.5) == Approx(3 + 0.2 / 0.6));
  CHECK_THROWS_AS(first_crossing(time, out, 0.6, false, 1.7, 3.3), PointError);
  CHECK_THROWS_AS(first_crossing(time, out, 1.5, true, 0, 5), PointError);
  CHECK_THROWS_AS(first_crossing(time, {1.2, 1.0}, 0.6, false, 0, 5), PointError);
}

TEST_CASE("a level between samples is interpolated, and one outside them fails") {
  std::vector<double> time = {0, 1, 3};
  std::vector<double> values = {0, 1.2, 0.6};
  CHECK(value_at(time, values, 0.5) == Approx(0.6));
  CHECK(value_at(time, values, 2) == Approx(0.9));
  CHECK(value_at(time, values, 3) == Approx(0.6));
  CHECK_THROWS_AS(value_at(time, values, 3.5), PointError);
  CHECK_THROWS_AS(value_at(time, values, -0.1), PointError);
  CHECK_THROWS_AS(value_at(time, {0, 1}, 0.5), PointError);
}
