// ctest timing_step: the timing study's time step is converged. For
// sg13g2_inv_1 A and sg13g2_nand2_2 A at tt_1p20V_25C and ss_0p40V_27C, at the
// smallest and largest transition and load, the pulse is run with the step
// divisor N of the study and with 2N, and no delay or transition may move by
// more than a tenth of signoff's bound (0.5 % or 0.2 ps). A divisor given as
// the first argument replaces N.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "spice/session.h"
#include "study/driver.h"
#include "study/timing.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr double kMoveShare = 0.005;
constexpr double kMoveSeconds = 0.2e-12;

const LibertyCorner& find_corner(const std::vector<LibertyCorner>& corners, const std::string& name) {
  for (auto& corner : corners)
    if (corner.name == name) return corner;
  throw InputError("no Liberty corner " + name);
}

std::string corner_header(const Kit& kit, const LibertyCorner& corner) {
  return write_header_file(kit.header(corner.name, corner.process, corner.vdd, corner.temperature),
                           "build/test-timing-step/header_" + corner.name + ".spice");
}

}  // namespace

int main(int argc, char** argv) {
  Expectations expect;
  double divisor = argc > 1 ? parse_number(argv[1], "step divisor") : kTimingStepDivisor;

  try {
    Kit kit = load_kit("kits", "ihp-sg13g2");
    make_dirs("build/test-timing-step");
    auto corners = load_liberty_corners("signoff/liberty.limits.toml");
    const auto& nominal = find_corner(corners, "tt_1p20V_25C");
    const auto& low = find_corner(corners, "ss_0p40V_27C");
    std::string nominal_header = corner_header(kit, nominal);
    std::string low_header = corner_header(kit, low);
    double tau_nominal = measure_corner_tau(kit, nominal, nominal_header, kit.cells.netlist, "decks");
    double tau_low = measure_corner_tau(kit, low, low_header, kit.cells.netlist, "decks");
    std::printf("tau %.5g s at tt_1p20V_25C, %.5g s at ss_0p40V_27C\n", tau_nominal, tau_low);

    double worst_share = 0;
    int compared = 0;
    Arc last_arc;
    CellPorts last_cell;
    for (const LibertyCorner* corner : {&nominal, &low}) {
      std::string header = corner == &nominal ? nominal_header : low_header;
      auto axes = timing_axes(*corner, tau_low, tau_nominal);
      auto driver = corner_driver_waveform(kit, *corner, axes, header, kit.cells.netlist, "decks").waveform;
      for (std::string cell_name : {"sg13g2_inv_1", "sg13g2_nand2_2"}) {
        auto cell = ports_from_file(kit, kit.cells.netlist, cell_name);
        auto arcs = load_timing_deck(kit, cell, corner->vdd, header, kit.cells.netlist, "decks");
        auto arc = std::find_if(arcs.begin(), arcs.end(), [](const Arc& a) { return a.pin == "A"; });
        if (arc == arcs.end()) throw InputError(cell_name + " has no arc from A");
        last_arc = *arc;
        last_cell = cell;
        for (double transition : {axes.transitions.front(), axes.transitions.back()})
          for (double load : {axes.loads.front(), axes.loads.back()}) {
            double ramp = transition / 0.6;
            TimingGuess guess{ramp, 7 * ramp};
            PulseSettings coarse_settings{divisor, kHoldDoublings};
            PulseSettings fine_settings{2 * divisor, kHoldDoublings};
            auto coarse = run_timing_point(cell, *arc, corner->vdd, transition, load, guess, driver, coarse_settings);
            auto fine = run_timing_point(cell, *arc, corner->vdd, transition, load, {guess.transition, coarse.shape.hold},
                                         driver, fine_settings);
            for (size_t k = 0; k < kTimingTables.size(); ++k) {
              double move = fine.values[k] - coarse.values[k];
              double bound = std::max(kMoveShare * std::fabs(fine.values[k]), kMoveSeconds);
              worst_share = std::max(worst_share, std::fabs(move) / bound);
              ++compared;
              std::printf("%s %s transition %.4g ps load %.4g fF %s: %.6g ps at step %.4g ps, %.6g ps at step "
                          "%.4g ps, moved %+.4f ps (%+.4f %%)\n",
                          corner->name.c_str(), arc->key().c_str(), transition * 1e12, load * 1e15,
                          kTimingTables[k], coarse.values[k] * 1e12, coarse.step * 1e12, fine.values[k] * 1e12,
                          fine.step * 1e12, move * 1e12, 100 * move / std::fabs(fine.values[k]));
              expect(std::fabs(move) <= bound, corner->name + " " + arc->key() + " " + kTimingTables[k] +
                                                   ": halving the step moved it by more than 0.5 % or 0.2 ps");
            }
          }
      }
    }
    std::printf("divisor %g against %g: %d figures, worst move %.3f of the bound (0.5 %% or 0.2 ps)\n", divisor,
                2 * divisor, compared, worst_share);
    expect(compared == 64, "64 figures were compared");

    // A HOLD THAT NEVER SETTLES
    // At ss_0p40V_27C a hold of 1 ps, not doubled, ends long before the output arrives.
    try {
      run_timing_point(last_cell, last_arc, low.vdd, 1e-9, 1e-15, {1e-9, 1e-12}, {straight_edge(), straight_edge(), {}},
                       {divisor, 0});
      expect(false, "a hold of 1 ps at 0.4 V gave figures");
    } catch (const PointError& error) {
      std::string message = error.what();
      std::printf("a hold of 1 ps at 0.4 V fails its point: %s\n", message.c_str());
      expect(message.find("output not within") != std::string::npos, "the unsettled point does not say so");
    }
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
