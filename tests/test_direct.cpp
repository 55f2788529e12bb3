#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "direct/direct.h"
#include "util.h"

using namespace nadir;

namespace {

std::vector<Row> rows(double a, double b) {
  return {{"devices", "k1", "vth_cc", Figure::of(a), "V"}, {"devices", "k2", "vth_lin", Figure::of(b), "V"}};
}

}  // namespace

TEST_CASE("direct output: measures, out-of-interval measures and the completion line") {
  std::string output =
      "Circuit: * deck\n"
      "i0_0                =  3.588803e-12\n"
      "vth_cc_0            =  4.552001e-01\n"
      "Error: measure  vth_cc_1  when(WHEN) : out of interval\n"
      " meas dc vth_cc_1 when lid_1=0.000000e+00 failed!\n"
      "gm_pk_0             =  8.139621e-05 at=  8.960000e-01\n"
      "vth_lin_0 = 5.511908e-01\n"
      "direct_done\n";
  auto measures = parse_direct_output(output, "deck");
  CHECK(measures.required("vth_cc_0") == 0.4552001);
  CHECK(measures.required("gm_pk_0") == 8.139621e-05);
  CHECK_FALSE(measures.optional("vth_cc_1", "never").present());
  CHECK(measures.optional("vth_cc_1", "never").reason == "never");
  CHECK_THROWS_AS(measures.optional("vth_cc_2", "never"), InputError);
  CHECK_THROWS_AS(measures.required("vth_lin_1"), InputError);
}

TEST_CASE("direct output with another error or no completion line fails") {
  CHECK_THROWS_AS(parse_direct_output("Error: unknown subckt\ndirect_done\n", "deck"), InputError);
  CHECK_THROWS_AS(parse_direct_output("vth_cc_0 = 0.45\n", "deck"), InputError);
}

TEST_CASE("direct comparison: bound either side of 0.5 mV") {
  auto inside = compare_direct(rows(0.4, 0.5), rows(0.40049, 0.5));
  CHECK(inside.failed == 0);
  auto outside = compare_direct(rows(0.4, 0.5), rows(0.40051, 0.5));
  CHECK(outside.failed == 1);
  CHECK(outside.worst_mv > 0.5);
}

TEST_CASE("direct worst difference picks the greater in either order") {
  auto first = compare_direct(rows(0.4, 0.5), rows(0.4003, 0.5001));
  auto second = compare_direct(rows(0.4, 0.5), rows(0.4001, 0.5003));
  CHECK(first.worst_mv == second.worst_mv);
  CHECK(first.worst_mv > 0.29);
  CHECK(first.worst_mv < 0.31);
}

TEST_CASE("direct comparison: absent on one side disagrees, absent on both agrees") {
  auto bench = rows(0.4, 0.5);
  auto direct = rows(0.4, 0.5);
  direct[0].value = Figure::absent("current never reaches target");
  auto one_side = compare_direct(bench, direct);
  CHECK(one_side.failed == 1);
  CHECK(one_side.worst_mv == 0);

  bench[0].value = Figure::absent("current never reaches target");
  CHECK(compare_direct(bench, direct).failed == 0);

  auto missing = compare_direct(rows(0.4, 0.5), {rows(0.4, 0.5)[0]});
  CHECK(missing.failed == 1);
  CHECK_THROWS_AS(compare_direct({bench[0]}, {direct[0]}), InputError);  // nothing compared
}

namespace {

std::vector<Row> gain_rows(double gain_peak) {
  return {{"cells", "c/A/-/vdd0.4", "gain_peak", Figure::of(gain_peak), "V/V"}};
}

}  // namespace

TEST_CASE("direct comparison: peak gain bound of 1 % of the direct value, either side, bench above and below") {
  // Direct gain 10: the bound is 0.1 V/V either way.
  for (double bench : {10.099, 9.901}) {
    auto report = compare_direct(gain_rows(bench), gain_rows(10.0));
    CHECK(report.compared == 1);
    CHECK(report.failed == 0);
    REQUIRE(report.items.size() == 1);
    CHECK(report.items[0].agrees);
    CHECK(report.items[0].bound.relative);
    CHECK(report.items[0].difference == Catch::Approx(0.0099).margin(1e-9));
    CHECK(report.worst_mv == 0);  // a peak gain is not a millivolt figure
  }
  for (double bench : {10.101, 9.899}) {
    auto report = compare_direct(gain_rows(bench), gain_rows(10.0));
    CHECK(report.compared == 1);
    CHECK(report.failed == 1);
    REQUIRE(report.items.size() == 1);
    CHECK_FALSE(report.items[0].agrees);
    CHECK(report.items[0].difference == Catch::Approx(0.0101).margin(1e-9));
    CHECK(report.worst_mv == 0);
  }
  // The share is of the direct value: 10.1005 against 10 is 1.005 % outside,
  // though it is 0.995 % of the bench value.
  CHECK(compare_direct(gain_rows(10.1005), gain_rows(10.0)).failed == 1);
  CHECK(compare_direct(gain_rows(9.9005), gain_rows(10.0)).failed == 0);
}

namespace {

std::vector<Row> peak_rows(double gm, double vgs) {
  return {{"devices", "n/a/vds0.05/vsb0", "gm_peak", Figure::of(gm), "A/V"},
          {"devices", "n/a/vds0.05/vsb0", "vgs_gm_peak", Figure::of(vgs), "V"}};
}

}  // namespace

TEST_CASE("direct comparison: peak gm within 1 % of the direct value, its gate voltage within 0.5 mV") {
  double gm = 100e-6;
  for (double bench : {gm * 1.0099, gm * 0.9901})
    CHECK(compare_direct(peak_rows(bench, 0.938), peak_rows(gm, 0.938)).failed == 0);
  for (double bench : {gm * 1.0101, gm * 0.9899})
    CHECK(compare_direct(peak_rows(bench, 0.938), peak_rows(gm, 0.938)).failed == 1);
  for (double bench : {0.93849, 0.93751}) {
    auto report = compare_direct(peak_rows(gm, bench), peak_rows(gm, 0.938));
    CHECK(report.failed == 0);
    CHECK(report.worst_mv < 0.5);
  }
  for (double bench : {0.93851, 0.93749}) {
    auto report = compare_direct(peak_rows(gm, bench), peak_rows(gm, 0.938));
    CHECK(report.failed == 1);
    CHECK(report.worst_mv > 0.5);
  }
  CHECK(compare_direct(peak_rows(gm * 1.005, 0.938), peak_rows(gm, 0.938)).worst_mv == 0);
}

namespace {

std::vector<Row> width_rows(double width) {
  return {{"noise", "inv/A/-/level0/vdd0.6/w1/h0.8", "glitch_width", Figure::of(width), "s"}};
}

}  // namespace

TEST_CASE("direct comparison: output glitch width within 5 % of the direct value or 2 ps, whichever is larger") {
  // 1 ns: the bound is 50 ps either way
  for (double bench : {1.0499e-9, 0.9501e-9}) CHECK(compare_direct(width_rows(bench), width_rows(1e-9)).failed == 0);
  for (double bench : {1.0501e-9, 0.9499e-9}) CHECK(compare_direct(width_rows(bench), width_rows(1e-9)).failed == 1);
  // 20 ps: 5 % is 1 ps, so the 2 ps floor holds
  for (double bench : {21.99e-12, 18.01e-12}) CHECK(compare_direct(width_rows(bench), width_rows(20e-12)).failed == 0);
  for (double bench : {22.01e-12, 17.99e-12}) CHECK(compare_direct(width_rows(bench), width_rows(20e-12)).failed == 1);
  auto report = compare_direct(width_rows(21e-12), width_rows(20e-12));
  CHECK(report.worst_mv == 0);  // a width is not a millivolt figure
  CHECK(report.items[0].difference == Catch::Approx(0.05));
}

TEST_CASE("direct comparison: only a row marked as outside the fixed sample excuses a missing direct figure") {
  std::vector<Row> bench = {{"noise", "g1", "glitch_peak", Figure::of(0.1), "V"},
                            {"noise", "g2", "glitch_peak", Figure::of(0.2), "V"},
                            {"noise", "g3", "glitch_peak", Figure::of(0.3), "V"}};
  std::vector<Row> direct = {{"noise", "g1", "glitch_peak", Figure::of(0.1005), "V"},
                             {"noise", "g2", "glitch_peak", Figure::absent(kNotSampled), "V"}};
  auto report = compare_direct(bench, direct);
  CHECK(report.compared == 1);
  CHECK(report.unsampled == 1);
  CHECK(report.failed == 1);  // g3 has no direct row at all
  direct.push_back({"noise", "g3", "glitch_peak", Figure::absent("output not settled"), "V"});
  auto settled_once = compare_direct(bench, direct);
  CHECK(settled_once.failed == 1);
  CHECK(settled_once.unsampled == 1);
}
