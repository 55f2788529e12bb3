#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <set>

#include "study/calibration.h"
#include "util.h"

using namespace nadir;

namespace {

const char* kNotes = "tests/fixtures/threshold-and-the-regions.txt";

std::string without_line(const std::string& text, const std::string& marker) {
  std::string out;
  for (auto& line : split_lines(text))
    if (line.find(marker) == std::string::npos) out += line + "\n";
  return out;
}

// Replaces the first `from` on the first line that starts with `line_start`.
std::string replaced(const std::string& text, const std::string& line_start, const std::string& from,
                     const std::string& to) {
  std::string out;
  bool done = false;
  for (auto line : split_lines(text)) {
    auto at = line.find(from);
    if (!done && starts_with(line, line_start) && at != std::string::npos) {
      line.replace(at, from.size(), to);
      done = true;
    }
    out += line + "\n";
  }
  REQUIRE(done);
  return out;
}

Reference two_thresholds(double a, double b) {
  Reference reference;
  reference.thresholds = {{"vta", a}, {"vtb", b}};
  reference.gm_peak = 100e-6;
  reference.vgs_gm_peak = 0.9;
  return reference;
}

CalibrationPlan two_mapped() {
  CalibrationPlan plan;
  plan.kit = "sky130";
  plan.thresholds = {{"vta", "nfet/a/vds0.05/vsb0", "vth_cc"}, {"vtb", "nfet/b/vds0.05/vsb0", "vth_lin"}};
  plan.peak_key = "nfet/a/vds0.05/vsb0";
  return plan;
}

std::vector<Row> two_rows(double a, double b) {
  return {{"devices", "nfet/a/vds0.05/vsb0", "vth_cc", Figure::of(a), "V"},
          {"devices", "nfet/b/vds0.05/vsb0", "vth_lin", Figure::of(b), "V"},
          {"devices", "nfet/a/vds0.05/vsb0", "gm_peak", Figure::of(101e-6), "A/V"},
          {"devices", "nfet/a/vds0.05/vsb0", "vgs_gm_peak", Figure::of(0.902), "V"}};
}

}  // namespace

// REFERENCE NOTES

TEST_CASE("the notes give every mapped threshold, the tangent and the gm peak") {
  auto reference = parse_reference(read_file(kNotes), kNotes);
  auto plan = load_calibration_plan("studies/calibration.toml");
  REQUIRE(reference.thresholds.size() == 14);
  REQUIRE(plan.thresholds.size() == 14);
  std::set<std::string> parsed, mapped;
  for (auto& [name, value] : reference.thresholds) {
    parsed.insert(name);
    CHECK(value > 0.3);
    CHECK(value < 1.8);
  }
  for (auto& entry : plan.thresholds) mapped.insert(entry.name);
  CHECK(parsed == mapped);
  CHECK(reference.thresholds.back().first == kTangentName);
  CHECK(reference.gm_peak > 1e-6);
  CHECK(reference.gm_peak < 1e-3);
  CHECK(reference.vgs_gm_peak > 0.3);
  CHECK(reference.vgs_gm_peak < 1.8);
}

TEST_CASE("reference values are read as written, on a note of our own") {
  auto reference = parse_reference(read_file("tests/cases/reference/synthetic.txt"), "synthetic");
  REQUIRE(reference.thresholds.size() == 4);
  CHECK(reference.thresholds[0] == std::make_pair(std::string("vta"), 0.125));
  CHECK(reference.thresholds[1] == std::make_pair(std::string("vtb"), 0.25));
  CHECK(reference.thresholds[2] == std::make_pair(std::string("vtc_x1"), 0.375));
  CHECK(reference.thresholds[3].first == kTangentName);
  CHECK(reference.thresholds[3].second == 0.375);
  CHECK(reference.gm_peak == Catch::Approx(42.5e-6).epsilon(1e-12));
  CHECK(reference.vgs_gm_peak == 0.61);
}

TEST_CASE("a garbled expected pair fails") {
  CHECK_THROWS_AS(parse_reference(read_file("tests/cases/reference/garbled.txt"), "garbled"), InputError);
  std::string notes = read_file(kNotes);
  CHECK_THROWS_AS(parse_reference(replaced(notes, "Expected", "vtn_05 = ", "vtn_05 "), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(replaced(notes, "Expected", "vtn_05 = ", "vtn_015 = "), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(replaced(notes, "Expected", " vtn_05 = ", " vtn_05 = 0.5 "), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(replaced(notes, "    Linear", "gives Vth = ", "gives Vth = about "), kNotes),
                  InputError);
  CHECK_THROWS_AS(parse_reference(replaced(notes, "    The tangent", " µS", " mS"), kNotes), InputError);
}

TEST_CASE("a missing line, section or file of the notes fails") {
  std::string notes = read_file(kNotes);
  CHECK_THROWS_AS(parse_reference(without_line(notes, "Expected measurements:"), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(without_line(notes, "gives Vth = "), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(without_line(notes, "gm peaks at"), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(without_line(notes, "Two ways to extract a threshold"), kNotes), InputError);
  CHECK_THROWS_AS(parse_reference(notes + "\nExpected measurements: vtx = 1e-01\n", kNotes), InputError);
  CHECK_THROWS_AS(parse_reference("", kNotes), InputError);
  CHECK_THROWS_AS(read_file("tests/fixtures/nokit-notes.txt"), InputError);
}

// MAPPING

TEST_CASE("a reference name without a mapping, or a mapping without a reference name, fails") {
  auto plan = two_mapped();
  auto reference = two_thresholds(0.5, 0.6);
  reference.thresholds.emplace_back("vtc", 0.7);
  CHECK_THROWS_AS(calibrate(reference, plan, two_rows(0.5, 0.6)), InputError);
  reference = two_thresholds(0.5, 0.6);
  plan.thresholds.push_back({"vtd", "nfet/d/vds0.05/vsb0", "vth_cc"});
  CHECK_THROWS_AS(calibrate(reference, plan, two_rows(0.5, 0.6)), InputError);
}

TEST_CASE("a mapped key with no row, or an absent figure, is missing and fails the calibration") {
  auto rows = two_rows(0.5, 0.6);
  rows.erase(rows.begin() + 1);
  auto calibration = calibrate(two_thresholds(0.5, 0.6), two_mapped(), rows);
  REQUIRE(calibration.missing.size() == 1);
  CHECK(calibration.missing[0].find("vtb: no row nfet/b/vds0.05/vsb0 vth_lin") == 0);
  CHECK_FALSE(within_reference(calibration));

  rows = two_rows(0.5, 0.6);
  rows[0].value = Figure::absent("current never reaches target");
  calibration = calibrate(two_thresholds(0.5, 0.6), two_mapped(), rows);
  REQUIRE(calibration.missing.size() == 1);
  CHECK(calibration.missing[0].find("current never reaches target") != std::string::npos);
  CHECK_FALSE(within_reference(calibration));

  rows = two_rows(0.5, 0.6);
  rows.pop_back();
  calibration = calibrate(two_thresholds(0.5, 0.6), two_mapped(), rows);
  REQUIRE(calibration.missing.size() == 1);
  CHECK(calibration.missing[0].find("vgs_gm_peak") == 0);
}

TEST_CASE("a mapped row in another unit fails") {
  auto rows = two_rows(0.5, 0.6);
  rows[1].unit = "mV";
  CHECK_THROWS_AS(calibrate(two_thresholds(0.5, 0.6), two_mapped(), rows), InputError);
}

TEST_CASE("the plan file maps every name once, and a garbled plan fails") {
  auto plan = load_calibration_plan("studies/calibration.toml");
  CHECK(plan.kit == "sky130");
  CHECK(file_exists(plan.reference));
  CHECK(plan.peak_key == "sky130_fd_pr__nfet_01v8/notes/w2_l0.15/vds0.05/vsb0");
  make_dirs("build/test-calibration");
  std::string text = read_file("studies/calibration.toml");
  write_file_atomic("build/test-calibration/twice.toml",
                    text + "\n[[threshold]]\nname = \"vtn_015\"\nkey = \"k\"\nfigure = \"vth_cc\"\n");
  CHECK_THROWS_AS(load_calibration_plan("build/test-calibration/twice.toml"), InputError);
  write_file_atomic("build/test-calibration/garbled.toml", "kit = \"sky130\"\n[[threshold]\n");
  CHECK_THROWS_AS(load_calibration_plan("build/test-calibration/garbled.toml"), InputError);
  CHECK_THROWS_AS(load_calibration_plan("build/test-calibration/nokit.toml"), InputError);
}

// WORST DIFFERENCE

TEST_CASE("the worst difference is the larger one, in either order and either sign") {
  auto plan = two_mapped();
  auto reference = two_thresholds(0.5, 0.6);
  CHECK(calibrate(reference, plan, two_rows(0.5003, 0.6007)).worst_mv == Catch::Approx(0.7).margin(1e-9));
  CHECK(calibrate(reference, plan, two_rows(0.5007, 0.6003)).worst_mv == Catch::Approx(0.7).margin(1e-9));
  CHECK(calibrate(reference, plan, two_rows(0.4997, 0.5993)).worst_mv == Catch::Approx(0.7).margin(1e-9));
  CHECK(calibrate(reference, plan, two_rows(0.4993, 0.6003)).worst_mv == Catch::Approx(0.7).margin(1e-9));
  auto calibration = calibrate(reference, plan, two_rows(0.4993, 0.6003));
  CHECK(calibration.thresholds[0].difference == Catch::Approx(-0.7e-3).margin(1e-12));
  CHECK(calibration.gm_peak.difference == Catch::Approx(1e-6).margin(1e-15));
  CHECK(calibration.vgs_gm_peak.difference == Catch::Approx(2e-3).margin(1e-12));
}

TEST_CASE("a difference just past 1 mV fails the calibration, and one just inside passes") {
  auto plan = two_mapped();
  auto reference = two_thresholds(0.5, 0.6);
  auto past = calibrate(reference, plan, two_rows(0.5 + 1.001e-3, 0.6));
  CHECK(past.worst_mv > 1.0);
  CHECK_FALSE(within_reference(past));
  auto below = calibrate(reference, plan, two_rows(0.5, 0.6 - 1.001e-3));
  CHECK_FALSE(within_reference(below));
  auto inside = calibrate(reference, plan, two_rows(0.5 + 0.999e-3, 0.6 - 0.999e-3));
  CHECK(inside.worst_mv < 1.0);
  CHECK(within_reference(inside));
}

TEST_CASE("the calibration report is marked as generated and lists every figure") {
  auto calibration = calibrate(two_thresholds(0.5, 0.6), two_mapped(), two_rows(0.5003, 0.6));
  Results run;
  run.kit = "sky130";
  run.corner = "tt";
  run.provenance.temperature = "27";
  run.provenance.ngspice = "ngspice-45";
  auto text = calibration_markdown(calibration, "build/nadir run --study calibration", run, "");
  auto lines = split_lines(text);
  REQUIRE(lines.size() > 3);
  CHECK(lines[0].find("Generated") != std::string::npos);
  CHECK(lines[0].find("build/nadir run --study calibration") != std::string::npos);
  CHECK(text.find("| vta | nfet/a/vds0.05/vsb0 | vth_cc | 0.5 | 0.5003000 | +0.300 |") != std::string::npos);
  CHECK(text.find("| vtb |") != std::string::npos);
  CHECK(text.find("| gm peak (µS) | 100 | 101.00 |") != std::string::npos);
  CHECK(text.find("sky130 thresholds at tt and 27 °C") != std::string::npos);
}
