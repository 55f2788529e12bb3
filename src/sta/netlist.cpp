#include "sta/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <iterator>
#include <set>

#include "util.h"

namespace nadir {

// CELL FUNCTIONS

std::map<std::string, CellLogic> liberty_cell_logic(const LibertyGroup& library, const std::string& path) {
  std::map<std::string, CellLogic> cells;
  for (auto& group : library.groups) {
    if (group.kind != "cell") continue;
    if (group.names.size() != 1) throw InputError(path + ": a cell group without one name");
    CellLogic cell;
    cell.name = group.names[0];
    std::string function;
    for (auto& pin : group.groups) {
      if (pin.kind != "pin") continue;
      if (pin.names.size() != 1) throw InputError(path + ": cell " + cell.name + " has a pin group without one name");
      auto direction = pin.simple("direction");
      if (!direction) throw InputError(path + ": pin " + cell.name + "/" + pin.names[0] + " has no direction");
      if (*direction == "input") {
        cell.inputs.push_back(pin.names[0]);
      } else if (*direction == "output") {
        if (!cell.output.empty()) throw InputError(path + ": cell " + cell.name + " has two outputs");
        cell.output = pin.names[0];
        auto found = pin.simple("function");
        if (!found) throw InputError(path + ": output " + cell.name + "/" + cell.output + " has no function");
        function = *found;
      } else {
        throw InputError(path + ": pin " + cell.name + "/" + pin.names[0] + " has direction " + *direction);
      }
    }
    if (cell.output.empty()) throw InputError(path + ": cell " + cell.name + " has no output");
    cell.truth_table = function_truth_table(function, cell.inputs);
    cells[cell.name] = cell;
  }
  if (cells.empty()) throw InputError(path + " holds no cell group");
  return cells;
}

namespace {

std::vector<double> index_values(const LibertyGroup& table, const std::string& name, const std::string& what) {
  std::vector<double> values;
  if (auto* list = table.find(name)) {
    if (!list->complex || list->values.size() != 1) throw InputError(what + ": " + name + " is not one quoted list");
    for (auto& part : split(list->values[0], ',')) values.push_back(parse_number(trim(part), what + " " + name));
  }
  if (values.empty()) throw InputError(what + " has no " + name);
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) throw InputError(what + ": " + name + " does not rise");
  return values;
}

}  // namespace

namespace {

// Each cell_rise, cell_fall, rise_transition and fall_transition table of the
// library with its index_1 and index_2; a library without one is an input error
void for_each_timing_table(const LibertyGroup& library, const std::string& path,
                           const std::function<void(const std::vector<double>&, const std::vector<double>&)>& visit) {
  static const std::set<std::string> kinds = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  int tables = 0;
  for (auto& cell : library.groups) {
    if (cell.kind != "cell") continue;
    for (auto& pin : cell.groups) {
      if (pin.kind != "pin") continue;
      for (auto& timing : pin.groups) {
        if (timing.kind != "timing") continue;
        for (auto& table : timing.groups) {
          if (!kinds.count(table.kind)) continue;
          std::string what = path + ": " + table.kind + " of " + cell.names.at(0) + "/" + pin.names.at(0);
          visit(index_values(table, "index_1", what), index_values(table, "index_2", what));
          ++tables;
        }
      }
    }
  }
  if (tables == 0) throw InputError(path + " holds no timing table");
}

}  // namespace

TableSpans common_table_spans(const LibertyGroup& library, const std::string& path) {
  TableSpans spans{{0, INFINITY}, {0, INFINITY}};
  for_each_timing_table(library, path, [&](const std::vector<double>& transitions, const std::vector<double>& loads) {
    spans.transition.low = std::max(spans.transition.low, transitions.front());
    spans.transition.high = std::min(spans.transition.high, transitions.back());
    spans.load.low = std::max(spans.load.low, loads.front());
    spans.load.high = std::min(spans.load.high, loads.back());
  });
  if (!(spans.transition.low < spans.transition.high) || !(spans.load.low < spans.load.high))
    throw InputError(path + ": the timing tables share no span of transition and load");
  return spans;
}

TableAxes common_table_axes(const LibertyGroup& library, const std::string& path) {
  std::optional<TableAxes> axes;
  auto keep_shared = [](std::vector<double>& kept, const std::vector<double>& values) {
    std::vector<double> shared;
    std::set_intersection(kept.begin(), kept.end(), values.begin(), values.end(), std::back_inserter(shared));
    kept = shared;
  };
  for_each_timing_table(library, path, [&](const std::vector<double>& transitions, const std::vector<double>& loads) {
    if (!axes) {
      axes = TableAxes{transitions, loads};
      return;
    }
    keep_shared(axes->transition, transitions);
    keep_shared(axes->load, loads);
  });
  if (axes->transition.size() < 2 || axes->load.size() < 2)
    throw InputError(path + ": the timing tables share " + std::to_string(axes->transition.size()) +
                     " transition and " + std::to_string(axes->load.size()) +
                     " load index values, fewer than two on an axis");
  return *axes;
}

// MAPPED NETLIST

namespace {

std::vector<std::string> verilog_tokens(const std::string& text) {
  std::vector<std::string> tokens;
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (text.compare(i, 2, "/*") == 0) {
      auto end = text.find("*/", i + 2);
      if (end == std::string::npos) throw InputError("the mapped netlist has a /* comment that is never closed");
      i = end + 2;
    } else if (text.compare(i, 2, "(*") == 0) {
      auto end = text.find("*)", i + 2);
      if (end == std::string::npos) throw InputError("the mapped netlist has an attribute (* that is never closed");
      i = end + 2;
    } else if (text.compare(i, 2, "//") == 0) {
      i = text.find('\n', i);
      if (i == std::string::npos) i = text.size();
    } else if (c == '\\') {
      size_t start = i;
      while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) ++i;
      tokens.push_back(text.substr(start, i - start));
    } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$' || c == '\'') {
      size_t start = i;
      while (i < text.size() && (std::isalnum(static_cast<unsigned char>(text[i])) || text[i] == '_' ||
                                 text[i] == '$' || text[i] == '\''))
        ++i;
      tokens.push_back(text.substr(start, i - start));
    } else {
      tokens.push_back(std::string(1, c));
      ++i;
    }
  }
  return tokens;
}

bool is_identifier(const std::string& token) {
  if (token.empty()) return false;
  if (token[0] == '\\') return token.size() > 1;
  return std::isalpha(static_cast<unsigned char>(token[0])) || token[0] == '_';
}

struct Range {
  int msb = 0;
  int lsb = 0;
  bool vector = false;
};

class VerilogReader {
 public:
  VerilogReader(std::vector<std::string> tokens, const std::string& top) : tokens_(std::move(tokens)), top_(top) {}

  GateNetlist read() {
    bool found = false;
    while (at_ < tokens_.size()) {
      expect("module");
      std::string name = identifier("a module name");
      if (name == top_) {
        if (found) fail("module " + top_ + " is given twice");
        found = true;
        module();
      } else {
        while (at_ < tokens_.size() && tokens_[at_] != "endmodule") ++at_;
        expect("endmodule");
      }
    }
    if (!found) throw InputError("the mapped netlist has no module " + top_);
    return fold();
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    std::string near;
    for (size_t i = at_; i < tokens_.size() && i < at_ + 6; ++i) near += (near.empty() ? "" : " ") + tokens_[i];
    throw InputError("the mapped netlist: " + what + (near.empty() ? " at its end" : " near '" + near + "'"));
  }

  bool is(const char* token) const { return at_ < tokens_.size() && tokens_[at_] == token; }

  void expect(const char* token) {
    if (!is(token)) fail(std::string("'") + token + "' expected");
    ++at_;
  }

  std::string identifier(const char* what) {
    if (at_ >= tokens_.size() || !is_identifier(tokens_[at_])) fail(std::string(what) + " expected");
    std::string name = tokens_[at_++];
    return name[0] == '\\' ? name.substr(1) : name;
  }

  int number() {
    if (at_ >= tokens_.size() || tokens_[at_].find_first_not_of("0123456789") != std::string::npos)
      fail("a bit number expected");
    return std::stoi(tokens_[at_++]);
  }

  void module() {
    expect("(");
    while (!is(")")) {
      identifier("a port name");
      if (is(",")) ++at_;
      else if (!is(")")) fail("a port list without its ')'");
    }
    ++at_;
    expect(";");
    while (!is("endmodule")) {
      if (at_ >= tokens_.size()) fail("module " + top_ + " is never closed");
      std::string word = tokens_[at_];
      if (word == "input" || word == "output" || word == "wire") declaration();
      else if (word == "assign") assign();
      else instance();
    }
    ++at_;
  }

  void declaration() {
    std::string kind = tokens_[at_++];
    Range range;
    if (is("[")) {
      ++at_;
      range.msb = number();
      expect(":");
      range.lsb = number();
      expect("]");
      range.vector = true;
    }
    while (true) {
      std::string name = identifier("a net name");
      auto known = ranges_.find(name);
      if (known != ranges_.end() &&
          (known->second.vector != range.vector || known->second.msb != range.msb || known->second.lsb != range.lsb))
        fail("net " + name + " is declared twice with other widths");
      ranges_[name] = range;
      if (kind != "wire") {
        auto& ports = kind == "input" ? inputs_ : outputs_;
        for (auto& bit : bits(name, range)) {
          if (port_bits_.count(bit)) fail("port " + bit + " is declared twice");
          port_bits_.insert(bit);
          ports.push_back(bit);
        }
      }
      if (is(",")) ++at_;
      else break;
    }
    expect(";");
  }

  static std::vector<std::string> bits(const std::string& name, const Range& range) {
    if (!range.vector) return {name};
    std::vector<std::string> names;
    int step = range.msb >= range.lsb ? -1 : 1;
    for (int i = range.msb;; i += step) {
      names.push_back(name + "[" + std::to_string(i) + "]");
      if (i == range.lsb) break;
    }
    return names;
  }

  // One bit of a declared net
  std::string net() {
    std::string name = identifier("a net");
    auto range = ranges_.find(name);
    if (range == ranges_.end()) fail("net " + name + " is not declared");
    if (!is("[")) {
      if (range->second.vector) fail("net " + name + " is connected whole, not by bit");
      return name;
    }
    ++at_;
    int bit = number();
    expect("]");
    auto& declared = range->second;
    if (!declared.vector || bit < std::min(declared.msb, declared.lsb) || bit > std::max(declared.msb, declared.lsb))
      fail("bit " + std::to_string(bit) + " of " + name + " is not declared");
    return name + "[" + std::to_string(bit) + "]";
  }

  void assign() {
    ++at_;
    std::string left = net();
    expect("=");
    std::string right = net();
    expect(";");
    aliases_.emplace_back(left, right);
  }

  void instance() {
    Instance instance;
    instance.cell = identifier("a cell name");
    instance.name = identifier("an instance name");
    expect("(");
    while (!is(")")) {
      if (!is(".")) fail("instance " + instance.name + " is connected by position, not by pin name");
      ++at_;
      std::string pin = identifier("a pin name");
      expect("(");
      if (is(")")) {
        ++at_;
      } else {
        std::string connected = net();
        expect(")");
        if (instance.pins.count(pin)) fail("pin " + pin + " of " + instance.name + " is connected twice");
        instance.pins[pin] = connected;
      }
      if (is(",")) ++at_;
      else if (!is(")")) fail("instance " + instance.name + " has a pin list without its ')'");
    }
    ++at_;
    expect(";");
    for (auto& other : instances_)
      if (other.name == instance.name) fail("instance " + instance.name + " is given twice");
    instances_.push_back(instance);
  }

  // Each assign joins two names of one net, and the net takes a port's name
  GateNetlist fold() {
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> root = [&](const std::string& name) -> std::string {
      auto found = parent.find(name);
      if (found == parent.end() || found->second == name) return name;
      return found->second = root(found->second);
    };
    for (auto& [left, right] : aliases_) {
      std::string a = root(left), b = root(right);
      if (a == b) continue;
      if (port_bits_.count(a) && port_bits_.count(b))
        throw InputError("the mapped netlist joins ports " + a + " and " + b + " into one net");
      if (port_bits_.count(b)) std::swap(a, b);
      parent[b] = a;
    }
    GateNetlist netlist;
    netlist.inputs = inputs_;
    netlist.outputs = outputs_;
    for (auto& instance : instances_) {
      for (auto& [pin, name] : instance.pins) name = root(name);
      netlist.instances.push_back(instance);
    }
    return netlist;
  }

  std::vector<std::string> tokens_;
  std::string top_;
  size_t at_ = 0;
  std::map<std::string, Range> ranges_;
  std::set<std::string> port_bits_;
  std::vector<std::string> inputs_, outputs_;
  std::vector<Instance> instances_;
  std::vector<std::pair<std::string, std::string>> aliases_;
};

}  // namespace

GateNetlist read_gate_netlist(const std::string& verilog_text, const std::string& top) {
  return VerilogReader(verilog_tokens(verilog_text), top).read();
}

// LOGIC

namespace {

const CellLogic& logic_of(const Instance& instance, const std::map<std::string, CellLogic>& cells) {
  auto found = cells.find(instance.cell);
  if (found == cells.end()) throw InputError("instance " + instance.name + " is of cell " + instance.cell + ", which the library lacks");
  auto& cell = found->second;
  for (auto& [pin, net] : instance.pins)
    if (pin != cell.output && std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw InputError("instance " + instance.name + " connects pin " + pin + ", which " + cell.name + " lacks");
  for (auto& input : cell.inputs)
    if (!instance.pins.count(input)) throw InputError("input " + input + " of instance " + instance.name + " is open");
  return cell;
}

}  // namespace

std::map<std::string, int> evaluate(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                    unsigned vector) {
  std::map<std::string, int> levels;
  for (size_t i = 0; i < netlist.inputs.size(); ++i) levels[netlist.inputs[i]] = (vector >> i) & 1u;

  std::map<std::string, size_t> driver;
  for (size_t i = 0; i < netlist.instances.size(); ++i) {
    auto& instance = netlist.instances[i];
    auto& cell = logic_of(instance, cells);
    auto output = instance.pins.find(cell.output);
    if (output == instance.pins.end()) continue;
    if (levels.count(output->second)) throw InputError("instance " + instance.name + " drives input " + output->second);
    if (!driver.emplace(output->second, i).second)
      throw InputError("net " + output->second + " has two drivers");
  }

  // Depth first, a net on the stack being a loop
  std::set<std::string> visiting;
  std::function<int(const std::string&)> level_of = [&](const std::string& net) -> int {
    auto known = levels.find(net);
    if (known != levels.end()) return known->second;
    auto source = driver.find(net);
    if (source == driver.end()) throw InputError("net " + net + " has no driver");
    if (!visiting.insert(net).second) throw InputError("net " + net + " lies on a loop");
    auto& instance = netlist.instances[source->second];
    auto& cell = cells.at(instance.cell);
    unsigned index = 0;
    for (size_t i = 0; i < cell.inputs.size(); ++i) index |= static_cast<unsigned>(level_of(instance.pins.at(cell.inputs[i]))) << i;
    visiting.erase(net);
    return levels[net] = cell.truth_table.at(index);
  };
  for (auto& [net, index] : driver) level_of(net);
  for (auto& output : netlist.outputs) level_of(output);
  return levels;
}

// SENSITISATION

std::vector<SideVector> sensitising_vectors(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                            const PathEdges& path) {
  auto start = std::find(netlist.inputs.begin(), netlist.inputs.end(), path.start);
  if (start == netlist.inputs.end()) throw InputError("path start " + path.start + " is not an input of the netlist");
  if (std::find(netlist.outputs.begin(), netlist.outputs.end(), path.end) == netlist.outputs.end())
    throw InputError("path end " + path.end + " is not an output of the netlist");
  if (path.stages.empty()) throw InputError("the path from " + path.start + " has no stage");

  // Nets and edges along the path
  struct Step {
    const Instance* instance;
    std::string input_pin, output_pin;
    std::string input_net, output_net;
    bool input_rising, output_rising;
  };
  std::vector<Step> steps;
  std::string net = path.start;
  bool rising = path.start_rising;
  for (auto& stage : path.stages) {
    auto found = std::find_if(netlist.instances.begin(), netlist.instances.end(),
                              [&](const Instance& instance) { return instance.name == stage.instance; });
    if (found == netlist.instances.end()) throw InputError("path stage " + stage.instance + " is not in the netlist");
    auto& cell = logic_of(*found, cells);
    if (stage.output != cell.output) throw InputError("path stage " + stage.instance + " leaves by " + stage.output + ", not its output");
    auto input = found->pins.find(stage.input);
    if (input == found->pins.end() || stage.input == cell.output)
      throw InputError("path stage " + stage.instance + " enters by " + stage.input + ", which is not a connected input");
    if (input->second != net) throw InputError("path stage " + stage.instance + "/" + stage.input + " is not on net " + net);
    if (stage.input_rising != rising)
      throw InputError("path stage " + stage.instance + "/" + stage.input + " takes an edge other than its driver's");
    auto output = found->pins.find(cell.output);
    if (output == found->pins.end()) throw InputError("path stage " + stage.instance + " has its output open");
    steps.push_back({&*found, stage.input, cell.output, input->second, output->second, stage.input_rising, stage.output_rising});
    net = output->second;
    rising = stage.output_rising;
  }
  if (net != path.end) throw InputError("the path's last stage drives " + net + ", not " + path.end);
  if (rising != path.end_rising) throw InputError("the path's end takes an edge other than its last stage's");

  std::vector<size_t> others;
  size_t start_bit = start - netlist.inputs.begin();
  for (size_t i = 0; i < netlist.inputs.size(); ++i)
    if (i != start_bit) others.push_back(i);
  if (others.size() > 20) throw InputError("a search over " + std::to_string(others.size()) + " side inputs is too large");

  std::vector<SideVector> found;
  for (unsigned side = 0; side < (1u << others.size()); ++side) {
    unsigned vector = 0;
    for (size_t i = 0; i < others.size(); ++i) vector |= ((side >> i) & 1u) << others[i];
    unsigned low = vector, high = vector | (1u << start_bit);
    auto before = evaluate(netlist, cells, path.start_rising ? low : high);
    auto after = evaluate(netlist, cells, path.start_rising ? high : low);

    auto takes = [&](const std::string& net, bool rising) { return before.at(net) == !rising && after.at(net) == rising; };
    bool sensitised = true;
    for (auto& step : steps) {
      sensitised = sensitised && takes(step.input_net, step.input_rising) && takes(step.output_net, step.output_rising);
      for (auto& [pin, net] : step.instance->pins)
        if (pin != step.input_pin && pin != step.output_pin) sensitised = sensitised && before.at(net) == after.at(net);
      if (!sensitised) break;
    }
    if (!sensitised) continue;
    SideVector chosen;
    chosen.bits = side;
    for (size_t i : others) chosen.held[netlist.inputs[i]] = (vector >> i) & 1u;
    found.push_back(chosen);
  }
  return found;
}

std::vector<size_t> spanning_subset(size_t count, size_t most) {
  if (most < 2) throw InputError("a spanning subset needs room for at least two positions");
  std::vector<size_t> positions;
  if (count <= most) {
    for (size_t i = 0; i < count; ++i) positions.push_back(i);
    return positions;
  }
  for (size_t i = 0; i < most; ++i)
    positions.push_back(static_cast<size_t>(std::floor(static_cast<double>(i * (count - 1)) / (most - 1) + 0.5)));
  return positions;
}

}  // namespace nadir
