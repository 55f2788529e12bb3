// ctest driver_direct: one timing point of sg13g2_nand2_2 B (A high) at
// ss_0p40V_27C, taken by the timing study with the corner's driver waveform,
// against a second deck written apart from the study, whose B is one PWL of
// the same rise and fall, run as its own ngspice -b process. Both delays
// must agree within 1 %. The same deck with a straight ramp is printed beside
// them, to show what the waveform moves.
#include <cmath>
#include <cstdio>
#include <string>

#include "corner_header.h"
#include "direct/direct.h"
#include "liberty/model.h"
#include "spice/session.h"
#include "study/cells.h"
#include "study/deck.h"
#include "study/driver.h"
#include "study/timing.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr double kBoundShare = 0.01;

// The input's rise from 0 at `start`, then its fall one hold after the rise ends, as PWL points
std::string pulse_points(const EdgeShape& rise, const EdgeShape& fall, double transition, double hold, double supply,
                         double stop) {
  std::string text = "0 0";
  double start = transition;
  for (size_t i = 0; i < rise.shares.size(); ++i)
    text += " " + format_number(start + rise.times[i] * transition) + " " + format_number(rise.shares[i] * supply);
  double back = start + rise.length() * transition + hold;
  for (size_t i = 0; i < fall.shares.size(); ++i)
    text += " " + format_number(back + fall.times[i] * transition) + " " + format_number((1 - fall.shares[i]) * supply);
  return text + " " + format_number(stop) + " 0";
}

}  // namespace

int main() {
  Expectations expect;
  try {
    std::string folder = "build/test-driver-direct";
    Kit kit = load_kit("kits", "ihp-sg13g2");
    auto corners = load_liberty_corners("signoff/liberty.limits.toml");
    const auto& low = find_corner(corners, "ss_0p40V_27C", "signoff/liberty.limits.toml");
    const auto& nominal = find_corner(corners, "tt_1p20V_25C", "signoff/liberty.limits.toml");
    std::string header = write_corner_header(kit, low.name, low.process, low.vdd, low.temperature, folder);
    std::string nominal_header =
        write_corner_header(kit, nominal.name, nominal.process, nominal.vdd, nominal.temperature, folder);
    auto& session = Session::get();
    for (auto& line : kit.init) session.command(line);
    double tau = measure_corner_tau(kit, low, header, kit.cells.netlist, "decks");
    double tau_nominal = measure_corner_tau(kit, nominal, nominal_header, kit.cells.netlist, "decks");
    auto axes = timing_axes(low, tau, tau_nominal);
    auto driver = corner_driver_waveform(kit, low, axes, header, kit.cells.netlist, "decks").waveform;

    // The study's point
    auto cell = ports_from_file(kit, kit.cells.netlist, "sg13g2_nand2_2");
    auto arcs = load_timing_deck(kit, cell, low.vdd, header, kit.cells.netlist, "decks");
    const Arc* arc = nullptr;
    for (auto& candidate : arcs)
      if (candidate.pin == "B") arc = &candidate;
    if (!arc) throw InputError("sg13g2_nand2_2 has no arc from B");
    double transition = axes.transitions[1], load = axes.loads[2];
    double ramp = straight_edge().length() * transition;
    auto point = run_timing_point(cell, *arc, low.vdd, transition, load, {ramp, 7 * ramp}, driver);
    double study_rise = point.values[0], study_fall = point.values[1];

    // The second deck, with the study's hold and a step of a quarter of the study's
    double stop = transition + point.shape.stop();
    auto deck_with = [&](const EdgeShape& rise, const EdgeShape& fall, const std::string& name) {
      Fields fields = {{"HEADER", header},
                       {"NETLIST", kit.cells.netlist},
                       {"VDD", format_number(low.vdd)},
                       {"HALF", format_number(low.vdd / 2)},
                       {"LOAD", format_number(load)},
                       {"STEP", format_number(point.step / 4)},
                       {"STOP", format_number(stop)},
                       {"PWL", pulse_points(rise, fall, transition, point.shape.hold, low.vdd, stop)}};
      std::string path = "tests/cases/nand2_driver_direct.sp";
      return run_direct_deck(kit, fill_template(read_template(path), fields, {}, path), folder + "/" + name);
    };
    auto shaped = deck_with(driver.rise, driver.fall, "driver");
    auto straight = deck_with(straight_edge(), straight_edge(), "ramp");

    std::printf("transition %.5g s, load %.5g F, study step %.4g s\n", transition, load, point.step);
    for (auto [name, study, direct, ramped] :
         {std::tuple{"cell_rise", study_rise, shaped.required("cell_rise"), straight.required("cell_rise")},
          std::tuple{"cell_fall", study_fall, shaped.required("cell_fall"), straight.required("cell_fall")}}) {
      double share = study / direct - 1;
      std::printf("%s: study %.6g s, second deck %.6g s (%+.3f %%); with a straight ramp %.6g s (%+.2f %%)\n", name,
                  study, direct, 100 * share, ramped, 100 * (ramped / direct - 1));
      expect(std::fabs(share) <= kBoundShare,
             std::string(name) + " differs from the second deck by more than 1 %");
    }
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
