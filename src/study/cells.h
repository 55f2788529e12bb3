#pragma once

#include <map>
#include <string>
#include <vector>

#include "baseline/results.h"
#include "kit/kit.h"

namespace nadir {

struct CellPorts {
  std::string name;
  std::vector<std::string> ports;   // in subcircuit order
  std::vector<std::string> inputs;  // in subcircuit order
  std::string output;
};

// Ports of a subcircuit in a SPICE netlist, with continuation lines.
CellPorts read_cell_ports(const std::string& netlist_text, const std::string& cell, const CellPins& pins);

// A cell's .subckt text up to its .ends, with blanks folded, so that the kit's
// netlist and the copy that signoff writes hash alike.
std::string subckt_text(const std::string& netlist_text, const std::string& cell);

// The nets of a cell's .subckt other than its ports, in lower case as ngspice
// names them, from the node positions of its MOSFET, subcircuit, resistor,
// capacitor, inductor and diode cards. Any other card is an input error.
std::vector<std::string> internal_nets(const std::string& netlist_text, const CellPorts& cell);

// Output level (0 or 1) for each input vector, bit i of the index being input i.
using TruthTable = std::vector<int>;

struct Arc {
  std::string cell;
  std::string pin;
  std::map<std::string, int> side;  // the other inputs
  bool inverting = true;

  std::string key() const;
};

// Loads a cell deck template into the session, with one source v_PIN per
// input, and saves the output, the supply and the inputs.
void load_cell_deck(const Kit& kit, const CellPorts& cell, const std::string& template_path,
                    const std::map<std::string, std::string>& fields);

// The output level of every input vector, each from a DC operating point at
// the supply, on a deck loaded in the session with sources v_PIN and node out.
TruthTable read_truth_table(const CellPorts& cell, double vdd);

// An arc is an input with a side state in which toggling the input toggles the output.
std::vector<Arc> discover_arcs(const CellPorts& cell, const TruthTable& table);

// The arcs whose keys `only` names, in its order, or all of them when it names
// none; a key that is no arc of the cell at the corner is an input error.
std::vector<Arc> arcs_named(const std::vector<Arc>& arcs, const std::vector<std::string>& only,
                            const std::string& cell, const std::string& corner);

struct CellStudy {
  std::vector<std::string> cells;
  std::vector<double> supplies;
};

CellStudy load_cell_study(const std::string& path, const std::string& sample);

std::string supply_key(double supply);

// Ports of a cell read from a netlist file.
CellPorts ports_from_file(const Kit& kit, const std::string& netlist_path, const std::string& cell);

// Fields of a cell deck template: CELL, HEADER, NETLIST, PORTS and VDD.
std::map<std::string, std::string> cell_fields(const CellPorts& cell, const CellPins& pins, const std::string& header,
                                               const std::string& netlist, double supply);

// Transfer curves of every arc of one cell at every supply, from one deck
// loaded once. The arcs found are returned through `arcs`.
std::vector<Row> run_cells_session(const Kit& kit, const std::string& cell, const std::vector<double>& supplies,
                                   const std::string& header_path, const std::string& netlist_path,
                                   const std::string& decks_dir, std::vector<Arc>& arcs);

// The same arc figures from one direct deck per arc and supply.
std::vector<Row> run_cells_direct(const Kit& kit, const std::string& cell, const std::vector<Arc>& arcs,
                                  const std::vector<double>& supplies, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir,
                                  const std::string& work_dir);

}  // namespace nadir
