#include <catch2/catch_test_macros.hpp>

#include "kit/kit.h"
#include "study/cells.h"
#include "study/deck.h"
#include "util.h"

using namespace nadir;

TEST_CASE("the standalone header equals the one signoff writes") {
  Kit kit = load_kit("kits", "ihp-sg13g2");
  auto ours = kit.header("tt");
  auto theirs = split_lines(read_file("tests/fixtures/signoff_header_ihp-sg13g2_tt.spice"));
  REQUIRE(ours.size() == theirs.size());
  for (size_t i = 0; i < ours.size(); ++i) CHECK(fold_pdk_root(ours[i]) == fold_pdk_root(theirs[i]));
}

TEST_CASE("an unknown kit names the kits on this machine") {
  try {
    load_kit("kits", "nokit");
    FAIL("nokit was accepted");
  } catch (const InputError& error) {
    std::string message = error.what();
    CHECK(message.find("nokit") != std::string::npos);
    CHECK(message.find("ihp-sg13g2") != std::string::npos);
  }
}

TEST_CASE("a garbled kit description fails with its file and line") {
  make_dirs("build/test-kits");
  write_file_atomic("build/test-kits/garbled.toml", "name = \"garbled\"\nroot = [unclosed\n");
  try {
    load_kit("build/test-kits", "garbled");
    FAIL("garbled kit was accepted");
  } catch (const InputError& error) {
    std::string message = error.what();
    CHECK(message.find("garbled.toml") != std::string::npos);
    CHECK(message.find("line") != std::string::npos);
  }
}

TEST_CASE("a header naming a missing model file fails") {
  CHECK_THROWS_AS(header_files({"* tt", ".lib /no/such/cornerMOSlv.lib mos_tt"}), InputError);
}

TEST_CASE("an unknown corner fails") {
  Kit kit = load_kit("kits", "ihp-sg13g2");
  CHECK_THROWS_AS(kit.header("sf_hot"), InputError);
}

TEST_CASE("deck templates repeat instance lines and refuse unfilled placeholders") {
  auto lines = fill_template("* {{TITLE}}\n*repeat x{{N}} d{{N}} g 0 b m\n.end\n", {{"TITLE", "t"}},
                             {{{"N", "0"}}, {{"N", "1"}}}, "test");
  REQUIRE(lines.size() == 4);
  CHECK(lines[1] == "x0 d0 g 0 b m");
  CHECK(lines[2] == "x1 d1 g 0 b m");
  CHECK_THROWS_AS(fill_template("{{MISSING}}\n", {}, {}, "test"), InputError);
}

TEST_CASE("a cell's .subckt text hashes alike in the kit's netlist and in signoff's copy") {
  Kit kit = load_kit("kits", "ihp-sg13g2");
  auto ours = subckt_text(read_file(kit.cells.netlist), "sg13g2_inv_1");
  auto theirs = subckt_text(read_file("tests/fixtures/signoff_cells_inv_1.spice"), "sg13g2_inv_1");
  CHECK(ours == theirs);
  CHECK(ours.find("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n") != std::string::npos);
  CHECK(subckt_text(read_file(kit.cells.netlist), "sg13g2_inv_2") != ours);
  CHECK_THROWS_AS(subckt_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n", "sg13g2_inv_1"), InputError);
  CHECK_THROWS_AS(subckt_text(read_file(kit.cells.netlist), "nokit_cell"), InputError);
}
