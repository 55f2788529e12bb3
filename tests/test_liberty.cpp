#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <functional>
#include <limits>
#include <set>

#include "liberty/characterise.h"
#include "liberty/lef.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "liberty_cases.h"
#include "util.h"

using namespace nadir;

namespace {

std::vector<int> table_of(size_t inputs, const std::function<bool(const std::vector<bool>&)>& function) {
  std::vector<int> table;
  for (size_t vector = 0; vector < (size_t{1} << inputs); ++vector) {
    std::vector<bool> bits;
    for (size_t i = 0; i < inputs; ++i) bits.push_back((vector >> i) & 1);
    table.push_back(function(bits) ? 1 : 0);
  }
  return table;
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const std::string kLef = "tests/cases/cells_excerpt.lef";

// Every group kind and attribute name under a group, each once
void names_under(const LibertyGroup& group, std::set<std::string>& names) {
  for (auto& attribute : group.attributes) names.insert(attribute.name);
  for (auto& child : group.groups) {
    names.insert(child.kind);
    names_under(child, names);
  }
}

std::set<std::string> names_in(const std::string& text) {
  std::set<std::string> names;
  names_under(parse_liberty(text, "the written library"), names);
  return names;
}

// Whether the lines of part stand in whole, in order, among the lines of text
bool lines_within(const std::string& part, const std::string& text) {
  auto lines = split_lines(text);
  size_t at = 0;
  for (auto& line : split_lines(part)) {
    while (at < lines.size() && lines[at] != line) ++at;
    if (at == lines.size()) return false;
    ++at;
  }
  return true;
}

}  // namespace

// LOGIC FUNCTION

TEST_CASE("function of the six study cells and the buffer as a minimal sum of products") {
  using Bits = const std::vector<bool>&;
  CHECK(liberty_function({"A"}, table_of(1, [](Bits b) { return !b[0]; })) == "!A");
  CHECK(liberty_function({"A"}, table_of(1, [](Bits b) { return b[0]; })) == "A");
  CHECK(liberty_function({"A", "B"}, table_of(2, [](Bits b) { return !(b[0] && b[1]); })) == "!A | !B");
  CHECK(liberty_function({"A", "B", "C"}, table_of(3, [](Bits b) { return !(b[0] || b[1] || b[2]); })) ==
        "!A&!B&!C");
  CHECK(liberty_function({"A1", "A2", "B1"}, table_of(3, [](Bits b) { return !((b[0] && b[1]) || b[2]); })) ==
        "(!A1&!B1) | (!A2&!B1)");
  CHECK(liberty_function({"A", "B"}, table_of(2, [](Bits b) { return b[0] != b[1]; })) == "(A&!B) | (!A&B)");
  CHECK(liberty_function({"A0", "A1", "S"}, table_of(3, [](Bits b) { return b[2] ? b[1] : b[0]; })) ==
        "(A0&!S) | (A1&S)");
}

TEST_CASE("a function picks the fewest terms over a larger cover of primes") {
  // Majority of three: the three pair terms, with no single-literal prime.
  CHECK(liberty_function({"A", "B", "C"}, table_of(3, [](const std::vector<bool>& b) {
          return (b[0] + b[1] + b[2]) >= 2;
        })) == "(A&B) | (A&C) | (B&C)");
  // A term that only repeats two others' minterms is left out.
  CHECK(liberty_function({"A", "B", "C"}, table_of(3, [](const std::vector<bool>& b) {
          return (b[0] && !b[1]) || (b[1] && b[2]);
        })) == "(A&!B) | (B&C)");
}

TEST_CASE("a constant, short or garbled truth table has no function") {
  CHECK_THROWS_AS(liberty_function({"A", "B"}, {1, 1, 1, 1}), InputError);
  CHECK_THROWS_AS(liberty_function({"A", "B"}, {0, 0, 0, 0}), InputError);
  CHECK_THROWS_AS(liberty_function({"A", "B"}, {1, 1, 0}), InputError);
  CHECK_THROWS_AS(liberty_function({"A", "B"}, {1, 1, 2, 0}), InputError);
  CHECK_THROWS_AS(liberty_function({"A", "B c"}, {1, 1, 1, 0}), InputError);
}

// WRITER

TEST_CASE("the hand-worked inverter is written exactly as worked out") {
  CHECK(write_liberty(hand_library()) == read_file("tests/cases/liberty_hand.lib"));
}

TEST_CASE("capacitance is the greater of rise and fall, in either order") {
  Library library = hand_library();
  CHECK(holds(write_liberty(library), "      capacitance : 0.0034;\n"));
  library.cells[0].inputs[0] = {"A", 3.4e-15, 3.1e-15, 0.52, 0.68};
  std::string text = write_liberty(library);
  CHECK(holds(text, "      capacitance : 0.0034;\n"));
  CHECK(holds(text, "      rise_capacitance : 0.0034;\n"));
  CHECK(holds(text, "      fall_capacitance : 0.0031;\n"));
}

TEST_CASE("a group with side inputs carries when and sdf_cond in the cell's input order") {
  std::string text = write_liberty(refined_library());
  CHECK(holds(text, "        related_pin : \"A\";\n        timing_sense : negative_unate;\n"
                    "        timing_type : combinational;\n        when : \"B\";\n        sdf_cond : \"B == 1'b1\";\n"));
  CHECK(holds(text, "        when : \"A\";\n        sdf_cond : \"A == 1'b1\";\n"));
  CHECK(holds(text, "      when : \"!A&B\";\n      value : 22;\n"));
  CHECK(holds(text, "    cell_leakage_power : 21.5;\n"));

  Library library = refined_library();
  CellModel& cell = library.cells[1];
  cell.name = "test_a21oi";
  cell.inputs = {{"A1", 4e-15, 4e-15, 0.5, 0.7}, {"A2", 4e-15, 4e-15, 0.5, 0.7}, {"B1", 4e-15, 4e-15, 0.5, 0.7}};
  cell.truth_table = table_of(3, [](const std::vector<bool>& b) { return !((b[0] && b[1]) || b[2]); });
  cell.timing.resize(1);
  cell.timing[0].related_pin = "A2";
  cell.timing[0].side = {{"B1", 0}, {"A1", 1}};
  cell.leakage.clear();
  for (int vector = 0; vector < 8; ++vector)
    cell.leakage.push_back({{{"A1", vector & 1}, {"A2", (vector >> 1) & 1}, {"B1", (vector >> 2) & 1}}, 1e-12});
  text = write_liberty(library);
  CHECK(holds(text, "        when : \"A1&!B1\";\n        sdf_cond : \"A1 == 1'b1 && B1 == 1'b0\";\n"));
  CHECK(holds(text, "      function : \"(!A1&!B1) | (!A2&!B1)\";\n"));
}

TEST_CASE("a positive unate group of a buffer") {
  Library library = hand_library();
  library.cells[0].truth_table = {0, 1};
  library.cells[0].timing[0].inverting = false;
  std::string text = write_liberty(library);
  CHECK(holds(text, "      function : \"A\";\n"));
  CHECK(holds(text, "        timing_sense : positive_unate;\n"));
}

TEST_CASE("a table writes its own index, and each table shape has a template of its own") {
  std::string text = write_liberty(refined_library());
  CHECK(holds(text, "  lu_table_template (delay_template_2x2) {\n"));
  CHECK(holds(text, "  lu_table_template (delay_template_3x2) {\n"
                    "    variable_1 : input_net_transition;\n"
                    "    variable_2 : total_output_net_capacitance;\n"
                    "    index_1 (\"0.02, 0.26, 0.5\");\n"));
  CHECK(holds(text, "        cell_rise (delay_template_3x2) {\n          index_1 (\"0.02, 0.26, 0.5\");\n"
                    "          index_2 (\"0.001, 0.1\");\n          values (\"0.012, 0.3\", \\\n"
                    "                  \"0.03, 0.32\", \\\n                  \"0.04, 0.345\");\n"));
  CHECK(holds(text, "          index_2 (\"0.001, 0.05, 0.1\");\n          values (\"0.01, 0.13, 0.25\", \\\n"));
  CHECK_FALSE(holds(text, "(delay_template_2x2) {\n          index_1 (\"0.02, 0.26, 0.5\")"));

  // The cells in the other order write the same templates in the other order
  Library flipped = refined_library();
  std::swap(flipped.cells[0], flipped.cells[1]);
  std::string other = write_liberty(flipped);
  CHECK(other.find("lu_table_template (delay_template_3x2)") < other.find("lu_table_template (delay_template_2x2)"));
  CHECK(text.find("lu_table_template (delay_template_2x2)") < text.find("lu_table_template (delay_template_3x2)"));
}

TEST_CASE("an absent or non-finite value fails the writer") {
  auto fails = [](const std::function<void(Library&)>& change) {
    Library library = hand_library();
    change(library);
    CHECK_THROWS_AS(write_liberty(library), InputError);
  };
  fails([](Library& l) { l.cells[0].timing[0].cell_rise.values[1][0] = std::nan(""); });
  fails([](Library& l) { l.cells[0].timing[0].fall_transition.values[0][1] = std::numeric_limits<double>::infinity(); });
  fails([](Library& l) { l.cells[0].timing[0].rise_transition.transitions[1] = std::nan(""); });
  fails([](Library& l) { l.cells[0].timing[0].cell_fall = TimingTable{}; });
  fails([](Library& l) { l.cells[0].area = 0; });
  fails([](Library& l) { l.cells[0].area = std::nan(""); });
  fails([](Library& l) { l.cells[0].inputs[0].rise_capacitance = 0; });
  fails([](Library& l) { l.cells[0].inputs[0].fall_capacitance = std::nan(""); });
  fails([](Library& l) { l.cells[0].leakage[1].power = 0; });
  fails([](Library& l) { l.cells[0].leakage.pop_back(); });
  fails([](Library& l) { l.cells[0].leakage[1].inputs["A"] = 0; });
  fails([](Library& l) { l.cells[0].leakage[1].inputs = {{"Q", 1}}; });
  fails([](Library& l) { l.corner.vdd = std::nan(""); });
  fails([](Library& l) { l.corner.temperature = std::numeric_limits<double>::infinity(); });
  fails([](Library& l) { l.generated_by = ""; });
  fails([](Library& l) { l.generated_by = "nadir */ liberty"; });
  fails([](Library& l) { l.cells[0].truth_table = {1}; });
  fails([](Library& l) { l.cells[0].output = ""; });
  fails([](Library& l) { l.cells.clear(); });
}

TEST_CASE("a table whose value count differs from its index fails the writer") {
  auto fails = [](const std::function<void(TimingTable&)>& change) {
    Library library = hand_library();
    change(library.cells[0].timing[0].rise_transition);
    CHECK_THROWS_AS(write_liberty(library), InputError);
  };
  fails([](TimingTable& t) { t.values.pop_back(); });
  fails([](TimingTable& t) { t.values.push_back({1e-12, 2e-12}); });
  fails([](TimingTable& t) { t.values[1].pop_back(); });
  fails([](TimingTable& t) { t.values[0].push_back(1e-12); });
  fails([](TimingTable& t) { t.loads.push_back(0.2e-12); });
}

TEST_CASE("an index that does not increase fails the writer, one just increasing passes") {
  Library library = hand_library();
  library.cells[0].timing[0].cell_fall.loads = {1e-15, std::nextafter(1e-15, 1.0)};
  CHECK_NOTHROW(write_liberty(library));
  library.cells[0].timing[0].cell_fall.loads = {1e-15, 1e-15};
  CHECK_THROWS_AS(write_liberty(library), InputError);
  library.cells[0].timing[0].cell_fall.loads = {0.1e-12, 1e-15};
  CHECK_THROWS_AS(write_liberty(library), InputError);
  library = hand_library();
  library.cells[0].timing[0].cell_rise.transitions = {0.5e-9, 0.02e-9};
  CHECK_THROWS_AS(write_liberty(library), InputError);
}

TEST_CASE("a cell with no timing group, or a group that disagrees with the cell, fails the writer") {
  Library library = refined_library();
  library.cells[1].timing.clear();
  CHECK_THROWS_AS(write_liberty(library), InputError);

  auto fails = [](const std::function<void(TimingGroup&)>& change) {
    Library library = refined_library();
    change(library.cells[1].timing[0]);
    CHECK_THROWS_AS(write_liberty(library), InputError);
  };
  fails([](TimingGroup& g) { g.inverting = false; });
  fails([](TimingGroup& g) { g.side = {{"B", 0}}; });
  fails([](TimingGroup& g) { g.side = {{"Q", 1}}; });
  fails([](TimingGroup& g) { g.side = {{"A", 1}}; });
  fails([](TimingGroup& g) { g.related_pin = "Q"; });
  fails([](TimingGroup& g) { g.related_pin = "B"; });
}

// LEF AREA

// NOISE TABLES

TEST_CASE("the hand-worked noise case is written exactly as worked out") {
  CHECK(write_liberty(noise_hand_library()) == read_file("tests/cases/liberty_noise_hand.lib"));
}

TEST_CASE("a library without noise tables writes no noise template") {
  std::string text = write_liberty(hand_library());
  CHECK_FALSE(holds(text, "noise_lut_template"));
  CHECK_FALSE(holds(text, "propagation_lut_template"));
  CHECK_FALSE(holds(text, "noise_immunity"));
}

TEST_CASE("each noise table writes its own index, with a template for each shape") {
  Library library = noise_hand_library();
  TimingGroup& group = library.cells[0].timing[0];
  group.noise_immunity_high = {{0.25e-9, 1e-9}, 3.4e-15, {0.33, 0.29}};
  group.propagated_noise_width_high = {{0.25e-9, 1e-9}, {0.12, 0.33, 0.39},
                                       {{40e-12, 30e-12, 35e-12}, {120e-12, 130e-12, 200e-12}}};
  std::string text = write_liberty(library);
  CHECK(holds(text, "  noise_lut_template (noise_template_2x1) {\n    variable_1 : input_noise_width;\n"
                    "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.25, 1\");\n"
                    "    index_2 (\"0.0034\");\n"));
  CHECK(holds(text, "  propagation_lut_template (propagation_template_2x3) {\n    variable_1 : input_noise_width;\n"
                    "    variable_2 : input_noise_height;\n    index_1 (\"0.25, 1\");\n"
                    "    index_2 (\"0.12, 0.33, 0.39\");\n"));
  CHECK(holds(text, "        noise_immunity_high (noise_template_2x1) {\n          index_1 (\"0.25, 1\");\n"
                    "          index_2 (\"0.0034\");\n          values (\"0.33\", \\\n"
                    "                  \"0.29\");\n"));
  CHECK(holds(text, "        propagated_noise_width_high (propagation_template_2x3) {\n"
                    "          index_1 (\"0.25, 1\");\n          index_2 (\"0.12, 0.33, 0.39\");\n"
                    "          values (\"0.04, 0.03, 0.035\", \\\n                  \"0.12, 0.13, 0.2\");\n"));
  CHECK(holds(text, "        propagated_noise_height_low (propagation_template_1x1) {\n"));
}

TEST_CASE("an absent entry inside a noise table fails the writer") {
  auto fails = [](const std::function<void(TimingGroup&)>& change) {
    Library library = noise_hand_library();
    change(library.cells[0].timing[0]);
    CHECK_THROWS_AS(write_liberty(library), InputError);
  };
  double absent = std::nan("");
  fails([&](TimingGroup& g) { g.noise_immunity_low = {{0.25e-9, 1e-9}, 3.4e-15, {0.33, absent}}; });
  fails([&](TimingGroup& g) { g.noise_immunity_high.heights[0] = absent; });
  fails([&](TimingGroup& g) { g.propagated_noise_height_low.values[0][0] = absent; });
  fails([&](TimingGroup& g) {
    g.propagated_noise_width_high = {{0.25e-9, 1e-9}, {0.12, 0.33}, {{40e-12, 30e-12}, {120e-12, absent}}};
  });
  fails([&](TimingGroup& g) { g.propagated_noise_width_low.values[0][0] = std::numeric_limits<double>::infinity(); });
  CHECK_THROWS_WITH(
      [] {
        Library library = noise_hand_library();
        library.cells[0].timing[0].noise_immunity_low.heights[0] = std::nan("");
        write_liberty(library);
      }(),
      Catch::Matchers::ContainsSubstring("noise_immunity_low value 0 is absent"));
}

TEST_CASE("a noise table that is empty, short, unordered or without its load fails the writer") {
  auto fails = [](const std::function<void(TimingGroup&)>& change) {
    Library library = noise_hand_library();
    change(library.cells[0].timing[0]);
    CHECK_THROWS_AS(write_liberty(library), InputError);
  };
  fails([](TimingGroup& g) { g.noise_immunity_low = {}; });
  fails([](TimingGroup& g) { g.propagated_noise_width_high = {}; });
  fails([](TimingGroup& g) { g.noise_immunity_low.load = 0; });
  fails([](TimingGroup& g) { g.noise_immunity_low.heights.push_back(0.3); });
  fails([](TimingGroup& g) { g.propagated_noise_height_high.values[0].push_back(0.03); });
  fails([](TimingGroup& g) { g.propagated_noise_height_high.values.push_back({0.03}); });
  fails([](TimingGroup& g) { g.propagated_noise_height_high.heights = {}; });
  fails([](TimingGroup& g) {
    g.propagated_noise_height_high = {{0.5e-9}, {0.39, 0.33}, {{0.03, 0.02}}};
  });
  // A group with no noise table at all is written without them
  Library library = noise_hand_library();
  TimingGroup& group = library.cells[0].timing[0];
  group.noise_immunity_low = {};
  group.noise_immunity_high = {};
  group.propagated_noise_height_low = {};
  group.propagated_noise_height_high = {};
  group.propagated_noise_width_low = {};
  group.propagated_noise_width_high = {};
  std::string text = write_liberty(library);
  CHECK_FALSE(holds(text, "noise_immunity"));
  CHECK_FALSE(holds(text, "propagated_noise"));
  CHECK_FALSE(holds(text, "noise_lut_template"));
}

TEST_CASE("area is the SIZE of a MACRO in um2, never a site's") {
  std::string lef = read_file(kLef);
  CHECK(lef_macro_area(lef, "cell_narrow", kLef) == Catch::Approx(5.4432).epsilon(1e-12));
  CHECK(lef_macro_area(lef, "cell_wide", kLef) == Catch::Approx(10.8864).epsilon(1e-12));
  CHECK(lef_macro_area_from_file(kLef, "cell_after_unended") == Catch::Approx(3.6288).epsilon(1e-12));
}

TEST_CASE("a missing macro or a garbled SIZE is an input error") {
  std::string lef = read_file(kLef);
  for (const char* macro : {"cell_absent", "TestSite", "cell_no_by", "cell_word_size", "cell_no_size",
                            "cell_two_sizes", "cell_zero_width", "cell_unended"})
    CHECK_THROWS_AS(lef_macro_area(lef, macro, kLef), InputError);
  CHECK_THROWS_AS(lef_macro_area_from_file("tests/cases/absent.lef", "cell_narrow"), InputError);
}

TEST_CASE("the cells a sample writes without noise tables") {
  const std::string cases = "tests/cases/liberty_study/";
  CHECK(load_cells_without_noise(cases + "without_noise.toml", "ci") == std::vector<std::string>{"sg13g2_buf_1"});
  CHECK(load_cells_without_noise(cases + "all_noise.toml", "ci").empty());
  CHECK_THROWS_AS(load_cells_without_noise(cases + "without_noise_unknown.toml", "ci"), InputError);
  CHECK_THROWS_AS(load_cells_without_noise(cases + "without_noise_garbled.toml", "ci"), InputError);
  CHECK(load_cells_without_noise("studies/liberty.toml", "ci") == std::vector<std::string>{"sg13g2_buf_1"});
  CHECK(load_cells_without_noise("studies/liberty.toml", "full").empty());
}

// PARTIAL LIBRARIES

TEST_CASE("a list of table kinds, in any order") {
  auto kinds = parse_table_kinds("timing");
  CHECK((kinds.timing && !kinds.levels && !kinds.noise));
  kinds = parse_table_kinds("noise,levels");
  CHECK((!kinds.timing && kinds.levels && kinds.noise));
  kinds = parse_table_kinds("levels, timing");
  CHECK((kinds.timing && kinds.levels && !kinds.noise));
  kinds = parse_table_kinds("timing,levels,noise");
  CHECK((kinds.timing && kinds.levels && kinds.noise));
  CHECK(TableKinds{}.text() == "timing, levels, noise");
  CHECK(parse_table_kinds("noise").text() == "noise");
}

TEST_CASE("an unknown, empty or repeated table kind is refused") {
  CHECK_THROWS_WITH(parse_table_kinds("delays"),
                    Catch::Matchers::ContainsSubstring("table kind 'delays' in 'delays' is none of"));
  for (const char* list : {"", ",", "timing,", ",levels", "Timing", "timing;levels", "timing levels", "all"})
    CHECK_THROWS_AS(parse_table_kinds(list), InputError);
  CHECK_THROWS_WITH(parse_table_kinds("levels,timing,levels"),
                    Catch::Matchers::ContainsSubstring("table kind levels is named twice"));
}

TEST_CASE("each kind of table writes exactly its own groups") {
  const std::set<std::string> timing = {"lu_table_template",   "cell_rise",         "rise_transition",
                                        "cell_fall",           "fall_transition",   "variable_1",
                                        "variable_2",          "index_1",           "index_2",
                                        "values",              "normalized_driver_waveform",
                                        "driver_waveform_name", "driver_waveform_rise", "driver_waveform_fall"};
  const std::set<std::string> levels = {"input_voltage", "output_voltage", "vil", "vih", "vimin", "vimax",
                                        "vol", "voh", "vomin", "vomax"};
  const std::set<std::string> noise = {"noise_lut_template", "propagation_lut_template", "noise_immunity_low",
                                       "noise_immunity_high", "propagated_noise_height_low",
                                       "propagated_noise_height_high", "propagated_noise_width_low",
                                       "propagated_noise_width_high", "variable_1", "variable_2", "index_1",
                                       "index_2", "values"};
  Library whole = noise_hand_library();
  std::string full = write_liberty(whole);
  auto full_names = names_in(full);
  for (auto* names : {&timing, &levels, &noise})
    for (auto& name : *names) CHECK(full_names.count(name) == 1);

  for (auto [kind, own] : {std::pair{"timing", &timing}, std::pair{"levels", &levels}, std::pair{"noise", &noise}}) {
    INFO("--tables " << kind);
    Library library = partial_library(whole, parse_table_kinds(kind));
    library.name = whole.name;
    std::string text = write_liberty(library);

    // Nothing is gained, and every name the other kinds alone use is gone
    std::set<std::string> expected;
    for (auto& name : full_names) {
      bool others = false;
      for (auto* names : {&timing, &levels, &noise})
        if (names != own && names->count(name) && !own->count(name)) others = true;
      if (!others) expected.insert(name);
    }
    CHECK(names_in(text) == expected);

    // The rest is the whole library's text, line for line
    CHECK(lines_within(text, full));
    CHECK(holds(text, "    pin (A) {\n      direction : input;\n      capacitance : 0.0034;\n"));
    CHECK(holds(text, "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n"));
    CHECK(holds(text, "      when : \"A\";\n      value : 21.5;\n"));
  }
}

TEST_CASE("a partial library is read back, each kind with its own tables") {
  Library whole = noise_hand_library();
  auto view = read_liberty_view(write_liberty(partial_library(whole, parse_table_kinds("timing"))), "timing");
  REQUIRE(view.cells.size() == 1);
  CHECK(view.input_voltages.empty());
  CHECK(view.output_voltages.empty());
  auto& tables = view.cells[0].pins.at(1).timing.at(0).tables;
  CHECK(tables.size() == 4);
  CHECK(tables.count("rise_transition") == 1);

  view = read_liberty_view(write_liberty(partial_library(whole, parse_table_kinds("levels"))), "levels");
  CHECK(view.input_voltages.size() == 1);
  CHECK(view.output_voltages.at("test_inv_Y").low == Catch::Approx(0.02));
  CHECK(view.cells[0].pins.at(1).timing.at(0).related_pin == "A");
  CHECK(view.cells[0].pins.at(1).timing.at(0).tables.empty());

  view = read_liberty_view(write_liberty(partial_library(whole, parse_table_kinds("noise"))), "noise");
  CHECK(view.input_voltages.empty());
  CHECK(view.cells[0].pins.at(1).timing.at(0).tables.size() == 6);
}

TEST_CASE("a partial library refuses a kind it does not hold, and a kind it holds must be whole") {
  Library whole = noise_hand_library();
  auto fails = [&](const std::string& kinds, const std::function<void(CellModel&)>& change, const std::string& message) {
    Library library = partial_library(whole, parse_table_kinds(kinds));
    change(library.cells[0]);
    CHECK_THROWS_WITH(write_liberty(library), Catch::Matchers::ContainsSubstring(message));
  };
  fails("timing", [](CellModel& cell) { cell.vol = 0.02; }, "VOL is measured, but the library holds no voltage groups");
  fails("timing,noise", [](CellModel& cell) { cell.inputs[0].vih = 0.34; }, "VIH is measured");
  fails("levels", [](CellModel& cell) { cell.timing[0].fall_transition = table_2x2(1e-12, 2e-12, 3e-12, 4e-12); },
        "holds fall_transition, but the library holds no timing tables");
  fails("levels,timing", [&](CellModel& cell) { cell.timing[0].noise_immunity_low = whole.cells[0].timing[0].noise_immunity_low; },
        "carries 1 of its six noise tables");
  fails("timing,levels", [&](CellModel& cell) { cell.timing = whole.cells[0].timing; },
        "holds noise tables, but the library holds none");
  fails("noise,levels", [](CellModel& cell) { cell.voh = kUnmeasured; }, "VOH");
  fails("timing", [](CellModel& cell) { cell.timing[0].cell_rise = {}; }, "index_1 is absent");

  Library none = partial_library(whole, parse_table_kinds("levels"));
  none.tables.levels = false;
  none.cells[0].inputs[0].vil = none.cells[0].inputs[0].vih = kUnmeasured;
  none.cells[0].vol = none.cells[0].voh = kUnmeasured;
  CHECK_THROWS_WITH(write_liberty(none), Catch::Matchers::ContainsSubstring("holds no kind of table"));
}
