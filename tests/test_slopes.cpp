#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cmath>

#include "extract/threshold.h"

using namespace nadir;

namespace {

constexpr double kStep = 0.002;

Sweep grid(double last) {
  Sweep sweep;
  size_t points = static_cast<size_t>(std::llround(last / kStep)) + 1;
  for (size_t i = 0; i < points; ++i) sweep.vgs.push_back(i * kStep);
  return sweep;
}

// ID = I0 10^(V / S), with S = n ln 10 kT/q.
Sweep exponential(double i0, double slope) {
  Sweep sweep = grid(1.2);
  for (double v : sweep.vgs) sweep.id.push_back(i0 * std::pow(10.0, v / slope));
  return sweep;
}

double thermal_voltage(double celsius) { return kBoltzmannOverCharge * (celsius + 273.15); }

}  // namespace

TEST_CASE("Vth_sat by hand on a square-law curve with mobility degradation") {
  // ID = k x^2 / (1 + theta x) with x = V - Vt, zero below Vt. sqrt(ID) is
  // steepest just above Vt, and its tangent there meets zero at
  // Vt - x (theta x / 2) / (1 + theta x / 2), within 1 uV of Vt.
  double vt = 0.4123;
  Sweep sweep = grid(1.2);
  for (double v : sweep.vgs) {
    double x = std::max(v - vt, 0.0);
    sweep.id.push_back(2e-4 * x * x / (1 + 0.5 * x));
  }
  auto vth = vth_saturation(sweep);
  REQUIRE(vth.present());
  CHECK(*vth.value == Catch::Approx(vt).margin(1e-6));

  // gm itself rises to the end of this sweep, so the tangent on ID has no peak.
  CHECK(vth_linear(sweep, 0.0).reason == "gm peak at sweep end");
}

TEST_CASE("Vth_sat is absent when sqrt(ID) is steepest at a sweep end") {
  Sweep sweep = grid(1.2);
  for (double v : sweep.vgs) sweep.id.push_back(1e-6 * std::pow(v, 3));  // sqrt(ID) steepens to the end
  auto vth = vth_saturation(sweep);
  CHECK_FALSE(vth.present());
  CHECK(vth.reason == "gm peak at sweep end");
  CHECK_FALSE(vth_saturation(Sweep{}).present());
}

TEST_CASE("SS_dec, SS_min, n_dec and n_min by hand on an exponential with n = 1.5") {
  double w_over_l = 1.0 / 0.13;
  double slope = 1.5 * std::log(10.0) * thermal_voltage(27);  // 89.29 mV/dec
  auto sweep = exponential(1e-12, slope);

  auto decade = ss_decade(sweep, w_over_l);
  REQUIRE(decade.present());
  CHECK(*decade.value == Catch::Approx(slope).margin(1e-9));
  CHECK(*ideality(decade, 27).value == Catch::Approx(1.5).margin(1e-6));

  // Central differences over two samples either side read gm/ID as
  // sinh(x)/x times the true value, x = 2 step ln 10 / S.
  double x = 2 * kStep * std::log(10.0) / slope;
  auto minimum = ss_minimum(sweep, w_over_l);
  REQUIRE(minimum.present());
  CHECK(*minimum.value == Catch::Approx(slope * x / std::sinh(x)).margin(1e-9));
  CHECK(*ideality(minimum, 27).value == Catch::Approx(1.5).epsilon(0.002));

  // The same slope read at 125 C is a smaller n.
  CHECK(*ideality(decade, 125).value == Catch::Approx(1.5 * 300.15 / 398.15).margin(1e-6));
  CHECK_FALSE(ideality(Figure::absent("none"), 27).present());
}

TEST_CASE("SS_min takes the steepest part of the window, with the bends in either order") {
  // Two exponential pieces joined at 0.3 V: 100 mV/dec and 70 mV/dec, both in
  // the window; the smaller slope wins whichever comes first.
  double w_over_l = 10.0;
  for (bool steep_first : {true, false}) {
    double first = steep_first ? 0.07 : 0.1;
    double second = steep_first ? 0.1 : 0.07;
    Sweep sweep = grid(1.2);
    for (double v : sweep.vgs) {
      double decades = v < 0.3 ? v / first : 0.3 / first + (v - 0.3) / second;
      sweep.id.push_back(1e-12 * std::pow(10.0, decades));
    }
    auto minimum = ss_minimum(sweep, w_over_l);
    REQUIRE(minimum.present());
    double x = 2 * kStep * std::log(10.0) / 0.07;
    CHECK(*minimum.value == Catch::Approx(0.07 * x / std::sinh(x)).margin(1e-9));
  }
}

TEST_CASE("SS_dec absent when 1 nA x W/L is met at the first sample, either side") {
  double w_over_l = 2.0;
  auto under = ss_decade(exponential(0.9999e-9 * w_over_l, 0.09), w_over_l);
  auto over = ss_decade(exponential(1.0001e-9 * w_over_l, 0.09), w_over_l);
  REQUIRE(under.present());
  CHECK(*under.value == Catch::Approx(0.09).margin(1e-9));
  CHECK_FALSE(over.present());
  CHECK(over.reason == "criterion met at first sample");
}

TEST_CASE("SS_min over a leakage floor keeps the slope of the channel") {
  // 80 mV/dec over a floor of 100 pA x W/L: the floor flattens the low end,
  // and the smallest local slope lies at the top of the window, where the
  // floor is 1 % of the current, so it reads at most 1 % above 80 mV/dec.
  double w_over_l = 2.0;
  Sweep sweep = grid(1.2);
  for (double v : sweep.vgs) sweep.id.push_back(100e-12 * w_over_l + 1e-12 * std::pow(10.0, v / 0.08));
  auto minimum = ss_minimum(sweep, w_over_l);
  REQUIRE(minimum.present());
  CHECK(*minimum.value > 0.08);
  CHECK(*minimum.value < 0.0808);
}

TEST_CASE("slopes absent when the current never reaches the decade, and on a garbled sweep") {
  auto weak = exponential(1e-15, 0.5);  // 0.25 nA at 1.2 V
  CHECK(ss_decade(weak, 1.0).reason == "current never reaches target");
  Sweep below = grid(1.2);
  below.id.assign(below.vgs.size(), 1e-15);
  CHECK(ss_minimum(below, 1.0).reason == "no sample between 10 pA and 10 nA x W/L");
  Sweep garbled = grid(1.2);
  garbled.id.assign(3, 1e-9);
  CHECK_FALSE(ss_decade(garbled, 1.0).present());
  CHECK_FALSE(ss_minimum(garbled, 1.0).present());
}

TEST_CASE("DIBL and the body-effect shift by hand from known thresholds") {
  // 450 mV at 50 mV and 380 mV at 1.2 V: 70 mV over 1.15 V is 60.87 mV/V.
  auto value = dibl(Figure::of(0.45), Figure::of(0.38), 0.05, 1.2);
  REQUIRE(value.present());
  CHECK(*value.value == Catch::Approx(0.07 / 1.15).margin(1e-12));
  CHECK(*dibl(Figure::of(0.38), Figure::of(0.45), 0.05, 1.2).value < 0);
  CHECK(dibl(Figure::absent("x"), Figure::of(0.38), 0.05, 1.2).reason == "no threshold at the low drain voltage");
  CHECK(dibl(Figure::of(0.45), Figure::absent("x"), 0.05, 1.2).reason == "no threshold at the high drain voltage");

  // 0.5046 V under 0.4 V of reverse bias against 0.4552 V without: +49.4 mV.
  auto shift = body_shift(Figure::of(0.5046), Figure::of(0.4552));
  REQUIRE(shift.present());
  CHECK(*shift.value == Catch::Approx(0.0494).margin(1e-12));
  CHECK(*body_shift(Figure::of(0.4552), Figure::of(0.5046)).value < 0);
  CHECK(body_shift(Figure::absent("x"), Figure::of(0.45)).reason == "no threshold under body bias");
  CHECK(body_shift(Figure::of(0.45), Figure::absent("x")).reason == "no threshold without body bias");
}
