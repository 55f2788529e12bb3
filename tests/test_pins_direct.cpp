// ctest pins_direct: the pin study's leakage of sg13g2_nand2_2 with both
// inputs low and its input capacitance of A on a rising edge (the charge until
// the output falls through half the supply, over the supply), at
// tt_1p20V_25C, against a second deck written apart from the study and run as
// its own ngspice -b process, within 2 %.
#include <cmath>
#include <cstdio>
#include <string>

#include "corner_header.h"
#include "direct/direct.h"
#include "session_setup.h"
#include "study/deck.h"
#include "study/pins.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr double kBoundShare = 0.02;

void compare(const char* name, double study, double direct, double unit, const char* unit_name, Expectations& expect) {
  double share = (study - direct) / direct;
  std::printf("%s: study %.5g %s, second deck %.5g %s, %+.3f %%\n", name, study / unit, unit_name, direct / unit,
              unit_name, share * 100);
  expect(std::fabs(share) <= kBoundShare, std::string(name) + " differs from the second deck by more than 2 %");
}

}  // namespace

int main() {
  Expectations expect;
  try {
    std::string folder = "build/test-pins-direct";
    Kit kit = load_kit("kits", "ihp-sg13g2");
    std::string header = write_corner_header(kit, "tt_1p20V_25C", "tt", 1.2, 25, folder);
    auto figures = run_pins_session(kit, "sg13g2_nand2_2", 1.2, header, kit.cells.netlist, "decks");

    double leakage = 0, capacitance = 0;
    for (auto& state : figures.leakage)
      if (state.inputs.at("A") == 0 && state.inputs.at("B") == 0) leakage = state.power;
    for (auto& pin : figures.inputs)
      if (pin.name == "A") capacitance = pin.rise_capacitance;
    if (!(leakage > 0) || !(capacitance > 0)) throw InputError("the pin study gave no leakage at A=0 B=0 or no capacitance of A");

    std::string path = "tests/cases/nand2_pins_direct.sp";
    auto deck = fill_template(read_template(path), {{"HEADER", header}, {"NETLIST", kit.cells.netlist}}, {}, path);
    auto measures = run_direct_deck(kit, deck, folder + "/deck");
    double y_end = measures.required("y_end");
    std::printf("second deck output at 3 ns: %.4f mV\n", y_end * 1e3);
    expect(std::fabs(y_end) <= 1e-3, "the second deck's output has not settled within 1 mV of ground by 3 ns");

    double a_at_half = measures.required("a_at_y_half");
    std::printf("second deck input when the output crosses half the supply: %.4f V\n", a_at_half);
    expect(std::fabs(a_at_half - 1.2) <= 1.2e-3, "the second deck's input is off its rail when the output crosses half the supply");

    compare("leakage A=0 B=0", leakage, measures.required("leakage_both_low"), 1e-12, "pW", expect);
    compare("capacitance A rising", capacitance, measures.required("capacitance_a_rise"), 1e-15, "fF", expect);
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
