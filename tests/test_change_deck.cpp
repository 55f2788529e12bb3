// A second simulation for the delays of the change decks: the rise and fall of
// c in tests/cases/paths/hand.v under side vector 0 (a and b low), run on the
// kit's cells at tt_1p20V_25C in one change deck, against the same two edges
// each in its own path deck (decks/direct/path.sp: one ramp from the other
// rail). The two decks share the cells, step, load and ramp, and differ in the
// input waveform and the measure (the last crossing within the window against
// the first in the run), so a swapped edge, a window off by one or a measure
// of the wrong node shows as a difference far above the 0.2 % allowed.
#include <cmath>
#include <iostream>

#include "direct/direct.h"
#include "kit/kit.h"
#include "liberty/reader.h"
#include "sta/paths.h"
#include "study/deck.h"
#include "corner_header.h"
#include "util.h"

using namespace nadir;

int main() {
  try {
    const std::string cases = "tests/cases/paths/";
    Kit kit = load_kit("kits", "ihp-sg13g2");
    std::string folder = "build/tests/change_deck";
    std::string header = absolute_path(write_corner_header(kit, "tt_1p20V_25C", "tt", 1.2, 25, folder));
    std::string cells_path = absolute_path(kit.cells.netlist);
    std::string cells_text = read_file(cells_path);
    auto netlist = read_gate_netlist(read_file(cases + "hand.v"), "hand");
    auto logic = liberty_cell_logic(parse_liberty(read_file(cases + "hand.lib"), "hand.lib"), "hand.lib");
    std::map<std::string, CellPorts> ports;
    for (auto& cell : {"sg13g2_inv_1", "sg13g2_nand2_2"}) ports[cell] = read_cell_ports(cells_text, cell, kit.cells);

    auto all = input_changes(netlist, logic, 2);
    std::vector<InputChange> changes = {all[8], all[9]};  // c rising and falling under side vector 0
    if (changes[0].ends.size() != 1 || changes[0].ends[0].end != "z" || changes[0].side.bits != 0)
      throw InputError("the hand netlist's first change of c does not flip z alone");

    const double supply = 1.2, transition = 1e-10, load = 1e-14, window = 2e-9, step = 5e-13;
    AdderDeck circuit{"hand, c rising and falling under side vector 0", header, cells_path, supply, transition, load, step};
    ChangeDeck deck;
    static_cast<AdderDeck&>(deck) = circuit;
    deck.window = window;
    auto job = direct_deck_job(kit, change_deck(read_template("decks/direct/changes.sp"), deck, changes, netlist, ports,
                                                kit.cells),
                               folder + "/changes");
    std::vector<Job> jobs = {job};
    for (bool rising : {true, false}) {
      PathDeck path;
      static_cast<AdderDeck&>(path) = circuit;
      path.title = std::string("hand, c ") + (rising ? "rise" : "fall");
      path.start = "c";
      path.start_rising = rising;
      path.end = "z";
      path.end_rising = !rising;
      path.held = {{"a", 0}, {"b", 0}};
      path.edge_at = transition;
      path.stop = path.edge_at + window;
      jobs.push_back(direct_deck_job(kit, path_deck(read_template("decks/direct/path.sp"), path, netlist, ports, kit.cells),
                                     folder + (rising ? "/path_rise" : "/path_fall")));
    }
    auto status = run_jobs(jobs, 3);
    auto change = read_direct_job(folder + "/changes", status[0]);
    bool passed = true;
    for (int k = 0; k < 2; ++k) {
      std::string name = "c" + std::to_string(k);
      double in_change = change.required(name + "e0_out") - change.required(name + "_in");
      double in_path = read_direct_job(folder + (k == 0 ? "/path_rise" : "/path_fall"), status[1 + k]).required("path_delay");
      double difference = in_change / in_path - 1;
      std::cout << "c " << (k == 0 ? "rise" : "fall") << " to z: change deck " << format_number(in_change)
                << " s, path deck " << format_number(in_path) << " s, difference " << format_number(100 * difference)
                << " %\n";
      if (!(std::fabs(difference) <= 0.002)) passed = false;
    }
    std::cout << (passed ? "passed\n" : "failed\n");
    return passed ? 0 : 1;
  } catch (const std::exception& error) {
    std::cerr << "error: " << error.what() << "\n";
    return 2;
  }
}
