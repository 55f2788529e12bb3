// ctest session_memory: the cell study's own session loop over 200 supply
// points must not grow the resident memory by more than 4 MB.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "study/cells.h"
#include "util.h"

using namespace nadir;

namespace {

constexpr long kLimitKb = 4 * 1024;

// `count` supplies from 0.3 V up in steps of 4.5 mV, each with four decimals
// so that the altered source reads back exactly.
std::vector<double> supplies(int count) {
  std::vector<double> values;
  for (int i = 0; i < count; ++i) values.push_back(std::round((0.3 + 0.0045 * i) * 1e4) / 1e4);
  return values;
}

}  // namespace

int main() {
  try {
    Kit kit = load_kit("kits", "ihp-sg13g2");
    make_dirs("build/test-memory");
    std::string header = write_header_file(kit.header("tt"), "build/test-memory/header.spice");
    if (!file_exists(kit.cells.netlist)) throw InputError("cell netlist not found: " + kit.cells.netlist);

    const std::string cell = "sg13g2_inv_1";
    std::vector<Arc> arcs;
    auto warm = run_cells_session(kit, cell, supplies(10), header, kit.cells.netlist, "decks", arcs);
    long before = resident_kb();
    auto rows = run_cells_session(kit, cell, supplies(200), header, kit.cells.netlist, "decks", arcs);
    long after = resident_kb();

    // One arc, 200 transfer curves: nine figures each, a lowest supply for the
    // arc and the cell, and a worst margin per supply.
    size_t expected = 200 * 9 + 2 + 200;
    if (arcs.size() != 1 || warm.size() != 10 * 9 + 2 + 10 || rows.size() != expected) {
      std::printf("FAIL: %zu arcs and %zu rows, expected 1 arc and %zu rows\n", arcs.size(), rows.size(), expected);
      return 1;
    }
    long growth = after - before;
    std::printf("resident after 10 warm-up supplies %ld kB, after 200 more supplies %ld kB, growth %ld kB\n", before,
                after, growth);
    if (growth > kLimitKb) {
      std::printf("FAIL: grew by more than 4 MB over 200 supply points\n");
      return 1;
    }
    return 0;
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
}
