#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <functional>
#include <limits>
#include <map>

#include "extract/glitch.h"
#include "liberty/characterise.h"
#include "liberty/writer.h"
#include "liberty_cases.h"
#include "study/noise_tables.h"
#include "util.h"

using namespace nadir;

namespace {

const double kAbsent = std::nan("");
const std::vector<double> kWidths = {0.5, 1, 4};

// A value that counts its calls by height
struct Counted {
  std::function<double(size_t, double)> value;
  std::map<double, int> calls;

  NoiseValue callback() {
    return [this](size_t width, double height) {
      ++calls[height];
      return value(width, height);
    };
  }
};

bool near(double a, double b) { return std::fabs(a - b) < 1e-12; }

bool holds(const std::vector<double>& values, double value) {
  for (double entry : values)
    if (std::fabs(entry - value) < 1e-12) return true;
  return false;
}

}  // namespace

// IMMUNITY TABLE

TEST_CASE("an immunity table starts at its narrowest width whose immunity is present") {
  std::vector<double> widths = {0.1e-9, 0.2e-9, 0.8e-9, 3.2e-9};
  auto table = immunity_table(widths, {Figure::absent("none"), Figure::of(0.52), Figure::of(0.44), Figure::of(0.39)},
                              3.4e-15);
  CHECK(table.widths == std::vector<double>{0.2e-9, 0.8e-9, 3.2e-9});
  CHECK(table.heights == std::vector<double>{0.52, 0.44, 0.39});
  CHECK(table.load == 3.4e-15);

  auto whole = immunity_table(widths, {Figure::of(0.6), Figure::of(0.52), Figure::of(0.44), Figure::of(0.39)}, 1e-15);
  CHECK(whole.widths == widths);
}

TEST_CASE("an absent immunity at a wider width stays inside the table as absent") {
  std::vector<double> widths = {0.1e-9, 0.2e-9, 0.8e-9};
  auto table = immunity_table(widths, {Figure::of(0.6), Figure::absent("none"), Figure::of(0.44)}, 3.4e-15);
  REQUIRE(table.heights.size() == 3);
  CHECK(std::isnan(table.heights[1]));
  auto empty = immunity_table(widths, {Figure::absent("a"), Figure::absent("b"), Figure::absent("c")}, 3.4e-15);
  CHECK(empty.widths.empty());
  CHECK(empty.heights.empty());
  CHECK_THROWS_AS(immunity_table(widths, {Figure::of(0.6)}, 3.4e-15), InputError);
}

// PRESENT HEIGHTS

TEST_CASE("a propagated table starts above its highest height absent at any width") {
  // Width 1 has no value at 0.2 and 0.4, width 0 none at 0.2
  NoiseValue value = [](size_t width, double height) {
    if (height < 0.3 && width <= 1) return kAbsent;
    if (height < 0.5 && width == 1) return kAbsent;
    return height;
  };
  CHECK(present_from({0.2, 0.4, 0.6, 1.0}, 3, value) == std::vector<double>{0.6, 1.0});
  CHECK(present_from({0.6, 1.0}, 3, value) == std::vector<double>{0.6, 1.0});
  NoiseValue gap = [](size_t, double height) { return height == 0.6 ? kAbsent : height; };
  CHECK(present_from({0.2, 0.4, 0.6, 1.0}, 3, gap) == std::vector<double>{1.0});
  NoiseValue none = [](size_t, double) { return kAbsent; };
  CHECK(present_from({0.2, 1.0}, 3, none).empty());
  NoiseValue top = [](size_t width, double height) { return height == 1.0 && width == 2 ? kAbsent : height; };
  CHECK(present_from({0.2, 0.6, 1.0}, 3, top).empty());
}

namespace {

// The output width of a peak (V), absent under 2 mV as glitch_width leaves it
double width_of_peak(double peak, double seconds) { return peak < kWidthPeakVolts ? kAbsent : seconds; }

// A coupled peak at one width: 5 mV at 0.2, down to `dip` at 0.4, then growing with height
double coupled_peak(double height, double dip) {
  if (near(height, 0.2)) return 5e-3;
  if (near(height, 0.3)) return 3e-3;
  if (near(height, 0.4)) return dip;
  return 20e-3 * height;
}

}  // namespace

TEST_CASE("a peak under 2 mV above the lowest height moves the width table's start above it, at either width") {
  const std::vector<double> heights = {0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0};
  for (size_t dipped : {size_t{0}, size_t{2}})
    for (auto [dip, start] : {std::pair{1.999e-3, 0.5}, std::pair{2.0e-3, 0.2}}) {
      INFO("width " << dipped << ", dip " << dip);
      NoiseValue width = [dipped, dip = dip](size_t i, double height) {
        double peak = i == dipped ? coupled_peak(height, dip) : 50e-3 * height;
        return width_of_peak(peak, 100e-12 * (i + 1) * height);
      };
      auto kept = present_from(heights, 3, width);
      REQUIRE_FALSE(kept.empty());
      CHECK(kept.front() == start);
      CHECK(kept.back() == 1.0);
    }
}

TEST_CASE("a width added by refinement with a peak under 2 mV moves the width table's start above that height") {
  // The output width has a knee between 0.5 and 1 tau, so 0.75 tau joins the
  // widths; its peak lies under 2 mV at 0.6, and that of 0.5 tau at 0.4.
  auto knee = [](double width) {
    if (width <= 0.75) return 0.5 + 0.4 * (width - 0.5);
    if (width <= 1) return 0.6 + 1.6 * (width - 0.75);
    return width;
  };
  auto peak = [](double width, double height) {
    if ((near(width, 0.5) && near(height, 0.4)) || (near(width, 0.75) && near(height, 0.6))) return 1.5e-3;
    return 10e-3;
  };
  GridValue width = [&](double tau, double height) {
    return width_of_peak(peak(tau, height), 100e-12 * height * knee(tau));
  };
  auto table = refine_width_table({0.5, 1, 4}, {0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0}, width,
                                  "propagated_noise_width_high");
  CHECK(table.miss.empty());
  CHECK(holds(table.widths, 0.75));
  CHECK(table.heights == std::vector<double>{0.7, 0.8, 1.0});
  for (double tau : table.widths)
    for (double height : table.heights) {
      INFO(tau << " tau, " << height);
      CHECK_FALSE(std::isnan(width(tau, height)));
    }
}

TEST_CASE("a width table whose every height has a width under 2 mV is left empty with its miss") {
  GridValue width = [](double tau, double height) {
    return width_of_peak(near(tau, 4) && near(height, 1.0) ? 1.5e-3 : 10e-3, 100e-12 * height * tau);
  };
  auto table = refine_width_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, width, "propagated_noise_width_low");
  CHECK(table.heights.empty());
  CHECK_THAT(table.miss, Catch::Matchers::ContainsSubstring("propagated_noise_width_low has no height"));
  CHECK_THAT(table.miss, Catch::Matchers::ContainsSubstring("up to height 1 of the supply"));
}

// ADDED HEIGHTS

TEST_CASE("a table on a straight line gains no height, and runs one middle per interval and width") {
  Counted line{[](size_t width, double height) { return 0.1 * (width + 1) * height; }, {}};
  auto refined = refine_heights({0.2, 0.4, 0.6, 1.0}, kWidths, line.callback(), kNoiseMiddleVolts, "line");
  CHECK(refined.heights == std::vector<double>{0.2, 0.4, 0.6, 1.0});
  CHECK(refined.added == 0);
  CHECK(refined.middles == 9);
  CHECK(refined.miss.empty());
  CHECK(line.calls.size() == 7);
}

TEST_CASE("a middle 2.5 % off the line, just past and just inside, of the run's value") {
  // The ends are 100 mV and 300 mV, so the line gives 200 mV in the middle;
  // the value runs straight from each end to the middle, so that the two
  // halves hold once the middle is added.
  for (auto [middle, added] : {std::pair{200e-3 / 1.0251, 1}, std::pair{200e-3 / 1.0249, 0},
                               std::pair{200e-3 / 0.9749, 1}, std::pair{200e-3 / 0.9751, 0}}) {
    INFO(middle);
    NoiseValue value = [middle = middle](size_t, double height) {
      return height <= 0.3 ? 0.1 + (middle - 0.1) * (height - 0.2) / 0.1 : middle + (0.3 - middle) * (height - 0.3) / 0.1;
    };
    auto refined = refine_heights({0.2, 0.4}, kWidths, value, kNoiseMiddleVolts, "share");
    CHECK(refined.added == added);
    CHECK(holds(refined.heights, 0.3) == (added == 1));
  }
}

TEST_CASE("a small value is held to 1 mV, and a width to 1 ps, either side of the floor") {
  for (auto [off, added] : {std::pair{1.01e-3, 1}, std::pair{0.99e-3, 0}, std::pair{-1.01e-3, 1}}) {
    NoiseValue value = [off = off](size_t, double height) { return near(height, 0.3) ? 10e-3 - off : 10e-3; };
    CHECK(refine_heights({0.2, 0.4}, kWidths, value, kNoiseMiddleVolts, "floor").added == added);
  }
  for (auto [off, added] : {std::pair{1.01e-12, 1}, std::pair{0.99e-12, 0}}) {
    NoiseValue value = [off = off](size_t, double height) { return near(height, 0.3) ? 20e-12 + off : 20e-12; };
    CHECK(refine_heights({0.2, 0.4}, kWidths, value, kNoiseMiddleSeconds, "floor").added == added);
  }
}

TEST_CASE("a steep peak gains the middles that miss until each interval holds") {
  // peak = 50 mV exp(4 h) at every width: the line misses the run by
  // cosh(2 d) - 1 on an interval d wide, so intervals 0.4 and 0.2 wide miss
  // (34 % and 8.1 %) and 0.1 wide ones hold (2.0 %).
  NoiseValue peak = [](size_t, double height) { return 50e-3 * std::exp(4 * height); };
  auto refined = refine_heights({0.2, 0.6, 1.0}, kWidths, peak, kNoiseMiddleVolts, "exponential");
  REQUIRE(refined.heights.size() == 9);
  for (size_t j = 0; j < 9; ++j) CHECK(refined.heights[j] == Catch::Approx(0.2 + 0.1 * j));
  CHECK(refined.added == 6);
  CHECK(refined.miss.empty());
}

TEST_CASE("an interval with an absent end or middle is not split") {
  // A peak of 1 V at 0.3 falling straight to 0.1 V at 0.2 and 0.4, absent at width 1
  NoiseValue value = [](size_t width, double height) {
    if (near(height, 0.3) && width == 1) return kAbsent;
    return 0.1 + 0.9 * std::max(0.0, 1 - std::fabs(height - 0.3) / 0.1);
  };
  // Widths 0 and 2 miss at 0.3, so the interval is split.
  CHECK(refine_heights({0.2, 0.4}, kWidths, value, kNoiseMiddleVolts, "gap").added == 1);
  NoiseValue all_absent = [](size_t, double height) { return near(height, 0.3) ? kAbsent : 0.1 + height; };
  auto refined = refine_heights({0.2, 0.4}, kWidths, all_absent, kNoiseMiddleVolts, "gap");
  CHECK(refined.added == 0);
  CHECK(refined.middles == 0);
}

TEST_CASE("a table that still misses after the fixed cap carries its worst middle") {
  // A step at 0.55 never meets the bound however the interval is split.
  NoiseValue step = [](size_t, double height) { return height < 0.55 ? 0.02 : 0.3; };
  auto refined = refine_heights({0.2, 1.0}, kWidths, step, kNoiseMiddleVolts, "propagated_noise_height_low", 5);
  CHECK(refined.added == 5);
  CHECK(refined.heights.size() == 7);
  CHECK_THAT(refined.miss, Catch::Matchers::ContainsSubstring("propagated_noise_height_low at width"));
  CHECK_THAT(refined.miss, Catch::Matchers::ContainsSubstring("with 5 heights added of at most 5"));
  auto capped = refine_heights({0.2, 1.0}, kWidths, step, kNoiseMiddleVolts, "step");
  CHECK(capped.added == kMaxAddedHeights);
  CHECK_FALSE(capped.miss.empty());
}

TEST_CASE("where more intervals miss than the cap allows, the worst is split first, in either order") {
  // Two intervals miss, one by more; only one height may be added.
  for (bool first_worse : {true, false}) {
    NoiseValue value = [first_worse](size_t, double height) {
      if (near(height, 0.3)) return first_worse ? 0.5 : 0.3;
      if (near(height, 0.5)) return first_worse ? 0.3 : 0.5;
      return 0.1;
    };
    auto refined = refine_heights({0.2, 0.4, 0.6}, kWidths, value, kNoiseMiddleVolts, "order", 1);
    CHECK(refined.added == 1);
    CHECK(holds(refined.heights, first_worse ? 0.3 : 0.5));
    CHECK_FALSE(holds(refined.heights, first_worse ? 0.5 : 0.3));
    CHECK_FALSE(refined.miss.empty());
  }
}

TEST_CASE("heights that do not rise are an input error") {
  NoiseValue value = [](size_t, double height) { return height; };
  CHECK_THROWS_AS(refine_heights({0.4, 0.2}, kWidths, value, kNoiseMiddleVolts, "bad"), InputError);
  CHECK_THROWS_AS(refine_heights({0.2, 0.2}, kWidths, value, kNoiseMiddleVolts, "bad"), InputError);
}

// WIDTHS

namespace {

// A peak that rises steeply in width between 1 and 2 tau and in proportion to the height
double knee(double width, double height) { return 0.6 * height / (1 + std::exp(-3 * (width - 1.5))); }

// The straight line of a refined table at a width between its entries
double across_widths(const RefinedTable& table, double width, double height) {
  for (size_t i = 0; i + 1 < table.widths.size(); ++i)
    if (width >= table.widths[i] && width <= table.widths[i + 1]) {
      double share = (width - table.widths[i]) / (table.widths[i + 1] - table.widths[i]);
      return (1 - share) * knee(table.widths[i], height) + share * knee(table.widths[i + 1], height);
    }
  return std::nan("");
}

}  // namespace

TEST_CASE("a table with a knee in width gains widths there until the line meets the bound") {
  auto refined = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, knee, kNoiseMiddleVolts, "knee");
  CHECK(refined.miss.empty());
  CHECK(refined.added_heights == 0);
  CHECK(refined.added_widths > 0);
  CHECK(refined.widths.front() == 0.5);
  CHECK(refined.widths.back() == 4);
  for (double width : {1.25, 1.5, 2.0, 2.5, 3.25})
    for (double height : {0.2, 0.6, 1.0}) {
      INFO(width << " tau, " << height);
      double simulated = knee(width, height);
      CHECK(std::fabs(across_widths(refined, width, height) - simulated) <=
            2 * std::max(0.025 * simulated, kNoiseMiddleVolts));
    }

  // A plane gains nothing
  auto plane = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, [](double w, double h) { return 0.01 * w + 0.3 * h; },
                            kNoiseMiddleVolts, "plane");
  CHECK(plane.added_widths == 0);
  CHECK(plane.added_heights == 0);
  CHECK(plane.miss.empty());
}

TEST_CASE("a table refined in width misses past its cap of widths or rounds") {
  auto capped = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, knee, kNoiseMiddleVolts, "knee", kMaxAddedHeights, 1);
  CHECK(capped.added_widths == 1);
  CHECK(capped.miss.find("1 widths added of at most 1") != std::string::npos);

  // The heights' cap counts every round's heights
  auto bowl = [](double width, double height) { return 0.6 * height * height * height / (1 + std::exp(-3 * (width - 1.5))); };
  auto few = refine_table({0.5, 1, 4}, {0.2, 1.0}, bowl, kNoiseMiddleVolts, "bowl", 2);
  CHECK(few.miss.find(std::to_string(few.added_heights) + " heights added of at most 2") != std::string::npos);

  // One round adds widths and may not add more
  auto one_round = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, knee, kNoiseMiddleVolts, "knee", kMaxAddedHeights,
                                kMaxAddedWidths, 1);
  CHECK(one_round.miss.find("round 1 of at most 1") != std::string::npos);
  auto two_rounds = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, knee, kNoiseMiddleVolts, "knee", kMaxAddedHeights,
                                 kMaxAddedWidths, 2);
  CHECK(two_rounds.miss.empty());

  CHECK_THROWS_AS(refine_table({1, 0.5, 4}, {0.2, 1.0}, knee, kNoiseMiddleVolts, "falling"), InputError);
}

// CELL CENTRES

namespace {

// A plane that rises more along the height than along the width over the cell
// from 1 to 4 tau and 0.6 to 1.0, plus a bump that vanishes on that cell's
// edges and peaks at d * 0.09 in its centre (2.5 tau, 0.8)
double bump(double width, double height, double d) {
  double plane = 0.1 + 0.02 * width + 0.3 * height;
  if (width <= 1 || width >= 4 || height <= 0.6 || height >= 1.0) return plane;
  return plane + d * (width - 1) * (4 - width) * (height - 0.6) * (1.0 - height);
}

// The mean of a refined table's cell corners, or the line between the ends of an interval
double interpolated(const GridValue& value, double w0, double w1, double h0, double h1, double width, double height) {
  double u = (width - w0) / (w1 - w0);
  double v = (height - h0) / (h1 - h0);
  return (1 - u) * (1 - v) * value(w0, h0) + (1 - u) * v * value(w0, h1) + u * (1 - v) * value(w1, h0) +
         u * v * value(w1, h1);
}

// Every interval middle and cell centre of a refined table within 2.5 % or the floor of `value`
void check_refined(const RefinedTable& table, const GridValue& value, double floor) {
  const auto& ws = table.widths;
  const auto& hs = table.heights;
  auto check = [&](size_t i, size_t j, double width, double height) {
    double simulated = value(width, height);
    double line = interpolated(value, ws[i], ws[i + 1], hs[j], hs[j + 1], width, height);
    INFO(width << " tau, " << height);
    CHECK(std::fabs(line - simulated) <= std::max(0.025 * std::fabs(simulated), floor));
  };
  for (size_t i = 0; i + 1 < ws.size(); ++i)
    for (size_t j = 0; j + 1 < hs.size(); ++j) {
      double width = (ws[i] + ws[i + 1]) / 2;
      double height = (hs[j] + hs[j + 1]) / 2;
      check(i, j, width, hs[j]);
      check(i, j, width, hs[j + 1]);
      check(i, j, ws[i], height);
      check(i, j, ws[i + 1], height);
      check(i, j, width, height);
    }
}

}  // namespace

TEST_CASE("a bump inside a cell passes at its corners and edge middles, misses at its centre and is refined") {
  GridValue value = [](double width, double height) { return bump(width, height, 1.0); };
  const std::vector<double> widths = {0.5, 1, 4};
  const std::vector<double> heights = {0.2, 0.6, 1.0};
  for (double width : {1.0, 2.5, 4.0})
    for (double height : {0.6, 0.8, 1.0}) {
      if (width == 2.5 && height == 0.8) continue;
      CHECK(value(width, height) == Catch::Approx(0.1 + 0.02 * width + 0.3 * height));
    }
  CHECK(value(2.5, 0.8) - (0.1 + 0.05 + 0.24) == Catch::Approx(0.09));

  auto refined = refine_table(widths, heights, value, kNoiseMiddleVolts, "propagated_noise_height_low");
  CHECK(refined.miss.empty());
  CHECK(holds(refined.heights, 0.8));
  CHECK(holds(refined.widths, 2.5));
  CHECK(refined.widths.front() == 0.5);
  CHECK(refined.heights.front() == 0.2);
  check_refined(refined, value, kNoiseMiddleVolts);

  // The cells outside the bump gain nothing
  for (double width : refined.widths) CHECK_FALSE((width > 0.5 && width < 1));
  for (double height : refined.heights) CHECK_FALSE((height > 0.2 && height < 0.6));
}

TEST_CASE("a bilinear table passes at every centre however large its twist") {
  for (double d : {0.0, 0.05, -0.05, 40.0, -40.0, 1e4}) {
    INFO("d = " << d);
    GridValue value = [d](double width, double height) { return 0.01 + 0.02 * width + 0.3 * height + d * width * height; };
    auto refined = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, kNoiseMiddleVolts, "bilinear");
    CHECK(refined.added_widths == 0);
    CHECK(refined.added_heights == 0);
    CHECK(refined.centres == 4);
    CHECK(refined.miss.empty());
  }
}

TEST_CASE("a centre 2.5 % off the mean of its corners, just past and just inside, of the run's value") {
  // A plane whose centre of the cell from 1 to 4 tau and 0.6 to 1.0 alone is
  // moved, so that the mean of its corners is 390 mV there
  for (auto [centre, gains] : {std::pair{0.39 / 1.0251, true}, std::pair{0.39 / 1.0249, false},
                               std::pair{0.39 / 0.9749, true}, std::pair{0.39 / 0.9751, false}}) {
    INFO(centre);
    GridValue value = [centre = centre](double width, double height) {
      return near(width, 2.5) && near(height, 0.8) ? centre : 0.1 + 0.02 * width + 0.3 * height;
    };
    auto refined = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, kNoiseMiddleVolts, "share");
    CHECK((refined.added_widths + refined.added_heights > 0) == gains);
    CHECK(refined.miss.empty());
  }
}

TEST_CASE("a small centre is held to 1 mV, and an output width to 1 ps, either side of the floor") {
  for (auto [off, gains] : {std::pair{1.01e-3, true}, std::pair{0.99e-3, false}, std::pair{-1.01e-3, true},
                            std::pair{-0.99e-3, false}}) {
    INFO(off);
    GridValue value = [off = off](double width, double height) {
      return near(width, 2.5) && near(height, 0.8) ? 10e-3 + off : 10e-3;
    };
    auto refined = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, kNoiseMiddleVolts, "floor");
    CHECK((refined.added_widths + refined.added_heights > 0) == gains);
  }
  for (auto [off, gains] : {std::pair{1.01e-12, true}, std::pair{0.99e-12, false}}) {
    INFO(off);
    GridValue value = [off = off](double width, double height) {
      return near(width, 2.5) && near(height, 0.8) ? 20e-12 - off : 20e-12;
    };
    auto refined = refine_width_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, "floor");
    CHECK((refined.added_widths + refined.added_heights > 0) == gains);
  }
}

TEST_CASE("a cell whose value moves more along one axis gains the middle of that axis, in either order") {
  // Summed over the cell's two edges: along the width 3 + 3, along the height 1 + 1
  CHECK(moves_more(0, 1, 3, 4) == CellAxis::width);
  CHECK(moves_more(0, 3, 1, 4) == CellAxis::height);
  CHECK(moves_more(4, 3, 1, 0) == CellAxis::width);
  CHECK(moves_more(4, 1, 3, 0) == CellAxis::height);
  // Just either side of a tie, and a tie, which goes to the width
  CHECK(moves_more(0, 1, 1.001, 2) == CellAxis::width);
  CHECK(moves_more(0, 1.001, 1, 2) == CellAxis::height);
  CHECK(moves_more(0, 1, 1, 2) == CellAxis::width);

  // The bump on a plane steeper in height, then on one steeper in width; one
  // round lets the centre's own split be seen.
  for (bool steeper_in_width : {false, true}) {
    INFO("steeper in width: " << steeper_in_width);
    GridValue value = [steeper_in_width](double width, double height) {
      double tilt = steeper_in_width ? 0.2 * width : 0.0;
      return bump(width, height, 1.0) + tilt;
    };
    auto refined = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, kNoiseMiddleVolts, "axis", kMaxAddedHeights,
                                kMaxAddedWidths, 1);
    CHECK(holds(refined.widths, 2.5) == steeper_in_width);
    CHECK(holds(refined.heights, 0.8) == !steeper_in_width);
    CHECK(refined.added_widths + refined.added_heights == 1);
    CHECK_THAT(refined.miss, Catch::Matchers::ContainsSubstring("axis still gained entries at cell centres in round 1 "
                                                                "of at most 1"));
  }
}

TEST_CASE("a centre that misses at the cap of its axis carries its miss, the cap counting every entry added") {
  GridValue value = [](double width, double height) { return bump(width, height, 1.0); };
  auto none = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, kNoiseMiddleVolts, "propagated_noise_height_high", 0);
  CHECK(none.added_heights == 0);
  CHECK(none.added_widths == 0);
  CHECK_THAT(none.miss, Catch::Matchers::StartsWith("propagated_noise_height_high at the cell centre width 2.5 tau "
                                                    "and height 0.8 of the supply: table 390 mV, simulation 480 mV"));
  CHECK_THAT(none.miss, Catch::Matchers::ContainsSubstring("with 0 widths and 0 heights added of at most " + std::to_string(kMaxAddedWidths) + " and 0"));

  // The centre adds the one height allowed, and a middle of the new cells then needs another
  auto one = refine_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, value, kNoiseMiddleVolts, "propagated_noise_height_high", 1);
  CHECK(one.added_heights == 1);
  CHECK(holds(one.heights, 0.8));
  CHECK_THAT(one.miss, Catch::Matchers::ContainsSubstring("with 1 heights added of at most 1"));

  // The width table's cap works alike
  GridValue seconds = [](double width, double height) { return 1e-9 * bump(width, height, 1.0); };
  auto width_table = refine_width_table({0.5, 1, 4}, {0.2, 0.6, 1.0}, seconds, "propagated_noise_width_low", 0);
  CHECK_THAT(width_table.miss, Catch::Matchers::ContainsSubstring("propagated_noise_width_low at the cell centre"));
}

TEST_CASE("an immunity table gains widths only between widths with an immunity") {
  // Absent below 1 tau, then falling steeply towards 2 tau
  auto immunity = [](double width) {
    return width < 1 ? std::nan("") : 0.3 + 0.5 * std::exp(-3 * (width - 1));
  };
  auto refined = refine_immunity_widths({0.5, 1, 2, 4}, immunity, "noise_immunity_low");
  CHECK(refined.miss.empty());
  CHECK(refined.added > 0);
  for (double width : refined.heights) CHECK((width == 0.5 || width >= 1));
  for (size_t i = 1; i + 1 < refined.heights.size(); ++i) {
    if (refined.heights[i] < 1) continue;
    double middle = (refined.heights[i] + refined.heights[i + 1]) / 2;
    double line = (immunity(refined.heights[i]) + immunity(refined.heights[i + 1])) / 2;
    CHECK(std::fabs(line - immunity(middle)) <= std::max(0.025 * immunity(middle), kNoiseMiddleVolts));
  }
  auto capped = refine_immunity_widths({0.5, 1, 2, 4}, immunity, "noise_immunity_low", 1);
  CHECK(capped.miss.find("noise_immunity_low at width") != std::string::npos);
  auto flat = refine_immunity_widths({0.5, 1, 2, 4}, [](double) { return 0.4; }, "flat");
  CHECK(flat.added == 0);
}

// ONE-ENTRY IMMUNITY TABLES

namespace {

// An immunity of 380 mV falling slowly with width, present from `from` tau
std::function<double(double)> immunity_from(double from, std::vector<double>* asked = nullptr) {
  return [from, asked](double width) {
    if (asked) asked->push_back(width);
    return width >= from ? 0.38 - 0.005 * width : std::nan("");
  };
}

}  // namespace

TEST_CASE("an immunity present at the widest width only is bisected toward the last width without one") {
  // From the middle of the last interval: 3 tau has none, 3.5 tau has one
  auto middle = bisect_immunity_widths({0.5, 1, 2, 4}, immunity_from(3.2), "noise_immunity_low");
  CHECK(middle.heights == std::vector<double>{0.5, 1, 2, 3.5, 4});
  CHECK(middle.added == 1);
  CHECK(middle.middles == 2);
  CHECK(middle.miss.empty());

  // Just past 3.75 tau, found at the fourth and last step
  auto last = bisect_immunity_widths({0.5, 1, 2, 4}, immunity_from(3.8), "noise_immunity_low");
  CHECK(last.heights == std::vector<double>{0.5, 1, 2, 3.875, 4});
  CHECK(last.middles == kImmunityBisections);
  CHECK(last.miss.empty());

  // The table then holds two entries
  std::vector<Figure> figures;
  std::vector<double> seconds;
  auto immunity = immunity_from(3.8);
  for (double width : last.heights) {
    double volts = immunity(width);
    figures.push_back(std::isnan(volts) ? Figure::absent("none") : Figure::of(volts));
    seconds.push_back(width * 1e-10);
  }
  auto table = immunity_table(seconds, figures, 3.4e-15);
  CHECK(table.widths.size() == 2);
  CHECK(absent_entry("noise_immunity_low", table, 1e-10, 0.4).empty());
}

TEST_CASE("an immunity table left with one entry after its bisections fails by name") {
  for (double from : {3.9, 4.0}) {
    INFO("present from " << from << " tau");
    auto bisected = bisect_immunity_widths({0.5, 1, 2, 4}, immunity_from(from), "noise_immunity_high");
    CHECK(bisected.heights == std::vector<double>{0.5, 1, 2, 4});
    CHECK(bisected.added == 0);
    CHECK(bisected.middles == kImmunityBisections);
    CHECK(bisected.miss == "noise_immunity_high holds one entry, at width 4 tau, its immunity absent at width 2 tau "
                           "and at each of 4 bisections up to 3.875 tau");
  }
  // Fewer steps leave the case found at the fourth one short
  auto short_of = bisect_immunity_widths({0.5, 1, 2, 4}, immunity_from(3.8), "noise_immunity_low", 3);
  CHECK_THAT(short_of.miss, Catch::Matchers::ContainsSubstring("each of 3 bisections up to 3.75 tau"));

  // The merge names a one-entry table that reaches it
  NoiseImmunityTable one{{1.0534e-9}, 3.4e-15, {0.3799}};
  CHECK(absent_entry("noise_immunity_low", one, 2.6334e-10, 0.4) ==
        "noise_immunity_low holds one entry, at width 4 tau (1053 ps)");
}

TEST_CASE("an immunity table of two entries or more, or of none, is not bisected") {
  for (double from : {0.1, 2.0, 1.5}) {
    INFO("present from " << from << " tau");
    std::vector<double> asked;
    auto bisected = bisect_immunity_widths({0.5, 1, 2, 4}, immunity_from(from, &asked), "noise_immunity_low");
    CHECK(bisected.heights == std::vector<double>{0.5, 1, 2, 4});
    CHECK(bisected.middles == 0);
    CHECK(bisected.miss.empty());
    for (double width : asked) CHECK(holds({0.5, 1, 2, 4}, width));
  }
  auto none = bisect_immunity_widths({0.5, 1, 2, 4}, [](double) { return std::nan(""); }, "noise_immunity_low");
  CHECK(none.heights == std::vector<double>{0.5, 1, 2, 4});
  CHECK(none.middles == 0);
  CHECK(none.miss.empty());
  // Absent at the widest width with one inside is the arc's absent entry, not a bisection
  auto gap = bisect_immunity_widths({0.5, 1, 2, 4}, [](double width) { return width < 4 ? 0.3 : std::nan(""); },
                                    "noise_immunity_low");
  CHECK(gap.middles == 0);
}

// GRID

TEST_CASE("the noise grid of each sample of studies/liberty.toml") {
  auto ci = load_noise_grid("studies/liberty.toml", "ci");
  CHECK(ci.widths == std::vector<double>{0.5, 1, 4});
  CHECK(ci.immunity_widths == std::vector<double>{0.5, 1, 2, 4});
  CHECK(ci.heights.back() == 1.0);
  auto full = load_noise_grid("studies/liberty.toml", "full");
  CHECK(full.widths.size() > ci.widths.size());
}

TEST_CASE("the immunity widths default to the widths and must hold each of them") {
  auto same = load_noise_grid("tests/cases/noise_grid/no_immunity_widths.toml", "ci");
  CHECK(same.immunity_widths == same.widths);
  auto more = load_noise_grid("tests/cases/noise_grid/immunity_widths.toml", "ci");
  CHECK(more.widths == std::vector<double>{0.5, 1, 4});
  CHECK(more.immunity_widths == std::vector<double>{0.5, 1, 2, 4});
  for (auto name : {"immunity_widths_short", "immunity_widths_falling", "immunity_widths_garbled", "unknown_key"}) {
    INFO(name);
    CHECK_THROWS_AS(load_noise_grid(std::string("tests/cases/noise_grid/") + name + ".toml", "ci"), InputError);
  }
}

TEST_CASE("a noise grid that is missing, garbled, unordered or short of the full supply is an input error") {
  for (auto name : {"short_heights", "falling_widths", "no_grid", "garbled", "one_width", "missing"}) {
    INFO(name);
    CHECK_THROWS_AS(load_noise_grid(std::string("tests/cases/noise_grid/") + name + ".toml", "ci"), InputError);
  }
  CHECK_THROWS_AS(load_noise_grid("studies/liberty.toml", "nosuch"), InputError);
}

// ABSENT ENTRIES

TEST_CASE("an absent entry in any of the six noise tables is named with its table, width and height") {
  const double tau = 2.6334e-10;
  TimingGroup whole = read_noise_groups("tests/cases/noise_merge/noise_A.toml").at(0);
  CHECK(absent_noise_entries(whole, tau, 0.6).empty());

  double absent = std::nan("");
  std::vector<std::pair<std::string, std::function<void(TimingGroup&)>>> changes = {
      {"noise_immunity_low is absent at width 1 tau (263.3 ps)",
       [&](TimingGroup& g) { g.noise_immunity_low.heights[1] = absent; }},
      {"noise_immunity_high is absent at width 4 tau (1053 ps)",
       [&](TimingGroup& g) { g.noise_immunity_high.heights[2] = absent; }},
      {"propagated_noise_height_low is absent at width 0.5 tau (131.7 ps) and height 0.3 of the supply (180 mV)",
       [&](TimingGroup& g) { g.propagated_noise_height_low.values[0][0] = absent; }},
      {"propagated_noise_height_high is absent at width 4 tau (1053 ps) and height 0.5 of the supply (300 mV)",
       [&](TimingGroup& g) { g.propagated_noise_height_high.values[2][4] = absent; }},
      {"propagated_noise_width_low is absent at width 1 tau (263.3 ps) and height 0.4 of the supply (240 mV)",
       [&](TimingGroup& g) { g.propagated_noise_width_low.values[1][2] = std::numeric_limits<double>::infinity(); }},
      {"propagated_noise_width_high holds no entry", [&](TimingGroup& g) { g.propagated_noise_width_high = {}; }},
      {"noise_immunity_low holds no entry", [&](TimingGroup& g) { g.noise_immunity_low = {}; }},
  };
  for (auto& [text, change] : changes) {
    INFO(text);
    TimingGroup group = whole;
    change(group);
    auto entries = absent_noise_entries(group, tau, 0.6);
    REQUIRE(entries.size() == 1);
    CHECK(entries[0] == text);
  }

  // The first absent entry of each table, in the order of the index
  TimingGroup two = whole;
  two.propagated_noise_width_high.values[2][1] = absent;
  two.propagated_noise_width_high.values[1][3] = absent;
  two.noise_immunity_high.heights[0] = absent;
  auto entries = absent_noise_entries(two, tau, 0.6);
  REQUIRE(entries.size() == 2);
  CHECK_THAT(entries[0], Catch::Matchers::StartsWith("noise_immunity_high is absent at width 0.5 tau"));
  CHECK_THAT(entries[1], Catch::Matchers::ContainsSubstring("width 1 tau (263.3 ps) and height 0.45 of the supply"));
}

TEST_CASE("the merge keeps a noise shard's own miss ahead of an absent entry") {
  const std::string folder = "tests/cases/noise_merge/";
  auto groups = read_timing_groups(folder + "timing_B.toml");
  auto noise = read_noise_groups(folder + "noise_B.toml");
  noise[0].miss = "propagated_noise_height_high at width 0.5 tau: off by 3 mV";
  auto left_out = merge_noise_groups(groups, noise, "test_nand2/B/A=1", 3.4e-15, 2.6334e-10, 0.6);
  REQUIRE(left_out.size() == 1);
  CHECK(left_out[0] == "test_nand2/B/A=1: propagated_noise_height_high at width 0.5 tau: off by 3 mV");
  CHECK(groups[0].propagated_noise_width_high.values.empty());
}

TEST_CASE("an absent entry that reaches the merge leaves its arc's six noise tables out, and the library is written") {
  const std::string folder = "tests/cases/noise_merge/";
  const double tau = 2.6334e-10;
  const double load = 3.4e-15;
  Library library = refined_library();
  library.corner = {"tt_0p60V_27C", "tt", 0.6, 27, true};
  for (auto& cell : library.cells) {
    for (auto& pin : cell.inputs) {
      pin.vil = 0.26;
      pin.vih = 0.34;
    }
    cell.vol = 0.02;
    cell.voh = 0.58;
  }
  CellModel& nand = library.cells.at(1);
  nand.timing.clear();
  std::vector<std::string> left_out;
  for (std::string pin : {"A", "B"}) {
    std::string arc = "test_nand2/" + pin + (pin == "A" ? "/B=1" : "/A=1");
    auto groups = read_timing_groups(folder + "timing_" + pin + ".toml");
    auto noise = read_noise_groups(folder + "noise_" + pin + ".toml");
    for (auto& line : merge_noise_groups(groups, noise, arc, load, tau, 0.6)) left_out.push_back(line);
    nand.timing.insert(nand.timing.end(), groups.begin(), groups.end());
  }

  REQUIRE(left_out.size() == 1);
  CHECK_THAT(left_out[0], Catch::Matchers::StartsWith("test_nand2/B/A=1: "));
  CHECK_THAT(left_out[0], Catch::Matchers::ContainsSubstring("propagated_noise_width_high"));
  CHECK_THAT(left_out[0], Catch::Matchers::ContainsSubstring("width 0.5 tau"));
  CHECK_THAT(left_out[0], Catch::Matchers::ContainsSubstring("height 0.45 of the supply"));
  REQUIRE(nand.timing.size() == 2);
  CHECK(nand.timing[0].propagated_noise_width_high.values.size() == 3);
  CHECK(nand.timing[0].noise_immunity_low.load == load);
  CHECK(nand.timing[0].noise_immunity_high.load == load);
  CHECK(nand.timing[1].noise_immunity_low.widths.empty());
  CHECK(nand.timing[1].propagated_noise_width_high.values.empty());

  std::string text;
  REQUIRE_NOTHROW(text = write_liberty(library));
  auto count = [&](const std::string& part) {
    size_t found = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
    return found;
  };
  CHECK(count("cell (test_inv)") == 1);
  CHECK(count("cell (test_nand2)") == 1);
  CHECK(count("related_pin : \"B\"") == 1);
  CHECK(count("propagated_noise_width_high (") == 1);
  CHECK(count("noise_immunity_low (") == 1);

  // A timing group whose noise shard holds another arc
  auto groups = read_timing_groups(folder + "timing_B.toml");
  CHECK_THROWS_AS(merge_noise_groups(groups, read_noise_groups(folder + "noise_A.toml"), "test_nand2/B/A=1", load, tau,
                                     0.6),
                  InputError);
}


// SHARD EXCHANGE

TEST_CASE("noise groups round-trip through their shard file, an absent entry as nan") {
  TimingGroup group;
  group.related_pin = "A";
  group.side = {{"B", 1}};
  group.inverting = true;
  group.miss = "";
  group.noise_immunity_low = {{0.1e-9, 0.4e-9}, 0, {0.52, kAbsent}};
  group.noise_immunity_high = {{0.4e-9}, 0, {0.41}};
  group.propagated_noise_height_low = {{0.1e-9, 0.4e-9}, {0.12, 0.24}, {{0.02, 0.03}, {0.01, 0.2}}};
  group.propagated_noise_height_high = {{0.1e-9}, {0.12}, {{0.02}}};
  group.propagated_noise_width_low = {{0.1e-9}, {0.12, 0.24}, {{30e-12, kAbsent}}};
  group.propagated_noise_width_high = {{0.1e-9}, {0.12}, {{31e-12}}};
  make_dirs("build/test-noise-groups");
  std::string path = "build/test-noise-groups/noise.toml";
  write_noise_groups(path, {group});
  auto back = read_noise_groups(path);
  REQUIRE(back.size() == 1);
  CHECK(back[0].related_pin == "A");
  CHECK(back[0].side == group.side);
  CHECK(back[0].noise_immunity_low.widths == group.noise_immunity_low.widths);
  CHECK(back[0].noise_immunity_low.heights[0] == 0.52);
  CHECK(std::isnan(back[0].noise_immunity_low.heights[1]));
  CHECK(back[0].propagated_noise_height_low.values == group.propagated_noise_height_low.values);
  CHECK(std::isnan(back[0].propagated_noise_width_low.values[0][1]));
  CHECK(back[0].propagated_noise_width_high.values[0][0] == 31e-12);

  write_file_atomic(path, "[[group]]\nrelated_pin = \"A\"\n");
  CHECK_THROWS_AS(read_noise_groups(path), InputError);
  write_file_atomic(path, "group = [\n");
  CHECK_THROWS_AS(read_noise_groups(path), InputError);
}

TEST_CASE("the arcs a shard is named for, in the order named") {
  std::vector<Arc> arcs = {{"sg13g2_nand2_2", "A", {{"B", 1}}, true}, {"sg13g2_nand2_2", "B", {{"A", 1}}, true}};
  CHECK(arcs_named(arcs, {}, "sg13g2_nand2_2", "tt_1p20V_25C").size() == 2);
  auto chosen = arcs_named(arcs, {arcs[1].key(), arcs[0].key()}, "sg13g2_nand2_2", "tt_1p20V_25C");
  REQUIRE(chosen.size() == 2);
  CHECK(chosen[0].pin == "B");
  CHECK(chosen[1].pin == "A");
  CHECK_THROWS_AS(arcs_named(arcs, {"sg13g2_nand2_2/C/-"}, "sg13g2_nand2_2", "tt_1p20V_25C"), InputError);
}
