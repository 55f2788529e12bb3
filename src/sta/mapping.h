#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "liberty/model.h"
#include "sta/netlist.h"

namespace nadir {

// The least library that `abc -liberty` maps the adder onto: ABC refuses a
// library of fewer than three cell classes, and one without a buffer crashes it.
inline const std::set<std::string> kAdderCells = {"sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_2"};

// CELLS OF A LIBERTY FILE

std::set<std::string> liberty_cell_names(const std::string& liberty_text, const std::string& path);

// Cells whose function is their one input
std::vector<std::string> buffer_cells(const std::map<std::string, CellLogic>& cells);

// THE MAPPED NETLIST

// An assign of wires or bits alone passes, being a second name for the same
// net. An assign of a constant fails, because no library of ours holds a tie
// cell and the adder has no constant output. Any other statement besides
// declarations and instances of library cells fails.
struct NetlistCheck {
  std::map<std::string, int> cells;  // instances by cell
  std::vector<std::string> faults;

  int total() const;
};

NetlistCheck check_mapped_netlist(const std::string& verilog_text, const std::string& top,
                                  const std::set<std::string>& library_cells);

// ABC's own warnings included
std::vector<std::string> warning_lines(const std::string& log);

// SIMULATION

struct AdderVector {
  unsigned a = 0, b = 0, cin = 0;

  unsigned sum() const { return (a + b + cin) & 15u; }
  unsigned cout() const { return (a + b + cin) >> 4; }
};

// Every input vector of the 4-bit adder, ordered by a, then b, then carry-in
std::vector<AdderVector> adder_vectors();

std::string eval_script(const std::string& liberty_path, const std::string& netlist_path,
                        const std::vector<AdderVector>& vectors);

// A missing, undefined or wrong result at any vector is a mismatch
std::vector<std::string> sum_mismatches(const std::string& eval_log, const std::vector<AdderVector>& vectors);

// THE CHECK

struct MappingOutcome {
  std::string netlist_path;
  NetlistCheck netlist;
  size_t vectors = 0;
  std::vector<std::string> faults;  // every reason the mapping fails, empty when it passes
  double seconds = 0;               // wall time of both Yosys runs
};

// A library without a buffer fails before Yosys runs, since ABC's own message
// for it names no cell. A missing library, script or Yosys and a cell whose
// function does not parse are input errors.
MappingOutcome run_mapping(const std::string& liberty_path, const std::string& design_dir,
                           const std::string& work_dir);

// CORNER SELECTION

struct LeftOut {
  std::string corner;
  std::string key;

  std::string line() const { return "not run: " + key; }
};

struct CornerSelection {
  std::vector<std::string> run;  // in the order of the limits file
  std::vector<LeftOut> left_out;
};

std::string corner_present_key(const std::string& corner);
std::string cell_present_key(const std::string& cell, const std::string& corner);

// `written` holds the cells of each written corner's library. A corner not
// written is left out by its own key, and one lacking cells by one key a cell.
CornerSelection select_mapping_corners(const std::vector<LibertyCorner>& corners,
                                       const std::map<std::string, std::set<std::string>>& written,
                                       const std::set<std::string>& needed_cells);

// Left-out keys that no pending row covers, a row's key taken as a glob
std::vector<std::string> keys_without_row(const CornerSelection& selection, const std::string& pending_text);

}  // namespace nadir
