#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <cstdio>
#include <fstream>

#include "baseline/checks.h"
#include "baseline/drift.h"
#include "baseline/results.h"
#include "util.h"

using namespace nadir;

namespace {

Results sample_results() {
  Results results;
  results.kit = "ihp-sg13g2";
  results.corner = "ss";
  results.study = "devices";
  results.sample = "ci";
  results.provenance.ngspice = "ngspice-45";
  results.provenance.temperature = "27";
  results.provenance.options = {{"seed", "1"}};
  results.provenance.header = {"* ss", ".lib $PDK_ROOT/models/cornerMOSlv.lib mos_ss", ".option seed=1"};
  results.provenance.files = {{"$PDK_ROOT/models/cornerMOSlv.lib", "00ff"}};
  results.rows = {{"devices", "n/a/vds0.05/vsb0", "vth_cc", Figure::of(0.4), "V"},
                  {"devices", "n/a/vds0.05/vsb0", "vth_lin", Figure::of(0.5), "V"},
                  {"devices", "n/b/vds0.05/vsb0", "vth_cc", Figure::absent("current never reaches target"), "V"},
                  {"devices", "n/b/vds0.05/vsb0", "vth_lin", Figure::of(0.6), "V"}};
  return results;
}

}  // namespace

TEST_CASE("results round-trip through CSV") {
  auto results = sample_results();
  auto back = from_csv(to_csv(results), "memory");
  REQUIRE(back.rows.size() == 4);
  CHECK(back.corner == "ss");
  CHECK(back.provenance.header == results.provenance.header);
  CHECK(back.provenance.files == results.provenance.files);
  CHECK(*back.rows[0].value.value == 0.4);
  CHECK(back.rows[2].value.reason == "current never reaches target");
}

TEST_CASE("a truncated or garbled results table is refused") {
  std::string text = to_csv(sample_results());
  std::string truncated = text.substr(0, text.rfind("# rows"));
  CHECK_THROWS_AS(from_csv(truncated, "truncated"), InputError);
  std::string cut_row = text.substr(0, text.rfind("V\n# rows"));
  CHECK_THROWS_AS(from_csv(cut_row, "cut"), InputError);
  std::string garbled = text;
  garbled.replace(garbled.find("0.4,"), 4, "0.4x,");
  CHECK_THROWS_AS(from_csv(garbled, "garbled"), InputError);
  CHECK_THROWS_AS(from_csv("", "empty"), InputError);
  CHECK_THROWS_AS(read_results("tests/cases/no-such-file.csv"), InputError);
}

TEST_CASE("drift flags a move just past the tolerance and not one just inside") {
  auto baseline = sample_results();
  for (double move : {0.00101, -0.00101}) {
    auto run = baseline;
    *run.rows[0].value.value += move;
    auto drift = compare_baseline(run, baseline);
    REQUIRE(drift.flags.size() == 1);
    CHECK(drift.flags[0].figure == "vth_cc");
  }
  for (double move : {0.00099, -0.00099, 0.001}) {
    auto run = baseline;
    *run.rows[0].value.value += move;
    CHECK(compare_baseline(run, baseline).flags.empty());
  }
}

TEST_CASE("drift on presence: one side only flags, absent on both agrees") {
  auto baseline = sample_results();
  CHECK(compare_baseline(baseline, baseline).flags.empty());

  auto now_absent = baseline;
  now_absent.rows[1].value = Figure::absent("gm peak at sweep end");
  CHECK(compare_baseline(now_absent, baseline).flags.size() == 1);

  auto now_present = baseline;
  now_present.rows[2].value = Figure::of(0.45);
  CHECK(compare_baseline(now_present, baseline).flags.size() == 1);
}

TEST_CASE("a baseline with one key removed flags exactly that key") {
  auto run = sample_results();
  auto baseline = run;
  baseline.rows.erase(baseline.rows.begin() + 3);
  auto drift = compare_baseline(run, baseline);
  REQUIRE(drift.flags.size() == 1);
  CHECK(drift.flags[0].key == "n/b/vds0.05/vsb0");
  CHECK(drift.flags[0].what == "not in the baseline");
  CHECK(compare_baseline(baseline, run).flags.size() == 1);
}

TEST_CASE("a changed library section is flagged whatever the figures do") {
  auto baseline = sample_results();
  auto run = baseline;
  run.provenance.header[1] = ".lib $PDK_ROOT/models/cornerMOSlv.lib mos_ff";
  auto drift = compare_baseline(run, baseline);
  REQUIRE(drift.flags.size() == 1);
  CHECK(drift.flags[0].key == "header");
  CHECK(drift.flags[0].what.find("mos_ff") != std::string::npos);
}

TEST_CASE("provenance changes are named, and an option change reports its largest shift") {
  auto baseline = sample_results();
  auto run = baseline;
  run.provenance.files[0].second = "11ee";
  run.provenance.options["reltol"] = "0.01";
  *run.rows[0].value.value += 0.0004;
  *run.rows[3].value.value += 0.0007;
  auto drift = compare_baseline(run, baseline);
  CHECK(drift.flags.empty());
  REQUIRE(drift.option_changes.size() == 1);
  CHECK(drift.option_changes[0] == "reltol unset -> 0.01");
  REQUIRE(drift.provenance_changes.size() == 1);
  CHECK(drift.provenance_changes[0].find("file changed") == 0);
  CHECK(drift.largest_shift.find("n/b/vds0.05/vsb0 vth_lin") == 0);

  // the other order of the two shifts
  run = baseline;
  *run.rows[0].value.value += 0.0007;
  *run.rows[3].value.value += 0.0004;
  CHECK(compare_baseline(run, baseline).largest_shift.find("n/a/vds0.05/vsb0 vth_cc") == 0);
}

TEST_CASE("a figure without a drift tolerance is an error") {
  CHECK_THROWS_AS(drift_tolerance("no_such_figure"), InputError);
  CHECK(*drift_tolerance("vth_lin") == 1e-3);
  CHECK(*drift_tolerance("dibl") == 2.0);
  CHECK_FALSE(drift_tolerance("lowest_supply"));
}

TEST_CASE("pending rows that name an accuracy check are found") {
  std::string text =
      "# comment naming drift_flagged is fine\n"
      "plan:cells   not built yet\n"
      "nadir:spec:devices_direct   direct_worst_mv 0.7 mV at ss\n"
      "nadir:arcs   missed\n"
      "calibration:spec:calibration   reference_worst_mv over\n";
  auto rows = accuracy_rows(text);
  REQUIRE(rows.size() == 3);
  CHECK(rows[0].find("direct_worst_mv") != std::string::npos);
  CHECK(accuracy_rows("plan:noise   not built yet\n").empty());
}

TEST_CASE("baseline size limit, either side of 200 kB") {
  std::string folder = "build/test-baselines";
  make_dirs(folder + "/kit/ci/devices");
  write_file_atomic(folder + "/kit/ci/devices/tt.csv", std::string(kBaselineLimitBytes, 'x'));
  CHECK(oversized_baselines(folder).empty());
  write_file_atomic(folder + "/kit/ci/devices/tt.csv", std::string(kBaselineLimitBytes + 1, 'x'));
  CHECK(oversized_baselines(folder).size() == 1);
  std::remove((folder + "/kit/ci/devices/tt.csv").c_str());
  CHECK_THROWS_AS(oversized_baselines("build/no-such-folder"), InputError);
}

TEST_CASE("sha256 of a known message") {
  CHECK(sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  CHECK(sha256_hex("") == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}
