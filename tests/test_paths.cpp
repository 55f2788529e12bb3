#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <algorithm>
#include <cmath>
#include <set>

#include "kit/kit.h"
#include "sta/paths.h"
#include "study/deck.h"
#include "util.h"

using namespace nadir;
using Catch::Approx;

namespace {

const std::string kCases = "tests/cases/paths/";
const std::string kTtReport = "tests/fixtures/opensta_paths_tt_1p20V_25C.txt";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

std::map<std::string, CellLogic> hand_logic() {
  return liberty_cell_logic(parse_liberty(read_file(kCases + "hand.lib"), "hand.lib"), "hand.lib");
}

GateNetlist hand_netlist() { return read_gate_netlist(read_file(kCases + "hand.v"), "hand"); }

CellPins hand_pins() {
  CellPins pins;
  pins.supply = "VDD";
  pins.ground = "VSS";
  pins.outputs = {"X", "Y"};
  return pins;
}

// The ports of the hand netlist's cells, from tests/cases/paths/hand_cells.spice
std::map<std::string, CellPorts> hand_ports(const CellPins& pins) {
  std::string spice = read_file(kCases + "hand_cells.spice");
  return {{"sg13g2_inv_1", read_cell_ports(spice, "sg13g2_inv_1", pins)},
          {"sg13g2_nand2_2", read_cell_ports(spice, "sg13g2_nand2_2", pins)}};
}

// The circuit fields that the hand decks share, with a rise and a fall of
// unequal shapes, each 2.5 and 2 times its slew long
AdderDeck hand_circuit(const std::string& title) {
  return {title, "/corner/header.spice", "/kit/cells.spice", 0.6, 3e-10, 1.5e-14, 1e-12,
          {{0, 0.05, 0.5, 0.95, 1}, {0, 0.5, 1, 1.5, 2.5}}, {{0, 0.05, 0.5, 0.95, 1}, {0, 0.25, 0.75, 1.25, 2}}};
}

PathStage stage(const std::string& instance, const std::string& input, bool input_rising, bool output_rising) {
  return {instance, input, input_rising, "Y", output_rising};
}

// A reported path as the parser gives it, its whole delay on the end port
ReportedPath reported(const PathEdges& edges, double delay) {
  ReportedPath path;
  path.start = edges.start;
  path.end = edges.end;
  path.points.push_back({edges.start, "in", edges.start_rising, 1e-10, 0});
  for (auto& stage : edges.stages) {
    path.points.push_back({stage.instance + "/" + stage.input, "cell", stage.input_rising, 1e-10, 0});
    path.points.push_back({stage.instance + "/" + stage.output, "cell", stage.output_rising, 1e-10, 0});
  }
  path.points.push_back({edges.end, "out", edges.end_rising, 1e-10, delay});
  path.arrival = delay;
  return path;
}

// The paths of tests/cases/paths/four_ends.v, longest first
struct FourEnds {
  GateNetlist netlist = read_gate_netlist(read_file(kCases + "four_ends.v"), "four_ends");
  std::map<std::string, CellLogic> cells = hand_logic();
  PathEdges a_to_y_false{"a", true, "y", true, {stage("u1", "A", true, false), stage("u3", "A", false, true)}};
  PathEdges b_to_z_rise{"b", true, "z", true, {stage("u1", "B", true, false), stage("u4", "A", false, true)}};
  PathEdges b_to_z_fall{"b", false, "z", false, {stage("u1", "B", false, true), stage("u4", "A", true, false)}};
  PathEdges a_to_y_true{"a", true, "y", true, {stage("u2", "A", true, false), stage("u3", "B", false, true)}};
  PathEdges b_to_x{"b", true, "x", true, {stage("u1", "B", true, false), stage("u5", "A", false, true)}};
  PathEdges c_to_w{"c", true, "w", false, {stage("u6", "A", true, false)}};

  std::vector<size_t> tried;
  std::function<bool(size_t)> judge(const std::vector<ReportedPath>& report) {
    return [this, &report](size_t i) {
      tried.push_back(i);
      return !sensitising_vectors(netlist, cells, path_edges(report[i])).empty();
    };
  }
};

}  // namespace

// REPORT

TEST_CASE("the three paths of a report from our own OpenSTA run") {
  auto paths = parse_path_report(read_file(kTtReport));
  REQUIRE(paths.size() == 3);

  auto& first = paths[0];
  CHECK(first.start == "b[0]");
  CHECK(first.end == "sum[3]");
  REQUIRE(first.points.size() == 34);
  CHECK(first.points[0].pin == "b[0]");
  CHECK(first.points[0].cell == "in");
  CHECK_FALSE(first.points[0].rising);
  CHECK(first.points[0].slew == Approx(0.2236e-9));
  CHECK(first.points[1].pin == "_50_/A");
  CHECK(first.points[1].cell == "sg13g2_inv_1");
  CHECK(first.points[2].pin == "_50_/Y");
  CHECK(first.points[2].rising);
  CHECK(first.points[2].arrival == Approx(0.098687e-9).margin(1e-15));
  CHECK(first.points.back().pin == "sum[3]");
  CHECK(first.arrival == Approx(0.877199e-9).margin(1e-15));
  CHECK(first.delay() == first.arrival);

  CHECK(paths[1].end == "cout");
  CHECK(paths[1].arrival == Approx(0.8144e-9).margin(1e-15));
  CHECK(paths[2].end == "sum[2]");
  CHECK(paths[2].points.back().rising);
  CHECK(paths[2].arrival == Approx(0.643986e-9).margin(1e-15));
}

TEST_CASE("the stages of a reported path pair each input pin with its instance's output") {
  auto edges = path_edges(parse_path_report(read_file(kTtReport))[0]);
  CHECK(edges.start == "b[0]");
  CHECK_FALSE(edges.start_rising);
  CHECK(edges.end == "sum[3]");
  CHECK_FALSE(edges.end_rising);
  REQUIRE(edges.stages.size() == 16);
  CHECK(edges.stages[0].instance == "_50_");
  CHECK(edges.stages[0].input == "A");
  CHECK_FALSE(edges.stages[0].input_rising);
  CHECK(edges.stages[0].output == "Y");
  CHECK(edges.stages[0].output_rising);
  CHECK(edges.stages[1].instance == "_55_");
  CHECK(edges.stages[1].input == "B");
  CHECK(edges.stages.back().instance == "_92_");
}

TEST_CASE("a garbled report is refused") {
  CHECK_THROWS_AS(parse_path_report(read_file(kCases + "garbled_report.txt")), InputError);

  std::string report = read_file(kTtReport);
  SECTION("without its units") { CHECK_THROWS_AS(parse_path_report(replaced(report, " time 1ns\n", "")), InputError); }
  SECTION("cut short inside a path") {
    CHECK_THROWS_AS(parse_path_report(report.substr(0, report.find("data arrival time"))), InputError);
  }
  SECTION("an edge mark it does not know") {
    CHECK_THROWS_AS(parse_path_report(replaced(report, "^ _50_/Y", "~ _50_/Y")), InputError);
  }
  SECTION("an arrival other than the end port's") {
    CHECK_THROWS_AS(parse_path_report(replaced(report, "0.877199   data arrival time", "0.877200   data arrival time")),
                    InputError);
  }
  SECTION("a clocked path") {
    CHECK_THROWS_AS(parse_path_report(replaced(report, "Path Group: unconstrained", "Path Group: clk")), InputError);
  }
  SECTION("a line outside any path") {
    CHECK_THROWS_AS(parse_path_report("Warning: no paths\n" + report), InputError);
  }
  SECTION("nothing") { CHECK_THROWS_AS(parse_path_report(""), InputError); }
}

TEST_CASE("OpenSTA's warnings and errors are found") {
  CHECK(sta_complaints(read_file(kTtReport)).empty());
  auto lines = sta_complaints(" time 1ns\nWarning: adder4_mapped.v line 3, module foo not found.\nError: x\n");
  CHECK(lines.size() == 2);
}

// LIBERTY

TEST_CASE("Liberty functions give each cell's truth table") {
  CHECK(function_truth_table("!A | !B", {"A", "B"}) == std::vector<int>{1, 1, 1, 0});
  CHECK(function_truth_table("A B", {"A", "B"}) == std::vector<int>{0, 0, 0, 1});
  CHECK(function_truth_table("(A*B)+C'", {"A", "B", "C"}) == std::vector<int>{1, 1, 1, 1, 0, 0, 0, 1});
  CHECK(function_truth_table("A ^ B & 1", {"A", "B"}) == std::vector<int>{0, 1, 1, 0});
  CHECK(function_truth_table("!(A | B) | 0", {"A", "B"}) == std::vector<int>{1, 0, 0, 0});

  auto cells = hand_logic();
  REQUIRE(cells.size() == 2);
  CHECK(cells.at("sg13g2_nand2_2").inputs == std::vector<std::string>{"A", "B"});
  CHECK(cells.at("sg13g2_nand2_2").output == "Y");
  CHECK(cells.at("sg13g2_inv_1").truth_table == std::vector<int>{1, 0});
}

TEST_CASE("a garbled function or library is refused") {
  CHECK_THROWS_AS(function_truth_table("A &", {"A"}), InputError);
  CHECK_THROWS_AS(function_truth_table("(A | B", {"A", "B"}), InputError);
  CHECK_THROWS_AS(function_truth_table("A | C", {"A", "B"}), InputError);
  CHECK_THROWS_AS(function_truth_table("A ) B", {"A", "B"}), InputError);

  std::string text = read_file(kCases + "hand.lib");
  CHECK_THROWS_AS(parse_liberty(text.substr(0, text.rfind('}')), "open.lib"), InputError);
  CHECK_THROWS_AS(parse_liberty(replaced(text, "direction : input;", "direction : input"), "x.lib"), InputError);
  CHECK_THROWS_AS(parse_liberty(replaced(text, "\"!A\"", "\"!A"), "x.lib"), InputError);
  auto no_function = parse_liberty(replaced(text, "function : \"!A\";", ""), "x.lib");
  CHECK_THROWS_AS(liberty_cell_logic(no_function, "x.lib"), InputError);
}

TEST_CASE("the common span takes the greatest first and least last index over the tables") {
  // The inverter's table has the lower first transition and the higher first
  // load, and the NAND's the higher last transition and the lower last load.
  std::string text = read_file(kCases + "hand.lib");
  auto spans = common_table_spans(parse_liberty(text, "hand.lib"), "hand.lib");
  CHECK(spans.transition.low == 0.02);
  CHECK(spans.transition.high == 2);
  CHECK(spans.load.low == 0.002);
  CHECK(spans.load.high == 0.2);

  // The same with the tables' indices swapped between the cells
  std::string swapped = replaced(text, "index_1 (\"0.01, 0.1, 2\")", "index_1 (\"SWAP\")");
  swapped = replaced(swapped, "index_1 (\"0.02, 0.2, 2.5\")", "index_1 (\"0.01, 0.1, 2\")");
  swapped = replaced(swapped, "index_1 (\"SWAP\")", "index_1 (\"0.02, 0.2, 2.5\")");
  swapped = replaced(swapped, "index_2 (\"0.002, 0.3\")", "index_2 (\"SWAP\")");
  swapped = replaced(swapped, "index_2 (\"0.001, 0.2\")", "index_2 (\"0.002, 0.3\")");
  swapped = replaced(swapped, "index_2 (\"SWAP\")", "index_2 (\"0.001, 0.2\")");
  auto again = common_table_spans(parse_liberty(swapped, "swapped.lib"), "swapped.lib");
  CHECK(again.transition.low == 0.02);
  CHECK(again.transition.high == 2);
  CHECK(again.load.low == 0.002);
  CHECK(again.load.high == 0.2);

  CHECK(middle_of_span(0.02e-9, 2.5e-9) == 0.2236e-9);
  CHECK(middle_of_span(0.001e-12, 0.3e-12) == 0.01732e-12);
  CHECK_THROWS_AS(middle_of_span(0.3, 0.3), InputError);
}

TEST_CASE("a library whose tables share no span, or hold none, is refused") {
  std::string text = read_file(kCases + "hand.lib");
  auto apart = replaced(text, "index_1 (\"0.02, 0.2, 2.5\")", "index_1 (\"3, 4, 5\")");
  CHECK_THROWS_AS(common_table_spans(parse_liberty(apart, "apart.lib"), "apart.lib"), InputError);
  auto falling = replaced(text, "index_2 (\"0.001, 0.2\")", "index_2 (\"0.2, 0.001\")");
  CHECK_THROWS_AS(common_table_spans(parse_liberty(falling, "falling.lib"), "falling.lib"), InputError);
  auto none = replaced(replaced(text, "cell_rise (delay_template)", "other (delay_template)"), "cell_fall (delay_template)",
                       "other (delay_template)");
  CHECK_THROWS_AS(common_table_spans(parse_liberty(none, "none.lib"), "none.lib"), InputError);
}

// NETLIST AND LOGIC

TEST_CASE("the hand netlist is read with its assign folded into the port's name") {
  auto netlist = hand_netlist();
  CHECK(netlist.inputs == std::vector<std::string>{"a", "b", "c"});
  CHECK(netlist.outputs == std::vector<std::string>{"y", "z"});
  REQUIRE(netlist.instances.size() == 4);
  CHECK(netlist.instances[2].name == "u3");
  CHECK(netlist.instances[2].pins.at("Y") == "y");

  auto cells = hand_logic();
  for (unsigned vector = 0; vector < 8; ++vector) {
    int a = vector & 1, b = (vector >> 1) & 1, c = (vector >> 2) & 1;
    auto levels = evaluate(netlist, cells, vector);
    CHECK(levels.at("y") == a);
    CHECK(levels.at("z") == !(!(a && b) && c));
  }
}

TEST_CASE("bus bits are named as OpenSTA names them") {
  auto netlist = read_gate_netlist(read_file("tests/fixtures/adder4_mapped_tt_1p20V_25C.v"), "adder4");
  CHECK(netlist.inputs == std::vector<std::string>{"a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]", "cin"});
  CHECK(netlist.outputs == std::vector<std::string>{"sum[3]", "sum[2]", "sum[1]", "sum[0]", "cout"});
}

TEST_CASE("a netlist outside the reader's form is refused") {
  std::string text = read_file(kCases + "hand.v");
  CHECK_THROWS_AS(read_gate_netlist(text, "adder4"), InputError);
  CHECK_THROWS_AS(read_gate_netlist(replaced(text, "assign y = n3;", "assign y = 1'b0;"), "hand"), InputError);
  CHECK_THROWS_AS(read_gate_netlist(replaced(text, ".A(a),\n    .B(b),", "a,\n    b,"), "hand"), InputError);
  CHECK_THROWS_AS(read_gate_netlist(replaced(text, ".B(c),", ".B(q),"), "hand"), InputError);
  CHECK_THROWS_AS(read_gate_netlist(replaced(text, "endmodule", ""), "hand"), InputError);
  CHECK_THROWS_AS(read_gate_netlist(replaced(text, ".B(c),", ".B(c[1]),"), "hand"), InputError);

  auto cells = hand_logic();
  auto looped = read_gate_netlist(replaced(text, ".B(b),", ".B(n3),"), "hand");
  CHECK_THROWS_AS(evaluate(looped, cells, 0), InputError);
  auto two_drivers = read_gate_netlist(replaced(text, ".Y(n2)", ".Y(n1)"), "hand");
  CHECK_THROWS_AS(evaluate(two_drivers, cells, 0), InputError);
}

// SENSITISATION

TEST_CASE("a path through u1 and u4 is sensitised with a and c held high") {
  auto netlist = hand_netlist();
  auto cells = hand_logic();
  for (bool rising : {true, false}) {
    PathEdges path{"b", rising, "z", rising, {stage("u1", "B", rising, !rising), stage("u4", "A", !rising, rising)}};
    auto found = sensitising_vectors(netlist, cells, path);
    REQUIRE(found.size() == 1);
    CHECK(found[0].held == std::map<std::string, int>{{"a", 1}, {"c", 1}});
    CHECK(found[0].bits == 3);
  }
}

TEST_CASE("a path whose branches meet again cannot be sensitised") {
  // y follows a, but u3's other input n2 switches with it
  auto netlist = hand_netlist();
  auto cells = hand_logic();
  PathEdges path{"a", true, "y", true, {stage("u1", "A", true, false), stage("u3", "A", false, true)}};
  CHECK(sensitising_vectors(netlist, cells, path).empty());
}

TEST_CASE("a path with an edge the logic never gives cannot be sensitised") {
  auto netlist = hand_netlist();
  auto cells = hand_logic();
  PathEdges path{"b", true, "z", false, {stage("u1", "B", true, false), stage("u4", "A", false, false)}};
  CHECK(sensitising_vectors(netlist, cells, path).empty());
}

TEST_CASE("a path that does not follow the netlist is refused") {
  auto netlist = hand_netlist();
  auto cells = hand_logic();
  PathEdges skipped{"b", true, "z", true, {stage("u4", "A", true, true)}};
  CHECK_THROWS_AS(sensitising_vectors(netlist, cells, skipped), InputError);
  PathEdges wrong_edge{"b", true, "z", true, {stage("u1", "B", false, true), stage("u4", "A", true, false)}};
  CHECK_THROWS_AS(sensitising_vectors(netlist, cells, wrong_edge), InputError);
  PathEdges unknown{"b", true, "z", true, {stage("u9", "B", true, false), stage("u4", "A", false, true)}};
  CHECK_THROWS_AS(sensitising_vectors(netlist, cells, unknown), InputError);
  PathEdges from_output{"y", true, "z", true, {stage("u4", "A", true, true)}};
  CHECK_THROWS_AS(sensitising_vectors(netlist, cells, from_output), InputError);
}

TEST_CASE("OpenSTA's paths on the mapped adder: all three at tt_1p20V_25C, the carry's false paths at ss_0p40V_27C") {
  auto logic_at = [](const std::string& corner) {
    std::string path = "liberty/ci/sg13g2_nadir_" + corner + ".lib";
    return liberty_cell_logic(parse_liberty(read_file(path), path), path);
  };

  auto tt = read_gate_netlist(read_file("tests/fixtures/adder4_mapped_tt_1p20V_25C.v"), "adder4");
  auto tt_logic = logic_at("tt_1p20V_25C");
  std::vector<int> counts;
  for (auto& path : parse_path_report(read_file(kTtReport))) {
    counts.push_back(static_cast<int>(sensitising_vectors(tt, tt_logic, path_edges(path)).size()));
  }
  CHECK(counts == std::vector<int>{4, 4, 16});

  // b[0] rising with a[0] high pulls _54_ low, which holds _59_ high before
  // the edge through _58_ arrives, so the carry out of bit 0 never switches.
  auto ss = read_gate_netlist(read_file("tests/fixtures/adder4_mapped_ss_0p40V_27C.v"), "adder4");
  auto ss_logic = logic_at("ss_0p40V_27C");
  auto paths = parse_path_report(read_file("tests/fixtures/opensta_paths_ss_0p40V_27C.txt"));
  REQUIRE(paths.size() == 3);
  CHECK(sensitising_vectors(ss, ss_logic, path_edges(paths[0])).empty());
  CHECK(sensitising_vectors(ss, ss_logic, path_edges(paths[1])).empty());
  CHECK(sensitising_vectors(ss, ss_logic, path_edges(paths[2])).size() == 16);
}

TEST_CASE("every sensitising side vector is given, in ascending order") {
  FourEnds four;
  auto to_w = sensitising_vectors(four.netlist, four.cells, four.c_to_w);
  REQUIRE(to_w.size() == 4);
  for (unsigned i = 0; i < 4; ++i) CHECK(to_w[i].bits == i);
  CHECK(to_w[2].held == std::map<std::string, int>{{"a", 0}, {"b", 1}});

  // a is bit 0 and c bit 1 of b's side vectors, and a must be high
  auto to_x = sensitising_vectors(four.netlist, four.cells, four.b_to_x);
  REQUIRE(to_x.size() == 2);
  CHECK(to_x[0].bits == 1);
  CHECK(to_x[1].bits == 3);
  CHECK(sensitising_vectors(four.netlist, four.cells, four.a_to_y_false).empty());
}

TEST_CASE("a spanning subset keeps the first and last vector and spreads the rest evenly") {
  CHECK(spanning_subset(0, 32).empty());
  CHECK(spanning_subset(5, 32) == std::vector<size_t>{0, 1, 2, 3, 4});
  auto all = spanning_subset(32, 32);
  REQUIRE(all.size() == 32);
  CHECK(all.back() == 31);

  auto just_over = spanning_subset(33, 32);
  REQUIRE(just_over.size() == 32);
  CHECK(just_over.front() == 0);
  CHECK(just_over.back() == 32);
  CHECK(just_over[15] == 15);
  CHECK(just_over[16] == 17);

  auto wide = spanning_subset(256, 32);
  REQUIRE(wide.size() == 32);
  CHECK(wide.front() == 0);
  CHECK(wide[1] == 8);
  CHECK(wide.back() == 255);
  for (size_t i = 1; i < wide.size(); ++i) CHECK(wide[i] > wide[i - 1]);
  CHECK_THROWS_AS(spanning_subset(10, 1), InputError);
}

TEST_CASE("the fastest and slowest delays are picked in either order") {
  auto rising = delay_spread({1.0e-9, 3.0e-9, 2.0e-9});
  CHECK(rising.fastest == 0);
  CHECK(rising.slowest == 1);
  auto falling = delay_spread({3.0e-9, 1.0e-9, 2.0e-9});
  CHECK(falling.fastest == 1);
  CHECK(falling.slowest == 0);
  auto single = delay_spread({2.0e-9});
  CHECK(single.fastest == 0);
  CHECK(single.slowest == 0);
  CHECK_THROWS_AS(delay_spread({}), InputError);
}

// OPENSTA UNDER ONE SIDE VECTOR

TEST_CASE("a vector's case holds every other input and disables the arcs from constant pins") {
  // b to z with a and c high: a, c, n2 (= !a) and n3 (= !(n1 & n2)) stay put
  auto netlist = hand_netlist();
  auto cells = hand_logic();
  PathEdges path{"b", false, "z", false, {stage("u1", "B", false, true), stage("u4", "A", true, false)}};
  SideVector side{3, {{"a", 1}, {"c", 1}}};
  auto found = vector_case(netlist, cells, path, side);
  CHECK(found.held == side.held);
  std::vector<VectorCase::Arc> expected = {{"u1", "A", "Y"}, {"u2", "A", "Y"}, {"u3", "B", "Y"}, {"u4", "B", "Y"}};
  CHECK(found.disabled == expected);

  auto unheld = side;
  unheld.held.erase("c");
  CHECK_THROWS_AS(vector_case(netlist, cells, path, unheld), InputError);
  auto garbled = side;
  garbled.held["c"] = 2;
  CHECK_THROWS_AS(vector_case(netlist, cells, path, garbled), InputError);
  auto extra = side;
  extra.held["d"] = 0;
  CHECK_THROWS_AS(vector_case(netlist, cells, path, extra), InputError);
  // With a low, n1 stays high and the path's own pin u4/A is constant
  SideVector blocking{2, {{"a", 0}, {"c", 1}}};
  CHECK_THROWS_AS(vector_case(netlist, cells, path, blocking), InputError);
}

TEST_CASE("the Tcl of a vector's case names every held input and disabled arc in braces") {
  VectorCase vector;
  vector.held = {{"a[0]", 1}, {"cin", 0}};
  vector.disabled = {{"_44_", "A", "Y"}};
  PathEdges path{"b[0]", false, "cout", true, {}};
  VectorRunFiles files{"/lib/x.lib", "/sta/adder4_mapped.v", "adder4", "/sta/path_vector.tcl"};
  auto text = vector_case_tcl(vector, path, files, 0.2236, 0.01732);
  CHECK(text ==
        "set liberty {/lib/x.lib}\n"
        "set netlist {/sta/adder4_mapped.v}\n"
        "set design {adder4}\n"
        "set transition 0.2236\n"
        "set load 0.01732\n"
        "set start {b[0]}\n"
        "set start_edge fall\n"
        "set end {cout}\n"
        "set end_edge rise\n"
        "set held [list {a[0]} 1 {cin} 0]\n"
        "set disabled [list {_44_} {A} {Y}]\n"
        "source {/sta/path_vector.tcl}\n");
  auto braced = vector;
  braced.held["a}b"] = 0;
  CHECK_THROWS_AS(vector_case_tcl(braced, path, files, 0.2236, 0.01732), InputError);
  CHECK_THROWS_AS(vector_case_tcl(vector, path, files, 0, 0.01732), InputError);
  CHECK_THROWS_AS(vector_case_tcl(vector, path, files, 0.2236, -1), InputError);
}

TEST_CASE("OpenSTA under a vector's case: a held input's slow slew stays off the path, 0.12 ns by hand") {
  // tests/cases/paths/held_slew.lib works the delays by hand: 0.12 ns with u1's
  // arc from c disabled; 0.4 ns were c's slew merged at z
  auto netlist = read_gate_netlist(read_file(kCases + "held_slew.v"), "held_slew");
  auto cells = liberty_cell_logic(parse_liberty(read_file(kCases + "held_slew.lib"), "held_slew.lib"), "held_slew.lib");
  PathEdges path{"b", false, "y", false, {stage("u1", "B", false, true), stage("u2", "A", true, false)}};
  auto sides = sensitising_vectors(netlist, cells, path);
  REQUIRE(sides.size() == 1);
  auto vector = vector_case(netlist, cells, path, sides[0]);
  CHECK(vector.disabled == std::vector<VectorCase::Arc>{{"u1", "A", "Y"}});

  std::string folder = "build/tests/held_slew";
  make_dirs(folder);
  auto time = [&](const VectorCase& with, const std::string& name) {
    VectorRunFiles files{absolute_path(kCases + "held_slew.lib"), absolute_path(kCases + "held_slew.v"), "held_slew",
                         absolute_path("sta/path_vector.tcl")};
    write_file_atomic(folder + "/" + name, vector_case_tcl(with, path, files, 0.8, 0.01));
    auto sta = run_process({"sta", "-no_splash", "-no_init", "-exit", absolute_path(folder + "/" + name)}, "");
    REQUIRE(sta.status == 0);
    CHECK(sta_complaints(sta.output).empty());
    auto paths = parse_path_report(sta.output);
    REQUIRE(paths.size() == 1);
    return paths[0];
  };
  auto held = time(vector, "held.tcl");
  CHECK(held.delay() == Approx(0.12e-9).margin(1e-15));
  CHECK(held.points[2].slew == Approx(0.05e-9).margin(1e-15));

  // The installed OpenSTA merges c's slew at z under set_case_analysis alone,
  // which is why the arc is disabled
  auto case_only = vector;
  case_only.disabled.clear();
  CHECK(time(case_only, "case_only.tcl").delay() == Approx(0.4e-9).margin(1e-15));
}

TEST_CASE("two reports take the same route only with the same pins and edges") {
  PathEdges path{"b", true, "z", true, {stage("u1", "B", true, false), stage("u4", "A", false, true)}};
  auto one = reported(path, 1e-9);
  CHECK(same_route(one, reported(path, 2e-9)));
  auto flipped = path;
  flipped.end_rising = false;
  flipped.stages[1].output_rising = false;
  CHECK_FALSE(same_route(one, reported(flipped, 1e-9)));
  CHECK_FALSE(same_route(reported(flipped, 1e-9), one));
  auto other = path;
  other.stages[1].instance = "u5";
  CHECK_FALSE(same_route(one, reported(other, 1e-9)));
  auto shorter = path;
  shorter.stages.pop_back();
  CHECK_FALSE(same_route(one, reported(shorter, 1e-9)));
  CHECK_FALSE(same_route(reported(shorter, 1e-9), one));
}

TEST_CASE("the worst error is the farthest from zero, in either order") {
  CHECK(worst_error({0.02, -0.05}) == 1);
  CHECK(worst_error({-0.05, 0.02}) == 0);
  CHECK(worst_error({0.03, 0.01}) == 0);
  CHECK(worst_error({0.01, 0.03}) == 1);
  CHECK(worst_error({0.04}) == 0);
  CHECK_THROWS_AS(worst_error({}), InputError);
  CHECK_THROWS_AS(worst_error({0.01, std::nan("")}), InputError);
}

TEST_CASE("a path error just past 10 % in either sense misses") {
  CHECK(within_path_bound(0.0999));
  CHECK(within_path_bound(-0.0999));
  CHECK_FALSE(within_path_bound(0.1001));
  CHECK_FALSE(within_path_bound(-0.1001));
  CHECK_FALSE(within_path_bound(std::nan("")));
}

// STEP AND STOP

TEST_CASE("the fine step is the least slew on the path over 10") {
  // _57_/Y and _58_/B of the first path at tt_1p20V_25C, 25.099 ps
  auto first = parse_path_report(read_file(kTtReport)).front();
  CHECK(fine_path_step(first, 0.2236e-9) == Approx(2.5099e-12).epsilon(1e-9));

  // The least slew on the first pin, on the last, or the transition itself
  ReportedPath path = first;
  for (auto& point : path.points) point.slew = 50e-12;
  path.points.front().slew = 30e-12;
  path.points.back().slew = 40e-12;
  CHECK(fine_path_step(path, 0.2236e-9) == Approx(3e-12));
  std::swap(path.points.front().slew, path.points.back().slew);
  CHECK(fine_path_step(path, 0.2236e-9) == Approx(3e-12));
  CHECK(fine_path_step(path, 20e-12) == Approx(2e-12));

  auto flat = path;
  flat.points[5].slew = 0;
  CHECK_THROWS_AS(fine_path_step(flat, 0.2236e-9), InputError);
  flat.points[5].slew = std::nan("");
  CHECK_THROWS_AS(fine_path_step(flat, 0.2236e-9), InputError);
  CHECK_THROWS_AS(fine_path_step(path, 0), InputError);
}

TEST_CASE("the stop lies the longest path and the path's own delay after the start ramp") {
  CHECK(path_stop(0.3e-9, 0.5e-9, 1e-9, 1.4e-9) == Approx(3.2e-9));
  CHECK(path_stop(0, 1e-9, 2e-9, 2e-9) == Approx(5e-9));

  // A path just longer than the longest, or a garbled input
  CHECK_THROWS_AS(path_stop(0, 0.6e-9, 2.001e-9, 2e-9), InputError);
  CHECK_THROWS_AS(path_stop(-1e-12, 0.3e-9, 1e-9, 1e-9), InputError);
  CHECK_THROWS_AS(path_stop(0.3e-9, 0, 1e-9, 1e-9), InputError);
  CHECK_THROWS_AS(path_stop(0.3e-9, 0.3e-9, 0, 1e-9), InputError);
  CHECK_THROWS_AS(path_stop(0.3e-9, 0.3e-9, std::nan(""), 1e-9), InputError);
  CHECK_THROWS_AS(path_stop(0.3e-9, 0.3e-9, 1e-9, std::nan("")), InputError);
}

TEST_CASE("a step change just past 1 % in either sense misses") {
  CHECK(within_step_bound(0.00999));
  CHECK(within_step_bound(-0.00999));
  CHECK_FALSE(within_step_bound(0.01001));
  CHECK_FALSE(within_step_bound(-0.01001));
  CHECK_FALSE(within_step_bound(std::nan("")));
}

TEST_CASE("an end level just past 10 % of the supply from its rail misses") {
  CHECK(settled_at_rail(1.2 - 0.1199, 1.2, true));
  CHECK_FALSE(settled_at_rail(1.2 - 0.1201, 1.2, true));
  CHECK_FALSE(settled_at_rail(1.2 + 0.1201, 1.2, true));
  CHECK(settled_at_rail(0.0399, 0.4, false));
  CHECK_FALSE(settled_at_rail(0.0401, 0.4, false));
  CHECK_FALSE(settled_at_rail(-0.0401, 0.4, false));

  // Each rail judged against the other misses
  CHECK_FALSE(settled_at_rail(0, 1.2, true));
  CHECK_FALSE(settled_at_rail(1.2, 1.2, false));
  CHECK_FALSE(settled_at_rail(std::nan(""), 1.2, true));
}

// THE PATHS TIMED

TEST_CASE("a report whose first path is false times the next true paths, one an endpoint") {
  FourEnds four;
  std::vector<ReportedPath> report = {reported(four.a_to_y_false, 0.9e-9), reported(four.b_to_z_rise, 0.8e-9),
                                      reported(four.b_to_z_fall, 0.7e-9),  reported(four.a_to_y_true, 0.6e-9),
                                      reported(four.b_to_x, 0.5e-9),       reported(four.c_to_w, 0.4e-9)};
  auto selection = select_paths(report, four.judge(report), 3, 2);
  CHECK(selection.timed == std::vector<size_t>{1, 3, 4});
  CHECK(selection.false_paths == std::vector<size_t>{0});
  CHECK(selection.same_endpoint == 1);
  CHECK(selection.faults.empty());

  // The second path to z is left out untried, and w is never reached
  CHECK(four.tried == std::vector<size_t>{0, 1, 3, 4});
}

TEST_CASE("a report with fewer than three true paths cannot run the check") {
  FourEnds four;
  std::vector<ReportedPath> report = {reported(four.a_to_y_false, 0.9e-9), reported(four.b_to_z_rise, 0.8e-9),
                                      reported(four.b_to_z_fall, 0.7e-9), reported(four.a_to_y_true, 0.6e-9)};
  auto selection = select_paths(report, four.judge(report), 3, 2);
  CHECK(selection.timed == std::vector<size_t>{1, 3});
  CHECK(selection.false_paths == std::vector<size_t>{0});
  REQUIRE(selection.faults.size() == 1);
  CHECK(selection.faults[0].find("only 2 of the 4") != std::string::npos);

  std::vector<ReportedPath> all_false = {reported(four.a_to_y_false, 0.9e-9)};
  auto none = select_paths(all_false, four.judge(all_false), 3, 2);
  CHECK(none.timed.empty());
  CHECK(none.faults.size() == 1);
}

TEST_CASE("an endpoint whose reported paths are all false and no shorter than the last path timed fails") {
  // With one path an endpoint, y's true path through u2 lies beyond the report
  FourEnds four;
  std::vector<ReportedPath> report = {reported(four.b_to_z_rise, 0.8e-9), reported(four.b_to_x, 0.5e-9),
                                      reported(four.c_to_w, 0.4e-9), reported(four.a_to_y_false, 0.4e-9)};
  auto equal = select_paths(report, four.judge(report), 3, 1);
  CHECK(equal.timed == std::vector<size_t>{0, 1, 2});
  REQUIRE(equal.faults.size() == 1);
  CHECK(equal.faults[0].find(" to y ") != std::string::npos);

  report.back() = reported(four.a_to_y_false, 0.399e-9);
  auto shorter = select_paths(report, four.judge(report), 3, 1);
  CHECK(shorter.timed == std::vector<size_t>{0, 1, 2});
  CHECK(shorter.faults.empty());

  // Under the cap the report holds every path to y that is longer
  report.back() = reported(four.a_to_y_false, 0.4e-9);
  CHECK(select_paths(report, four.judge(report), 3, 2).faults.empty());
}

TEST_CASE("a report out of order of delay is refused") {
  FourEnds four;
  std::vector<ReportedPath> report = {reported(four.b_to_z_rise, 0.5e-9), reported(four.b_to_x, 0.6e-9)};
  CHECK_THROWS_AS(select_paths(report, four.judge(report), 3, 2), InputError);
}

// DECK

TEST_CASE("the deck of the hand netlist's path from b to z") {
  CellPins pins = hand_pins();
  auto cells = hand_ports(pins);
  PathDeck deck;
  static_cast<AdderDeck&>(deck) = hand_circuit("hand, b fall to z fall");
  deck.start = "b";
  deck.start_rising = false;
  deck.end = "z";
  deck.end_rising = false;
  deck.held = {{"a", 1}, {"c", 1}};
  deck.edge_at = 3e-10;
  deck.stop = 4e-9;

  std::string text = read_template("decks/direct/path.sp");
  auto lines = path_deck(text, deck, hand_netlist(), cells, pins);
  auto expected = split_lines(read_file(kCases + "hand_deck.sp"));
  while (!expected.empty() && starts_with(expected.front(), "**")) expected.erase(expected.begin());
  CHECK(lines == expected);

  auto unheld = deck;
  unheld.held.erase("c");
  CHECK_THROWS_AS(path_deck(text, unheld, hand_netlist(), cells, pins), InputError);
  auto short_stop = deck;
  short_stop.stop = 7e-10;
  CHECK_THROWS_AS(path_deck(text, short_stop, hand_netlist(), cells, pins), InputError);
  auto no_cell = cells;
  no_cell.erase("sg13g2_inv_1");
  CHECK_THROWS_AS(path_deck(text, deck, hand_netlist(), no_cell, pins), InputError);
  CHECK(spice_node("a[0]") == "n_a_0_");
}

// SINGLE-INPUT CHANGES

namespace {

std::vector<std::string> end_names(const InputChange& change) {
  std::vector<std::string> names;
  for (auto& end : change.ends) names.push_back(end.end + (end.rising ? " rise" : " fall"));
  return names;
}

}  // namespace

TEST_CASE("every change of each input of the hand netlist, with the outputs it flips") {
  // y follows a, and z is ab | !c
  auto changes = input_changes(hand_netlist(), hand_logic(), 2);
  REQUIRE(changes.size() == 12);
  using Ends = std::vector<std::string>;
  std::vector<std::tuple<std::string, bool, unsigned, Ends>> expected = {
      {"a", true, 0, {"y rise"}},           {"a", false, 0, {"y fall"}},
      {"a", true, 3, {"y rise", "z rise"}}, {"a", false, 3, {"y fall", "z fall"}},
      {"b", true, 0, {}},                   {"b", false, 0, {}},
      {"b", true, 3, {"z rise"}},           {"b", false, 3, {"z fall"}},
      {"c", true, 0, {"z fall"}},           {"c", false, 0, {"z rise"}},
      {"c", true, 3, {}},                   {"c", false, 3, {}},
  };
  for (size_t k = 0; k < changes.size(); ++k) {
    auto& [start, rising, bits, ends] = expected[k];
    CHECK(changes[k].start == start);
    CHECK(changes[k].rising == rising);
    CHECK(changes[k].side.bits == bits);
    CHECK(end_names(changes[k]) == ends);
  }
  CHECK(changes[2].side.held == std::map<std::string, int>{{"b", 1}, {"c", 1}});
  CHECK(changes[8].side.held == std::map<std::string, int>{{"a", 0}, {"b", 0}});
  CHECK_THROWS_AS(input_changes(hand_netlist(), hand_logic(), 1), InputError);
  auto no_cell = hand_logic();
  no_cell.erase("sg13g2_inv_1");
  CHECK_THROWS_AS(input_changes(hand_netlist(), no_cell, 2), InputError);
}

TEST_CASE("OpenSTA times each change's end under its case, and every case is undone before the next") {
  // held_slew.lib by hand: b's changes take 0.12 ns with u1's arc from c
  // disabled, c's take 0.1 + 0.3 = 0.4 ns through the slow slew of u1's A arc.
  // Were b's case (c held high, that arc disabled) left standing, c's changes
  // would have no path.
  auto netlist = read_gate_netlist(read_file(kCases + "held_slew.v"), "held_slew");
  auto cells = liberty_cell_logic(parse_liberty(read_file(kCases + "held_slew.lib"), "held_slew.lib"), "held_slew.lib");
  auto changes = input_changes(netlist, cells, 2);
  std::vector<VectorCase> cases;
  size_t ends = 0;
  for (auto& change : changes) {
    cases.push_back(vector_case(netlist, cells, PathEdges{change.start, change.rising, "", false, {}}, change.side));
    ends += change.ends.size();
  }
  REQUIRE(ends == 4);
  std::string folder = "build/tests/changes_sta";
  make_dirs(folder);
  VectorRunFiles files{absolute_path(kCases + "held_slew.lib"), absolute_path(kCases + "held_slew.v"), "held_slew",
                       absolute_path("sta/changes.tcl")};
  write_file_atomic(folder + "/run.tcl", changes_tcl(changes, cases, files, 0.8, 0.01));
  auto sta = run_process({"sta", "-no_splash", "-no_init", "-exit", absolute_path(folder + "/run.tcl")}, "");
  REQUIRE(sta.status == 0);
  CHECK(sta_complaints(sta.output).empty());
  auto paths = parse_case_reports(sta.output, ends);
  std::vector<double> expected = {0.12e-9, 0.12e-9, 0.4e-9, 0.4e-9};
  for (size_t i = 0; i < paths.size(); ++i) CHECK(paths[i].delay() == Approx(expected[i]).margin(1e-15));
  CHECK(paths[0].start == "b");
  CHECK(paths[0].points.back().rising);
  CHECK_FALSE(paths[1].points.back().rising);
  CHECK(paths[2].start == "c");
  CHECK(paths[2].points[1].pin == "u1/A");
}

TEST_CASE("the Tcl of the changes lists one case an end with its held inputs and disabled arcs") {
  InputChange change{"b[0]", false, {1, {{"a[0]", 1}, {"cin", 0}}}, {}};
  change.ends.push_back({});
  change.ends.back().end = "sum[0]";
  change.ends.back().rising = true;
  InputChange quiet{"b[0]", true, {0, {{"a[0]", 0}, {"cin", 0}}}, {}};
  VectorCase held;
  held.held = change.side.held;
  held.disabled = {{"_44_", "A", "Y"}};
  VectorCase other;
  other.held = quiet.side.held;
  VectorRunFiles files{"/lib/x.lib", "/sta/adder4_mapped.v", "adder4", "/sta/changes.tcl"};
  auto text = changes_tcl({change, quiet}, {held, other}, files, 0.2236, 0.01732);
  // The lines before the cases are those of a vector's case, tested above
  REQUIRE(starts_with(text, "set liberty {/lib/x.lib}\n"));
  CHECK(text.substr(text.find("set cases")) ==
        "set cases [list \\\n"
        "  [list {b[0]} fall {sum[0]} rise [list {a[0]} 1 {cin} 0] [list {_44_} {A} {Y}]]]\n"
        "source {/sta/changes.tcl}\n");
  CHECK_THROWS_AS(changes_tcl({change}, {held, other}, files, 0.2236, 0.01732), InputError);
  CHECK_THROWS_AS(changes_tcl({change, quiet}, {held, other}, files, 0, 0.01732), InputError);
  CHECK_THROWS_AS(changes_tcl({change, quiet}, {held, other}, files, 0.2236, -1), InputError);
}

TEST_CASE("the case reports are read in order, and a garbled or missing case is refused") {
  // Two cases cut from the report of our own OpenSTA run at tt_1p20V_25C
  std::string report = read_file(kTtReport);
  auto first = report.find("Startpoint:");
  auto second = report.find("Startpoint:", first + 1);
  auto third = report.find("Startpoint:", second + 1);
  REQUIRE(third != std::string::npos);
  std::string units = report.substr(0, first);
  std::string one = report.substr(first, second - first), two = report.substr(second, third - second);
  auto whole = units + "nadir case 0\n" + one + "nadir case 1\n" + two;
  auto paths = parse_case_reports(whole, 2);
  REQUIRE(paths.size() == 2);
  auto direct = parse_path_report(units + one + two);
  CHECK(paths[0].delay() == direct[0].delay());
  CHECK(paths[1].delay() == direct[1].delay());

  SECTION("a case fewer than asked") { CHECK_THROWS_AS(parse_case_reports(whole, 3), InputError); }
  SECTION("a case more than asked") { CHECK_THROWS_AS(parse_case_reports(whole, 1), InputError); }
  SECTION("out of order") {
    CHECK_THROWS_AS(parse_case_reports(units + "nadir case 1\n" + one + "nadir case 0\n" + two, 2), InputError);
  }
  SECTION("repeated") {
    CHECK_THROWS_AS(parse_case_reports(units + "nadir case 0\n" + one + "nadir case 0\n" + two, 2), InputError);
  }
  SECTION("a case without a path") {
    CHECK_THROWS_AS(parse_case_reports(units + "nadir case 0\n" + one + "nadir case 1\n", 2), InputError);
  }
  SECTION("a case with two paths") {
    CHECK_THROWS_AS(parse_case_reports(units + "nadir case 0\n" + one + two + "nadir case 1\n" + two, 2), InputError);
  }
  SECTION("a report before the first case") {
    CHECK_THROWS_AS(parse_case_reports(units + one + "nadir case 0\n" + one + "nadir case 1\n" + two, 2), InputError);
  }
  SECTION("no units") { CHECK_THROWS_AS(parse_case_reports("nadir case 0\n" + one + "nadir case 1\n" + two, 2), InputError); }
  SECTION("nothing") { CHECK_THROWS_AS(parse_case_reports("", 1), InputError); }
}

TEST_CASE("OpenSTA's path under a change must follow nets that switch, each with its edge") {
  auto netlist = hand_netlist();
  auto cells = hand_logic();
  auto changes = input_changes(netlist, cells, 2);
  auto& a_rise = changes[2];  // b and c high: y and z rise
  PathEdges to_z{"a", true, "z", true, {stage("u1", "A", true, false), stage("u4", "A", false, true)}};
  PathEdges to_y{"a", true, "y", true, {stage("u2", "A", true, false), stage("u3", "B", false, true)}};
  CHECK(off_change_pin(reported(to_z, 1e-9), netlist, cells, a_rise) == "");
  CHECK(off_change_pin(reported(to_y, 1e-9), netlist, cells, a_rise) == "");
  auto wrong_edge = to_z;
  wrong_edge.stages[0].output_rising = true;
  CHECK(off_change_pin(reported(wrong_edge, 1e-9), netlist, cells, a_rise) == "u1/Y");
  // The fall of a: the same route with every edge turned
  PathEdges to_z_fall{"a", false, "z", false, {stage("u1", "A", false, true), stage("u4", "A", true, false)}};
  CHECK(off_change_pin(reported(to_z_fall, 1e-9), netlist, cells, changes[3]) == "");
  CHECK(off_change_pin(reported(to_z, 1e-9), netlist, cells, changes[3]) == "a");
  // b with a and c high: u4 switches z, but u3's output y stays high
  PathEdges through_y{"b", true, "y", true, {stage("u1", "B", true, false), stage("u3", "A", false, true)}};
  CHECK(off_change_pin(reported(through_y, 1e-9), netlist, cells, changes[6]) == "u3/Y");
}

TEST_CASE("the worst change is the farthest error from zero, in either order") {
  auto with_errors = [](std::vector<std::vector<double>> errors) {
    std::vector<InputChange> changes(errors.size());
    for (size_t k = 0; k < errors.size(); ++k)
      for (double error : errors[k]) {
        changes[k].ends.push_back({});
        changes[k].ends.back().error = error;
      }
    return changes;
  };
  auto one = worst_change(with_errors({{0.02}, {}, {-0.09, 0.05}}));
  CHECK(one.change == 2);
  CHECK(one.end == 0);
  auto other = worst_change(with_errors({{-0.09, 0.05}, {}, {0.02}}));
  CHECK(other.change == 0);
  CHECK(other.end == 0);
  auto positive = worst_change(with_errors({{0.05, 0.11}, {-0.1}}));
  CHECK(positive.change == 0);
  CHECK(positive.end == 1);
  CHECK_THROWS_AS(worst_change(with_errors({{}, {}})), InputError);
  CHECK_THROWS_AS(worst_change(with_errors({{std::nan("")}})), InputError);
}

TEST_CASE("the deck of c's rise and fall in the hand netlist under side vector 0") {
  CellPins pins = hand_pins();
  auto cells = hand_ports(pins);
  auto all = input_changes(hand_netlist(), hand_logic(), 2);
  std::vector<InputChange> changes = {all[8], all[9]};
  ChangeDeck deck;
  static_cast<AdderDeck&>(deck) = hand_circuit("hand, c rising and falling under side vector 0");
  deck.window = 2e-9;

  std::string text = read_template("decks/direct/changes.sp");
  auto lines = change_deck(text, deck, changes, hand_netlist(), cells, pins);
  auto expected = split_lines(read_file(kCases + "hand_changes.sp"));
  while (!expected.empty() && starts_with(expected.front(), "**")) expected.erase(expected.begin());
  CHECK(lines == expected);
  CHECK(change_window_start(0, 3e-10, 2e-9) == Approx(3e-10));
  CHECK(change_window_start(1, 3e-10, 2e-9) == Approx(2.3e-9));

  // The window must outlast the longer edge, the rise of 0.75 ns
  auto short_window = deck;
  short_window.window = 7.49e-10;
  CHECK_THROWS_AS(change_deck(text, short_window, changes, hand_netlist(), cells, pins), InputError);
  short_window.window = 7.51e-10;
  CHECK_NOTHROW(change_deck(text, short_window, changes, hand_netlist(), cells, pins));
  CHECK_THROWS_AS(change_deck(text, deck, {changes[1], changes[0]}, hand_netlist(), cells, pins), InputError);
  CHECK_THROWS_AS(change_deck(text, deck, {changes[0]}, hand_netlist(), cells, pins), InputError);
  CHECK_THROWS_AS(change_deck(text, deck, {all[8], all[11]}, hand_netlist(), cells, pins), InputError);
  CHECK_THROWS_AS(change_deck(text, deck, {all[0], changes[1]}, hand_netlist(), cells, pins), InputError);
  auto unheld = changes;
  unheld[0].side.held.erase("a");
  unheld[1].side.held.erase("a");
  CHECK_THROWS_AS(change_deck(text, deck, unheld, hand_netlist(), cells, pins), InputError);
}

TEST_CASE("a change deck's step is the least slew of its changes' paths over 10") {
  std::vector<InputChange> changes(2);
  changes[0].ends.resize(1);
  changes[1].ends.resize(2);
  PathEdges edges{"a", true, "y", true, {stage("u2", "A", true, false), stage("u3", "B", false, true)}};
  for (auto* end : {&changes[0].ends[0], &changes[1].ends[0], &changes[1].ends[1]}) end->opensta = reported(edges, 1e-9);
  changes[1].ends[1].opensta.points[2].slew = 3e-11;
  CHECK(change_step(changes, 2e-10) == Approx(3e-12));
  CHECK(change_step(changes, 2e-11) == Approx(2e-12));
  std::swap(changes[0], changes[1]);
  CHECK(change_step(changes, 2e-10) == Approx(3e-12));
  changes[0].ends[1].opensta.points[2].slew = 0;
  CHECK_THROWS_AS(change_step(changes, 2e-10), InputError);
  CHECK_THROWS_AS(change_step({}, 0), InputError);
}
TEST_CASE("a template with two repeated lines fills each from its own list") {
  std::string text = "* {{TITLE}}\n*repeat {{ELEMENT}}\n.control\n*repeat {{MEASURE}} {{TITLE}}\n.endc\n";
  auto lines = fill_template_lists(text, {{"TITLE", "t"}},
                                   {{"ELEMENT", {{{"ELEMENT", "r1 a 0 1"}}, {{"ELEMENT", "r2 b 0 1"}}}},
                                    {"MEASURE", {{{"MEASURE", "meas x"}}}}},
                                   "the test");
  CHECK(lines == std::vector<std::string>{"* t", "r1 a 0 1", "r2 b 0 1", ".control", "meas x t", ".endc"});
  CHECK_THROWS_AS(fill_template_lists(text, {{"TITLE", "t"}}, {{"ELEMENT", {}}}, "the test"), InputError);
  CHECK_THROWS_AS(fill_template_lists("*repeat r1 a 0 1\n", {}, {{"ELEMENT", {}}}, "the test"), InputError);
}

// THE CARRY SWEEP

namespace {

// A library of one cell_rise table a cell with the given index_1 and index_2
std::string axes_library(const std::vector<std::pair<std::string, std::string>>& tables) {
  std::string text = "library (axes) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n";
  for (size_t i = 0; i < tables.size(); ++i)
    text += "  cell (c" + std::to_string(i) + ") {\n    pin (Y) {\n      direction : output;\n      timing () {\n" +
            "        cell_rise (delay_template) {\n          index_1 (\"" + tables[i].first + "\");\n" +
            "          index_2 (\"" + tables[i].second + "\");\n        }\n      }\n    }\n  }\n";
  return text + "}\n";
}

TableAxes axes_of(const std::vector<std::pair<std::string, std::string>>& tables) {
  return common_table_axes(parse_liberty(axes_library(tables), "axes.lib"), "axes.lib");
}

}  // namespace

TEST_CASE("the common axes hold the index values that every timing table holds") {
  // The second table lacks 0.1 and 0.01, the third adds 0.05 and 0.1
  auto axes = axes_of({{"0.02, 0.1, 0.2, 2.5", "0.001, 0.01, 0.3"},
                       {"0.02, 0.2, 0.5, 2.5", "0.001, 0.3"},
                       {"0.02, 0.05, 0.1, 0.2, 2.5", "0.001, 0.01, 0.1, 0.3"}});
  CHECK(axes.transition == std::vector<double>{0.02, 0.2, 2.5});
  CHECK(axes.load == std::vector<double>{0.001, 0.3});

  // The characteriser's added points at ss_0p40V_27C: two more than the seven
  // of the starting grid are on every arc's transition axis
  std::string path = "liberty/ci/sg13g2_nadir_ss_0p40V_27C.lib";
  auto ss = common_table_axes(parse_liberty(read_file(path), path), path);
  CHECK(ss.transition == std::vector<double>{30.89, 69.08, 154.5, 249.95, 345.4, 558.85, 772.3, 1727, 3862});
  CHECK(ss.load == std::vector<double>{0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3});
}

TEST_CASE("tables that share fewer than two index values, or a garbled or missing index, are refused") {
  CHECK_THROWS_AS(axes_of({{"0.02, 0.2, 2.5", "0.001, 0.3"}, {"0.02, 0.1, 2", "0.001, 0.3"}}), InputError);
  CHECK_THROWS_AS(axes_of({{"0.02, 0.2, 2.5", "0.001, 0.3"}, {"0.02, 0.2, 2.5", "0.002, 0.3"}}), InputError);
  CHECK_THROWS_AS(axes_of({{"0.02, 0.2, 2.5", "0.001, 0.3"}, {"0.01, 0.1, 1", "0.002, 0.2"}}), InputError);
  CHECK_THROWS_AS(axes_of({{"0.02, 0.2, 2.5", "0.001, 0.3"}, {"0.02, x, 2.5", "0.001, 0.3"}}), InputError);
  CHECK_THROWS_AS(axes_of({{"0.02, 0.2, 2.5", "0.001, 0.3"}, {"2.5, 0.2, 0.02", "0.001, 0.3"}}), InputError);
  std::string missing = replaced(axes_library({{"0.02, 0.2, 2.5", "0.001, 0.3"}}), "index_2 (\"0.001, 0.3\");", "");
  CHECK_THROWS_AS(common_table_axes(parse_liberty(missing, "missing.lib"), "missing.lib"), InputError);
  std::string none = replaced(axes_library({{"0.02, 0.2, 2.5", "0.001, 0.3"}}), "cell_rise", "other");
  CHECK_THROWS_AS(common_table_axes(parse_liberty(none, "none.lib"), "none.lib"), InputError);
}

TEST_CASE("each interval's middle lies between its ends, the last interval included") {
  // Every interval of the axis differs, so a middle taken from a neighbour shows
  std::vector<double> axis = {1e-9, 2e-9, 5e-9, 7e-9, 20e-9};
  auto middles = interval_middles(axis);
  REQUIRE(middles.size() == 4);
  for (size_t i = 0; i < middles.size(); ++i) {
    CHECK(middles[i] > axis[i]);
    CHECK(middles[i] < axis[i + 1]);
    CHECK(middles[i] == middle_of_span(axis[i], axis[i + 1]));
  }
  CHECK(middles.front() == 1.414e-9);
  CHECK(middles.back() == 11.83e-9);

  CHECK_THROWS_AS(interval_middles({1e-9}), InputError);
  CHECK_THROWS_AS(interval_middles({}), InputError);
  CHECK_THROWS_AS(interval_middles({2e-9, 1e-9}), InputError);
  CHECK_THROWS_AS(interval_middles({0, 1e-9}), InputError);
  CHECK_THROWS_AS(interval_middles({1.0001, 1.0002}), InputError);
}

TEST_CASE("the sweep takes each transition middle at the load, then each load middle at the first transition middle") {
  // The starting grid at ss_0p40V_27C
  std::vector<double> transitions = {30.89e-9, 69.08e-9, 154.5e-9, 345.4e-9, 772.3e-9, 1727e-9, 3862e-9};
  std::vector<double> loads = {1e-15, 2.587e-15, 6.694e-15, 17.32e-15, 44.81e-15, 115.9e-15, 300e-15};
  auto points = sweep_points(transitions, loads, 17.32e-15);
  REQUIRE(points.size() == 12);
  for (size_t i = 0; i < 6; ++i) {
    CHECK(points[i].transition == middle_of_span(transitions[i], transitions[i + 1]));
    CHECK(points[i].load == 17.32e-15);
  }
  for (size_t i = 0; i < 6; ++i) {
    CHECK(points[6 + i].transition == points[0].transition);
    CHECK(points[6 + i].load == middle_of_span(loads[i], loads[i + 1]));
  }
  CHECK(points[0].transition == 46.19e-9);
  CHECK(points[5].transition == 2583e-9);
  CHECK(points[6].load == 1.608e-15);
  CHECK(points[11].load == 186.5e-15);

  CHECK_THROWS_AS(sweep_points(transitions, {1e-15}, 17.32e-15), InputError);
  CHECK_THROWS_AS(sweep_points({30.89e-9}, loads, 17.32e-15), InputError);
  CHECK_THROWS_AS(sweep_points(transitions, loads, 0), InputError);
}

TEST_CASE("the worst of the sweep is the farthest error from zero over its points, in either order") {
  auto run_with = [](std::vector<std::vector<double>> errors) {
    SweepRun run;
    run.changes.resize(errors.size());
    for (size_t k = 0; k < errors.size(); ++k)
      for (double error : errors[k]) {
        run.changes[k].ends.push_back({});
        run.changes[k].ends.back().error = error;
      }
    return run;
  };
  auto near = run_with({{0.05, -0.02}, {0.03}});
  auto far = run_with({{-0.04}, {0.08, -0.119}});
  auto one = worst_sweep({near, far});
  CHECK(one.run == 1);
  CHECK(one.at.change == 1);
  CHECK(one.at.end == 1);
  auto other = worst_sweep({far, near});
  CHECK(other.run == 0);
  CHECK(other.at.change == 1);
  CHECK(other.at.end == 1);
  auto quiet = run_with({{}, {}});
  CHECK(worst_sweep({quiet, near}).run == 1);

  CHECK_THROWS_AS(worst_sweep({}), InputError);
  CHECK_THROWS_AS(worst_sweep({quiet}), InputError);
  CHECK_THROWS_AS(worst_sweep({near, run_with({{std::nan("")}, {}})}), InputError);
}

TEST_CASE("the carry's pair on the mapped adder flips every sum and cout, and OpenSTA times it through nets that switch") {
  std::string library = "liberty/ci/sg13g2_nadir_ss_0p40V_27C.lib";
  std::string netlist_path = "tests/fixtures/adder4_mapped_ss_0p40V_27C.v";
  auto netlist = read_gate_netlist(read_file(netlist_path), "adder4");
  auto logic = liberty_cell_logic(parse_liberty(read_file(library), library), library);
  auto pair = change_pair(netlist, logic, kSweepStart, kSweepSide);
  REQUIRE(pair.size() == 2);
  CHECK(pair[0].rising);
  CHECK_FALSE(pair[1].rising);
  // a[3] a[2] a[1] a[0] b[3] b[2] b[1] b[0] as bits 0 to 7: 0 1 0 1 1 0 1 0
  CHECK(pair[0].side.bits == 90);
  CHECK(end_names(pair[0]) == std::vector<std::string>{"sum[3] fall", "sum[2] fall", "sum[1] fall", "sum[0] fall",
                                                       "cout rise"});
  CHECK(end_names(pair[1]) == std::vector<std::string>{"sum[3] rise", "sum[2] rise", "sum[1] rise", "sum[0] rise",
                                                       "cout fall"});

  // The same pair as input_changes gives it
  auto all = input_changes(netlist, logic, 2);
  auto same = std::find_if(all.begin(), all.end(), [](const InputChange& change) { return change.start == "cin"; });
  REQUIRE(same != all.end());
  auto other = change_pair(netlist, logic, "cin", same->side.held);
  CHECK(other[0].side.bits == same->side.bits);
  CHECK(end_names(other[0]) == end_names(*same));

  auto unheld = kSweepSide;
  unheld.erase("b[0]");
  CHECK_THROWS_AS(change_pair(netlist, logic, kSweepStart, unheld), InputError);
  auto extra = kSweepSide;
  extra["cin"] = 0;
  CHECK_THROWS_AS(change_pair(netlist, logic, kSweepStart, extra), InputError);
  CHECK_THROWS_AS(change_pair(netlist, logic, "d", kSweepSide), InputError);

  // OpenSTA at the first point of the sweep there: 46.19 ns and 17.32 fF
  std::vector<VectorCase> cases;
  for (auto& change : pair)
    cases.push_back(vector_case(netlist, logic, PathEdges{change.start, change.rising, "", false, {}}, change.side));
  std::string folder = "build/tests/sweep_sta";
  make_dirs(folder);
  VectorRunFiles files{absolute_path(library), absolute_path(netlist_path), "adder4", absolute_path("sta/changes.tcl")};
  write_file_atomic(folder + "/run.tcl", changes_tcl(pair, cases, files, 46.19, 0.01732));
  auto sta = run_process({"sta", "-no_splash", "-no_init", "-exit", absolute_path(folder + "/run.tcl")}, "");
  REQUIRE(sta.status == 0);
  CHECK(sta_complaints(sta.output).empty());
  auto paths = parse_case_reports(sta.output, 10);
  for (size_t k = 0, at = 0; k < 2; ++k)
    for (size_t j = 0; j < pair[k].ends.size(); ++j, ++at) {
      CHECK(paths[at].end == pair[k].ends[j].end);
      CHECK(off_change_pin(paths[at], netlist, logic, pair[k]) == "");
    }
  CHECK(paths[4].end == "cout");
  std::set<std::string> cells;
  for (size_t i = 1; i + 1 < paths[4].points.size(); ++i) cells.insert(paths[4].points[i].cell);
  CHECK(cells == std::set<std::string>{"sg13g2_nand2_2"});
  CHECK((paths[4].points.size() - 2) / 2 == 8);
}

TEST_CASE("a sweep window covers the ramp and the longest delay plus output slew, by half again") {
  // The later 50 % crossing has the shorter tail, and the longer tail decides
  std::vector<InputChange> changes(2);
  changes[0].ends.resize(1);
  changes[1].ends.resize(1);
  PathEdges edges{"a", true, "y", true, {stage("u2", "A", true, false), stage("u3", "B", false, true)}};
  changes[0].ends[0].opensta = reported(edges, 1e-9);
  changes[0].ends[0].opensta.points.back().slew = 0.1e-9;
  changes[1].ends[0].opensta = reported(edges, 0.8e-9);
  changes[1].ends[0].opensta.points.back().slew = 0.5e-9;
  CHECK(sweep_window(changes, 0.5e-9) == Approx(0.5e-9 + 1.5 * 1.3e-9));
  std::swap(changes[0], changes[1]);
  CHECK(sweep_window(changes, 0.5e-9) == Approx(0.5e-9 + 1.5 * 1.3e-9));

  CHECK_THROWS_AS(sweep_window(changes, 0), InputError);
  auto pathless = changes;
  pathless[1].ends[0].opensta = ReportedPath{};
  CHECK_THROWS_AS(sweep_window(pathless, 0.3e-9), InputError);
  auto quiet = changes;
  quiet[0].ends.clear();
  CHECK_THROWS_AS(sweep_window(quiet, 0.3e-9), InputError);
}

// THE FAN-OUT-OF-FOUR CHAIN

namespace {

const std::string kChainNetlist = "sta/fo4_chain.v";

std::map<std::string, CellLogic> ss_logic() {
  std::string library = "liberty/ci/sg13g2_nadir_ss_0p40V_27C.lib";
  return liberty_cell_logic(parse_liberty(read_file(library), library), library);
}

// The chain's change pair with one error on each end
SweepRun chain_run(const std::vector<InputChange>& pair, double rise_error, double fall_error) {
  SweepRun run;
  run.changes = pair;
  run.changes[0].ends.at(0).error = rise_error;
  run.changes[1].ends.at(0).error = fall_error;
  return run;
}

}  // namespace

TEST_CASE("the chain netlist holds nine inverters in series behind the buffer, each series net loaded by four") {
  auto netlist = read_chain_netlist(kChainNetlist);
  auto logic = ss_logic();
  CHECK(netlist.inputs == std::vector<std::string>{"in"});
  CHECK(netlist.outputs == std::vector<std::string>{"out"});
  REQUIRE(netlist.instances.size() == 64);

  // Drivers and receivers of every net
  std::map<std::string, std::vector<const Instance*>> drivers;
  std::map<std::string, size_t> receivers;
  size_t open_outputs = 0;
  for (auto& instance : netlist.instances) {
    auto& cell = logic.at(instance.cell);
    for (auto& [pin, net] : instance.pins) {
      if (pin == cell.output) drivers[net].push_back(&instance);
      else ++receivers[net];
    }
    if (!instance.pins.count(cell.output)) ++open_outputs;
  }
  CHECK(drivers.count("in") == 0);
  for (auto& [net, count] : receivers)
    if (net != "in") CHECK(drivers[net].size() == 1);
  CHECK(drivers.at("out").size() == 1);
  CHECK(receivers.count("out") == 0);
  CHECK(receivers.at("in") == 1);
  CHECK(open_outputs == 27);

  // From out back to the buffer, every net before out loaded by four
  std::string net = "out";
  size_t series = 0;
  while (drivers.at(net).front()->cell == "sg13g2_inv_1") {
    ++series;
    net = drivers.at(net).front()->pins.at("A");
    CHECK(receivers.at(net) == 4);
  }
  CHECK(series == 9);
  CHECK(drivers.at(net).front()->cell == "sg13g2_buf_1");
  CHECK(drivers.at(net).front()->pins.at("A") == "in");

  // Nine inversions: out falls as in rises
  auto pair = change_pair(netlist, logic, kChainStart, {});
  REQUIRE(pair.size() == 2);
  CHECK(end_names(pair[0]) == std::vector<std::string>{"out fall"});
  CHECK(end_names(pair[1]) == std::vector<std::string>{"out rise"});
  CHECK(pair[0].side.held.empty());
  CHECK_THROWS_AS(change_pair(netlist, logic, kChainStart, {{"in", 0}}), InputError);
}

TEST_CASE("the chain's points are the axis's first transition and the corner's middle, at the middle load") {
  // The common axis and middle transition and load at ss_0p40V_27C
  std::vector<double> transitions = {30.89e-9, 69.08e-9, 154.5e-9, 345.4e-9, 772.3e-9, 1727e-9, 2794.5e-9, 3862e-9};
  auto points = chain_points(transitions, 345.4e-9, 17.32e-15);
  REQUIRE(points.size() == 2);
  CHECK(points[0].transition == transitions.front());
  CHECK(points[1].transition == 345.4e-9);
  CHECK(points[0].load == 17.32e-15);
  CHECK(points[1].load == 17.32e-15);

  CHECK_NOTHROW(chain_points(transitions, 30.9e-9, 17.32e-15));
  CHECK_THROWS_AS(chain_points(transitions, 30.89e-9, 17.32e-15), InputError);
  CHECK_THROWS_AS(chain_points(transitions, 20e-9, 17.32e-15), InputError);
  CHECK_THROWS_AS(chain_points({}, 345.4e-9, 17.32e-15), InputError);
  CHECK_THROWS_AS(chain_points({0, 69.08e-9}, 345.4e-9, 17.32e-15), InputError);
  CHECK_THROWS_AS(chain_points(transitions, 345.4e-9, 0), InputError);
}

TEST_CASE("the worst of the chain is the farthest error from zero over its points, in either order") {
  auto pair = change_pair(read_chain_netlist(kChainNetlist), ss_logic(), kChainStart, {});
  auto first = chain_run(pair, 0.05, -0.12);
  auto middle = chain_run(pair, -0.131, 0.02);
  auto one = worst_sweep({first, middle});
  CHECK(one.run == 1);
  CHECK(one.at.change == 0);
  auto other = worst_sweep({middle, first});
  CHECK(other.run == 0);
  CHECK(other.at.change == 0);
  auto fall_worse = chain_run(pair, -0.03, 0.1311);
  auto worst = worst_sweep({middle, fall_worse});
  CHECK(worst.run == 1);
  CHECK(worst.at.change == 1);
  CHECK(worst.at.end == 0);
}

TEST_CASE("a missing or garbled chain netlist is refused") {
  CHECK_THROWS_AS(read_chain_netlist(kCases + "no_such_chain.v"), InputError);
  CHECK_THROWS_AS(read_chain_netlist(kCases + "fo4_chain_garbled.v"), InputError);

  std::string text = read_file(kChainNetlist);
  std::string folder = "build/tests/chain_netlist";
  make_dirs(folder);
  auto refused = [&](const std::string& name, const std::string& changed) {
    write_file_atomic(folder + "/" + name + ".v", changed);
    return read_chain_netlist(folder + "/" + name + ".v");
  };
  CHECK_NOTHROW(refused("same", text));
  CHECK_THROWS_AS(refused("renamed", replaced(text, "module fo4_chain(", "module chain(")), InputError);
  CHECK_THROWS_AS(refused("second_input", replaced(replaced(text, "(in, out)", "(in, enable, out)"), "  input in;\n",
                                                   "  input in;\n  input enable;\n")),
                  InputError);
  CHECK_THROWS_AS(refused("cut", text.substr(0, text.size() / 2)), InputError);
}

TEST_CASE("the chain's deck gives each open inverter output its own node and loads out alone") {
  auto netlist = read_chain_netlist(kChainNetlist);
  auto pair = change_pair(netlist, ss_logic(), kChainStart, {});
  CellPins pins = hand_pins();
  auto cells = hand_ports(pins);
  cells["sg13g2_buf_1"] = read_cell_ports(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n", "sg13g2_buf_1", pins);
  ChangeDeck deck;
  static_cast<AdderDeck&>(deck) = hand_circuit("fo4_chain, in rising and falling");
  deck.window = 2e-9;
  auto lines = change_deck(read_template("decks/direct/changes.sp"), deck, pair, netlist, cells, pins);
  size_t instances = 0, loads = 0;
  for (auto& line : lines) {
    if (starts_with(line, "x")) ++instances;
    if (starts_with(line, "c_")) ++loads;
  }
  CHECK(instances == 64);
  CHECK(loads == 1);
  CHECK(std::find(lines.begin(), lines.end(), "c_out n_out 0 1.5e-14") != lines.end());
  CHECK(std::find(lines.begin(), lines.end(), "xbuffer n_stage0 n_in vdd vss sg13g2_buf_1") != lines.end());
  CHECK(std::find(lines.begin(), lines.end(), "xleaf8_3 n_leaf8_3_Y n_branch8_3 vdd vss sg13g2_inv_1") != lines.end());
  CHECK(std::count_if(lines.begin(), lines.end(), [](const std::string& line) { return starts_with(line, "v_"); }) == 1);
  CHECK(std::any_of(lines.begin(), lines.end(), [](const std::string& line) { return starts_with(line, "v_in n_in 0 pwl(0 0 "); }));
}

TEST_CASE("OpenSTA times the chain's rise and fall through the buffer and the nine series inverters") {
  std::string library = "liberty/ci/sg13g2_nadir_ss_0p40V_27C.lib";
  auto netlist = read_chain_netlist(kChainNetlist);
  auto logic = ss_logic();
  auto pair = change_pair(netlist, logic, kChainStart, {});
  std::vector<VectorCase> cases;
  for (auto& change : pair) {
    cases.push_back(vector_case(netlist, logic, PathEdges{change.start, change.rising, "", false, {}}, change.side));
    CHECK(cases.back().disabled.empty());
  }

  // The chain's first point there: 30.89 ns and 17.32 fF
  std::string folder = "build/tests/chain_sta";
  make_dirs(folder);
  VectorRunFiles files{absolute_path(library), absolute_path(kChainNetlist), kChainDesign,
                       absolute_path("sta/changes.tcl")};
  write_file_atomic(folder + "/run.tcl", changes_tcl(pair, cases, files, 30.89, 0.01732));
  auto sta = run_process({"sta", "-no_splash", "-no_init", "-exit", absolute_path(folder + "/run.tcl")}, "");
  REQUIRE(sta.status == 0);
  CHECK(sta_complaints(sta.output).empty());
  auto paths = parse_case_reports(sta.output, 2);
  for (size_t k = 0; k < 2; ++k) {
    CHECK(off_change_pin(paths[k], netlist, logic, pair[k]) == "");
    auto edges = path_edges(paths[k]);
    REQUIRE(edges.stages.size() == 10);
    CHECK(edges.stages.front().instance == "buffer");
    for (size_t i = 1; i < 10; ++i) CHECK(edges.stages[i].instance == "inv" + std::to_string(i));
    CHECK(edges.end_rising == !edges.start_rising);
  }
}
