// Test driver, also run by ctest noise_finer_step: the noise tables of one
// cell at one Liberty corner, run as `build/noise_tables_sample CELL CORNER [WIDTHS HEIGHTS]` from the
// project's root, with the grid of the CI sample or the comma-separated widths
// (tau) and heights (shares of the supply) given. It prints the corner's tau,
// each table of each arc, the heights added, the misses, the transients run
// and the wall time.
#include <chrono>
#include <cstdio>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "spice/session.h"
#include "study/noise_tables.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;

namespace {

const LibertyCorner& find_corner(const std::vector<LibertyCorner>& corners, const std::string& name) {
  for (auto& corner : corners)
    if (corner.name == name) return corner;
  throw InputError("no Liberty corner " + name + " in signoff/liberty.limits.toml");
}

std::vector<double> numbers(const std::string& text) {
  std::vector<double> values;
  for (auto& part : split(text, ',')) values.push_back(parse_number(part, "a grid value"));
  return values;
}

void print_propagated(const char* name, const PropagatedNoiseTable& table, double scale, const char* unit) {
  std::printf("  %s (%s), rows by width (ns), columns by height (mV)\n  %9s", name, unit, "");
  for (double height : table.heights) std::printf(" %8.4g", height * 1e3);
  std::printf("\n");
  for (size_t i = 0; i < table.widths.size(); ++i) {
    std::printf("  %9.4g", table.widths[i] * 1e9);
    for (double value : table.values[i]) std::printf(" %8.4g", value * scale);
    std::printf("\n");
  }
}

void print_immunity(const char* name, const NoiseImmunityTable& table) {
  std::printf("  %s (mV) by width (ns):", name);
  for (size_t i = 0; i < table.widths.size(); ++i)
    std::printf(" %.4g:%.4g", table.widths[i] * 1e9, table.heights[i] * 1e3);
  std::printf("\n");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3 && argc != 5) {
    std::fprintf(stderr, "usage: build/noise_tables_sample CELL CORNER [WIDTHS HEIGHTS]\n");
    return 2;
  }
  try {
    std::string cell = argv[1];
    Kit kit = load_kit("kits", "ihp-sg13g2");
    auto corners = load_liberty_corners("signoff/liberty.limits.toml");
    const auto& corner = find_corner(corners, argv[2]);
    std::string folder = "build/noise-tables-sample/" + cell + "/" + corner.name;
    make_dirs(folder);
    std::string header = write_header_file(kit.header(corner.name, corner.process, corner.vdd, corner.temperature),
                                           folder + "/header.spice");
    NoiseGrid grid = argc == 5 ? NoiseGrid{numbers(argv[3]), numbers(argv[4]), numbers(argv[3])}
                               : load_noise_grid("studies/liberty.toml", "ci");
    NoiseStudy settings = load_noise_study("studies/noise.toml", "ci");

    auto& session = Session::get();
    for (auto& line : kit.init) session.command(line);
    auto started = std::chrono::steady_clock::now();
    double tau = measure_corner_tau(kit, corner, header, kit.cells.netlist, "decks");
    std::printf("tau %s %.5g s\n", corner.name.c_str(), tau);
    long before = session.transients();
    auto groups = run_noise_tables(kit, cell, corner, tau, grid, settings, header, kit.cells.netlist, "decks");
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    for (auto& group : groups) {
      std::string side;
      for (auto& [pin, level] : group.side) side += " " + pin + "=" + std::to_string(level);
      std::printf("arc %s %s%s\n", cell.c_str(), group.related_pin.c_str(), side.c_str());
      print_immunity("noise_immunity_low", group.noise_immunity_low);
      print_immunity("noise_immunity_high", group.noise_immunity_high);
      print_propagated("propagated_noise_height_low", group.propagated_noise_height_low, 1e3, "mV");
      print_propagated("propagated_noise_height_high", group.propagated_noise_height_high, 1e3, "mV");
      print_propagated("propagated_noise_width_low", group.propagated_noise_width_low, 1e9, "ns");
      print_propagated("propagated_noise_width_high", group.propagated_noise_width_high, 1e9, "ns");
      if (!group.miss.empty()) std::printf("  miss: %s\n", group.miss.c_str());
    }
    std::printf("%ld transients, %.1f s wall\n", session.transients() - before, seconds);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "noise_tables_sample: %s\n", error.what());
    return 1;
  }
  return 0;
}
