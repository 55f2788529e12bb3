// Test driver, not a ctest: the timing study of one cell at one Liberty corner,
// run as `build/timing_sample CELL CORNER` from the project's root. It prints
// the corner's inverter delays, the axes, the tables of each arc in ps, the
// points added by refinement, the transients run and the wall time.
#include <chrono>
#include <cstdio>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "spice/session.h"
#include "study/driver.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;

namespace {

const LibertyCorner& find_corner(const std::vector<LibertyCorner>& corners, const std::string& name) {
  for (auto& corner : corners)
    if (corner.name == name) return corner;
  throw InputError("no Liberty corner " + name + " in signoff/liberty.limits.toml");
}

std::string corner_header(const Kit& kit, const LibertyCorner& corner, const std::string& folder) {
  return write_header_file(kit.header(corner.name, corner.process, corner.vdd, corner.temperature),
                           folder + "/header_" + corner.name + ".spice");
}

void print_table(const char* name, const TimingTable& table) {
  std::printf("  %s (ps), rows by transition (ps), columns by load (fF)\n  %10s", name, "");
  for (double load : table.loads) std::printf(" %10.4g", load * 1e15);
  std::printf("\n");
  for (size_t i = 0; i < table.transitions.size(); ++i) {
    std::printf("  %10.4g", table.transitions[i] * 1e12);
    for (double value : table.values[i]) std::printf(" %10.5g", value * 1e12);
    std::printf("\n");
  }
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: build/timing_sample CELL CORNER\n");
    return 2;
  }
  try {
    std::string cell = argv[1];
    Kit kit = load_kit("kits", "ihp-sg13g2");
    auto corners = load_liberty_corners("signoff/liberty.limits.toml");
    const auto& corner = find_corner(corners, argv[2]);
    std::string folder = "build/timing-sample/" + cell + "/" + corner.name;
    make_dirs(folder);
    std::string header = corner_header(kit, corner, folder);
    auto& session = Session::get();
    auto started = std::chrono::steady_clock::now();

    double tau = 0, tau_nominal = 0;
    if (corner.vdd < 1.0) {
      const auto& nominal = find_corner(corners, "tt_1p20V_25C");
      tau_nominal = measure_corner_tau(kit, nominal, corner_header(kit, nominal, folder), kit.cells.netlist, "decks");
      tau = measure_corner_tau(kit, corner, header, kit.cells.netlist, "decks");
      std::printf("tau %s %.5g s, tau tt_1p20V_25C %.5g s, ratio %.5g\n", corner.name.c_str(), tau, tau_nominal,
                  tau / tau_nominal);
    }
    auto axes = timing_axes(corner, tau, tau_nominal);
    long before = session.transients();
    auto study_started = std::chrono::steady_clock::now();
    auto driver = corner_driver_waveform(kit, corner, axes, header, kit.cells.netlist, "decks");
    std::printf("driver: the chain's last stage rises in %.5g s and falls in %.5g s, step move %.3g\n",
                driver.output_rise, driver.output_fall, driver.step_move);
    auto groups = run_timing_session(kit, cell, corner, axes, driver.waveform, header, kit.cells.netlist, "decks");
    auto ended = std::chrono::steady_clock::now();
    double seconds = std::chrono::duration<double>(ended - started).count();
    double study_seconds = std::chrono::duration<double>(ended - study_started).count();

    bool missed = false;
    for (auto& group : groups) {
      std::string side;
      for (auto& [pin, level] : group.side) side += " " + pin + "=" + std::to_string(level);
      std::printf("arc %s %s%s: added %zu transitions, %zu loads\n", cell.c_str(), group.related_pin.c_str(),
                  side.c_str(), group.cell_rise.transitions.size() - axes.transitions.size(),
                  group.cell_rise.loads.size() - axes.loads.size());
      if (!group.miss.empty()) {
        std::printf("  MISS %s\n", group.miss.c_str());
        missed = true;
      }
      print_table("cell_rise", group.cell_rise);
      print_table("cell_fall", group.cell_fall);
      print_table("rise_transition", group.rise_transition);
      print_table("fall_transition", group.fall_transition);
    }
    std::printf("%s %s: %zu arcs, %ld transients, %.1f s wall in the timing session, %.1f s with tau\n", cell.c_str(),
                corner.name.c_str(), groups.size(), session.transients() - before, study_seconds, seconds);
    return missed ? 1 : 0;
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
}
