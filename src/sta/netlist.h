#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/reader.h"

namespace nadir {

// CELL FUNCTIONS

struct CellLogic {
  std::string name;
  std::vector<std::string> inputs;  // in the order of the pin groups
  std::string output;
  std::vector<int> truth_table;     // output level per input vector, bit i of the index being input i
};

// Cells with one output and a function, by name
std::map<std::string, CellLogic> liberty_cell_logic(const LibertyGroup& library, const std::string& path);

// The least first and greatest last index of the timing tables of a library
struct IndexSpan {
  double low = 0;
  double high = 0;
};

struct TableSpans {
  IndexSpan transition;  // index_1, in the library's time unit
  IndexSpan load;        // index_2, in the library's capacitance unit
};

// The span that every cell_rise, cell_fall, rise_transition and
// fall_transition table of the library covers.
TableSpans common_table_spans(const LibertyGroup& library, const std::string& path);

// The index values that every one of those tables holds, in the library's
// units and rising. The characteriser only adds points to the grid that each
// arc starts from, so these hold that grid, and any point added to every arc.
// Fewer than two values on an axis is an input error.
struct TableAxes {
  std::vector<double> transition;  // index_1
  std::vector<double> load;        // index_2
};
TableAxes common_table_axes(const LibertyGroup& library, const std::string& path);

// MAPPED NETLIST

struct Instance {
  std::string name;
  std::string cell;
  std::map<std::string, std::string> pins;  // pin to net
};

// A netlist of one module with its ports by bit (a[0]), each assign of one net
// to another folded so that every net bears one name, a port's where it has one.
struct GateNetlist {
  std::vector<std::string> inputs;   // bits, in the order of declaration, high bit first
  std::vector<std::string> outputs;
  std::vector<Instance> instances;   // in the order of the text
};

// A statement of any other form, such as a constant, a concatenation or a
// connection by position, is an input error.
GateNetlist read_gate_netlist(const std::string& verilog_text, const std::string& top);

// LOGIC

// Net levels for one input vector, bit i of `vector` being input i.
std::map<std::string, int> evaluate(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                    unsigned vector);

// SENSITISATION

// One stage of a path: an instance, the input pin its edge enters by and the
// output pin it leaves by, with the edge at each.
struct PathStage {
  std::string instance;
  std::string input;
  bool input_rising = false;
  std::string output;
  bool output_rising = false;
};

struct PathEdges {
  std::string start;  // input port bit
  bool start_rising = false;
  std::string end;  // output port bit
  bool end_rising = false;
  std::vector<PathStage> stages;
};

// One level of the inputs other than the path's start
struct SideVector {
  unsigned bits = 0;                // bit i being the i-th other input, in the netlist's order
  std::map<std::string, int> held;  // level of every other input
};

// The side vectors that sensitise a path statically: each net on the path
// takes the edge the path gives it, and every other input of each stage holds
// its level. All of them, in ascending order of their bits; none when no
// vector does.
std::vector<SideVector> sensitising_vectors(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                            const PathEdges& path);

// Positions of `most` vectors spread evenly over `count` in order, the i-th at
// round(i (count - 1) / (most - 1)), so that the first and last are both in;
// every position when count is at most `most`.
std::vector<size_t> spanning_subset(size_t count, size_t most);

}  // namespace nadir
