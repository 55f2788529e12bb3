// ctest playback_width: the playback's direct glitch deck and its reading,
// run through run_glitches on a stand-in cell whose output is a PWL source,
// give the time the output spends beyond half its peak, as the session's
// glitch_width does on the same waveform. On two humps that width and the
// time from the first crossing of half the peak to the last differ several
// times over. Five stretches, one more than the deck measures, leave the width
// absent and fail the point with that reason.
#include <cmath>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

#include "extract/glitch.h"
#include "liberty/playback.h"
#include "session_setup.h"
#include "spice/session.h"
#include "study/deck.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr double kSupply = 1.2;
constexpr double kTau = 1e-9;
constexpr double kWidth = 1e-9;  // of the input glitch, which the stand-in ignores
const std::string kFolder = "build/test-playback-width";

// Triangular humps away from the rest level, each (start, end, height) in ns and V
struct Hump {
  double start, end, height;
};

struct Waveform {
  std::vector<double> time;  // s
  std::vector<double> out;   // V
};

Waveform waveform(const std::vector<Hump>& humps, bool rests_high) {
  double rest = rests_high ? kSupply : 0;
  double sign = rests_high ? -1 : 1;
  Waveform wave{{0}, {rest}};
  for (auto& hump : humps) {
    for (auto [t, v] : {std::pair{hump.start, 0.0}, {(hump.start + hump.end) / 2, hump.height}, {hump.end, 0.0}}) {
      wave.time.push_back(t * 1e-9);
      wave.out.push_back(rest + sign * v);
    }
  }
  wave.time.push_back(1e-6);
  wave.out.push_back(rest);
  return wave;
}

std::string pwl_text(const Waveform& wave) {
  std::string text;
  for (size_t i = 0; i < wave.time.size(); ++i)
    text += (i ? " " : "") + format_number(wave.time[i]) + " " + format_number(wave.out[i]);
  return text;
}

// From the first crossing of half the peak to the last, the width the playback must not take
double first_to_last(const Waveform& wave, bool rests_high) {
  double peak = glitch_peak(wave.out, rests_high);
  double first = -1, last = -1;
  for (size_t i = 0; i + 1 < wave.out.size(); ++i) {
    double a = std::fabs(wave.out[i] - wave.out.front()) - peak / 2;
    double b = std::fabs(wave.out[i + 1] - wave.out.front()) - peak / 2;
    if ((a < 0) == (b < 0)) continue;
    double t = wave.time[i] + a / (a - b) * (wave.time[i + 1] - wave.time[i]);
    if (first < 0) first = t;
    last = t;
  }
  return last - first;
}

GlitchSpec spec_of(bool rests_high, const std::string& key) {
  Arc arc;
  arc.cell = "pwl_cell";
  arc.pin = "A";
  arc.inverting = rests_high;
  return GlitchSpec{arc, 0, kWidth, 0.5, key};
}

GlitchResult play(const SessionSetup& setup, const NoiseStudy& study, const Waveform& wave, bool rests_high,
                  const std::string& name) {
  std::string text;
  for (auto& line : fill_template(read_template("tests/cases/playback/pwl_cell.sp"),
                                  {{"NETLIST", setup.kit.cells.netlist}, {"PWL", pwl_text(wave)}}, {}, "PWL cell"))
    text += line + "\n";
  std::string netlist = kFolder + "/" + name + ".spice";
  write_file_atomic(netlist, text);
  netlist = absolute_path(netlist);
  int decks = 0;
  auto results = run_glitches(setup.kit, study, {spec_of(rests_high, name)}, kSupply, kTau, setup.header, netlist,
                              kFolder + "/" + name, 1, decks);
  if (results.size() != 1 || decks != 1) throw InputError(name + ": not one deck and one result");
  return results.front();
}

}  // namespace

int main() {
  Expectations expect;

  try {
    auto setup = session_setup(kFolder);
    setup.header = absolute_path(setup.header);
    auto study = load_noise_study("studies/noise.toml", "ci");

    // TWO HUMPS, EITHER ORDER, FROM EITHER REST
    // Half of 100 mV: the 100 mV hump from 2 to 3 ns lies beyond it from 2.25
    // to 2.75 ns and the 80 mV hump from 8 to 10 ns from 8.625 to 9.375 ns,
    // 1.25 ns in all, where the first crossing to the last spans 7.125 ns.
    struct Case {
      std::string name;
      std::vector<Hump> humps;
      bool rests_high;
      double hand;  // s, beyond half the peak
    };
    const std::vector<Case> cases = {
        {"two_humps_low", {{2, 3, 0.1}, {8, 10, 0.08}}, false, 1.25e-9},
        {"two_humps_high", {{2, 3, 0.1}, {8, 10, 0.08}}, true, 1.25e-9},
        // 80 mV then 100 mV: 2.3125 to 2.6875 ns and 8.5 to 9.5 ns
        {"two_humps_later_peak", {{2, 3, 0.08}, {8, 10, 0.1}}, true, 1.375e-9},
        // Four stretches, the most the deck measures: 0.5 ns each
        {"four_humps", {{2, 3, 0.1}, {5, 6, 0.1}, {8, 9, 0.1}, {11, 12, 0.1}}, false, 2e-9},
    };
    for (auto& entry : cases) {
      auto wave = waveform(entry.humps, entry.rests_high);
      auto session = glitch_width(wave.time, wave.out, entry.rests_high);
      auto deck = play(setup, study, wave, entry.rests_high, entry.name);
      double span = first_to_last(wave, entry.rests_high);
      std::printf("%s: deck width %.7g ns, session glitch_width %.7g ns, by hand %.5g ns, first to last %.5g ns, "
                  "deck peak %.7g mV\n",
                  entry.name.c_str(), deck.width * 1e9, session.present() ? *session.value * 1e9 : NAN,
                  entry.hand * 1e9, span * 1e9, deck.peak * 1e3);
      expect(session.present() && std::fabs(*session.value - entry.hand) <= 1e-15,
             entry.name + ": the session's width is not the hand value");
      expect(std::fabs(deck.width - entry.hand) <= 1e-13,
             entry.name + ": the deck's width lies more than 0.1 ps from the time beyond half the peak");
      expect(std::fabs(deck.peak - 0.1) <= 1e-6, entry.name + ": the deck's peak is not 100 mV");
      if (entry.humps.size() == 2)
        expect(span > 5 * entry.hand, entry.name + ": the first-to-last width does not differ from the width");
    }

    // FIVE STRETCHES, ONE MORE THAN THE DECK MEASURES
    auto five = waveform({{2, 3, 0.1}, {5, 6, 0.1}, {8, 9, 0.1}, {11, 12, 0.1}, {14, 15, 0.1}}, false);
    auto session = glitch_width(five.time, five.out, false);
    expect(session.present() && std::fabs(*session.value - 2.5e-9) <= 1e-15, "five humps: the session's width is not 2.5 ns");
    try {
      auto result = play(setup, study, five, false, "five_humps");
      expect(false, "five humps: the playback gave the width " + format_number(result.width) + " s");
    } catch (const PointError& error) {
      std::printf("%s\n", error.what());
      expect(std::string(error.what()).find("no width at half the peak: more than 4 stretches beyond half the peak") !=
                 std::string::npos,
             "five humps: the failure does not give the reason");
    }
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
