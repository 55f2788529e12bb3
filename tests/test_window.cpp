// ctest glitch_window: the doubling window of the noise study's own session
// loop on sg13g2_inv_1 at 0.6 V, tt, height 1.0 and width 1 tau.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/session.h"
#include "study/noise.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

const std::string kCurve = "sg13g2_inv_1/A/-/level0/vdd0.6/w1";

NoiseStudy full_height(double window_tau) {
  NoiseStudy study = inverter_study(0.6);
  study.sample.widths = {1};
  study.sample.heights = {1.0};
  study.window_tau = window_tau;
  return study;
}


}  // namespace

int main() {
  Expectations expect;

  try {
    auto [kit, header] = session_setup("build/test-window");
    std::vector<DirectGlitch> direct;

    // 20 TAU, AND 1 TAU DOUBLED UNTIL SETTLED
    auto plain = run_noise_session(kit, full_height(20), "sg13g2_inv_1", header, kit.cells.netlist, "decks", direct);
    auto doubled = run_noise_session(kit, full_height(1), "sg13g2_inv_1", header, kit.cells.netlist, "decks", direct);
    double plain_peak = present_figure(plain, kCurve + "/h1", "glitch_peak");
    double doubled_peak = present_figure(doubled, kCurve + "/h1", "glitch_peak");
    int plain_doublings = static_cast<int>(present_figure(plain, kCurve, "window_doublings"));
    int doublings = static_cast<int>(present_figure(doubled, kCurve, "window_doublings"));
    std::printf("full-height peak %.4f mV with a 20 tau window (%d doublings), %.4f mV with a 1 tau window "
                "doubled %d times\n",
                plain_peak * 1e3, plain_doublings, doubled_peak * 1e3, doublings);
    expect(plain_doublings == 0, "the 20 tau window needed a doubling");
    expect(doublings >= 1 && doublings <= 5, "the 1 tau window was not doubled to settle");
    expect(std::fabs(doubled_peak - plain_peak) <= 1e-4, "the doubled window changed the peak by more than 0.1 mV");

    // A WINDOW THAT NEVER SETTLES
    // 0.01 tau doubled five times is 0.32 tau, too short for the full-height glitch to die away.
    try {
      run_noise_session(kit, full_height(0.01), "sg13g2_inv_1", header, kit.cells.netlist, "decks", direct);
      expect(false, "a window of 0.01 tau doubled five times gave a peak");
    } catch (const PointError& error) {
      std::string message = error.what();
      std::printf("a window of 0.01 tau fails its point: %s\n", message.c_str());
      expect(message.find("output not settled within 1 mV") != std::string::npos,
             "the unsettled point does not say so");
    }
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
