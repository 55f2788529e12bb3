// ctest noise_second_hump: the sg13g2_nor3_1 arc A with B=0 C=0 at input level
// 1, 0.6 V, tt, a full-height glitch of 0.5 tau, with the tau and steps of the
// CI noise study. The output rests low, kicks at the input's trailing edge and
// is back within 1 mV after the input glitch has ended, while the cell's stack
// nodes are still away. The real response follows as a second hump that
// leaves again and lasts to about 4 tau. The peak and width with the session's
// early end must equal those of the full window.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "extract/glitch.h"
#include "kit/kit.h"
#include "spice/session.h"
#include "study/noise.h"
#include "full_window.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

const std::string kArc = "sg13g2_nor3_1/A/B=0&C=0";
constexpr double kSupply = 0.6;
constexpr double kPeakVolts = 1e-5;
constexpr double kWidthShare = 1e-3;

}  // namespace

int main() {
  Expectations expect;
  try {
    auto [kit, header] = session_setup("build/test-second-hump");
    NoiseStudy study = load_noise_study("studies/noise.toml", "ci");
    auto cell = ports_from_file(kit, kit.cells.netlist, "sg13g2_nor3_1");
    auto arcs = load_noise_deck(kit, cell, kit.vdd, header, kit.cells.netlist, "decks");
    auto arc = std::find_if(arcs.begin(), arcs.end(), [](const Arc& found) { return found.key() == kArc; });
    if (arc == arcs.end()) throw InputError("no arc " + kArc + " in the truth table of sg13g2_nor3_1");

    GlitchPoint point{*arc, 1, kSupply, study.tau.at(kSupply), 0.5, 1.0};
    set_static_level(cell, point);
    auto run = run_glitch(study, point);
    auto full = full_window(study, point, run.stop);

    auto text = [](const Figure& width) {
      return width.present() ? format_number(*width.value * 1e12) + " ps" : "absent (" + width.reason + ")";
    };
    std::printf("%s: early end at %.4g of %.4g tau, peak %.6f mV, width %s; full window peak %.6f mV, width %s\n",
                glitch_key(point).c_str(), run.end / point.tau, run.stop / point.tau, run.peak * 1e3,
                text(run.width).c_str(), full.peak * 1e3, text(full.width).c_str());

    expect(std::fabs(run.peak - full.peak) <= kPeakVolts,
           "peak " + format_number(run.peak) + " V with the early end, " + format_number(full.peak) +
               " V over the full window");
    expect(run.width.present() && full.width.present(), "a width is absent");
    if (run.width.present() && full.width.present())
      expect(std::fabs(*run.width.value - *full.width.value) <= kWidthShare * *full.width.value,
             "width " + format_number(*run.width.value) + " s with the early end, " +
                 format_number(*full.width.value) + " s over the full window");
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
