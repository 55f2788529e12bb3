#include <catch2/catch_test_macros.hpp>
#include <cmath>
#include <limits>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "spice/session.h"
#include "study/cells.h"
#include "util.h"

using namespace nadir;

namespace {

// Samples at t = 0, 1, 2, ... with the input glitch ending at t = 3. The output
// rests low at 0 V, the stack node x1.net2 at 0.1 V and the load's output at 0.6 V.
constexpr double kAfter = 3;
const std::vector<std::string> kNodes = {"x1.net2", "load"};

Table table_of(const std::vector<double>& out, const std::vector<double>& net, const std::vector<double>& load) {
  std::vector<double> time;
  for (size_t i = 0; i < out.size(); ++i) time.push_back(static_cast<double>(i));
  return {"time", {"time", "out", "x1.net2", "load"}, {time, out, net, load}};
}

std::vector<double> constant(double level, size_t count) { return std::vector<double>(count, level); }

SettleScan scan(const Table& table, double after = kAfter) { return scan_settle(table, "out", kNodes, false, after); }

// The rows of a table up to and including sample `last`
Table head(const Table& table, size_t last) {
  Table part = table;
  for (auto& column : part.columns) column.resize(last + 1);
  return part;
}

// Whether the conditions of a breakpoint hold at sample i, compared as
// ngspice compares them: every clause "when v(NODE) OP NUMBER" must hold.
bool holds(const std::string& conditions, const Table& table, size_t i) {
  std::regex clause(R"(when v\(([^)]+)\) (>=|<=|<|>) (\S+))");
  size_t count = 0;
  bool all = true;
  for (std::sregex_iterator it(conditions.begin(), conditions.end(), clause), end; it != end; ++it) {
    ++count;
    double value = table.column((*it)[1]).at(i);
    double limit = std::stod((*it)[3]);
    std::string op = (*it)[2];
    bool met = op == ">=" ? value >= limit : op == "<=" ? value <= limit : op == "<" ? value < limit : value > limit;
    all = all && met;
  }
  return count > 0 && all;
}

// Runs the breakpoints over a table as libngspice would: a first halt at the
// first step, then each halt where the conditions of the one before hold, and
// returns the sample at which the transient ends, or none.
std::optional<size_t> halted_end(const Table& table, size_t room, int* halts = nullptr) {
  size_t sample = 1;
  int count = 0;
  while (sample < table.points()) {
    ++count;
    auto part = head(table, sample);
    auto next = settle_breakpoint(part, scan(part), "out", kNodes, false, kAfter, room);
    if (!next) {
      if (halts) *halts = count;
      return sample;
    }
    do ++sample;
    while (sample < table.points() && !holds(*next, table, sample));
  }
  if (halts) *halts = count;
  return std::nullopt;
}

// The nor3_1 shape: a kick of the output at the input's trailing edge, back
// inside after the input glitch while the stack node is away, then a second
// hump that leaves again, and the stack node back last at t = 12.
Table second_hump() {
  return table_of({0.0, 0.0, 0.003, 0.0045, 0.0005, 0.0002, 0.002, 0.0033, 0.002, 0.0008, 0.0003, 0.0002, 0.0001},
                  {0.1, 0.3, 0.45, 0.4, 0.3, 0.25, 0.2, 0.15, 0.12, 0.105, 0.102, 0.1015, 0.1005},
                  {0.6, 0.6, 0.59, 0.58, 0.595, 0.5995, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6});
}

}  // namespace

TEST_CASE("a watched node still away holds the end past the output's return") {
  auto table = second_hump();
  auto late = scan(table);
  REQUIRE(late.end);
  CHECK(*late.end == 12);

  // The output alone would have ended the window at its first return
  auto output_only = scan_settle(table, "out", {}, false, kAfter);
  REQUIRE(output_only.end);
  CHECK(*output_only.end == 4);

  // At t = 8 the stack node is away and the output too
  auto part = scan(head(table, 8));
  CHECK_FALSE(part.end);
  CHECK(part.away);
  CHECK(part.outside == std::vector<std::string>{"out", "x1.net2"});
}

TEST_CASE("every watched node back ends the window at the last one back, whichever node that is") {
  // Output back at t = 5, the stack node at t = 7 and the load at t = 6
  auto net_last = table_of({0, 0.05, 0.04, 0.02, 0.002, 0.0005, 0.0002, 0.0001, 0},
                           {0.1, 0.3, 0.3, 0.2, 0.15, 0.12, 0.102, 0.1009, 0.1},
                           {0.6, 0.55, 0.5, 0.55, 0.58, 0.595, 0.5995, 0.6, 0.6});
  auto first = scan(net_last);
  REQUIRE(first.end);
  CHECK(*first.end == 7);

  // The same with the load back last at t = 7 and the stack node at t = 6
  auto load_last = table_of({0, 0.05, 0.04, 0.02, 0.002, 0.0005, 0.0002, 0.0001, 0},
                            {0.1, 0.3, 0.3, 0.2, 0.15, 0.12, 0.1009, 0.1, 0.1},
                            {0.6, 0.55, 0.5, 0.55, 0.58, 0.595, 0.59, 0.5995, 0.6});
  auto second = scan(load_last);
  REQUIRE(second.end);
  CHECK(*second.end == 7);

  // Nodes back before the output: the window ends at the output's return
  auto output_last = table_of({0, 0.05, 0.04, 0.02, 0.01, 0.005, 0.0005, 0, 0},
                              {0.1, 0.3, 0.2, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1},
                              {0.6, 0.55, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6});
  auto third = scan(output_last);
  REQUIRE(third.end);
  CHECK(*third.end == 6);
  CHECK(third.outside.empty());
}

TEST_CASE("a watched node just past 1 mV of its own level holds the end, one at exactly 1 mV does not") {
  auto net = settle_band(0.1);
  auto load = settle_band(0.6);
  const std::vector<double> out = {0, 0.05, 0.02, 0.01, 0.0005, 0, 0};

  auto past_high = table_of(out, {0.1, 0.3, 0.2, 0.15, std::nextafter(net.high, 1.0), 0.1, 0.1}, constant(0.6, 7));
  REQUIRE(scan(past_high).end);
  CHECK(*scan(past_high).end == 5);
  auto past_low = table_of(out, constant(0.1, 7), {0.6, 0.55, 0.58, 0.59, std::nextafter(load.low, 0.0), 0.6, 0.6});
  REQUIRE(scan(past_low).end);
  CHECK(*scan(past_low).end == 5);

  auto at_high = table_of(out, {0.1, 0.3, 0.2, 0.15, net.high, 0.1, 0.1}, constant(0.6, 7));
  REQUIRE(scan(at_high).end);
  CHECK(*scan(at_high).end == 4);
  auto at_low = table_of(out, constant(0.1, 7), {0.6, 0.55, 0.58, 0.59, load.low, 0.6, 0.6});
  REQUIRE(scan(at_low).end);
  CHECK(*scan(at_low).end == 4);
}

TEST_CASE("a watched node that never comes back leaves the window to run in full") {
  auto floating = table_of({0, 0.05, 0.02, 0.01, 0.0005, 0, 0, 0}, {0.1, 0.5, 0.45, 0.4, 0.35, 0.3, 0.3, 0.3},
                           constant(0.6, 8));
  auto still = scan(floating);
  CHECK_FALSE(still.end);
  CHECK(still.away);
  CHECK(still.outside == std::vector<std::string>{"x1.net2"});
}

TEST_CASE("nodes at their own level with no departure of the output end nothing") {
  auto quiet = table_of({0, 0.0005, -0.0005, 0, 0, 0}, {0.1, 0.3, 0.1, 0.1, 0.1, 0.1}, constant(0.6, 6));
  CHECK_FALSE(scan(quiet).end);
  CHECK_FALSE(scan(quiet).away);
}

TEST_CASE("a return of the output while the input glitch lasts ends nothing, with every node back") {
  auto early = table_of({0, 0.05, 0, 0, 0, 0, 0}, {0.1, 0.3, 0.1, 0.1, 0.1, 0.1, 0.1}, constant(0.6, 7));
  CHECK_FALSE(scan(early).end);
  CHECK_FALSE(scan(early).away);
}

TEST_CASE("the settle scan fails on a missing, ragged or garbled watched node") {
  auto table = second_hump();
  CHECK_THROWS_AS(scan_settle(table, "out", {"x1.net9"}, false, kAfter), PointError);
  CHECK_THROWS_AS(scan_settle(table, "missing", kNodes, false, kAfter), PointError);

  auto ragged = table;
  ragged.columns[2].pop_back();
  CHECK_THROWS_AS(scan(ragged), PointError);

  auto garbled = table;
  garbled.columns[3][5] = std::numeric_limits<double>::quiet_NaN();
  CHECK_THROWS_AS(scan(garbled), PointError);
  garbled.columns[3][5] = std::numeric_limits<double>::infinity();
  CHECK_THROWS_AS(scan(garbled), PointError);

  Table empty = {"time", {"time", "out", "x1.net2", "load"}, {{}, {}, {}, {}}};
  CHECK_THROWS_AS(scan(empty), PointError);
}

TEST_CASE("the settle breakpoint halts at a departure, then at a return, then where every watched node is back") {
  auto table = second_hump();

  // Before the output has left: its departure toward the other rail only
  auto before = head(table, 1);
  auto departure = settle_breakpoint(before, scan(before), "out", kNodes, false, kAfter, kBreakpointChars);
  REQUIRE(departure);
  CHECK(std::regex_match(*departure, std::regex(R"(when v\(out\) > 0\.001\S*)")));

  // Away while the input glitch lasts: the output's return only
  auto during = head(table, 2);
  auto back = settle_breakpoint(during, scan(during), "out", kNodes, false, kAfter, kBreakpointChars);
  REQUIRE(back);
  CHECK(std::regex_match(*back, std::regex(R"(when v\(out\) >= \S+ when v\(out\) <= \S+)")));

  // After it: every watched node, those outside first
  auto later = head(table, 8);
  auto all = settle_breakpoint(later, scan(later), "out", kNodes, false, kAfter, kBreakpointChars);
  REQUIRE(all);
  CHECK(std::regex_match(*all, std::regex(R"(when v\(out\) >= \S+ when v\(out\) <= \S+ )"
                                          R"(when v\(x1\.net2\) >= \S+ when v\(x1\.net2\) <= \S+ )"
                                          R"(when v\(load\) >= \S+ when v\(load\) <= \S+)")));

  // Where the rule holds at the last sample there is no further breakpoint
  CHECK_FALSE(settle_breakpoint(table, scan(table), "out", kNodes, false, kAfter, kBreakpointChars));
}

TEST_CASE("halted at the settle breakpoints, the transient ends where the rule says, whatever the room") {
  auto table = second_hump();
  int halts = 0;
  auto end = halted_end(table, kBreakpointChars, &halts);
  REQUIRE(end);
  CHECK(*end == 12);

  // Room for one node at a time: halts where a part of the nodes is back,
  // never past the sample where all are
  auto one = settle_breakpoint(head(table, 8), scan(head(table, 8)), "out", kNodes, false, kAfter, 100);
  REQUIRE(one);
  CHECK(one->find("v(out)") != std::string::npos);
  CHECK(one->find("v(x1.net2)") == std::string::npos);
  auto narrow = halted_end(table, 100);
  REQUIRE(narrow);
  CHECK(*narrow == 12);

  auto floating = table_of({0, 0.05, 0.02, 0.01, 0.0005, 0, 0, 0}, {0.1, 0.5, 0.45, 0.4, 0.35, 0.3, 0.3, 0.3},
                           constant(0.6, 8));
  CHECK_FALSE(halted_end(floating, kBreakpointChars));
  CHECK_FALSE(halted_end(floating, 100));
}

TEST_CASE("a settle breakpoint without room for one node fails") {
  auto table = second_hump();
  auto later = head(table, 8);
  CHECK_THROWS_AS(settle_breakpoint(later, scan(later), "out", kNodes, false, kAfter, 40), PointError);
}

TEST_CASE("the watched nets of a cell are its .subckt's nets other than its ports, in lower case") {
  const std::string netlist =
      "* cells\n"
      ".subckt cell_a Y A B VDD VSS\n"
      "XP0 net3 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      "XP1 Y B Net3 VDD sg13_lv_pmos\n"
      "+ w=1.12u l=130.00n\n"
      "MN0 Y A mid VSS nmos w=1u\n"
      "MN1 mid B 0 VSS nmos w=1u\n"
      "R1 mid tap 1k\n"
      ".ends\n"
      ".subckt cell_b Y A VDD VSS\n"
      "V1 Y A 0\n"
      ".ends\n"
      ".subckt cell_c Y A VDD VSS\n"
      "XN0 Y A VSS VSS sg13_lv_nmos w=1u\n"
      "XP0 Y A VDD VDD sg13_lv_pmos w=1u\n"
      ".ends\n";
  CellPorts a{"cell_a", {"Y", "A", "B", "VDD", "VSS"}, {"A", "B"}, "Y"};
  CHECK(internal_nets(netlist, a) == std::vector<std::string>{"net3", "mid", "tap"});

  CellPorts c{"cell_c", {"Y", "A", "VDD", "VSS"}, {"A"}, "Y"};
  CHECK(internal_nets(netlist, c).empty());

  CellPorts b{"cell_b", {"Y", "A", "VDD", "VSS"}, {"A"}, "Y"};
  CHECK_THROWS_AS(internal_nets(netlist, b), InputError);
  CellPorts missing{"cell_d", {"Y", "A", "VDD", "VSS"}, {"A"}, "Y"};
  CHECK_THROWS_AS(internal_nets(netlist, missing), InputError);
}
