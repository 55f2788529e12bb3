#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "spice/session.h"
#include "study/noise.h"
#include "immunity_countdown.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr double kSupply = 0.25;
constexpr double kHalf = kSupply / 2;
constexpr double kBound = 0.0005 * kSupply;

const std::vector<double> kHeights = {0.3, 0.5, 0.8, 1.0};

// Counts the further transients a search asks for.
struct Probe {
  std::function<double(double)> peak;
  std::vector<double> asked;

  std::function<double(double)> callback() {
    return [this](double height) {
      asked.push_back(height);
      return peak(height);
    };
  }
};

std::vector<double> peaks_of(const std::function<double(double)>& peak) {
  std::vector<double> peaks;
  for (double height : kHeights) peaks.push_back(peak(height));
  return peaks;
}

}  // namespace

// SEARCH

TEST_CASE("immunity search on an exponential peak curve, where one linear step between grid heights misses by far") {
  // peak = a exp(b h), 5 mV at h = 0.5 and 200 mV at h = 0.8 on a 0.25 V supply
  double b = std::log(0.2 / 0.005) / 0.3;
  double a = 0.005 * std::exp(-b * 0.5);
  Probe probe{[&](double height) { return a * std::exp(b * height); }, {}};
  auto peaks = peaks_of(probe.peak);

  // Hand values: the inverse of the exponential at half the supply, and the
  // heights at which the peak is 0.05 % of the supply either side of it.
  double exact = std::log(kHalf / a) / b;
  double lowest = std::log((kHalf - kBound) / a) / b;
  double highest = std::log((kHalf + kBound) / a) / b;
  CHECK(exact == Catch::Approx(0.761777).margin(1e-6));
  CHECK(lowest == Catch::Approx(0.761695).margin(1e-6));
  CHECK(highest == Catch::Approx(0.761858).margin(1e-6));

  auto immunity = search_immunity(kHeights, peaks, kSupply, probe.callback());
  REQUIRE(immunity.height.present());
  double height = *immunity.height.value;
  CHECK(height >= lowest);
  CHECK(height <= highest);
  CHECK(std::fabs(immunity.peak - kHalf) <= kBound);
  CHECK(immunity.peak == Catch::Approx(probe.peak(height)).epsilon(1e-12));
  CHECK(immunity.steps == static_cast<int>(probe.asked.size()));
  CHECK(immunity.steps == 5);

  // The first step is the straight line between 0.5 and 0.8, which crosses half
  // the supply at 0.6846, where the true peak is 48 mV, 77 mV short of 125 mV.
  double linear = 0.5 + (kHalf - peaks[1]) / (peaks[2] - peaks[1]) * 0.3;
  CHECK(linear == Catch::Approx(0.684615).margin(1e-6));
  CHECK(probe.asked.front() == Catch::Approx(linear).epsilon(1e-12));
  double missed = std::fabs(probe.peak(linear) - kHalf);
  CHECK(missed > 0.3 * kSupply);
  CHECK(missed == Catch::Approx(0.0766).margin(1e-3));
}

TEST_CASE("on a strongly convex curve plain regula falsi holds one end and misses in 20 steps, the Illinois search does not") {
  // 120 mV at h = 0.5, flat, then up to the full supply at h = 0.8
  auto curve = [](double height) { return 0.12 + 0.13 * std::pow((height - 0.5) / 0.3, 8); };
  const std::vector<double> peaks = {0.01, curve(0.5), curve(0.8), kSupply};
  CHECK(peaks[2] == Catch::Approx(kSupply));

  // Hand value: 0.13 x^8 = 5 mV
  double exact = 0.5 + 0.3 * std::pow(0.005 / 0.13, 1.0 / 8);
  CHECK(exact == Catch::Approx(0.699641).margin(1e-6));

  // Plain regula falsi
  double low = 0.5, high = 0.8;
  double low_off = curve(low) - kHalf, high_off = curve(high) - kHalf;
  bool met = false;
  for (int step = 0; step < 20 && !met; ++step) {
    double height = high - high_off * (high - low) / (high_off - low_off);
    double off = curve(height) - kHalf;
    met = std::fabs(off) <= kBound;
    (off >= 0 ? high : low) = height;
    (off >= 0 ? high_off : low_off) = off;
  }
  CHECK_FALSE(met);
  CHECK(high == 0.8);
  CHECK(std::fabs(low_off) > 0.01 * kSupply);

  Probe probe{curve, {}};
  auto immunity = search_immunity(kHeights, peaks, kSupply, probe.callback());
  REQUIRE(immunity.height.present());
  CHECK(std::fabs(immunity.peak - kHalf) <= kBound);
  CHECK(*immunity.height.value == Catch::Approx(exact).margin(1e-3));
  CHECK(immunity.steps == 9);
  for (double height : probe.asked) {
    CHECK(height > 0.5);
    CHECK(height < 0.8);
  }
}

TEST_CASE("an immunity search meeting its bound at step 20 passes, one meeting it at step 21 fails the point") {
  const std::vector<double> peaks = {0.01, 0.05, 0.2, 0.24};

  Countdown twenty{20, kHalf, kBound};
  auto immunity = search_immunity(kHeights, peaks, kSupply, twenty.callback());
  REQUIRE(immunity.height.present());
  CHECK(immunity.steps == 20);
  CHECK(immunity.peak == kHalf + 0.99 * kBound);

  Countdown past{21, kHalf, kBound};
  std::string message;
  try {
    search_immunity(kHeights, peaks, kSupply, past.callback());
  } catch (const PointError& error) {
    message = error.what();
  }
  CHECK(past.calls == 20);
  CHECK(message.find("immunity search between heights 0.5 and 0.8 ended with the bracket ") == 0);
  CHECK(message.find("0.05 % of the supply of half the supply in 20 steps") != std::string::npos);
}

TEST_CASE("immunity search that cannot meet its bound in 20 steps fails the point") {
  // The peak jumps from 0 to the full supply at h = 0.7, so no height lies within 0.05 % of half the supply.
  Probe probe{[](double height) { return height < 0.7 ? 0.0 : kSupply; }, {}};
  CHECK_THROWS_AS(search_immunity(kHeights, peaks_of(probe.peak), kSupply, probe.callback()), PointError);
  CHECK(probe.asked.size() == 20);
  for (double height : probe.asked) {
    CHECK(height > 0.5);
    CHECK(height < 0.8);
  }
}

TEST_CASE("immunity is absent when no grid height reaches half the supply") {
  Probe probe{[](double height) { return height * 0.12; }, {}};  // 120 mV at the full supply
  auto immunity = search_immunity(kHeights, peaks_of(probe.peak), kSupply, probe.callback());
  CHECK_FALSE(immunity.height.present());
  CHECK(immunity.height.reason == "no height up to the supply reaches half the supply");
  CHECK(probe.asked.empty());
  CHECK(immunity.steps == 0);
}

TEST_CASE("a grid height within 0.05 % of the supply of half the supply is taken without further transients") {
  Probe never{[](double) { return 0.0; }, {}};

  SECTION("the first height above, just inside the bound") {
    auto immunity = search_immunity(kHeights, {0.01, 0.05, kHalf + 0.99 * kBound, 0.2}, kSupply, never.callback());
    REQUIRE(immunity.height.present());
    CHECK(*immunity.height.value == 0.8);
    CHECK(immunity.peak == kHalf + 0.99 * kBound);
    CHECK(immunity.steps == 0);
  }
  SECTION("the last height below, just inside the bound") {
    auto immunity = search_immunity(kHeights, {0.01, kHalf - 0.99 * kBound, 0.2, 0.24}, kSupply, never.callback());
    REQUIRE(immunity.height.present());
    CHECK(*immunity.height.value == 0.5);
    CHECK(immunity.peak == kHalf - 0.99 * kBound);
    CHECK(immunity.steps == 0);
  }
  CHECK(never.asked.empty());
}

TEST_CASE("grid heights just outside the bound are searched") {
  Probe probe{[](double height) { return kHalf + (height - 0.65) * 0.5; }, {}};

  SECTION("above by 0.0505 % of the supply") {
    auto immunity = search_immunity(kHeights, {0.01, 0.05, kHalf + 1.01 * kBound, 0.2}, kSupply, probe.callback());
    CHECK(immunity.steps >= 1);
    CHECK(*immunity.height.value != 0.8);
    CHECK(*immunity.height.value == Catch::Approx(0.65).margin(kBound / 0.5));
  }
  SECTION("below by 0.0505 % of the supply") {
    auto immunity = search_immunity(kHeights, {0.01, kHalf - 1.01 * kBound, 0.2, 0.24}, kSupply, probe.callback());
    CHECK(immunity.steps >= 1);
    CHECK(*immunity.height.value != 0.5);
    CHECK(*immunity.height.value == Catch::Approx(0.65).margin(kBound / 0.5));
  }
}

TEST_CASE("the bracket starts at 0 when the lowest grid height already passes half the supply") {
  // peak = 0.2 (h / 0.3)^2 V: 200 mV at h = 0.3, half the supply at h = 0.3 sqrt(0.625) = 0.23717
  Probe probe{[](double height) { return 0.2 * (height / 0.3) * (height / 0.3); }, {}};
  auto immunity = search_immunity(kHeights, peaks_of(probe.peak), kSupply, probe.callback());
  REQUIRE(immunity.height.present());
  REQUIRE(!probe.asked.empty());

  // The first step is the line from a peak of 0 at height 0.
  CHECK(probe.asked.front() == Catch::Approx(0.1875));
  for (double height : probe.asked) {
    CHECK(height > 0);
    CHECK(height < 0.3);
  }
  CHECK(*immunity.height.value >= 0.3 * std::sqrt((kHalf - kBound) / 0.2));
  CHECK(*immunity.height.value <= 0.3 * std::sqrt((kHalf + kBound) / 0.2));
  CHECK(std::fabs(immunity.peak - kHalf) <= kBound);
}

TEST_CASE("the bracket is below the lowest grid height that reaches half the supply") {
  // Two heights pass half the supply, in either order of size; the lower one bounds the bracket.
  Probe probe{[](double height) { return kHalf + (height - 0.4) * 0.5; }, {}};
  auto rising = search_immunity(kHeights, {0.01, 0.2, 0.24, 0.25}, kSupply, probe.callback());
  CHECK(probe.asked.front() == Catch::Approx(0.5 - 0.075 * 0.2 / 0.19));
  for (double height : probe.asked) CHECK((height > 0.3 && height < 0.5));
  probe.asked.clear();
  auto falling = search_immunity(kHeights, {0.01, 0.24, 0.2, 0.25}, kSupply, probe.callback());
  CHECK(probe.asked.front() == Catch::Approx(0.4));
  for (double height : probe.asked) CHECK((height > 0.3 && height < 0.5));
  CHECK(*rising.height.value == Catch::Approx(0.4).margin(kBound / 0.5));
  CHECK(*falling.height.value == Catch::Approx(0.4).margin(kBound / 0.5));
}

TEST_CASE("a garbled immunity grid is an input error") {
  Probe probe{[](double) { return kHalf; }, {}};
  CHECK_THROWS_AS(search_immunity({0.3, 0.5, 0.8}, {0.01, 0.05, 0.2, 0.24}, kSupply, probe.callback()), InputError);
  CHECK_THROWS_AS(search_immunity({0.3, 0.5, 0.8, 1.0}, {0.01, 0.05, 0.2}, kSupply, probe.callback()), InputError);
  CHECK_THROWS_AS(search_immunity({0.3, 0.8, 0.5, 1.0}, {0.01, 0.05, 0.2, 0.24}, kSupply, probe.callback()), InputError);
  CHECK_THROWS_AS(search_immunity({0.3, 0.5, 0.5, 1.0}, {0.01, 0.05, 0.2, 0.24}, kSupply, probe.callback()), InputError);
  CHECK_THROWS_AS(search_immunity({}, {}, kSupply, probe.callback()), InputError);
  CHECK(probe.asked.empty());
}

// PEAK AND SETTLING

TEST_CASE("glitch peak of an output resting high is its largest dip, whatever comes first") {
  // A 50 mV bump toward the supply and a 30 mV dip, in both orders
  CHECK(glitch_peak({0.25, 0.30, 0.25, 0.22, 0.25}, true) == Catch::Approx(0.03));
  CHECK(glitch_peak({0.25, 0.22, 0.25, 0.30, 0.25}, true) == Catch::Approx(0.03));
  // Two dips of 30 and 40 mV, in both orders
  CHECK(glitch_peak({0.25, 0.22, 0.25, 0.21, 0.25}, true) == Catch::Approx(0.04));
  CHECK(glitch_peak({0.25, 0.21, 0.25, 0.22, 0.25}, true) == Catch::Approx(0.04));
  CHECK(glitch_peak({0.25, 0.30, 0.25}, true) == 0);
}

TEST_CASE("glitch peak of an output resting low is its largest rise, whatever comes first") {
  CHECK(glitch_peak({0.0, -0.05, 0.0, 0.03, 0.0}, false) == Catch::Approx(0.03));
  CHECK(glitch_peak({0.0, 0.03, 0.0, -0.05, 0.0}, false) == Catch::Approx(0.03));
  CHECK(glitch_peak({0.0, 0.03, 0.0, 0.04, 0.0}, false) == Catch::Approx(0.04));
  CHECK(glitch_peak({0.0, 0.04, 0.0, 0.03, 0.0}, false) == Catch::Approx(0.04));
  CHECK(glitch_peak({0.0, -0.05, 0.0}, false) == 0);
  CHECK_THROWS_AS(glitch_peak({}, false), PointError);
}

TEST_CASE("settled within 1 mV of the level at t = 0, either side of the limit") {
  CHECK(settled({0.25, 0.1, 0.25 - 0.999e-3}));
  CHECK(settled({0.25, 0.1, 0.25 + 0.999e-3}));
  CHECK_FALSE(settled({0.25, 0.1, 0.25 - 1.001e-3}));
  CHECK_FALSE(settled({0.25, 0.1, 0.25 + 1.001e-3}));
  CHECK_FALSE(settled({}));
}

// EARLY END OF THE SETTLE WINDOW

namespace {

// Samples at t = 0, 1, 2, ... of an output resting at 0.6 V (high) or 0 V (low),
// with the input glitch ending at t = 3.
constexpr double kAfter = 3;

std::vector<double> steps_of(const std::vector<double>& out) {
  std::vector<double> time;
  for (size_t i = 0; i < out.size(); ++i) time.push_back(static_cast<double>(i));
  return time;
}

Table output_table(const std::vector<double>& time, const std::vector<double>& out) {
  return {"time", {"time", "out"}, {time, out}};
}

SettleScan scan(const std::vector<double>& out, bool rests_high, double after = kAfter) {
  return scan_settle(output_table(steps_of(out), out), "out", {}, rests_high, after);
}

}  // namespace

TEST_CASE("the settle band lies 1 mV either side of the level") {
  auto band = settle_band(0.6);
  CHECK(band.low == Catch::Approx(0.599).epsilon(1e-12));
  CHECK(band.high == Catch::Approx(0.601).epsilon(1e-12));
}

TEST_CASE("an output that never leaves its settle band runs the full window") {
  auto still = scan({0.6, 0.6, 0.6005, 0.5995, 0.6, 0.6, 0.6}, true);
  CHECK_FALSE(still.end);
  CHECK_FALSE(still.away);

  // Exactly 1 mV off is still inside the band, and so is no departure.
  auto band = settle_band(0.6);
  auto edge = scan({0.6, band.low, 0.6, 0.6, 0.6, 0.6}, true);
  CHECK_FALSE(edge.end);
  CHECK_FALSE(edge.away);
  auto low_edge = scan({0.0, 0.0, settle_band(0.0).high, 0.0, 0.0, 0.0}, false);
  CHECK_FALSE(low_edge.end);

  // A kick away from the other rail is no departure, however large.
  CHECK_FALSE(scan({0.6, 0.65, 0.6, 0.6, 0.6, 0.6}, true).end);
  CHECK_FALSE(scan({0.0, -0.05, 0.0, 0.0, 0.0, 0.0}, false).end);
}

TEST_CASE("a departure just past the band and back after the input glitch ends the window at the return") {
  auto band = settle_band(0.6);
  double past = std::nextafter(band.low, 0.0);
  auto dip = scan({0.6, 0.6, 0.6, 0.6, past, 0.6, 0.6, 0.6}, true);
  REQUIRE(dip.end);
  CHECK(*dip.end == 5);

  double over = std::nextafter(settle_band(0.0).high, 1.0);
  auto rise = scan({0.0, 0.0, 0.0, 0.0, over, 0.0, 0.0}, false);
  REQUIRE(rise.end);
  CHECK(*rise.end == 5);
}

TEST_CASE("a departure and return while the input glitch lasts ends nothing") {
  // Away at t = 1, back at t = 2, and inside from then on
  auto early = scan({0.6, 0.55, 0.6, 0.6, 0.6, 0.6, 0.6}, true);
  CHECK_FALSE(early.end);
  CHECK_FALSE(early.away);
  auto rise = scan({0.0, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0}, false);
  CHECK_FALSE(rise.end);

  // A return at exactly the glitch's end is not after it; one sample later is.
  auto at_end = scan({0.6, 0.55, 0.55, 0.6, 0.6, 0.6}, true);
  CHECK_FALSE(at_end.end);
  auto just_after = scan({0.6, 0.55, 0.55, 0.6, 0.6, 0.6}, true, std::nextafter(kAfter, 0.0));
  REQUIRE(just_after.end);
  CHECK(*just_after.end == 3);
}

TEST_CASE("a departure during the input glitch and a return after it ends the window at the return") {
  auto dip = scan({0.6, 0.5, 0.3, 0.4, 0.55, 0.5995, 0.6, 0.6}, true);
  REQUIRE(dip.end);
  CHECK(*dip.end == 5);
  auto rise = scan({0.0, 0.1, 0.3, 0.2, 0.05, 0.0005, 0.0, 0.0}, false);
  REQUIRE(rise.end);
  CHECK(*rise.end == 5);
}

TEST_CASE("a late hump after the input glitch ends the window after its return, not at the first sample inside") {
  // Inside at t = 4 and 5, before the hump arrives at t = 6 to 8
  auto late = scan({0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.55, 0.4, 0.55, 0.6, 0.6}, true);
  REQUIRE(late.end);
  CHECK(*late.end == 9);

  // The same after a small departure and return while the input glitch lasts
  auto both = scan({0.6, 0.59, 0.6, 0.6, 0.6, 0.6, 0.55, 0.4, 0.55, 0.6, 0.6}, true);
  REQUIRE(both.end);
  CHECK(*both.end == 9);

  // A return that overshoots past the band on the far side counts only once inside
  auto overshoot = scan({0.0, 0.0, 0.0, 0.0, 0.2, 0.1, -0.01, -0.002, -0.0005, 0.0}, false);
  REQUIRE(overshoot.end);
  CHECK(*overshoot.end == 8);
}

TEST_CASE("an output still away at the end of its samples has no early end") {
  auto away = scan({0.6, 0.6, 0.6, 0.6, 0.5, 0.4}, true);
  CHECK_FALSE(away.end);
  CHECK(away.away);
}

TEST_CASE("the settle scan fails on empty or ragged vectors") {
  CHECK_THROWS_AS(scan_settle(output_table({}, {}), "out", {}, true, kAfter), PointError);
  CHECK_THROWS_AS(scan_settle(output_table({0, 1}, {0.6, 0.6, 0.6}), "out", {}, true, kAfter), PointError);
}

TEST_CASE("glitch shape by hand: edges of w/5, a flat top of 4w/5, and width w at half height") {
  double width = 2.633e-10;
  auto shape = glitch_shape(width);
  CHECK(shape.edge == Catch::Approx(5.266e-11));
  CHECK(shape.flat == Catch::Approx(2.1064e-10));
  CHECK(shape.end == Catch::Approx(3.1596e-10));

  // The rising edge passes half height at edge / 2, the falling edge at edge + flat + edge / 2.
  double rising = shape.edge / 2;
  double falling = shape.edge + shape.flat + shape.edge / 2;
  CHECK(falling - rising == Catch::Approx(width));
  CHECK(shape.end - 0 == Catch::Approx(1.2 * width));
}

// OUTPUT GLITCH WIDTH

namespace {

// A triangular dip or rise of `peak` from `start`, down from t = 1 to t = 3 and
// back by t = 5, sampled every `step`: half the peak is crossed at 2 and 4.
std::vector<double> triangle(double start, double peak, double sign, double step, std::vector<double>& time) {
  std::vector<double> out;
  time.clear();
  for (double t = 0; t <= 8 + 1e-9; t += step) {
    double share = t < 1 || t > 5 ? 0 : (t < 3 ? (t - 1) / 2 : (5 - t) / 2);
    time.push_back(t);
    out.push_back(start + sign * peak * share);
  }
  return out;
}

}  // namespace

TEST_CASE("output glitch width of a dip from a high rest, taken at half its peak") {
  std::vector<double> time;
  auto out = triangle(0.6, 0.2, -1, 0.3, time);
  auto width = glitch_width(time, out, true);
  REQUIRE(width.present());
  CHECK(*width.value == Catch::Approx(2.0).margin(1e-12));
  CHECK(glitch_peak(out, true) == Catch::Approx(0.2));
}

TEST_CASE("output glitch width of a rise from a low rest, and a coupling kick the other way first") {
  std::vector<double> time;
  auto out = triangle(0.0, 0.1, +1, 0.25, time);
  // A kick of 50 mV below the rest, as the input edge couples through the gate
  out[2] = -0.05;
  auto width = glitch_width(time, out, false);
  REQUIRE(width.present());
  CHECK(*width.value == Catch::Approx(2.0).margin(1e-12));
}

namespace {

// Two humps from a low rest, from 1 to 2 and from 4 to 6, of the given heights
std::vector<double> two_humps(double first, double second, std::vector<double>& time) {
  std::vector<double> out;
  time.clear();
  for (int i = 0; i <= 64; ++i) {
    double t = i * 0.125;
    double hump = 0;
    if (t >= 1 && t <= 2) hump = first * (1 - std::fabs(t - 1.5) * 2);
    if (t >= 4 && t <= 6) hump = second * (1 - std::fabs(t - 5));
    time.push_back(t);
    out.push_back(hump);
  }
  return out;
}

}  // namespace

TEST_CASE("output glitch width adds the stretch of each hump beyond half the peak, in either order of the humps") {
  // Half of 100 mV: the 100 mV hump from 1 to 2 lies beyond it from 1.25 to
  // 1.75, and the 80 mV hump from 4 to 6 from 4.625 to 5.375.
  std::vector<double> time;
  auto width = glitch_width(time, two_humps(0.1, 0.08, time), false);
  REQUIRE(width.present());
  CHECK(*width.value == Catch::Approx(0.5 + 0.75).margin(1e-12));
  // Half of 100 mV: from 1.3125 to 1.6875 on the 80 mV hump, and 4.5 to 5.5 on the other
  width = glitch_width(time, two_humps(0.08, 0.1, time), false);
  REQUIRE(width.present());
  CHECK(*width.value == Catch::Approx(0.375 + 1.0).margin(1e-12));
  // A second hump just under half the peak adds nothing
  width = glitch_width(time, two_humps(0.1, 0.0499, time), false);
  CHECK(*width.value == Catch::Approx(0.5).margin(1e-12));
}

TEST_CASE("a peak under 2 mV has no output width, one just over it has") {
  std::vector<double> time;
  auto below = triangle(0.6, 0.00199, -1, 0.25, time);
  auto width = glitch_width(time, below, true);
  CHECK_FALSE(width.present());
  CHECK_THAT(width.reason, Catch::Matchers::ContainsSubstring("under 2 mV"));
  auto above = triangle(0.6, 0.00201, -1, 0.25, time);
  CHECK(glitch_width(time, above, true).present());
}

TEST_CASE("an output that never comes back across half its peak fails the width") {
  std::vector<double> time;
  auto out = triangle(0.6, 0.2, -1, 0.25, time);
  for (size_t i = 0; i < time.size(); ++i)
    if (time[i] > 3) out[i] = 0.4;
  CHECK_THROWS_AS(glitch_width(time, out, true), PointError);
  CHECK_THROWS_AS(glitch_width({0, 1}, {0.6}, true), PointError);
}

TEST_CASE("output glitch width from the crossings a direct deck measures") {
  auto none = Figure::absent("out of interval");
  auto width = glitch_width(0.2, {Figure::of(2e-9), none}, {Figure::of(4.5e-9), none}, false);
  REQUIRE(width.present());
  CHECK(*width.value == Catch::Approx(2.5e-9));
  width = glitch_width(0.2, {Figure::of(2e-9), Figure::of(6e-9)}, {Figure::of(4.5e-9), Figure::of(6.5e-9)}, false);
  REQUIRE(width.present());
  CHECK(*width.value == Catch::Approx(3e-9));
  CHECK_FALSE(glitch_width(0.0019, {Figure::of(2e-9)}, {Figure::of(4.5e-9)}, false).present());
  auto missing = glitch_width(0.2, {Figure::of(2e-9)}, {none}, false);
  CHECK_FALSE(missing.present());
  CHECK_THAT(missing.reason, Catch::Matchers::ContainsSubstring("back"));
  CHECK_FALSE(glitch_width(0.2, {none}, {none}, false).present());
  auto more = glitch_width(0.2, {Figure::of(2e-9)}, {Figure::of(4.5e-9)}, true);
  CHECK_FALSE(more.present());
  CHECK_THAT(more.reason, Catch::Matchers::ContainsSubstring("more than 1"));
}

// STUDY FILE

TEST_CASE("the noise study loader reads tau by supply and the heights up to 1") {
  auto study = load_noise_study("tests/cases/noise_two_steps.toml", "ci");
  CHECK(study.cells == std::vector<std::string>{"sg13g2_inv_1"});
  CHECK(study.tau.at(0.6) == Catch::Approx(2.6330e-10));
  CHECK(study.tau.at(0.25) == Catch::Approx(1.8789e-07));
  CHECK(study.sample.heights.back() == 1.0);
  CHECK(study.direct.widths == study.sample.widths);
  CHECK(study.session_step == 80);
  CHECK(study.direct_step == 400);
}

TEST_CASE("the noise study loader fails on a missing tau, heights short of 1, a garbled file and no file") {
  CHECK_THROWS_AS(load_noise_study("tests/cases/noise_no_tau.toml", "ci"), InputError);
  CHECK_THROWS_AS(load_noise_study("tests/cases/noise_short_heights.toml", "ci"), InputError);
  CHECK_THROWS_AS(load_noise_study("tests/cases/noise_garbled.toml", "ci"), InputError);
  CHECK_THROWS_AS(load_noise_study("tests/cases/noise_none.toml", "ci"), InputError);
  CHECK_THROWS_AS(load_noise_study("tests/cases/noise_two_steps.toml", "full"), InputError);
  CHECK_THROWS_WITH(load_noise_study("tests/cases/noise_no_step.toml", "ci"),
                    Catch::Matchers::ContainsSubstring("step.session"));
}
