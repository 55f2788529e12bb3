#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cmath>

#include "extract/threshold.h"

using namespace nadir;

namespace {

Sweep grid(double step, double last) {
  Sweep sweep;
  size_t points = static_cast<size_t>(std::llround(last / step)) + 1;
  for (size_t i = 0; i < points; ++i) sweep.vgs.push_back(i * step);
  return sweep;
}

// ID = I1 * 10^((V - V1) / S): exact under log interpolation.
Sweep exponential(double i1, double v1, double slope_v_per_decade) {
  Sweep sweep = grid(0.002, 1.2);
  for (double v : sweep.vgs) sweep.id.push_back(i1 * std::pow(10.0, (v - v1) / slope_v_per_decade));
  return sweep;
}

// Cubic with its gm peak at A: ID = I0 + c (V - A) - c (V - A)^3 / (3 D^2).
Sweep cubic(double a, double i0, double c, double d) {
  Sweep sweep = grid(0.002, 1.2);
  for (double v : sweep.vgs) sweep.id.push_back(i0 + c * (v - a) - c * std::pow(v - a, 3) / (3 * d * d));
  return sweep;
}

}  // namespace

TEST_CASE("Vth_lin by hand: tangent at peak gm less VDS/2") {
  // Peak gm at 0.6 V with gm = 100 uS and ID = 10 uA there, so the tangent
  // meets zero at 0.6 - 0.1 = 0.5 V, and VDS/2 = 25 mV comes off.
  auto sweep = cubic(0.6, 10e-6, 100e-6, 0.5);
  auto vth = vth_linear(sweep, 0.05);
  REQUIRE(vth.present());
  CHECK(*vth.value == Catch::Approx(0.475).margin(1e-6));
}

TEST_CASE("Vth_lin is absent when the gm peak sits at a sweep end") {
  Sweep sweep = grid(0.002, 1.2);
  for (double v : sweep.vgs) sweep.id.push_back(1e-6 * v * v);  // gm rises to the last sample
  auto vth = vth_linear(sweep, 0.05);
  CHECK_FALSE(vth.present());
  CHECK(vth.reason == "gm peak at sweep end");
}

TEST_CASE("peak gm picks the greater of two unequal peaks in either order") {
  Sweep sweep = grid(0.002, 1.2);
  auto bump = [](double v, double at, double height) { return height * std::exp(-std::pow((v - at) / 0.05, 2)); };
  // ID is the integral of gm; build it from two gm bumps by summation.
  for (bool larger_first : {true, false}) {
    double first = larger_first ? 2e-6 : 1e-6;
    double second = larger_first ? 1e-6 : 2e-6;
    sweep.id.clear();
    double id = 0;
    for (double v : sweep.vgs) {
      id += 0.002 * (bump(v, 0.4, first) + bump(v, 0.8, second));
      sweep.id.push_back(id);
    }
    auto peak = peak_gm(sweep);
    REQUIRE(peak);
    CHECK(sweep.vgs[peak->index] == Catch::Approx(larger_first ? 0.4 : 0.8).margin(0.003));
  }
}

TEST_CASE("Vth_cc interpolates in log |ID| off the grid") {
  // 1 nA at 0.3 V and 80 mV/decade: 569.23 nA is reached at 0.3 + 0.08 log10(569.23).
  auto sweep = exponential(1e-9, 0.3, 0.08);
  double target = 100e-9 * 0.74 / 0.13;
  auto vth = vth_constant_current(sweep, target);
  REQUIRE(vth.present());
  double expected = 0.3 + 0.08 * std::log10(target / 1e-9);
  CHECK(std::fmod(expected, 0.002) > 1e-4);  // the answer lies between samples
  CHECK(*vth.value == Catch::Approx(expected).margin(1e-9));
}

TEST_CASE("Vth_cc found in the last interval of the sweep") {
  auto sweep = exponential(1e-9, 0.0, 0.2);  // 10^(1.2 / 0.2) nA = 1 mA at the supply
  double target = 1e-3 * std::pow(10.0, -0.001 / 0.2);  // 1 mV below the last sample
  auto vth = vth_constant_current(sweep, target);
  REQUIRE(vth.present());
  CHECK(*vth.value == Catch::Approx(1.199).margin(1e-9));
  CHECK(*vth.value > sweep.vgs[sweep.vgs.size() - 2]);
}

TEST_CASE("Vth_cc absent when the current never reaches the target") {
  auto sweep = exponential(1e-15, 0.3, 0.5);
  auto vth = vth_constant_current(sweep, 1e-6);
  CHECK_FALSE(vth.present());
  CHECK(vth.reason == "current never reaches target");
}

TEST_CASE("Vth_cc absent when the criterion is met at the first sample") {
  auto sweep = exponential(1e-6, 0.0, 0.1);
  auto vth = vth_constant_current(sweep, 1e-6);
  CHECK_FALSE(vth.present());
  CHECK(vth.reason == "criterion met at first sample");
}

TEST_CASE("Vth_cc leakage limit of 1 % at VGS = 0, either side of the limit") {
  double target = 1e-6;
  auto just_over = exponential(1.0001e-8, 0.0, 0.1);
  auto just_under = exponential(0.9999e-8, 0.0, 0.1);
  auto over = vth_constant_current(just_over, target);
  auto under = vth_constant_current(just_under, target);
  CHECK_FALSE(over.present());
  CHECK(over.reason == "leakage at VGS = 0 above 1 % of target");
  REQUIRE(under.present());
  CHECK(*under.value == Catch::Approx(0.1 * std::log10(target / 0.9999e-8)).margin(1e-9));
}

TEST_CASE("Vth_cc rejects a garbled sweep") {
  Sweep sweep = grid(0.002, 1.2);
  sweep.id.assign(3, 1e-9);
  CHECK_FALSE(vth_constant_current(sweep, 1e-6).present());
  CHECK_FALSE(vth_linear(Sweep{}, 0.05).present());
}

namespace {

// A sweep built from its current steps: the first steps are given, and every
// later step is a small constant, so gm is set by hand near the first end.
Sweep from_steps(const std::vector<double>& first_steps) {
  Sweep sweep = grid(0.002, 1.2);
  double id = 1e-9;
  for (size_t i = 0; i < sweep.vgs.size(); ++i) {
    if (i > 0) id += i <= first_steps.size() ? first_steps[i - 1] : 0.1e-9;
    sweep.id.push_back(id);
  }
  return sweep;
}

}  // namespace

TEST_CASE("Vth_lin with the gm peak at the first interior sample is absent, one sample further in is present") {
  // gm[i] = (step i + step i+1) / 2 dV: steps 3, 2, 1 nA give gm 5, 3 nA / 4 mV at i = 1, 2.
  auto at_first = from_steps({3e-9, 2e-9, 1e-9, 0.5e-9});
  auto peak = peak_gm(at_first);
  REQUIRE(peak);
  CHECK(peak->index == 1);
  auto absent = vth_linear(at_first, 0.05);
  CHECK_FALSE(absent.present());
  CHECK(absent.reason == "gm peak at sweep end");

  // Steps 1, 2, 3, 1 nA give gm 3, 5, 4 nA / 4 mV at i = 1, 2, 3.
  auto at_second = from_steps({1e-9, 2e-9, 3e-9, 1e-9, 0.5e-9});
  peak = peak_gm(at_second);
  REQUIRE(peak);
  CHECK(peak->index == 2);
  CHECK(peak->gm == Catch::Approx(5e-9 / 0.004).epsilon(1e-12));
  auto present = vth_linear(at_second, 0.05);
  REQUIRE(present.present());
  // ID = 4 nA at 4 mV, gm = 1.25 uS: the tangent meets zero at 4 mV - 3.2 mV, less 25 mV.
  CHECK(*present.value == Catch::Approx(0.004 - 4e-9 / 1.25e-6 - 0.025).margin(1e-12));
}

TEST_CASE("Vth_lin with the gm peak one sample inside the last interior sample is present") {
  Sweep sweep = grid(0.002, 1.2);
  size_t n = sweep.vgs.size();
  // gm rises to index n - 3 and falls after it: ID grows by 1 nA a step, then 3 nA, then 1 nA.
  double id = 1e-9;
  for (size_t i = 0; i < n; ++i) {
    if (i > 0) id += (i == n - 3 || i == n - 2) ? 3e-9 : 1e-9;
    sweep.id.push_back(id);
  }
  auto peak = peak_gm(sweep);
  REQUIRE(peak);
  CHECK(peak->index + 3 == n);
  CHECK(vth_linear(sweep, 0.05).present());
}
