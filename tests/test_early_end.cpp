// ctest noise_early_end: the sg13g2_mux2_1 select arc with A0=1 A1=0 at a
// glitch of 0.25 tau (tests/cases/noise_mux2_quarter_tau.toml, sample quarter),
// whose output glitch comes through three stages after the input glitch has
// ended (R34). Each point's peak and width with the session's early end must
// equal those of the same point run to the end of its full window. With the
// word "reached", it checks instead that one point of the case ended early
// behind a late output glitch, so that the case reaches what it guards.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "kit/kit.h"
#include "spice/session.h"
#include "study/noise.h"
#include "full_window.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

const std::string kStudy = "tests/cases/noise_mux2_quarter_tau.toml";
const std::string kArc = "sg13g2_mux2_1/S/A0=1&A1=0";
constexpr double kPeakVolts = 1e-5;
constexpr double kWidthShare = 1e-3;

}  // namespace

int main(int argc, char** argv) {
  bool reached = argc > 1 && std::string(argv[1]) == "reached";
  Expectations expect;
  try {
    auto [kit, header] = session_setup("build/test-early-end");
    NoiseStudy study = load_noise_study(kStudy, "quarter");
    auto cell = ports_from_file(kit, kit.cells.netlist, "sg13g2_mux2_1");
    auto arcs = load_noise_deck(kit, cell, kit.vdd, header, kit.cells.netlist, "decks");
    auto arc = std::find_if(arcs.begin(), arcs.end(), [](const Arc& found) { return found.key() == kArc; });
    if (arc == arcs.end()) throw InputError("no arc " + kArc + " in the truth table of sg13g2_mux2_1");

    int early = 0, late = 0, full_runs = 0;
    for (int level : {0, 1}) {
      for (double supply : study.sample.supplies) {
        GlitchPoint point{*arc, level, supply, study.tau.at(supply), 0, 0};
        set_static_level(cell, point);
        for (double width : study.sample.widths) {
          for (double height : study.sample.heights) {
            point.width_tau = width;
            point.height = height;
            auto run = run_glitch(study, point);
            auto full = full_window(study, point, run.stop);

            bool ended = run.stop - run.end > 1e-6 * run.stop;
            early += ended;
            full_runs += !ended;
            late += ended && full.in_band_at_glitch_end && full.peak_time > glitch_shape(width * point.tau).end;
            std::string width_text = run.width.present() ? format_number(*run.width.value * 1e12) + " ps" : "absent";
            std::printf("%s: peak %.6f mV, width %s, ended at %.4g of %.4g tau behind the glitch start%s\n",
                        glitch_key(point).c_str(), run.peak * 1e3, width_text.c_str(), run.end / point.tau,
                        run.stop / point.tau, full.in_band_at_glitch_end ? ", output within 1 mV as the glitch ends" : "");

            expect(std::fabs(run.peak - full.peak) <= kPeakVolts,
                   glitch_key(point) + ": peak " + format_number(run.peak) + " V with the early end, " +
                       format_number(full.peak) + " V over the full window");
            expect(run.width.present() == full.width.present(),
                   glitch_key(point) + ": width " + (run.width.present() ? "present" : "absent") +
                       " with the early end, not over the full window");
            if (run.width.present() && full.width.present())
              expect(std::fabs(*run.width.value - *full.width.value) <= kWidthShare * *full.width.value,
                     glitch_key(point) + ": width " + format_number(*run.width.value) + " s with the early end, " +
                         format_number(*full.width.value) + " s over the full window");
          }
        }
      }
    }

    std::printf("%d points ended early, %d of them with the output still within 1 mV as the input glitch ended; "
                "%d ran their full window\n",
                early, late, full_runs);
    if (reached) {
      expect(late >= 1, "no point ended early after an output glitch that arrived behind the input glitch");
      return expect.failures == 0 ? 0 : 1;
    }
    expect(full_runs >= 1, "every point ended early, none whose output stayed within 1 mV");
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
