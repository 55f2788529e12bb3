#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <algorithm>
#include <cstdio>
#include <fstream>
#include <tuple>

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

TEST_CASE("a repeated (key, figure) is refused, naming both lines") {
  std::string text = to_csv(sample_results());
  std::string row = "devices,n/a/vds0.05/vsb0,vth_cc,0.4,,V\n";
  auto at = text.find(row);
  REQUIRE(at != std::string::npos);
  size_t line = 1 + std::count(text.begin(), text.begin() + at, '\n');
  // a first copy 155 mV off, and the row count raised to hold it
  std::string repeated = text;
  repeated.insert(at, "devices,n/a/vds0.05/vsb0,vth_cc,0.555,,V\n");
  repeated.replace(repeated.find("# rows = 4"), 10, "# rows = 5");
  std::string message;
  try {
    from_csv(repeated, "repeated.csv");
  } catch (const InputError& error) {
    message = error.what();
  }
  INFO(message);
  CHECK(message.find("repeated.csv lines " + std::to_string(line) + " and " + std::to_string(line + 1)) !=
        std::string::npos);
  CHECK(message.find("n/a/vds0.05/vsb0") != std::string::npos);
  CHECK(message.find("vth_cc") != std::string::npos);

  // the same key with another figure, or another key with the same figure, is no repeat
  std::string distinct = text;
  distinct.insert(at, "devices,n/c/vds0.05/vsb0,vth_cc,0.555,,V\n");
  distinct.replace(distinct.find("# rows = 4"), 10, "# rows = 5");
  CHECK(from_csv(distinct, "distinct").rows.size() == 5);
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
  CHECK(drift_tolerance("vth_lin")->amount == 1e-3);
  CHECK(drift_tolerance("vth_lin")->unit == "V");
  CHECK_FALSE(drift_tolerance("lowest_supply"));
}

TEST_CASE("drift tolerances carry their units") {
  auto dibl = drift_tolerance("dibl");
  REQUIRE(dibl);
  CHECK(dibl->amount == 0.002);
  CHECK(dibl->unit == "V/V");
  CHECK_FALSE(dibl->relative);
  for (auto figure : {"ss_dec", "ss_min"}) {
    CHECK(drift_tolerance(figure)->amount == 0.0005);
    CHECK(drift_tolerance(figure)->unit == "V/dec");
  }
  for (auto figure : {"n_dec", "n_min"}) {
    CHECK(drift_tolerance(figure)->amount == 0.01);
    CHECK(drift_tolerance(figure)->unit == "1");
  }
  for (auto [figure, amount] : {std::pair{"dvth_body", 1e-3}, std::pair{"glitch_peak", 2e-3},
                                std::pair{"immunity_height", 5e-3}, std::pair{"nm_worst", 1e-3},
                                std::pair{"vth_sat", 1e-3}, std::pair{"nmh", 1e-3}}) {
    INFO(figure);
    CHECK(drift_tolerance(figure)->amount == amount);
    CHECK(drift_tolerance(figure)->unit == "V");
  }
  auto gain = drift_tolerance("gain_peak");
  REQUIRE(gain);
  CHECK(gain->relative);
  CHECK(gain->unit == "V/V");
  CHECK(gain->limit(-20.0) == Catch::Approx(0.2));
}

namespace {

Results one_row(const std::string& figure, double value, const std::string& unit) {
  Results results = sample_results();
  results.rows = {{"cells", "inv/A/-/vdd0.6", figure, Figure::of(value), unit}};
  return results;
}

size_t flags_after(const std::string& figure, double before, double move, const std::string& unit) {
  auto baseline = one_row(figure, before, unit);
  auto run = one_row(figure, before + move, unit);
  return compare_baseline(run, baseline).flags.size();
}

}  // namespace

TEST_CASE("drift of each kind of tolerance, just past and just inside") {
  // absolute, in each unit
  for (auto [figure, before, tolerance, unit] :
       {std::tuple{"nm", 0.45, 1e-3, "V"}, std::tuple{"immunity_height", 0.3, 5e-3, "V"},
        std::tuple{"dibl", 0.05, 2e-3, "V/V"}, std::tuple{"ss_dec", 0.085, 5e-4, "V/dec"},
        std::tuple{"n_min", 1.3, 0.01, "1"}}) {
    INFO(figure);
    for (double sign : {1.0, -1.0}) {
      CHECK(flags_after(figure, before, sign * tolerance * 1.01, unit) == 1);
      CHECK(flags_after(figure, before, sign * tolerance * 0.99, unit) == 0);
    }
    CHECK(flags_after(figure, before, tolerance, unit) == 0);
  }
  // relative: 1 % of the baseline's peak gain, either side
  double gain = 17.2600987;
  for (double sign : {1.0, -1.0}) {
    CHECK(flags_after("gain_peak", gain, sign * 0.01 * gain * 1.001, "V/V") == 1);
    CHECK(flags_after("gain_peak", gain, sign * 0.01 * gain * 0.999, "V/V") == 0);
  }
  CHECK(flags_after("gain_peak", gain, 0.01 * gain, "V/V") == 0);
  // judged on the baseline: a gain that falls 1 % of the new value is inside
  CHECK(flags_after("gain_peak", 10.0, -0.1, "V/V") == 0);
  CHECK(flags_after("gain_peak", 10.0, -0.101, "V/V") == 1);
  // the lowest supply has no drift tolerance
  CHECK(flags_after("lowest_supply", 0.15, 0.05, "V") == 0);
}

TEST_CASE("drift of the output glitch width (5 % of the baseline or 2 ps), just past and just inside") {
  for (double sign : {1.0, -1.0}) {
    CHECK(flags_after("glitch_width", 1e-9, sign * 50.1e-12, "s") == 1);
    CHECK(flags_after("glitch_width", 1e-9, sign * 49.9e-12, "s") == 0);
    CHECK(flags_after("glitch_width", 10e-12, sign * 2.01e-12, "s") == 1);
    CHECK(flags_after("glitch_width", 10e-12, sign * 1.99e-12, "s") == 0);
  }
  CHECK(drift_tolerance("glitch_width")->limit(40e-12) == Catch::Approx(2e-12));
  CHECK(drift_tolerance("glitch_width")->limit(-1e-9) == Catch::Approx(50e-12));
}

TEST_CASE("drift of the peak gm (1 % of the baseline) and its gate voltage (1 mV), just past and just inside") {
  double gm = 155.300523e-6;
  for (double sign : {1.0, -1.0}) {
    CHECK(flags_after("gm_peak", gm, sign * 0.01 * gm * 1.001, "A/V") == 1);
    CHECK(flags_after("gm_peak", gm, sign * 0.01 * gm * 0.999, "A/V") == 0);
    CHECK(flags_after("vgs_gm_peak", 0.938, sign * 1.001e-3, "V") == 1);
    CHECK(flags_after("vgs_gm_peak", 0.938, sign * 0.999e-3, "V") == 0);
  }
  CHECK(flags_after("vgs_gm_peak", 0.938, 2e-3, "V") == 1);
  CHECK_THROWS_AS(compare_baseline(one_row("gm_peak", gm, "S"), one_row("gm_peak", gm, "S")), InputError);
}

TEST_CASE("the kit's init commands round-trip and a change is named in the provenance") {
  auto baseline = sample_results();
  baseline.provenance.init = {"set ngbehavior=hsa"};
  auto back = from_csv(to_csv(baseline), "memory");
  CHECK(back.provenance.init == baseline.provenance.init);
  CHECK(compare_baseline(back, baseline).provenance_changes.empty());

  auto run = baseline;
  run.provenance.init.clear();
  auto drift = compare_baseline(run, baseline);
  CHECK(drift.flags.empty());
  REQUIRE(drift.provenance_changes.size() == 1);
  CHECK(drift.provenance_changes[0] == "session init set ngbehavior=hsa -> none recorded");
  CHECK(to_csv(sample_results()).find("# init") == std::string::npos);
}

TEST_CASE("a figure stored in another unit than its tolerance is an error") {
  auto baseline = sample_results();
  auto run = baseline;
  run.rows[0].unit = "mV";
  *run.rows[0].value.value *= 1e3;
  std::string message;
  try {
    compare_baseline(run, baseline);
  } catch (const InputError& error) {
    message = error.what();
  }
  INFO(message);
  CHECK(message.find("n/a/vds0.05/vsb0 vth_cc") != std::string::npos);
  CHECK(message.find("'mV'") != std::string::npos);
  CHECK(message.find("'V'") != std::string::npos);
  // on the baseline's side too, and for a unit-less figure given a unit
  CHECK_THROWS_AS(compare_baseline(baseline, run), InputError);
  CHECK_THROWS_AS(compare_baseline(one_row("dibl", 0.05, "mV/V"), one_row("dibl", 0.05, "mV/V")), InputError);
  CHECK_THROWS_AS(compare_baseline(one_row("n_dec", 1.3, "V"), one_row("n_dec", 1.3, "1")), InputError);
  CHECK_THROWS_AS(compare_baseline(one_row("gain_peak", 17, "V"), one_row("gain_peak", 17, "V")), InputError);
}

TEST_CASE("the largest shift is judged against a relative tolerance too") {
  auto baseline = sample_results();
  baseline.rows.push_back({"cells", "inv/A/-/vdd0.6", "gain_peak", Figure::of(20.0), "V/V"});
  auto run = baseline;
  *run.rows[0].value.value += 0.0003;  // 0.3 of its tolerance
  *run.rows[4].value.value += 0.1;     // 0.5 % of 20: half its tolerance
  auto drift = compare_baseline(run, baseline);
  CHECK(drift.flags.empty());
  CHECK(drift.largest_ratio == Catch::Approx(0.5));
  CHECK(drift.largest_shift.find("inv/A/-/vdd0.6 gain_peak moved 0.1 V/V (tolerance 0.2") == 0);

  run = baseline;
  *run.rows[0].value.value += 0.0007;
  *run.rows[4].value.value -= 0.1;
  drift = compare_baseline(run, baseline);
  CHECK(drift.largest_ratio == Catch::Approx(0.7));
  CHECK(drift.largest_shift.find("n/a/vds0.05/vsb0 vth_cc") == 0);
}

TEST_CASE("the stored baselines compare cleanly with themselves") {
  for (auto study : {"devices", "cells"})
    for (auto corner : {"tt", "ss", "ff"}) {
      std::string path = std::string("baselines/ihp-sg13g2/ci/") + study + "/" + corner + ".csv";
      INFO(path);
      auto baseline = read_results(path);
      REQUIRE_FALSE(baseline.rows.empty());
      Drift drift;
      REQUIRE_NOTHROW(drift = compare_baseline(baseline, baseline));
      CHECK(drift.flags.empty());
      CHECK(drift.largest_ratio == 0);
    }
}

TEST_CASE("pending rows that name an accuracy check are found") {
  std::string text =
      "# comment naming drift_flagged is fine\n"
      "plan:cells   not built yet\n"
      "nadir:faults:x   direct_worst_mv 0.7 mV at ss\n"
      "nadir:arcs   missed\n"
      "calibration:reference   over\n"
      "calibration:goals:calibration   reference_worst_mv over\n"
      "noise:goals:x   immunity_off_pct 3\n";
  auto rows = accuracy_rows(text, {});
  REQUIRE(rows.size() == 5);
  CHECK(rows[0].find("direct_worst_mv") != std::string::npos);
  CHECK(accuracy_rows("plan:noise   not built yet\n", {}).empty());
}

namespace {

const std::vector<std::string> kAccuracyKeys = {"nadir:spec:devices_direct", "nadir:spec:devices_drift",
                                                "nadir:spec:cells_drift", "nadir:spec:cells_direct_failed"};

bool refused(const std::string& row, const std::vector<SpecRow>& spec) { return accuracy_rows(row + "\n", spec).size() == 1; }

}  // namespace

TEST_CASE("pending rows that name a spec row by its key are refused") {
  auto spec = read_spec_rows("tests/cases/signoff");
  // the four keys, with reasons that name no figure
  for (auto& key : kAccuracyKeys) {
    INFO(key);
    auto rows = accuracy_rows(key + "   0.7 mV at ss\n", spec);
    REQUIRE(rows.size() == 1);
    CHECK(rows[0].find(key.substr(key.rfind(':') + 1)) != std::string::npos);
  }
  std::string all;
  for (auto& key : kAccuracyKeys) all += key + "   off at ss\n";
  CHECK(accuracy_rows(all, spec).size() == 4);

  // a stretch row may stand, and so may a key that names no row
  CHECK_FALSE(refused("nadir:spec:nm_inv_1_1v2   145 mV, under its goal", spec));
  CHECK_FALSE(refused("nadir:spec:devices_slopes   not built", spec));
  CHECK_FALSE(refused("other:spec:devices_direct   another configuration", spec));
  CHECK_FALSE(refused("nadir:goals:devices_direct   not a spec check", spec));
  CHECK_FALSE(refused("plan:spec:devices_direct   the project's own", spec));

  // globs in NAME and ITEM, and the whole spec check
  CHECK(refused("nadir:spec:*_direct   over", spec));
  CHECK(refused("*:spec:devices_drift   over", spec));
  CHECK(refused("n*r:spec:cells_*   over", spec));
  CHECK(refused("nadir:spec   all of it", spec));
  CHECK(refused("nadir:spec:*   all of it", spec));
  CHECK(refused("nadir:spec:devices_direct/schematic   until the layout", spec));
  CHECK_FALSE(refused("nadir:spec:*_direct_x   no such row", spec));

  // X.limits.toml belongs to X; a name with a variable answers to its variants
  CHECK(refused("nadir:spec:limits_direct   over", spec));
  CHECK(refused("study:spec:study_direct   over", spec));
  CHECK(refused("study-base:spec:study_direct   over", spec));
  CHECK(refused("study-dense:spec:study_direct   over", spec));
  CHECK_FALSE(refused("nadir:spec:study_direct   another configuration", spec));

  // with only stretch rows, NAME:spec names none
  std::vector<SpecRow> stretch_only;
  for (auto& row : spec)
    if (row.stretch) stretch_only.push_back(row);
  REQUIRE(stretch_only.size() == 1);
  CHECK_FALSE(refused("nadir:spec   all of it", stretch_only));
}

TEST_CASE("the project's own signoff folder: accuracy rows refused, its pending list passes") {
  auto spec = read_spec_rows("signoff");
  for (auto& key : kAccuracyKeys) {
    INFO(key);
    CHECK(refused(key + "   0.7 mV at ss", spec));
  }
  CHECK(refused("nadir:spec:*_direct   over", spec));
  CHECK(refused("*:spec:devices_drift   over", spec));
  CHECK_FALSE(refused("nadir:spec:vth_cc_nmos_cell   stretch", spec));
  CHECK(accuracy_rows(read_file("signoff/pending"), spec).empty());
}

TEST_CASE("a garbled or missing sign-off configuration is an input error") {
  CHECK_THROWS_AS(read_spec_rows("tests/cases/signoff_garbled"), InputError);
  CHECK_THROWS_AS(read_spec_rows("build/no-such-folder"), InputError);
  std::string folder = "build/test-spec-rows";
  make_dirs(folder);
  write_file_atomic(folder + "/nadir.toml", "[[spec]]\nfigure = \"devices.direct_worst_mv\"\n");
  CHECK_THROWS_AS(read_spec_rows(folder), InputError);
  write_file_atomic(folder + "/nadir.toml", "[[spec]]\nname = \"devices_direct\"\nstretch = \"yes\"\n");
  CHECK_THROWS_AS(read_spec_rows(folder), InputError);
  write_file_atomic(folder + "/nadir.toml", "[[spec]]\nname = \"devices_direct\"\n");
  CHECK(read_spec_rows(folder).size() == 1);
}

TEST_CASE("a folder with no configuration, or with limits files only, fails the pending gate") {
  std::string folder = "build/test-spec-rows-none";
  make_dirs(folder);
  for (auto name : {"nadir.toml", "nadir.limits.toml"}) std::remove((folder + "/" + name).c_str());
  write_file_atomic(folder + "/pending", "plan:hbt   not built\n");
  CHECK_THROWS_AS(read_spec_rows(folder), InputError);
  write_file_atomic(folder + "/nadir.limits.toml", "kind = \"models\"\n");
  CHECK_THROWS_AS(read_spec_rows(folder), InputError);
  write_file_atomic(folder + "/nadir.toml", "include = \"signoff/nadir.limits.toml\"\n[[spec]]\nname = \"devices_direct\"\n");
  CHECK(read_spec_rows(folder).size() == 1);
}

TEST_CASE("glob matching of pending keys") {
  CHECK(glob_match("*", ""));
  CHECK(glob_match("a*c", "abbc"));
  CHECK(glob_match("*_direct", "devices_direct"));
  CHECK_FALSE(glob_match("*_direct", "devices_direct_failed"));
  CHECK(glob_match("*direct*", "devices_direct_failed"));
  CHECK_FALSE(glob_match("abc", "ab"));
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

TEST_CASE("a temporary of a library is hidden beside it and never ends in .lib") {
  auto temporary = temporary_path("build/liberty/sg13g2_nadir_tt_1p20V_25C.lib");
  CHECK(starts_with(temporary, "build/liberty/.sg13g2_nadir_tt_1p20V_25C.lib.tmp."));
  CHECK(temporary.substr(temporary.size() - 4) != ".lib");
  CHECK(starts_with(temporary_path("tt.lib"), ".tt.lib.tmp."));
}

TEST_CASE("removing a written file takes its abandoned temporaries and nothing else") {
  std::string folder = "build/test-written";
  make_dirs(folder);
  for (auto name : {"a.lib", ".a.lib.tmp.1", ".a.lib.tmp.22", "a.lib.old", ".b.lib.tmp.1", "b.lib"})
    write_file_atomic(folder + "/" + name, "x");
  remove_written_file(folder + "/a.lib");
  for (auto name : {"a.lib", ".a.lib.tmp.1", ".a.lib.tmp.22"}) CHECK_FALSE(file_exists(folder + "/" + name));
  for (auto name : {"a.lib.old", ".b.lib.tmp.1", "b.lib"}) {
    CHECK(file_exists(folder + "/" + name));
    std::remove((folder + "/" + name).c_str());
  }
  CHECK_NOTHROW(remove_written_file(folder + "/a.lib"));
  CHECK_NOTHROW(remove_written_file("build/no-such-folder/a.lib"));
}

TEST_CASE("a changed cell netlist or direct ngspice is named in the provenance") {
  auto baseline = sample_results();
  baseline.provenance.cells = {{"sg13g2_inv_1", "aa"}, {"sg13g2_nand2_2", "bb"}};
  baseline.provenance.ngspice_direct = "ngspice-45";
  auto run = baseline;
  run.provenance.cells["sg13g2_inv_1"] = "ab";
  run.provenance.ngspice_direct = "ngspice-44.2";
  auto drift = compare_baseline(run, baseline);
  CHECK(drift.flags.empty());
  REQUIRE(drift.provenance_changes.size() == 2);
  CHECK(drift.provenance_changes[0] == "ngspice of the direct decks ngspice-45 -> ngspice-44.2");
  CHECK(drift.provenance_changes[1] == "cell netlist changed: sg13g2_inv_1");

  auto back = from_csv(to_csv(run), "memory");
  CHECK(back.provenance.cells == run.provenance.cells);
  CHECK(back.provenance.ngspice_direct == "ngspice-44.2");
}

TEST_CASE("the keys of a pending list leave out blank lines and comments") {
  CHECK(pending_keys("plan:hbt   not built\n\n# a comment\n  noise_tables:playback:*/x\treason\nbare\n") ==
        std::vector<std::string>{"plan:hbt", "noise_tables:playback:*/x", "bare"});
  CHECK(pending_keys("").empty());
}

TEST_CASE("a key without a pending row is named, a row's key read as a pattern and never the other way") {
  std::string pending = "liberty:liberty:ss_0p40V_27C/present   not written\n"
                        "# liberty:liberty:ff_1p32V_m40C/present   a comment stands for no key\n"
                        "liberty:liberty:tt_*/present   not written\n";
  std::vector<std::string> keys = {"liberty:liberty:ss_0p40V_27C/present", "liberty:liberty:ff_1p32V_m40C/present",
                                   "liberty:liberty:tt_0p60V_27C/present", "liberty:liberty:ss_1p08V_125C/present"};
  CHECK(keys_without_row(keys, pending) ==
        std::vector<std::string>{"liberty:liberty:ff_1p32V_m40C/present", "liberty:liberty:ss_1p08V_125C/present"});
  CHECK(keys_without_row({"liberty:liberty:*/present"}, "liberty:liberty:ss_0p40V_27C/present   x\n") ==
        std::vector<std::string>{"liberty:liberty:*/present"});
  CHECK(keys_without_row(keys, "") == keys);
  CHECK(keys_without_row({}, pending).empty());
}
