#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <string>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "liberty_cases.h"
#include "util.h"

using namespace nadir;
using Catch::Approx;

namespace {

const std::string kCase = "tests/cases/liberty_reader/tables.lib";

std::string case_text() { return read_file(kCase); }

// The case with one exact piece of its text replaced, which must be there
std::string changed(const std::string& from, const std::string& to) {
  std::string text = case_text();
  size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

const LibertyTable& table(const LibertyView& view, const std::string& kind) {
  return view.cells.at(0).pins.at(1).timing.at(0).tables.at(kind);
}

}  // namespace

// PARSER

TEST_CASE("the parser keeps groups, simple and complex attributes, strings and continued lines") {
  auto library = parse_liberty(case_text(), kCase);
  CHECK(library.kind == "library");
  CHECK(library.name() == "reader_case");
  REQUIRE(library.find("time_unit"));
  CHECK(library.find("time_unit")->values == std::vector<std::string>{"1ns"});
  CHECK_FALSE(library.find("time_unit")->complex);
  REQUIRE(library.find("capacitive_load_unit"));
  CHECK(library.find("capacitive_load_unit")->values == std::vector<std::string>{"1", "pf"});
  CHECK(library.find("capacitive_load_unit")->complex);

  auto cells = library.children("cell");
  REQUIRE(cells.size() == 1);
  CHECK(cells[0]->find("area")->values.front() == "1.5");
  auto pins = cells[0]->children("pin");
  REQUIRE(pins.size() == 2);
  const LibertyGroup& timing = *pins[1]->children("timing").front();
  CHECK(timing.names.empty());
  CHECK(timing.find("related_pin")->values.front() == "A");
  const LibertyAttribute* values = timing.children("cell_rise").front()->find("values");
  REQUIRE(values);
  CHECK(values->values == std::vector<std::string>{"1, 2, 4", "3, 7, 9", "5, 11, 20"});
  CHECK(values->line == 57);
}

TEST_CASE("a garbled group fails the parser with its line") {
  auto fails = [](const std::string& text, const std::string& says) {
    try {
      parse_liberty(text, "case");
      FAIL("parsed: " + says);
    } catch (const InputError& error) {
      INFO(error.what());
      CHECK(std::string(error.what()).find(says) != std::string::npos);
    }
  };
  fails(changed("      direction : input;\n      input_voltage", "      direction : input\n      input_voltage"),
        "line 44: missing semicolon after attribute direction");
  fails(changed("    vimax : 1.2;\n  }\n  output_voltage", "    vimax : 1.2;\n  output_voltage"),
        "group library from line 3 is not closed");
  fails(changed("    vimax : 1.2;\n  }\n  output_voltage", "    vimax : 1.2\n  }\n  output_voltage"),
        "line 33: missing semicolon after attribute vimax");
  fails(changed("          values (\"0.5\", \"0.4\", \"0.35\");", "          values (\"0.5\", \"0.4\", \"0.35\")"),
        "missing semicolon after attribute values");
  fails(changed("      }\n    }\n  }\n}\n", "      }\n    }\n  }\n"), "group library from line 3 is not closed");
  fails(case_text() + "}\n", "text follows the closing brace of group library");
  fails(changed("    pin (A) {", "    pin (A {"), "expected ',' between the arguments of pin");
  fails(changed("index_1 (\"1, 2, 3\");", "index_1 (\"1, 2, 3);"), "quoted string runs past the end of its line");
  fails(changed("/* a comment after an attribute */", "/* a comment left open"), "comment is not closed");
  fails(changed("values (\"1, 2, 4\", \\", "values (\"1, 2, 4\", \\ x"), "backslash that does not end its line");
  fails("", "does not start with a group");
}

// VIEW

TEST_CASE("the view reads units, voltage groups, pins' references and every table with its index") {
  auto view = read_liberty_view_file(kCase);
  CHECK(view.name == "reader_case");
  CHECK(view.nom_voltage == 1.2);
  CHECK(view.time_unit == Approx(1e-9));
  CHECK(view.voltage_unit == 1);
  CHECK(view.capacitance_unit == Approx(1e-12));
  REQUIRE(view.input_voltages.count("case_A"));
  CHECK(view.input_voltages["case_A"].low == 0.52);
  CHECK(view.input_voltages["case_A"].high == 0.68);
  CHECK(view.input_voltages["case_A"].most == 1.2);
  CHECK(view.output_voltages["case_Y"].low == 0.045);
  CHECK(view.output_voltages["case_Y"].high == 1.15);
  REQUIRE(view.cells.size() == 1);
  const auto& pins = view.cells[0].pins;
  CHECK(pins[0].input_voltage == "case_A");
  CHECK(pins[1].output_voltage == "case_Y");
  CHECK(pins[1].timing[0].timing_sense == "negative_unate");

  const auto& immunity = table(view, "noise_immunity_low");
  CHECK(immunity.variables == std::vector<std::string>{"input_noise_width", "total_output_net_capacitance"});
  CHECK(immunity.indices == std::vector<std::vector<double>>{{0.1, 0.2, 0.4}, {0.004}});
  const auto& propagated = table(view, "propagated_noise_height_low");
  CHECK(propagated.indices.size() == 3);
  CHECK(propagated.indices[1] == std::vector<double>{1, 2, 3});
  CHECK(propagated.values == std::vector<double>{0.01, 0.05, 0.3, 0.02, 0.09, 0.5});
}

TEST_CASE("the view reads back the writer's voltage groups and their references") {
  auto view = read_liberty_view(write_liberty(refined_library()), "refined case");
  CHECK(view.input_voltages.at("test_nand2_B").low == 0.55);
  CHECK(view.input_voltages.at("test_nand2_B").high == 0.68);
  CHECK(view.output_voltages.at("test_nand2_Y").low == 0.049);
  CHECK(view.output_voltages.at("test_nand2_Y").high == 1.149);
  const auto& nand = view.cells.at(1);
  CHECK(nand.pins.at(0).input_voltage == "test_nand2_A");
  CHECK(nand.pins.at(2).output_voltage == "test_nand2_Y");
  CHECK(nand.pins.at(2).timing.at(1).when == "A");
  CHECK(nand.pins.at(2).timing.at(0).tables.at("cell_rise").indices.at(0) == std::vector<double>{0.02, 0.26, 0.5});
}

TEST_CASE("an unknown template, a wrong value count or a missing group fails the view") {
  auto fails = [](const std::string& text, const std::string& says) {
    try {
      read_liberty_view(text, "case");
      FAIL("read: " + says);
    } catch (const InputError& error) {
      INFO(error.what());
      CHECK(std::string(error.what()).find(says) != std::string::npos);
    }
  };
  fails(changed("cell_rise (delay_3x3)", "cell_rise (delay_9x9)"), "names the unknown template delay_9x9");
  fails(changed("noise_immunity_low (immunity_3x1)", "noise_immunity_low (delay_3x3)"),
        "names lu_table_template delay_3x3 where a noise_lut_template belongs");
  fails(changed("\"5, 11, 20\");", "\"5, 11\");"), "a row of 2 values where its last index has 3");
  fails(changed("\"5, 11, 20\");", "\"5, 11, 20, 21\");"), "a row of 4 values where its last index has 3");
  fails(changed("                  \"5, 11, 20\");", "                  \"5, 11, 20\", \"1, 1, 1\");"),
        "4 rows of values where its index gives 3");
  fails(changed("values (\"0.5\", \"0.4\", \"0.35\");", "values (\"0.5\", \"0.4\");"), "2 rows of values where its index gives 3");
  fails(changed("\"0.02\", \"0.09\", \"0.5\");", "\"0.02\", \"0.09\");"), "5 rows of values where its index gives 6");
  fails(changed("\"3, 7, 9\"", "\"3, 7, nine\""), "'nine' is not a number");
  fails(changed("index_1 (\"0.1, 0.2, 0.4\");\n          values (\"0.5\"", "index_1 (\"0.1, 0.4, 0.2\");\n          values (\"0.5\""),
        "index_1 does not increase at entry 2");
  fails(changed("input_voltage : case_A;", "input_voltage : case_B;"), "unknown input_voltage group case_B");
  fails(changed("output_voltage : case_Y;", "output_voltage : case_Z;"), "unknown output_voltage group case_Z");
  fails(changed("    vih : 0.68;\n", ""), "has no vih");
  fails(changed("    vil : 0.52;", "    vil : 0.3 * VDD;"), "'0.3 * VDD' is not a number");
  fails(changed("  time_unit : \"1ns\";\n", ""), "has no time_unit");
  fails(changed("  capacitive_load_unit (1,pf);\n", ""), "has no capacitive_load_unit");
}

// LOOKUP

// FUNCTIONS

TEST_CASE("a function reads as the truth table of its inputs, inversion before xor before and before or") {
  std::vector<std::string> abc = {"A", "B", "C"};
  auto table = [](auto rule) {
    std::vector<int> rows;
    for (unsigned r = 0; r < 8; ++r) rows.push_back(rule(r & 1, (r >> 1) & 1, (r >> 2) & 1) ? 1 : 0);
    return rows;
  };
  CHECK(function_truth_table("A | B & C", abc) == table([](int a, int b, int c) { return a || (b && c); }));
  CHECK(function_truth_table("A & B | C", abc) == table([](int a, int b, int c) { return (a && b) || c; }));
  CHECK(function_truth_table("A ^ B & C", abc) == table([](int a, int b, int c) { return (a ^ b) && c; }));
  CHECK(function_truth_table("A & B ^ C", abc) == table([](int a, int b, int c) { return a && (b ^ c); }));
  CHECK(function_truth_table("!A & B", abc) == table([](int a, int b, int) { return !a && b; }));
  CHECK(function_truth_table("!(A & B)", abc) == table([](int a, int b, int) { return !(a && b); }));
  CHECK(function_truth_table("(A B)' + C*1", abc) == table([](int a, int b, int c) { return !(a && b) || c; }));
  CHECK(function_truth_table("A + 0", abc) == table([](int a, int, int) { return a; }));
  CHECK(function_truth_table("!!A", abc) == table([](int a, int, int) { return a; }));
  CHECK(function_truth_table("B", {"A", "B"}) == std::vector<int>{0, 0, 1, 1});
}

TEST_CASE("the writer's functions read back as their truth tables") {
  std::vector<std::string> names = {"A0", "A1", "S"};
  for (unsigned rule = 1; rule < 255; rule += 7) {
    std::vector<int> rows;
    for (unsigned r = 0; r < 8; ++r) rows.push_back((rule >> r) & 1);
    INFO(liberty_function(names, rows));
    CHECK(function_truth_table(liberty_function(names, rows), names) == rows);
  }
}

TEST_CASE("a function that does not parse fails the view with its line") {
  auto fails = [](const std::string& function, const std::string& says) {
    std::string text = changed("function : \"!A\";", "function : \"" + function + "\";");
    try {
      read_liberty_view(text, "case");
      FAIL("read: " + function);
    } catch (const InputError& error) {
      INFO(error.what());
      CHECK(std::string(error.what()).find("case line 49: ") == 0);
      CHECK(std::string(error.what()).find(says) != std::string::npos);
    }
  };
  fails("!(A", "a parenthesis is not closed");
  fails("!A)", "a closing parenthesis with none open");
  fails("~A", "unknown operator '~'");
  fails("A % A", "unknown operator '%'");
  fails("!B", "names B, which is no input pin of the cell");
  fails("!Y", "names Y, which is no input pin of the cell");
  fails("!A &", "an operand is missing at the end");
  fails("& !A", "an operand is missing before '&'");
  fails("!(A|)", "an operand is missing before ')'");
  fails("A || A", "an operand is missing before '|'");
  fails("!()", "a pair of parentheses holds nothing");
  fails("  ", "the function is empty");
}

TEST_CASE("a 2-D lookup is bilinear in the right interval, off the grid and in the last interval") {
  auto view = read_liberty_view_file(kCase);
  const auto& delay = table(view, "cell_rise");
  CHECK(lookup(delay, {0.1, 1}) == Approx(1));
  CHECK(lookup(delay, {0.4, 4}) == Approx(20));
  CHECK(lookup(delay, {0.2, 4}) == Approx(9));
  CHECK(lookup(delay, {0.15, 1.5}) == Approx((1 + 2 + 3 + 7) / 4.0));
  CHECK(lookup(delay, {0.3, 3}) == Approx((7 + 9 + 11 + 20) / 4.0));
  // Unequal shares in the last interval of both axes: a quarter along index_1, three quarters along index_2
  CHECK(lookup(delay, {0.25, 3.5}) == Approx(0.75 * 0.25 * 7 + 0.75 * 0.75 * 9 + 0.25 * 0.25 * 11 + 0.25 * 0.75 * 20));
  CHECK(lookup(delay, {0.35, 1.25}) == Approx(0.25 * 0.75 * 3 + 0.25 * 0.25 * 7 + 0.75 * 0.75 * 5 + 0.75 * 0.25 * 11));
  CHECK_THROWS_AS(lookup(delay, {0.45, 2}), InputError);
  CHECK_THROWS_AS(lookup(delay, {0.2, 0.999}), InputError);
  CHECK_THROWS_AS(lookup(delay, {0.2}), InputError);
}

TEST_CASE("a 1-D lookup is linear, and an axis of one entry holds only that entry") {
  auto view = read_liberty_view_file(kCase);
  const auto& immunity = table(view, "noise_immunity_low");
  CHECK(lookup(immunity, {0.15, 0.004}) == Approx(0.45));
  CHECK(lookup(immunity, {0.3, 0.004}) == Approx(0.375));
  CHECK(lookup(immunity, {0.4, 0.004}) == Approx(0.35));
  CHECK_THROWS_AS(lookup(immunity, {0.3, 0.005}), InputError);
  CHECK_THROWS_AS(lookup(immunity, {0.05, 0.004}), InputError);

  const auto& propagated = table(view, "propagated_noise_height_low");
  CHECK(lookup(propagated, {1, 1, 0.004}) == Approx(0.01));
  CHECK(lookup(propagated, {2, 3, 0.004}) == Approx(0.5));
  CHECK(lookup(propagated, {1.5, 2.5, 0.004}) == Approx((0.05 + 0.3 + 0.09 + 0.5) / 4));
  CHECK(lookup(propagated, {1.25, 1.75, 0.004}) ==
        Approx(0.75 * 0.25 * 0.01 + 0.75 * 0.75 * 0.05 + 0.25 * 0.25 * 0.02 + 0.25 * 0.75 * 0.09));
}
