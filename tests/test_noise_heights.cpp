// ctest noise_table_heights: the case of the Liberty noise issue, sg13g2_inv_1
// at tt_0p60V_27C, 1 tau from the low level. Between the CI heights 0.5 and 0.8
// of the noise study a straight line reads far above the peaks that ngspice
// gives at 0.55 and 0.65 of the supply (24.7 and 34.2 mV in the issue), so the
// propagated-noise table started from those heights must gain heights until
// its straight lines there lie within the playback bound of 5 % or 2 mV.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "session_setup.h"
#include "spice/session.h"
#include "study/noise_tables.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;

namespace {

double at(const PropagatedNoiseTable& table, double height) {
  for (size_t j = 0; j < table.heights.size(); ++j)
    if (std::fabs(table.heights[j] - height) < 1e-9) return table.values.at(0).at(j);
  throw InputError("the table has no height " + format_number(height) + " V");
}

// The straight line between the table's heights either side, at its one width
double line(const PropagatedNoiseTable& table, double height) {
  const auto& heights = table.heights;
  for (size_t j = 0; j + 1 < heights.size(); ++j)
    if (heights[j] <= height && height <= heights[j + 1]) {
      double share = (height - heights[j]) / (heights[j + 1] - heights[j]);
      return table.values[0][j] + share * (table.values[0][j + 1] - table.values[0][j]);
    }
  throw InputError("height " + format_number(height) + " V lies outside the table");
}

}  // namespace

int main() {
  Expectations expect;
  try {
    Kit kit = load_kit("kits", "ihp-sg13g2");
    LibertyCorner corner;
    for (auto& entry : load_liberty_corners("signoff/liberty.limits.toml"))
      if (entry.name == "tt_0p60V_27C") corner = entry;
    if (corner.name.empty()) throw InputError("no corner tt_0p60V_27C in signoff/liberty.limits.toml");
    std::string header = write_header_file(kit.header(corner.name, corner.process, corner.vdd, corner.temperature),
                                           "build/test-noise-heights/header.spice");
    auto& session = Session::get();
    for (auto& line : kit.init) session.command(line);
    double tau = measure_corner_tau(kit, corner, header, kit.cells.netlist, "decks");

    auto settings = load_noise_settings("studies/noise.toml");
    double vdd = corner.vdd;

    // NGSPICE AT 0.55 AND 0.65
    auto probe = run_noise_tables(kit, "sg13g2_inv_1", corner, tau, NoiseGrid{{1}, {0.55, 0.65, 1.0}}, settings, header,
                                  kit.cells.netlist, "decks");
    double simulated[] = {at(probe.at(0).propagated_noise_height_low, 0.55 * vdd),
                          at(probe.at(0).propagated_noise_height_low, 0.65 * vdd)};
    double issue[] = {24.7e-3, 34.2e-3};

    // FROM THE NOISE STUDY'S CI HEIGHTS
    long before = session.transients();
    auto groups = run_noise_tables(kit, "sg13g2_inv_1", corner, tau, NoiseGrid{{1}, {0.3, 0.5, 0.8, 1.0}}, settings,
                                   header, kit.cells.netlist, "decks");
    const auto& table = groups.at(0).propagated_noise_height_low;
    std::printf("tau %.5g s; %ld transients; heights (share of the supply):", tau, session.transients() - before);
    for (double height : table.heights) std::printf(" %.4g", height / vdd);
    std::printf("\n");
    double grid_low = at(table, 0.5 * vdd);
    double grid_high = at(table, 0.8 * vdd);
    for (int k = 0; k < 2; ++k) {
      double share = k == 0 ? 0.55 : 0.65;
      double grid_line = grid_low + (share - 0.5) / 0.3 * (grid_high - grid_low);
      double refined = line(table, share * vdd);
      std::printf("height %.2f of the supply: ngspice %.2f mV (issue %.1f), line between 0.5 and 0.8 %.2f mV, "
                  "line of the refined table %.2f mV\n",
                  share, simulated[k] * 1e3, issue[k] * 1e3, grid_line * 1e3, refined * 1e3);
      expect(std::fabs(simulated[k] - issue[k]) <= 0.1e-3, "ngspice's peak differs from the issue's by over 0.1 mV");
      expect(std::fabs(grid_line - simulated[k]) > std::max(0.05 * simulated[k], 2e-3),
             "the line between the grid heights already holds the playback bound");
      expect(std::fabs(refined - simulated[k]) <= std::max(0.05 * simulated[k], 2e-3),
             "the refined table misses the playback bound");
    }
    // No height reaches half the supply at 1 tau, so the arc misses on its empty immunity tables
    const auto& miss = groups.at(0).miss;
    expect(miss.find("propagated_noise") == std::string::npos, "a propagated table missed its bound: " + miss);
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
