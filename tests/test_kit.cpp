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

TEST_CASE("the standalone sky130 tt header equals the one signoff writes") {
  Kit kit = load_kit("kits", "sky130");
  auto ours = kit.header("tt");
  auto theirs = split_lines(read_file("tests/fixtures/signoff_header_sky130_tt.spice"));
  REQUIRE(ours.size() == theirs.size());
  for (size_t i = 0; i < ours.size(); ++i) CHECK(fold_pdk_root(ours[i]) == fold_pdk_root(theirs[i]));
  CHECK(header_files(ours).size() > 10);
}

TEST_CASE("the sky130 kit: reference devices, biases, init and unsuffixed sizes") {
  Kit kit = load_kit("kits", "sky130");
  REQUIRE(kit.devices.size() == 2);
  CHECK(kit.devices[0].model == "sky130_fd_pr__nfet_01v8");
  CHECK(kit.devices[0].type == "nmos");
  CHECK(kit.devices[0].geometries.size() == 6);
  CHECK(kit.devices[1].model == "sky130_fd_pr__pfet_01v8");
  CHECK(kit.devices[1].type == "pmos");
  CHECK(kit.devices[1].geometries.size() == 3);
  CHECK(kit.devices[0].geometries[0].key == "notes/w2_l0.15");
  CHECK(kit.devices[0].geometries[0].w_um == 2.0);
  CHECK(kit.devices[0].geometries[0].l_um == 0.15);
  CHECK(kit.vdd == 1.8);
  CHECK(kit.bias.vds_high == 1.8);
  CHECK(kit.bias.reverse_body == std::vector<double>{0.5, 1.0});
  CHECK(kit.init == std::vector<std::string>{"set ngbehavior=hsa"});
  CHECK(kit.size_suffix.empty());
  CHECK(kit.osdi.empty());
  CHECK(kit.cells.netlist.empty());
  CHECK(kit.corners.size() == 1);
  CHECK_THROWS_AS(kit.header("ss"), InputError);

  Kit ihp = load_kit("kits", "ihp-sg13g2");
  CHECK(ihp.size_suffix == "u");
  CHECK(ihp.init.empty());
}

TEST_CASE("an unknown kit names the kits on this machine") {
  try {
    load_kit("kits", "nokit");
    FAIL("nokit was accepted");
  } catch (const InputError& error) {
    std::string message = error.what();
    CHECK(message.find("nokit") != std::string::npos);
    CHECK(message.find("ihp-sg13g2") != std::string::npos);
    CHECK(message.find("sky130") != std::string::npos);
  }
}

TEST_CASE("a library section is written out as signoff writes it") {
  std::string folder = absolute_path("tests/cases/library");
  auto cards = library_section(folder + "/models.lib", "tt");
  std::vector<std::string> expected = {".param corner_factor=1", ".include " + folder + "/params/tt.spice",
                                       ".option scale=1.0u", ".include " + folder + "/params/deep.spice"};
  CHECK(cards == expected);
  CHECK(library_section(folder + "/models.lib", "ff") == std::vector<std::string>{".param corner_factor=2"});
}

TEST_CASE("a missing library section, an unclosed one, one that calls itself or a missing file fails") {
  std::string folder = absolute_path("tests/cases/library");
  CHECK_THROWS_AS(library_section(folder + "/models.lib", "ss"), InputError);
  CHECK_THROWS_AS(library_section(folder + "/models.lib", "open"), InputError);
  CHECK_THROWS_AS(library_section(folder + "/nokit.lib", "tt"), InputError);
  CHECK_THROWS_AS(library_section(folder + "/models.lib", "tt_loop"), InputError);
}

// Each case writes its own folder, because ctest runs the cases side by side
TEST_CASE("a section line without its section name fails") {
  make_dirs("build/test-kits");
  std::string text = read_file("kits/sky130.toml");
  const std::string line = "sky130.lib.spice {process}\",";
  auto at = text.find(line);
  REQUIRE(at != std::string::npos);
  write_file_atomic("build/test-kits/sky130.toml",
                    text.substr(0, at) + "sky130.lib.spice\"," + text.substr(at + line.size()));
  CHECK_THROWS_AS(load_kit("build/test-kits", "sky130").header("tt"), InputError);
  write_file_atomic("build/test-kits/sky130.toml", text);
  CHECK_NOTHROW(load_kit("build/test-kits", "sky130").header("tt"));
}

TEST_CASE("a kit description without its size suffix, or with another one, fails") {
  make_dirs("build/test-kits-suffix");
  std::string text = read_file("kits/sky130.toml");
  const std::string line = "size_suffix = \"\"\n";
  auto at = text.find(line);
  REQUIRE(at != std::string::npos);
  std::string before = text.substr(0, at), after = text.substr(at + line.size());
  write_file_atomic("build/test-kits-suffix/sky130.toml", before + after);
  CHECK_THROWS_AS(load_kit("build/test-kits-suffix", "sky130"), InputError);
  write_file_atomic("build/test-kits-suffix/sky130.toml", before + "size_suffix = \"n\"\n" + after);
  CHECK_THROWS_AS(load_kit("build/test-kits-suffix", "sky130"), InputError);
  write_file_atomic("build/test-kits-suffix/sky130.toml", text);
  CHECK(load_kit("build/test-kits-suffix", "sky130").size_suffix.empty());
}
