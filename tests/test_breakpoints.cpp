// ctest session_breakpoints: transients that libngspice halts at breakpoints,
// on the noise deck of sg13g2_inv_1 at 0.6 V with a full-height glitch of 1 tau.
#include <cmath>
#include <cstdio>
#include <optional>
#include <regex>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "kit/kit.h"
#include "spice/session.h"
#include "study/noise.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

// Breakpoints listed by `status`
int listed_stops() {
  auto& session = Session::get();
  session.command("status");
  int count = 0;
  for (auto& line : session.transcript())
    if (std::regex_search(line, std::regex(R"(^\s*[0-9]+\s+stop\b)"))) ++count;
  return count;
}

// Whether `part` holds the first samples of `whole` exactly, vector by vector
bool same_start(const Table& part, const Table& whole) {
  if (part.names != whole.names || part.points() > whole.points()) return false;
  for (size_t i = 0; i < part.names.size(); ++i)
    for (size_t k = 0; k < part.points(); ++k)
      if (part.columns[i][k] != whole.columns[i][k]) return false;
  return true;
}

}  // namespace

int main() {
  Expectations expect;
  try {
    auto [kit, header] = session_setup("build/test-breakpoints");
    NoiseStudy study = inverter_study(0.6);
    auto cell = ports_from_file(kit, kit.cells.netlist, "sg13g2_inv_1");
    auto arcs = load_noise_deck(kit, cell, kit.vdd, header, kit.cells.netlist, "decks");
    GlitchPoint point{arcs.front(), 0, 0.6, study.tau.at(0.6), 1.0, 1.0};
    set_static_level(cell, point);

    auto& session = Session::get();
    auto shape = glitch_shape(point.tau);
    double stop = shape.end + 20 * point.tau;
    double step = point.tau / study.session_step;
    session.command("alter @v_a[pulse] = [ 0 0.6 0 " + format_number(shape.edge) + " " + format_number(shape.edge) +
                    " " + format_number(shape.flat) + " " + format_number(10 * stop) + " ]");
    std::string line = "tran " + format_number(step) + " " + format_number(stop) + " 0 " + format_number(step);

    // PLAIN TRANSIENT
    Table plain = session.transient(line, stop);
    session.command("destroy all");
    std::printf("plain transient: %zu points, vectors", plain.points());
    for (auto& name : plain.names) std::printf(" %s", name.c_str());
    std::printf("\n");

    // HALTED THREE TIMES AND RESUMED TO THE END
    // The output dips below 0.5 V, is back above 0.59 V, and the run halts once
    // more halfway through the window, then runs on to a condition never met.
    std::vector<std::string> conditions = {"when v(out) < 0.5", "when v(out) > 0.59",
                                           "when v(out) > 0.59 when time > " + format_number(stop / 2),
                                           "when v(out) < -1"};
    size_t asked = 0;
    std::vector<double> halts;
    auto resumed = session.transient(line, stop, [&](const Table& so_far) -> std::optional<std::string> {
      halts.push_back(so_far.sweep().back());
      return asked < conditions.size() ? std::optional<std::string>(conditions[asked++]) : std::nullopt;
    });
    session.command("destroy all");
    std::printf("resumed transient: %zu points, %zu halts (the first after one step)\n", resumed.table.points(),
                halts.size());
    expect(!resumed.ended, "the resumed transient was taken as ended at a halt");
    expect(halts.size() == 4 && halts[1] < halts[2] && halts[3] > stop / 2,
           "the resumed transient did not halt at the first step and at its three breakpoints");
    expect(resumed.table.points() == plain.points() && same_start(resumed.table, plain),
           "the resumed transient's vectors differ from the plain transient's");
    expect(listed_stops() == 0, "a breakpoint is left after the resumed transient");

    // ENDED AT A HALT
    size_t calls = 0;
    double ended_at = 0;
    auto ended = session.transient(line, stop, [&](const Table& so_far) -> std::optional<std::string> {
      ++calls;
      ended_at = so_far.sweep().back();
      if (calls == 1) return std::string("when v(out) < 0.5");
      return std::nullopt;
    });
    std::printf("transient ended at its halt at %g s, %zu points\n", ended.table.sweep().back(),
                ended.table.points());
    expect(ended.ended, "the transient ended at a halt is not marked so");
    expect(ended.table.sweep().back() == ended_at && ended_at < stop, "the ended transient's vectors run past its halt");
    expect(ended.table.column("out").back() < 0.5, "the ended transient did not halt where v(out) < 0.5");
    expect(same_start(ended.table, plain), "the ended transient's vectors are not those of the plain transient");
    expect(listed_stops() == 0, "a breakpoint is left after the transient ended at a halt");
    session.command("destroy all");

    // A plain transient after the halted one runs to its end with the deck's save list.
    Table after = session.transient(line, stop);
    session.command("destroy all");
    expect(after.names == plain.names && after.points() == plain.points() && same_start(after, plain),
           "the plain transient after a halted one differs from the first");

    // A LONG CONJUNCTION
    // Every clause of one stop command must hold, the last as much as the first,
    // up to the room the session leaves for them.
    std::string padding;
    while (padding.size() + 60 < kBreakpointChars) padding += " when v(vdd) > 0.5";
    std::string long_dip = "when v(out) < 0.5" + padding;
    auto conjunction = session.transient(line, stop, [&](const Table& so_far) -> std::optional<std::string> {
      if (so_far.sweep().back() == ended_at) return std::nullopt;
      return long_dip;
    });
    session.command("destroy all");
    std::printf("long conjunction of %zu characters: %s at %g s\n", long_dip.size(),
                conjunction.ended ? "ended" : "not ended", conjunction.table.sweep().back());
    expect(conjunction.ended && conjunction.table.sweep().back() == ended_at,
           "a long conjunction did not halt where its one clause that changes first holds");
    auto never = session.transient(line, stop, [&](const Table& so_far) -> std::optional<std::string> {
      if (so_far.sweep().back() == ended_at) return std::nullopt;
      return long_dip + " when v(vdd) > 1";
    });
    session.command("destroy all");
    expect(!never.ended && never.table.points() == plain.points(),
           "a long conjunction whose last clause never holds halted the run");
    expect(listed_stops() == 0, "a breakpoint is left after the long conjunctions");

    // TOO LONG FOR LIBNGSPICE
    // libngspice cuts a command of more than 1023 characters, so the session
    // refuses it before it is sent.
    try {
      session.transient(line, stop, [&](const Table&) -> std::optional<std::string> {
        return long_dip + " when v(vdd) > 0.5 when v(vdd) > 0.5 when v(vdd) > 0.5";
      });
      expect(false, "a breakpoint longer than the session's room passed");
    } catch (const PointError& error) {
      std::printf("too long: %.120s\n", error.what());
    }
    session.command("destroy all");
    expect(listed_stops() == 0, "a breakpoint is left after the one too long");
    try {
      session.command("echo " + std::string(kCommandChars - 4, 'x'));
      expect(false, "a command of 1024 characters passed");
    } catch (const PointError& error) {
      std::printf("command of 1024 characters: %.80s\n", error.what());
    }
    session.command("echo " + std::string(kCommandChars - 5, 'x'));

    // A NODE NOT SAVED
    // A breakpoint reads the saved vectors only, and ngspice says so at each step.
    try {
      session.transient(line, stop, [&](const Table&) -> std::optional<std::string> {
        return std::string("when v(vss) > 1");
      });
      expect(false, "a breakpoint on a node not saved passed");
    } catch (const PointError& error) {
      std::printf("node not saved: %.120s\n", error.what());
    }
    session.command("destroy all");
    expect(listed_stops() == 0, "a breakpoint is left after the one on a node not saved");

    // SHORT FOR ANOTHER REASON
    // A run that ends without a halt short of the stop it was given fails.
    try {
      session.transient(line, 2 * stop, [](const Table&) -> std::optional<std::string> {
        return std::string("when v(out) < 0");
      });
      expect(false, "a transient that ended short of its stop without a halt passed");
    } catch (const PointError& error) {
      std::printf("short run: %.160s...\n", error.what());
    }
    session.command("destroy all");
    expect(listed_stops() == 0, "a breakpoint is left after the short run");

    // A CONDITION ON TIME FIRST
    // ngspice puts a time point at the time of a stop command's first condition
    // where that is on time, which would move the later time points.
    try {
      session.transient(line, stop, [&](const Table&) -> std::optional<std::string> {
        return "when time > " + format_number(stop / 2) + " when v(out) > 0";
      });
      expect(false, "a breakpoint on time first passed");
    } catch (const PointError& error) {
      std::printf("time first: %s\n", error.what());
    }
    session.command("destroy all");
    expect(listed_stops() == 0, "a breakpoint is left after the one on time first");

    // GARBLED BREAKPOINT
    try {
      session.transient(line, stop, [](const Table&) -> std::optional<std::string> { return std::string("when v(out) <"); });
      expect(false, "a garbled breakpoint passed");
    } catch (const PointError& error) {
      std::printf("garbled breakpoint: %s\n", error.what());
    }
    session.command("destroy all");
    expect(listed_stops() == 0, "a breakpoint is left after the garbled one");

    // A CONDITION OF THE LAST TIME POINT ONLY
    // ngspice would end the run there without halting and keep the halt for the
    // next analysis, so such a condition must neither halt this run nor the next.
    auto last = session.transient(line, stop, [&](const Table&) -> std::optional<std::string> {
      return "when v(out) > 0 when time > " + format_number(stop * (1 - 1e-7));
    });
    session.command("destroy all");
    std::printf("condition of the last time point: %s, %zu points\n", last.ended ? "ended" : "not ended", last.table.points());
    expect(!last.ended && last.table.points() == plain.points(), "a condition of the last time point halted the run");
    Table next = session.transient(line, stop);
    session.command("destroy all");
    expect(next.points() == plain.points(), "the transient after a condition of the last time point was halted");
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
