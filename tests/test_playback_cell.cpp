// ctest playback_last_cell: the propagated width of sg13g2_nand2_2 A with B
// high, from the low level, in the last cell of its table in the committed
// tt_0p60V_27C library, against the playback's own direct glitch deck at
// 0.8164 ns and 0.4273 V. The committed table reads 198.7 ps there, where the
// deck gave 172.3 ps, so this test fails until that library is written again
// with refined tables.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "liberty/playback.h"
#include "liberty/reader.h"
#include "spice/session.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;

namespace {

const std::string kLibrary = "liberty/ci/sg13g2_nadir_tt_0p60V_27C.lib";
const std::string kFolder = "build/test-playback-cell";
constexpr double kWidth = 0.8164;   // ns
constexpr double kHeight = 0.4273;  // V

const LibertyTiming& timing_of(const LibertyView& view, std::vector<std::string>& inputs) {
  for (auto& cell : view.cells) {
    if (cell.name != "sg13g2_nand2_2") continue;
    const LibertyTiming* found = nullptr;
    for (auto& pin : cell.pins) {
      if (pin.direction == "input") inputs.push_back(pin.name);
      if (pin.direction != "output") continue;
      for (auto& timing : pin.timing)
        if (timing.related_pin == "A") found = &timing;
    }
    if (found) return *found;
  }
  throw InputError(kLibrary + " has no timing group of sg13g2_nand2_2 A");
}

}  // namespace

int main() {
  setenv("OMP_NUM_THREADS", "1", 1);
  try {
    auto view = read_liberty_view_file(kLibrary);
    std::vector<std::string> inputs;
    const auto& timing = timing_of(view, inputs);
    auto table = timing.tables.find("propagated_noise_width_low");
    if (table == timing.tables.end()) throw InputError(kLibrary + ": nand2_2 A has no propagated_noise_width_low");
    const auto& widths = table->second;
    std::vector<double> point;
    for (size_t axis = 0; axis < widths.variables.size(); ++axis) {
      const auto& variable = widths.variables[axis];
      if (variable == "input_noise_width") point.push_back(kWidth);
      else if (variable == "input_noise_height") point.push_back(kHeight);
      else if (variable == "total_output_net_capacitance" && widths.indices[axis].size() == 1)
        point.push_back(widths.indices[axis].front());
      else throw InputError("propagated_noise_width_low runs over " + variable);
    }
    if (point.size() < 2) throw InputError("propagated_noise_width_low lacks a width or height axis");
    double library = lookup(widths, point) * view.time_unit;

    Arc arc;
    arc.cell = "sg13g2_nand2_2";
    arc.pin = "A";
    arc.side = side_from_when(timing.when, inputs, "A");
    arc.inverting = true;
    if (arc.side != std::map<std::string, int>{{"B", 1}}) throw InputError("the group of A is not the one with B high");

    Kit kit = load_kit("kits", "ihp-sg13g2");
    auto corner = find_corner(load_liberty_corners("signoff/liberty.limits.toml"), "tt_0p60V_27C",
                              "signoff/liberty.limits.toml");
    if (std::fabs(view.nom_voltage - corner.vdd) > 1e-6) throw InputError(kLibrary + " is not written for 0.6 V");
    make_dirs(kFolder);
    std::string netlist = absolute_path(kit.cells.netlist);
    std::string header = absolute_path(write_header_file(
        kit.header(corner.name, corner.process, corner.vdd, corner.temperature), kFolder + "/header.spice"));
    auto& session = Session::get();
    for (auto& line : kit.init) session.command(line);
    double tau = measure_corner_tau(kit, corner, header, netlist, "decks");

    auto study = load_noise_study("studies/noise.toml", "ci");
    GlitchSpec spec{arc, 0, kWidth * view.time_unit, kHeight * view.voltage_unit / corner.vdd,
                    "sg13g2_nand2_2/A/B=1/low/last_cell"};
    int decks = 0;
    auto result = run_glitches(kit, study, {spec}, corner.vdd, tau, header, netlist, kFolder + "/glitch", 1, decks);
    double simulated = result.at(0).width;
    double error = std::fabs(library - simulated);
    double bound = width_bound(simulated);
    std::printf("tau %.5g ns, %d deck, library %.4g ps, ngspice %.4g ps, error %.4g ps against %.4g ps\n", tau * 1e9,
                decks, library * 1e12, simulated * 1e12, error * 1e12, bound * 1e12);
    if (error > bound) {
      std::printf("FAIL: the table misses its direct deck in its last cell\n");
      return 1;
    }
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return 0;
}
