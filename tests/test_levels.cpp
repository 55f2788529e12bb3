#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <functional>
#include <string>

#include "liberty/characterise.h"
#include "liberty/levels.h"
#include "liberty/writer.h"
#include "liberty_cases.h"
#include "util.h"

using namespace nadir;

namespace {

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

ArcTransfer transfer(const std::string& pin, std::map<std::string, int> side, double vil, double vih, double vol,
                     double voh) {
  return {"test_nand2/" + pin, pin, side, Figure::of(vil), Figure::of(vih), Figure::of(vol), Figure::of(voh)};
}

}  // namespace

// PICK RULES

TEST_CASE("an input's VIL is the least and VIH the greatest over its arcs, in either order") {
  std::vector<ArcLevels> arcs = {{"A", 0.531, 0.690, 0.04, 1.15}, {"A", 0.527, 0.694, 0.05, 1.14},
                                 {"B", 0.400, 0.800, 0.03, 1.16}};
  auto levels = pick_input_levels(arcs, "A");
  CHECK(levels.vil == 0.527);
  CHECK(levels.vih == 0.694);
  std::swap(arcs[0], arcs[1]);
  levels = pick_input_levels(arcs, "A");
  CHECK(levels.vil == 0.527);
  CHECK(levels.vih == 0.694);

  // The arc with the greater VIL may hold the lesser VIH, and the other way round
  arcs = {{"A", 0.527, 0.690, 0.04, 1.15}, {"A", 0.531, 0.694, 0.05, 1.14}};
  CHECK(pick_input_levels(arcs, "A").vil == 0.527);
  CHECK(pick_input_levels(arcs, "A").vih == 0.694);
  std::swap(arcs[0], arcs[1]);
  CHECK(pick_input_levels(arcs, "A").vil == 0.527);
  CHECK(pick_input_levels(arcs, "A").vih == 0.694);

  CHECK_THROWS_AS(pick_input_levels(arcs, "C"), InputError);
}

TEST_CASE("the output's VOL is the greatest and VOH the least over the arcs, in either order") {
  // The two arcs of nand2_2 at 1.2 V tt differ by 2.0 mV in VOL and 3.9 mV in VOH
  std::vector<ArcLevels> arcs = {{"A", 0.539, 0.688, 0.0471, 1.1498}, {"B", 0.547, 0.683, 0.0491, 1.1537}};
  auto levels = pick_output_levels(arcs);
  CHECK(levels.vol == 0.0491);
  CHECK(levels.voh == 1.1498);
  std::swap(arcs[0], arcs[1]);
  levels = pick_output_levels(arcs);
  CHECK(levels.vol == 0.0491);
  CHECK(levels.voh == 1.1498);

  arcs = {{"A", 0.5, 0.7, 0.0471, 1.1537}, {"B", 0.5, 0.7, 0.0491, 1.1498}};
  CHECK(pick_output_levels(arcs).vol == 0.0491);
  CHECK(pick_output_levels(arcs).voh == 1.1498);
  CHECK_THROWS_AS(pick_output_levels({}), InputError);
}

TEST_CASE("a cell's levels come from its arcs, and an arc without VIL and VIH leaves the cell out") {
  Library library = refined_library();
  CellModel cell = library.cells[1];
  std::vector<ArcTransfer> arcs = {transfer("A", {{"B", 1}}, 0.539, 0.688, 0.0471, 1.1498),
                                   transfer("B", {{"A", 1}}, 0.547, 0.683, 0.0491, 1.1537)};
  CHECK(set_cell_levels(cell, arcs, "tt_1p20V_25C").empty());
  CHECK(cell.inputs[0].vil == 0.539);
  CHECK(cell.inputs[1].vih == 0.683);
  CHECK(cell.vol == 0.0491);
  CHECK(cell.voh == 1.1498);

  CellModel left = library.cells[1];
  arcs[1].vil = Figure::absent("gain above 1 at sweep end");
  arcs[1].vih = Figure::absent("gain above 1 at sweep end");
  std::string miss = set_cell_levels(left, arcs, "ss_0p40V_27C");
  CHECK(miss == "test_nand2/B has no VIL/VIH at ss_0p40V_27C (gain above 1 at sweep end)");
  CHECK(std::isnan(left.vol));
  CHECK_THROWS_AS(write_liberty([&] {
                    Library copy = library;
                    copy.cells[1] = left;
                    return copy;
                  }()),
                  InputError);

  // An arc that no timing group names, or a group without its arc, is an input error
  CellModel other = library.cells[1];
  std::vector<ArcTransfer> wrong = {transfer("A", {{"B", 0}}, 0.5, 0.7, 0.04, 1.1), arcs[0]};
  CHECK_THROWS_AS(set_cell_levels(other, wrong, "tt_1p20V_25C"), InputError);
  CHECK_THROWS_AS(set_cell_levels(other, {arcs[0]}, "tt_1p20V_25C"), InputError);
}

TEST_CASE("arc transfers go through their shard file whole, an absent figure with its reason") {
  std::string folder = "build/test-playback";
  make_dirs(folder);
  std::vector<ArcTransfer> arcs = {transfer("A", {{"B", 1}}, 0.539, 0.688, 0.0471, 1.1498),
                                   transfer("B", {{"A", 1}}, 0.547, 0.683, 0.0491, 1.1537)};
  arcs[1].vih = Figure::absent("gain above 1 at sweep end");
  write_arc_transfers(folder + "/cells.toml", arcs);
  auto back = read_arc_transfers(folder + "/cells.toml");
  REQUIRE(back.size() == 2);
  CHECK(back[0].key == "test_nand2/A");
  CHECK(back[0].side == std::map<std::string, int>{{"B", 1}});
  CHECK(*back[0].voh.value == 1.1498);
  CHECK(*back[1].vil.value == 0.547);
  CHECK_FALSE(back[1].vih.present());
  CHECK(back[1].vih.reason == "gain above 1 at sweep end");

  write_file_atomic(folder + "/short.toml", "[[arc]]\nkey = 'x/A/-'\npin = 'A'\nside = {}\nvil = 0.5\nvih = 0.7\nvol = 0.0\n");
  CHECK_THROWS_AS(read_arc_transfers(folder + "/short.toml"), InputError);
  write_file_atomic(folder + "/empty.toml", "");
  CHECK_THROWS_AS(read_arc_transfers(folder + "/empty.toml"), InputError);
}

// WRITER

TEST_CASE("the writer gives each pin a voltage group at the supply and refuses levels out of order") {
  std::string text = write_liberty(refined_library());
  CHECK(holds(text, "  input_voltage (test_nand2_A) {\n    vil : 0.53;\n    vih : 0.69;\n    vimin : 0;\n    vimax : 1.2;\n  }\n"));
  CHECK(holds(text, "  output_voltage (test_nand2_Y) {\n    vol : 0.049;\n    voh : 1.149;\n    vomin : 0;\n    vomax : 1.2;\n  }\n"));
  CHECK(holds(text, "      fall_capacitance : 0.0046;\n      input_voltage : test_nand2_B;\n"));
  CHECK(holds(text, "      function : \"!A | !B\";\n      output_voltage : test_nand2_Y;\n"));

  auto fails = [](const std::function<void(CellModel&)>& change) {
    Library library = hand_library();
    change(library.cells[0]);
    CHECK_THROWS_AS(write_liberty(library), InputError);
  };
  fails([](CellModel& c) { c.inputs[0].vil = kUnmeasured; });
  fails([](CellModel& c) { c.inputs[0].vih = kUnmeasured; });
  fails([](CellModel& c) { c.vol = kUnmeasured; });
  fails([](CellModel& c) { c.voh = std::nan(""); });
  fails([](CellModel& c) { c.inputs[0].vil = 0.68; });
  fails([](CellModel& c) { c.vol = 1.15; });
  fails([](CellModel& c) { c.inputs[0].vih = 1.2001; });
  fails([](CellModel& c) { c.vol = -0.0001; });

  // Just inside the supply passes
  Library library = hand_library();
  library.cells[0].voh = 1.2;
  library.cells[0].vol = 0;
  CHECK_NOTHROW(write_liberty(library));
}
