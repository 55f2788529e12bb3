// ctest noise_direct_step: the noise study's direct glitch decks are converged.
// On one arc a cell, from both levels and at both CI supplies, the full-height
// glitch of 1 tau is run at the study's direct step and at half of it, no peak
// may move by more than 0.1 mV and no output width by more than 0.5 % or 0.2 ps,
// a tenth of its direct bound.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "kit/kit.h"
#include "study/cells.h"
#include "study/noise.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr double kBoundVolts = 1e-4;

// The arcs of the CI noise sample, one a cell.
std::vector<Arc> sample_arcs(const Kit& kit, const std::string& header, const NoiseStudy& study) {
  std::vector<Arc> arcs;
  for (auto& key : study.sample.arcs) {
    std::string cell_name = key.substr(0, key.find('/'));
    auto cell = ports_from_file(kit, kit.cells.netlist, cell_name);
    load_cell_deck(kit, cell, "decks/cells.sp", cell_fields(cell, kit.cells, header, kit.cells.netlist, kit.vdd));
    bool found = false;
    for (auto& arc : discover_arcs(cell, read_truth_table(cell, kit.vdd)))
      if (arc.key() == key) {
        arcs.push_back(arc);
        found = true;
      }
    if (!found) throw InputError("arc " + key + " of the CI noise sample is not an arc of " + cell_name);
  }
  return arcs;
}

}  // namespace

int main() {
  Expectations expect;

  try {
    auto [kit, header] = session_setup("build/test-direct-step");
    NoiseStudy study = load_noise_study("studies/noise.toml", "ci");
    auto arcs = sample_arcs(kit, header, study);
    expect(arcs.size() == 6, "the CI noise sample holds one arc a cell");

    double worst = 0;
    double worst_width = 0;  // of the width's move over its 0.5 % or 0.2 ps
    int compared = 0;
    for (auto& arc : arcs) {
      std::vector<DirectGlitch> points;
      for (int level : {0, 1})
        for (double supply : study.sample.supplies) {
          GlitchPoint point{arc, level, supply, study.tau.at(supply), 1.0, 1.0};
          double stop = glitch_shape(point.tau).end + study.window_tau * point.tau;
          points.push_back({point, glitch_key(point), "glitch_peak", stop});
        }
      std::string folder = "build/test-direct-step/" + arc.cell;
      auto coarse_rows = run_noise_direct(kit, arc.cell, study.direct_step, points, header, kit.cells.netlist, "decks",
                                          folder + "/step");
      auto fine_rows = run_noise_direct(kit, arc.cell, 2 * study.direct_step, points, header, kit.cells.netlist,
                                        "decks", folder + "/half");
      auto figures = [](const std::vector<Row>& rows, const std::string& name) {
        std::vector<Row> chosen;
        for (auto& row : rows)
          if (row.figure == name) chosen.push_back(row);
        return chosen;
      };
      auto coarse = figures(coarse_rows, "glitch_peak");
      auto fine = figures(fine_rows, "glitch_peak");
      auto coarse_widths = figures(coarse_rows, "glitch_width");
      auto fine_widths = figures(fine_rows, "glitch_width");
      if (coarse.size() != points.size() || fine.size() != points.size() || coarse_widths.size() != points.size() ||
          fine_widths.size() != points.size())
        throw InputError("the direct decks of " + arc.cell + " gave no peak and width for every point");
      for (size_t i = 0; i < points.size(); ++i) {
        const auto& key = points[i].key;
        const auto& before = coarse_widths[i].value;
        const auto& after = fine_widths[i].value;
        if (before.present() != after.present()) {
          expect(false, key + ": an output width is absent at one step only (" + before.reason + after.reason + ")");
        } else if (before.present()) {
          double moved = *after.value - *before.value;
          worst_width = std::max(worst_width, std::fabs(moved) / std::max(0.005 * *before.value, 0.2e-12));
          std::printf("%s: width %.4f ps at min(w, tau)/%g, %.4f ps at half that step\n", key.c_str(),
                      *before.value * 1e12, study.direct_step, *after.value * 1e12);
          expect(std::fabs(moved) <= std::max(0.005 * *before.value, 0.2e-12),
                 key + ": halving the direct step moved the width by more than 0.5 % or 0.2 ps");
        }
        if (!coarse[i].value.present() || !fine[i].value.present()) {
          expect(false, key + ": a direct deck did not settle (" + coarse[i].value.reason + fine[i].value.reason + ")");
          continue;
        }
        double move = *fine[i].value.value - *coarse[i].value.value;
        worst = std::max(worst, std::fabs(move));
        ++compared;
        std::printf("%s: %.4f mV at min(w, tau)/%g, %.4f mV at half that step, moved %.4f mV\n", key.c_str(),
                    *coarse[i].value.value * 1e3, study.direct_step, *fine[i].value.value * 1e3, move * 1e3);
        expect(std::fabs(move) <= kBoundVolts, key + ": halving the direct step moved the peak by more than 0.1 mV");
      }
    }
    std::printf("worst move of %d peaks on halving the direct step: %.4f mV\n", compared, worst * 1e3);
    std::printf("worst move of a width on halving the direct step: %.3f of 0.5 %% or 0.2 ps\n", worst_width);
    expect(compared == 24, "24 peaks were compared");
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
