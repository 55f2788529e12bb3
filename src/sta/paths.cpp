#include "sta/paths.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>

#include "direct/direct.h"
#include "study/deck.h"
#include "util.h"

namespace nadir {

// OPENSTA REPORT

namespace {

const char* kNumber = R"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)";

double unit_scale(const std::string& number, const std::string& prefix, const std::string& line) {
  static const std::map<std::string, double> prefixes = {{"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                         {"u", 1e-6},  {"m", 1e-3},  {"", 1.0}};
  auto found = prefixes.find(prefix);
  if (found == prefixes.end()) throw InputError("the path report has a unit it does not know: " + trim(line));
  return (number.empty() ? 1.0 : parse_number(number, "a unit of the path report")) * found->second;
}

class ReportParser {
 public:
  explicit ReportParser(const std::string& text) : lines_(split_lines(text)) {}

  std::vector<ReportedPath> read() {
    static const std::regex time_unit(std::string(R"(^\s*time\s+()") + kNumber + R"()?([fpnum]?)s\s*$)");
    static const std::regex other_unit(R"(^\s*(capacitance|resistance|voltage|current|power|distance)\s+\S+\s*$)");
    std::vector<ReportedPath> paths;
    for (at_ = 0; at_ < lines_.size(); ++at_) {
      const std::string& line = lines_[at_];
      std::smatch found;
      if (trim(line).empty() || std::regex_match(line, other_unit)) continue;
      if (std::regex_match(line, found, time_unit)) {
        scale_ = unit_scale(found[1].str(), found[2].str(), line);
        continue;
      }
      if (starts_with(line, "Startpoint:")) {
        if (scale_ == 0) fail("a path comes before the time unit");
        paths.push_back(path());
        continue;
      }
      fail("a line outside any path");
    }
    if (scale_ == 0) throw InputError("the path report gives no time unit");
    if (paths.empty()) throw InputError("the path report holds no path");
    return paths;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    std::string line = at_ < lines_.size() ? "line " + std::to_string(at_ + 1) + " '" + trim(lines_[at_]) + "'" : "its end";
    throw InputError("the path report: " + what + " at " + line);
  }

  const std::string& next() {
    if (++at_ >= lines_.size()) fail("a path is cut short");
    return lines_[at_];
  }

  std::string port(const std::string& line, const std::string& label, const std::string& kind) {
    std::smatch found;
    std::regex form("^" + label + R"(: (\S+) \()" + kind + R"( port\)\s*$)");
    if (!std::regex_match(line, found, form)) fail(label + " of an " + kind + " port expected");
    return found[1].str();
  }

  void expect(const std::string& line, const std::regex& form, const std::string& what) {
    if (!std::regex_match(line, form)) fail(what + " expected");
  }

  ReportedPath path() {
    static const std::regex group(R"(^Path Group: unconstrained\s*$)");
    static const std::regex type(R"(^Path Type: max\s*$)");
    static const std::regex columns(R"(^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$)");
    static const std::regex dashes(R"(^-{20,}\s*$)");
    static const std::regex external(std::string(R"(^\s*)") + kNumber + R"(\s+()" + kNumber +
                                     R"()\s+[v^]\s+input external delay\s*$)");
    static const std::regex pin(std::string(R"(^\s*((?:)") + kNumber + R"(\s+){3,4})([v^])\s+(\S+)\s+\((\S+)\)\s*$)");
    static const std::regex arrival(std::string(R"(^\s*()") + kNumber + R"()\s+data arrival time\s*$)");
    static const std::regex unconstrained(R"(^\(Path is unconstrained\)\s*$)");

    ReportedPath path;
    path.start = port(lines_[at_], "Startpoint", "input");
    path.end = port(next(), "Endpoint", "output");
    expect(next(), group, "Path Group: unconstrained");
    expect(next(), type, "Path Type: max");
    if (!trim(next()).empty()) fail("a blank line expected");
    expect(next(), columns, "the columns Cap Slew Delay Time Description");
    expect(next(), dashes, "a rule");
    std::smatch found;
    if (!std::regex_match(next(), found, external)) fail("the input external delay expected");
    double external_at = parse_number(found[1].str(), "the path report") * scale_;

    while (true) {
      const std::string& line = next();
      if (std::regex_match(line, found, arrival)) {
        path.arrival = parse_number(found[1].str(), "the path report") * scale_;
        break;
      }
      if (!std::regex_match(line, found, pin)) fail("a pin line expected");
      std::istringstream numbers(found[1].str());
      std::vector<double> values;
      for (std::string word; numbers >> word;) values.push_back(parse_number(word, "the path report") * scale_);
      ReportPoint point;
      point.rising = found[2].str() == "^";
      point.pin = found[3].str();
      point.cell = found[4].str();
      point.arrival = values.back();
      point.slew = values[values.size() - 3];
      if (!path.points.empty() && point.arrival < path.points.back().arrival) fail("an arrival earlier than its driver's");
      path.points.push_back(point);
    }
    expect(next(), dashes, "a rule");
    expect(next(), unconstrained, "(Path is unconstrained)");

    if (path.points.size() < 2) fail("a path without its ports");
    auto& first = path.points.front();
    auto& last = path.points.back();
    if (first.pin != path.start || first.cell != "in") fail("a path whose first pin is not its start port");
    if (last.pin != path.end || last.cell != "out") fail("a path whose last pin is not its end port");
    if (first.arrival != external_at) fail("a start port whose arrival is not the input external delay");
    if (path.arrival != last.arrival) fail("a data arrival time other than the end port's");
    for (size_t i = 1; i + 1 < path.points.size(); ++i)
      if (path.points[i].cell == "in" || path.points[i].cell == "out") fail("a port inside a path");
    return path;
  }

  std::vector<std::string> lines_;
  size_t at_ = 0;
  double scale_ = 0;
};

std::pair<std::string, std::string> instance_pin(const std::string& name) {
  auto slash = name.rfind('/');
  if (slash == std::string::npos || slash == 0 || slash + 1 == name.size())
    throw InputError("the path pin " + name + " is not INSTANCE/PIN");
  return {name.substr(0, slash), name.substr(slash + 1)};
}

}  // namespace

std::vector<ReportedPath> parse_path_report(const std::string& text) { return ReportParser(text).read(); }

PathEdges path_edges(const ReportedPath& path) {
  PathEdges edges;
  edges.start = path.start;
  edges.start_rising = path.points.front().rising;
  edges.end = path.end;
  edges.end_rising = path.points.back().rising;
  size_t inner = path.points.size() - 2;
  if (inner == 0 || inner % 2 != 0)
    throw InputError("the path from " + path.start + " to " + path.end + " does not pair each input pin with an output");
  for (size_t i = 1; i + 1 < path.points.size(); i += 2) {
    auto [instance, input] = instance_pin(path.points[i].pin);
    auto [driver, output] = instance_pin(path.points[i + 1].pin);
    if (driver != instance)
      throw InputError("the path enters " + instance + " and leaves by " + path.points[i + 1].pin);
    edges.stages.push_back({instance, input, path.points[i].rising, output, path.points[i + 1].rising});
  }
  return edges;
}

std::vector<std::string> sta_complaints(const std::string& log) {
  static const std::regex complaint(R"(^\s*(Warning|Error)\b)", std::regex::icase);
  std::vector<std::string> lines;
  for (auto& line : split_lines(log))
    if (std::regex_search(line, complaint)) lines.push_back(trim(line));
  return lines;
}

// THE PATHS TIMED

PathSelection select_paths(const std::vector<ReportedPath>& report, const std::function<bool(size_t)>& true_path,
                           size_t wanted, size_t per_endpoint) {
  for (size_t i = 1; i < report.size(); ++i)
    if (report[i].delay() > report[i - 1].delay())
      throw InputError("the path report is not in order of delay: path " + std::to_string(i + 1) + " to " +
                       report[i].end + " is longer than path " + std::to_string(i));

  PathSelection selection;
  std::set<std::string> timed_ends;
  for (size_t i = 0; i < report.size() && selection.timed.size() < wanted; ++i) {
    if (timed_ends.count(report[i].end)) {
      ++selection.same_endpoint;
      continue;
    }
    if (true_path(i)) {
      selection.timed.push_back(i);
      timed_ends.insert(report[i].end);
    } else {
      selection.false_paths.push_back(i);
    }
  }
  if (selection.timed.size() < wanted) {
    selection.faults.push_back("only " + std::to_string(selection.timed.size()) + " of the " +
                               std::to_string(report.size()) +
                               " reported paths can be sensitised with distinct endpoints, fewer than " +
                               std::to_string(wanted) + ", so the check cannot run");
    return selection;
  }

  // Endpoints cut off by the report
  double last = report[selection.timed.back()].delay();
  std::map<std::string, std::vector<size_t>> by_end;
  for (size_t i = 0; i < report.size(); ++i) by_end[report[i].end].push_back(i);
  for (auto& [end, positions] : by_end) {
    if (timed_ends.count(end) || positions.size() < per_endpoint) continue;
    if (report[positions.back()].delay() >= last)
      selection.faults.push_back("the " + std::to_string(positions.size()) + " reported paths to " + end +
                                 " are none of them timed and none shorter than the last path timed, so a longer "
                                 "true path to it may lie beyond the report");
  }
  return selection;
}

DelaySpread delay_spread(const std::vector<double>& delays) {
  if (delays.empty()) throw InputError("a path has no delay to spread");
  DelaySpread spread;
  for (size_t i = 1; i < delays.size(); ++i) {
    if (delays[i] < delays[spread.fastest]) spread.fastest = i;
    if (delays[i] > delays[spread.slowest]) spread.slowest = i;
  }
  return spread;
}

// OPENSTA UNDER ONE SIDE VECTOR

namespace {

// The input vectors with the start low and high under a side vector, bit i
// being input i. A side vector that holds a level other than 0 or 1, misses an
// input or holds a net that is no input is an input error.
std::pair<unsigned, unsigned> start_vectors(const GateNetlist& netlist, const std::string& start,
                                            const SideVector& side) {
  auto at = std::find(netlist.inputs.begin(), netlist.inputs.end(), start);
  if (at == netlist.inputs.end()) throw InputError("start " + start + " is not an input of the netlist");
  unsigned low = 0;
  for (size_t i = 0; i < netlist.inputs.size(); ++i) {
    if (netlist.inputs[i] == start) continue;
    auto held = side.held.find(netlist.inputs[i]);
    if (held == side.held.end()) throw InputError("side vector " + std::to_string(side.bits) + " holds no level for input " + netlist.inputs[i]);
    if (held->second != 0 && held->second != 1)
      throw InputError("side vector " + std::to_string(side.bits) + " holds input " + netlist.inputs[i] + " at " +
                       std::to_string(held->second));
    low |= static_cast<unsigned>(held->second) << i;
  }
  if (side.held.size() + 1 != netlist.inputs.size())
    throw InputError("side vector " + std::to_string(side.bits) + " holds a net that is no input");
  return {low, low | (1u << (at - netlist.inputs.begin()))};
}

}  // namespace

VectorCase vector_case(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                       const PathEdges& path, const SideVector& side) {
  auto [low, high] = start_vectors(netlist, path.start, side);
  auto at_low = evaluate(netlist, cells, low);
  auto at_high = evaluate(netlist, cells, high);

  VectorCase result;
  result.held = side.held;
  for (auto& instance : netlist.instances) {
    auto cell = cells.find(instance.cell);
    if (cell == cells.end()) throw InputError("cell " + instance.cell + " of instance " + instance.name + " has no function");
    for (auto& input : cell->second.inputs) {
      auto& net = instance.pins.at(input);
      if (at_low.at(net) == at_high.at(net)) result.disabled.push_back({instance.name, input, cell->second.output});
    }
  }
  for (auto& stage : path.stages)
    if (std::find(result.disabled.begin(), result.disabled.end(),
                  VectorCase::Arc{stage.instance, stage.input, stage.output}) != result.disabled.end())
      throw InputError("side vector " + std::to_string(side.bits) + " holds the path's own pin " + stage.instance + "/" +
                       stage.input + " constant");
  return result;
}

namespace {

// A Tcl word in braces, for names such as a[0] that hold no brace
std::string braced(const std::string& word) {
  if (word.empty() || word.find_first_of("{}\\\n") != std::string::npos)
    throw InputError("the name '" + word + "' cannot be given to OpenSTA in braces");
  return "{" + word + "}";
}

std::string edge_name(bool rising) { return rising ? "rise" : "fall"; }

// A change's side vector as faults and titles name it, nothing when no input is held
std::string side_text(const SideVector& side) {
  return side.held.empty() ? "" : " under side vector " + std::to_string(side.bits);
}

// A change's end as faults name it
std::string change_text(const InputChange& change, const ChangeEnd& end) {
  return change.start + " " + edge_name(change.rising) + side_text(change.side) + " to " + end.end + " " +
         edge_name(end.rising);
}


// The variables that sta/adder_design.tcl reads
std::string design_tcl(const VectorRunFiles& files, double transition, double load) {
  std::ostringstream text;
  text << "set liberty " << braced(files.liberty) << "\n"
       << "set netlist " << braced(files.netlist) << "\n"
       << "set design " << braced(files.design) << "\n"
       << "set transition " << format_number(transition) << "\n"
       << "set load " << format_number(load) << "\n";
  return text.str();
}

}  // namespace

std::string vector_case_tcl(const VectorCase& vector, const PathEdges& path, const VectorRunFiles& files,
                            double transition, double load) {
  if (!(transition > 0) || !(load > 0)) throw InputError("a vector's OpenSTA run needs a positive transition and load");
  std::ostringstream text;
  text << design_tcl(files, transition, load) << "set start " << braced(path.start) << "\n"
       << "set start_edge " << edge_name(path.start_rising) << "\n"
       << "set end " << braced(path.end) << "\n"
       << "set end_edge " << edge_name(path.end_rising) << "\n"
       << "set held [list";
  for (auto& [input, level] : vector.held) text << " " << braced(input) << " " << level;
  text << "]\nset disabled [list";
  for (auto& arc : vector.disabled) text << " " << braced(arc.instance) << " " << braced(arc.from) << " " << braced(arc.to);
  text << "]\nsource " << braced(files.script) << "\n";
  return text.str();
}

bool same_route(const ReportedPath& one, const ReportedPath& other) {
  if (one.start != other.start || one.end != other.end || one.points.size() != other.points.size()) return false;
  for (size_t i = 0; i < one.points.size(); ++i)
    if (one.points[i].pin != other.points[i].pin || one.points[i].rising != other.points[i].rising) return false;
  return true;
}

bool within_path_bound(double error) { return std::fabs(error) <= kPathBound; }

double fine_path_step(const ReportedPath& path, double transition) {
  double least = transition;
  for (auto& point : path.points) {
    if (!(point.slew > 0)) throw InputError("the slew at " + point.pin + " is not positive");
    least = std::min(least, point.slew);
  }
  if (!(least > 0)) throw InputError("the input transition of the path to " + path.end + " is not positive");
  return least / kPathStepDivisor / 2;
}

double path_stop(double edge_at, double edge_length, double delay, double longest) {
  if (!(edge_at >= 0) || !(edge_length > 0) || !(delay > 0))
    throw InputError("a path's stop needs an edge from a time not before zero, a positive edge length and a positive delay");
  if (!(longest >= delay))
    throw InputError("a path of " + format_number(delay) + " s is longer than the longest reported, " +
                     format_number(longest) + " s");
  return edge_at + edge_length + longest + delay;
}

bool within_step_bound(double change) { return std::fabs(change) <= kPathStepBound; }

bool settled_at_rail(double level, double supply, bool rising) {
  double rail = rising ? supply : 0;
  return std::fabs(level - rail) <= kEndLevelBound * supply;
}

size_t worst_error(const std::vector<double>& errors) {
  if (errors.empty()) throw InputError("a path has no error to pick from");
  size_t worst = 0;
  for (size_t i = 0; i < errors.size(); ++i) {
    if (!std::isfinite(errors[i])) throw InputError("a path error is not a number");
    if (std::fabs(errors[i]) > std::fabs(errors[worst])) worst = i;
  }
  return worst;
}

// THE PATH DECK

std::string spice_node(const std::string& net) {
  std::string node = "n_";
  for (char c : net) node += std::isalnum(static_cast<unsigned char>(c)) || c == '_' ? c : '_';
  return node;
}

namespace {

std::string level_text(double volts) { return format_number(volts); }

// The PWL points of one edge from `from` to `to` volts, starting at `at`
std::string edge_points(const EdgeShape& shape, double at, double transition, double from, double to) {
  check_edge_shape(shape, "an input edge");
  std::string text;
  for (size_t i = 0; i < shape.shares.size(); ++i)
    text += " " + format_number(at + shape.times[i] * transition) + " " + level_text(from + shape.shares[i] * (to - from));
  return text;
}

}  // namespace

namespace {

// The SPICE node of each net, one name a net
class DeckNodes {
 public:
  std::string operator()(const std::string& net) {
    auto known = nodes_.find(net);
    if (known != nodes_.end()) return known->second;
    std::string node = spice_node(net);
    auto taken = nets_of_node_.emplace(node, net);
    if (!taken.second) throw InputError("nets " + taken.first->second + " and " + net + " share SPICE node " + node);
    return nodes_[net] = node;
  }
  bool has(const std::string& net) const { return nodes_.count(net) > 0; }

 private:
  std::map<std::string, std::string> nodes_;
  std::map<std::string, std::string> nets_of_node_;
};

// Every instance as an X line of the kit's subcircuit with its ports in
// subcircuit order, then the load on every output
void cell_elements(const GateNetlist& netlist, const std::map<std::string, CellPorts>& cells, const CellPins& pins,
                   double load, DeckNodes& node_of, std::vector<Fields>& elements) {
  for (auto& instance : netlist.instances) {
    auto cell = cells.find(instance.cell);
    if (cell == cells.end()) throw InputError("no subcircuit ports for cell " + instance.cell);
    std::string line = "x" + spice_node(instance.name).substr(2);
    for (auto& port : cell->second.ports) {
      auto connected = instance.pins.find(port);
      if (port == pins.supply) line += " vdd";
      else if (port == pins.ground) line += " vss";
      else if (connected != instance.pins.end()) line += " " + node_of(connected->second);
      else if (port == cell->second.output) line += " " + node_of(instance.name + "/" + port);
      else throw InputError("input " + port + " of instance " + instance.name + " is open");
    }
    for (auto& [pin, net] : instance.pins)
      if (std::find(cell->second.ports.begin(), cell->second.ports.end(), pin) == cell->second.ports.end())
        throw InputError("instance " + instance.name + " connects pin " + pin + ", which subcircuit " + instance.cell + " lacks");
    elements.push_back({{"ELEMENT", line + " " + instance.cell}});
  }
  for (auto& output : netlist.outputs)
    elements.push_back({{"ELEMENT", "c_" + node_of(output).substr(2) + " " + node_of(output) + " 0 " + format_number(load)}});
}

std::string source_name(const std::string& node) { return "v_" + node.substr(2); }

// The template fields of every deck of the adder
Fields adder_fields(const AdderDeck& deck, double stop) {
  return {{"TITLE", deck.title},
          {"HEADER", deck.header_path},
          {"NETLIST", deck.netlist_path},
          {"VDD", format_number(deck.supply)},
          {"STEP", format_number(deck.step)},
          {"STOP", format_number(stop)}};
}

}  // namespace

std::vector<std::string> path_deck(const std::string& template_text, const PathDeck& deck, const GateNetlist& netlist,
                                   const std::map<std::string, CellPorts>& cells, const CellPins& pins) {
  if (!(deck.supply > 0) || !(deck.transition > 0) || !(deck.load > 0) || !(deck.step > 0) || !(deck.edge_at > 0) ||
      !(deck.stop > deck.edge_at + deck.edge_length(deck.start_rising)))
    throw InputError("a path deck needs a positive supply, transition, load, step and edge time, and a stop after the edge");

  DeckNodes node_of;
  std::vector<Fields> elements;
  auto element = [&](const std::string& line) { elements.push_back({{"ELEMENT", line}}); };

  // Inputs
  bool started = false;
  for (auto& input : netlist.inputs) {
    std::string name = source_name(node_of(input)) + " " + node_of(input) + " 0 ";
    if (input == deck.start) {
      double from = deck.start_rising ? 0 : deck.supply, to = deck.supply - from;
      element(name + "pwl(0 " + level_text(from) +
              edge_points(deck.start_rising ? deck.rise : deck.fall, deck.edge_at, deck.transition, from, to) + ")");
      started = true;
      continue;
    }
    auto held = deck.held.find(input);
    if (held == deck.held.end()) throw InputError("the path deck holds no level for input " + input);
    element(name + "dc " + level_text(held->second * deck.supply));
  }
  if (!started) throw InputError("the path deck's start " + deck.start + " is not an input");
  if (deck.held.size() + 1 != netlist.inputs.size()) throw InputError("the path deck holds a level for a net that is no input");

  cell_elements(netlist, cells, pins, deck.load, node_of, elements);
  if (!node_of.has(deck.end) || std::find(netlist.outputs.begin(), netlist.outputs.end(), deck.end) == netlist.outputs.end())
    throw InputError("the path deck's end " + deck.end + " is not an output");

  Fields fields = adder_fields(deck, deck.stop);
  fields.insert({
      {"HALF", format_number(deck.supply / 2)},
      {"START", node_of(deck.start)},
      {"START_EDGE", deck.start_rising ? "rise" : "fall"},
      {"END", node_of(deck.end)},
      {"END_EDGE", deck.end_rising ? "rise" : "fall"},
  });
  return fill_template(template_text, fields, elements, "the path deck");
}

// SINGLE-INPUT CHANGES

std::vector<InputChange> input_changes(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                       size_t side_vectors) {
  size_t count = netlist.inputs.size();
  if (count < 2 || count > 16) throw InputError("single-input changes need 2 to 16 inputs");
  if (side_vectors < 2) throw InputError("single-input changes need at least two side vectors");
  std::vector<InputChange> changes;
  for (size_t s = 0; s < count; ++s) {
    for (size_t position : spanning_subset(size_t{1} << (count - 1), side_vectors)) {
      std::map<std::string, int> held;
      for (size_t i = 0, bit = 0; i < count; ++i)
        if (i != s) held[netlist.inputs[i]] = (position >> bit++) & 1;
      auto pair = change_pair(netlist, cells, netlist.inputs[s], held);
      changes.insert(changes.end(), pair.begin(), pair.end());
    }
  }
  return changes;
}

std::vector<InputChange> change_pair(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                     const std::string& start, const std::map<std::string, int>& held) {
  if (netlist.inputs.empty() || netlist.inputs.size() > 16) throw InputError("a change pair needs 1 to 16 inputs");
  SideVector side;
  side.held = held;
  unsigned bit = 0;
  for (auto& input : netlist.inputs) {
    if (input == start) continue;
    auto level = held.find(input);
    if (level != held.end() && level->second == 1) side.bits |= 1u << bit;
    ++bit;
  }
  auto [low, high] = start_vectors(netlist, start, side);
  auto at_low = evaluate(netlist, cells, low);
  auto at_high = evaluate(netlist, cells, high);
  std::vector<InputChange> pair;
  for (bool rising : {true, false}) {
    InputChange change{start, rising, side, {}};
    for (auto& output : netlist.outputs)
      if (at_low.at(output) != at_high.at(output)) {
        ChangeEnd end;
        end.end = output;
        end.rising = (rising ? at_high : at_low).at(output) == 1;
        change.ends.push_back(end);
      }
    pair.push_back(change);
  }
  return pair;
}

std::string changes_tcl(const std::vector<InputChange>& changes, const std::vector<VectorCase>& cases,
                        const VectorRunFiles& files, double transition, double load) {
  if (!(transition > 0) || !(load > 0)) throw InputError("the changes' OpenSTA run needs a positive transition and load");
  if (cases.size() != changes.size()) throw InputError("the changes' OpenSTA run needs one case a change");
  std::ostringstream text;
  text << design_tcl(files, transition, load) << "set cases [list";
  for (size_t k = 0; k < changes.size(); ++k)
    for (auto& end : changes[k].ends) {
      text << " \\\n  [list " << braced(changes[k].start) << " " << edge_name(changes[k].rising) << " " << braced(end.end)
           << " " << edge_name(end.rising) << " [list";
      for (auto& [input, level] : cases[k].held) text << " " << braced(input) << " " << level;
      text << "] [list";
      for (auto& arc : cases[k].disabled) text << " " << braced(arc.instance) << " " << braced(arc.from) << " " << braced(arc.to);
      text << "]]";
    }
  text << "]\nsource " << braced(files.script) << "\n";
  return text.str();
}

std::vector<ReportedPath> parse_case_reports(const std::string& text, size_t count) {
  static const std::regex marker(R"(^nadir case (\d+)\s*$)");
  auto lines = split_lines(text);
  std::string units;
  std::vector<std::string> chunks;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::smatch found;
    if (std::regex_match(lines[i], found, marker)) {
      if (std::stoul(found[1].str()) != chunks.size())
        throw InputError("the case reports: case " + found[1].str() + " where case " + std::to_string(chunks.size()) +
                         " was due, at line " + std::to_string(i + 1));
      chunks.emplace_back();
      continue;
    }
    (chunks.empty() ? units : chunks.back()) += lines[i] + "\n";
  }
  if (chunks.size() != count)
    throw InputError("the case reports hold " + std::to_string(chunks.size()) + " cases, not " + std::to_string(count));
  std::vector<ReportedPath> paths;
  for (size_t k = 0; k < chunks.size(); ++k) {
    std::vector<ReportedPath> found;
    try {
      found = parse_path_report(units + chunks[k]);
    } catch (const InputError& error) {
      throw InputError("case " + std::to_string(k) + ": " + error.what());
    }
    if (found.size() != 1)
      throw InputError("case " + std::to_string(k) + " holds " + std::to_string(found.size()) + " paths, not one");
    paths.push_back(found.front());
  }
  // The units alone must parse, so that nothing but units comes before the first case
  static const std::regex unit_line(R"(^\s*(time|capacitance|resistance|voltage|current|power|distance)\s+\S+\s*$)");
  for (auto& line : split_lines(units))
    if (!trim(line).empty() && !std::regex_match(line, unit_line))
      throw InputError("the case reports: a line before the first case that is not a unit: '" + trim(line) + "'");
  return paths;
}

std::string off_change_pin(const ReportedPath& path, const GateNetlist& netlist,
                           const std::map<std::string, CellLogic>& cells, const InputChange& change) {
  auto [low, high] = start_vectors(netlist, change.start, change.side);
  auto before = evaluate(netlist, cells, change.rising ? low : high);
  auto after = evaluate(netlist, cells, change.rising ? high : low);
  // Each pin's net: a port's own name, an instance pin's net from the netlist
  std::map<std::string, std::string> net_of;
  for (auto& instance : netlist.instances)
    for (auto& [pin, net] : instance.pins) net_of[instance.name + "/" + pin] = net;
  for (auto& point : path.points) {
    auto net = net_of.count(point.pin) ? net_of.at(point.pin) : point.pin;
    if (!before.count(net) || !after.count(net)) return point.pin;
    if (before.at(net) == after.at(net) || (after.at(net) == 1) != point.rising) return point.pin;
  }
  return "";
}

double change_window_start(size_t k, double transition, double window) { return transition + k * window; }

std::vector<std::string> change_deck(const std::string& template_text, const ChangeDeck& deck,
                                     const std::vector<InputChange>& changes, const GateNetlist& netlist,
                                     const std::map<std::string, CellPorts>& cells, const CellPins& pins) {
  double edge = std::max(deck.edge_length(true), deck.edge_length(false));
  if (!(deck.supply > 0) || !(deck.transition > 0) || !(deck.load > 0) || !(deck.step > 0) || !(deck.window > edge))
    throw InputError("a change deck needs a positive supply, transition, load and step, and a window longer than its edges");
  if (changes.size() != 2 || !changes[0].rising || changes[1].rising || changes[0].start != changes[1].start ||
      changes[0].side.held != changes[1].side.held)
    throw InputError("a change deck needs one start rising and then falling under one side vector");
  const std::string& start = changes.front().start;
  const auto& held = changes.front().side.held;
  if (std::find(netlist.inputs.begin(), netlist.inputs.end(), start) == netlist.inputs.end())
    throw InputError("the change deck's start " + start + " is not an input");
  if (held.size() + 1 != netlist.inputs.size()) throw InputError("the change deck holds a level for a net that is no input");

  DeckNodes node_of;
  std::vector<Fields> elements;
  // The run goes on ten steps past the last window, so that its end level is read inside the run
  double stop = change_window_start(2, deck.transition, deck.window) + 10 * deck.step;

  // The start rises and falls back, each edge at the start of its window; every other input holds its level
  for (auto& input : netlist.inputs) {
    std::string line = source_name(node_of(input)) + " " + node_of(input) + " 0 ";
    if (input == start) {
      line += "pwl(0 0";
      for (size_t k = 0; k < 2; ++k)
        line += edge_points(k == 0 ? deck.rise : deck.fall, change_window_start(k, deck.transition, deck.window),
                            deck.transition, k == 0 ? 0 : deck.supply, k == 0 ? deck.supply : 0);
      line += ")";
    } else {
      auto level = held.find(input);
      if (level == held.end()) throw InputError("the change deck holds no level for input " + input);
      line += "dc " + level_text(level->second * deck.supply);
    }
    elements.push_back({{"ELEMENT", line}});
  }
  cell_elements(netlist, cells, pins, deck.load, node_of, elements);

  std::vector<Fields> measures;
  auto measure = [&](const std::string& line) { measures.push_back({{"MEASURE", line}}); };
  std::string half = format_number(deck.supply / 2);
  for (size_t k = 0; k < 2; ++k) {
    double from = change_window_start(k, deck.transition, deck.window), to = from + deck.window;
    std::string span = " from=" + format_number(from) + " to=" + format_number(to);
    std::string name = "c" + std::to_string(k);
    measure("meas tran " + name + "_in when v(" + node_of(start) + ")=" + half + " " + edge_name(changes[k].rising) +
            "=1" + span);
    for (size_t j = 0; j < changes[k].ends.size(); ++j) {
      auto& end = changes[k].ends[j];
      if (std::find(netlist.outputs.begin(), netlist.outputs.end(), end.end) == netlist.outputs.end())
        throw InputError("the change deck's end " + end.end + " is not an output");
      std::string v = "v(" + node_of(end.end) + ")", e = name + "e" + std::to_string(j);
      measure("meas tran " + e + "_out when " + v + "=" + half + " " + edge_name(end.rising) + "=last" + span);
      measure("meas tran " + e + "_before find " + v + " at=" + format_number(from));
      measure("meas tran " + e + "_after find " + v + " at=" + format_number(to));
    }
  }

  return fill_template_lists(template_text, adder_fields(deck, stop), {{"ELEMENT", elements}, {"MEASURE", measures}}, "the change deck");
}

double change_step(const std::vector<InputChange>& changes, double transition) {
  double step = fine_path_step(ReportedPath{}, transition);
  for (auto& change : changes)
    for (auto& end : change.ends) step = std::min(step, fine_path_step(end.opensta, transition));
  return step;
}

ChangeIndex worst_change(const std::vector<InputChange>& changes) {
  std::optional<ChangeIndex> worst;
  for (size_t k = 0; k < changes.size(); ++k)
    for (size_t j = 0; j < changes[k].ends.size(); ++j) {
      double error = changes[k].ends[j].error;
      if (!std::isfinite(error)) throw InputError("a change's error is not a number");
      if (!worst || std::fabs(error) > std::fabs(changes[worst->change].ends[worst->end].error)) worst = {k, j};
    }
  if (!worst) throw InputError("no change has an end to pick from");
  return *worst;
}

// THE CHECK

double middle_of_span(double low, double high) {
  if (!(low > 0) || !(high > low)) throw InputError("a span needs 0 < low < high");
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", std::sqrt(low * high));
  return std::strtod(text, nullptr);
}

// THE CARRY SWEEP

std::vector<double> interval_middles(const std::vector<double>& axis) {
  if (axis.size() < 2) throw InputError("an axis of " + std::to_string(axis.size()) + " values has no interval");
  std::vector<double> middles;
  for (size_t i = 1; i < axis.size(); ++i) {
    double middle = middle_of_span(axis[i - 1], axis[i]);
    if (!(middle > axis[i - 1] && middle < axis[i]))
      throw InputError("the interval from " + format_number(axis[i - 1]) + " to " + format_number(axis[i]) +
                       " has no middle to four figures");
    middles.push_back(middle);
  }
  return middles;
}

std::vector<SweepPoint> sweep_points(const std::vector<double>& transitions, const std::vector<double>& loads,
                                     double load) {
  if (!(load > 0)) throw InputError("a sweep needs a positive load");
  auto transition_middles = interval_middles(transitions);
  std::vector<SweepPoint> points;
  for (double transition : transition_middles) points.push_back({transition, load});
  for (double middle : interval_middles(loads)) points.push_back({transition_middles.front(), middle});
  return points;
}

double sweep_window(const std::vector<InputChange>& changes, double edge_length) {
  if (!(edge_length > 0)) throw InputError("a sweep window needs a positive edge length");
  double longest = 0;
  for (auto& change : changes) {
    if (change.ends.empty()) throw InputError("the change of " + change.start + " in a sweep flips no output");
    for (auto& end : change.ends) {
      if (end.opensta.points.empty()) throw InputError("the end " + end.end + " of a sweep has no OpenSTA path");
      longest = std::max(longest, end.opensta.delay() + end.opensta.points.back().slew);
    }
  }
  return edge_length + kChangeWindowPaths * longest;
}

SweepIndex worst_sweep(const std::vector<SweepRun>& runs) {
  auto error_at = [&](const SweepIndex& index) {
    return runs[index.run].changes[index.at.change].ends[index.at.end].error;
  };
  std::optional<SweepIndex> worst;
  for (size_t r = 0; r < runs.size(); ++r) {
    if (std::all_of(runs[r].changes.begin(), runs[r].changes.end(),
                    [](const InputChange& change) { return change.ends.empty(); }))
      continue;
    SweepIndex here{r, worst_change(runs[r].changes)};
    if (!worst || std::fabs(error_at(here)) > std::fabs(error_at(*worst))) worst = here;
  }
  if (!worst) throw InputError("no sweep point has an end to pick from");
  return *worst;
}

// THE FAN-OUT-OF-FOUR CHAIN

GateNetlist read_chain_netlist(const std::string& path) {
  if (!file_exists(path)) throw InputError("there is no chain netlist " + path);
  GateNetlist netlist;
  try {
    netlist = read_gate_netlist(read_file(path), kChainDesign);
  } catch (const InputError& error) {
    throw InputError(path + ": " + error.what());
  }
  if (netlist.inputs != std::vector<std::string>{kChainStart} || netlist.outputs != std::vector<std::string>{kChainEnd})
    throw InputError(path + ": module " + kChainDesign + " must have the one input " + kChainStart +
                     " and the one output " + kChainEnd);
  return netlist;
}

std::vector<SweepPoint> chain_points(const std::vector<double>& transitions, double middle_transition, double load) {
  if (transitions.empty()) throw InputError("the chain needs a transition axis");
  if (!(load > 0) || !(transitions.front() > 0)) throw InputError("the chain needs a positive load and first transition");
  if (!(middle_transition > transitions.front()))
    throw InputError("the chain's middle transition " + format_number(middle_transition) +
                     " s is not above the axis's first, " + format_number(transitions.front()) + " s");
  return {{transitions.front(), load}, {middle_transition, load}};
}

namespace {

double unit_of(const LibertyGroup& library, const std::string& path, const std::string& name, const std::string& base) {
  std::string text;
  if (name == "capacitive_load_unit") {
    auto* unit = library.find(name);
    if (unit && unit->complex && unit->values.size() == 2) text = unit->values[0] + lower(unit->values[1]);
  } else {
    text = lower(library.simple(name).value_or(""));
  }
  std::regex form(std::string("^(") + kNumber + ")([fpnum]?)" + base + "$");
  std::smatch found;
  if (!std::regex_match(text, found, form)) throw InputError(path + ": " + name + " is missing or not in " + base);
  return unit_scale(found[1].str(), found[2].str(), text);
}

enum class DeckKind { path, change, sweep, chain };

struct DeckRun {
  size_t corner = 0;
  size_t path = 0;    // or the first change of a change deck, or the run of a sweep or chain deck
  size_t vector = 0;
  std::string folder;
  double cost = 0;  // time steps, for the order of the jobs
  DeckKind kind = DeckKind::path;
};

struct DeckResult {
  double delay = 0;
  double end_level = 0;
};

DeckResult read_deck_result(const std::string& folder, int status) {
  std::string log = folder + "/deck.log";
  if (status != 0) throw InputError("ngspice -b " + folder + "/deck.sp exited with " + std::to_string(status));
  auto measures = parse_direct_output(read_file(log), folder + "/deck.sp");
  return {measures.required("path_delay"), measures.required("end_level")};
}

std::string percent(double share) {
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f %%", 100 * share);
  return text;
}

// The longest decks go first, so that the last worker does not end alone on one
std::vector<int> run_decks(const std::vector<DeckRun>& decks, int workers) {
  std::vector<size_t> order(decks.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return decks[a].cost > decks[b].cost; });
  std::vector<Job> jobs;
  for (size_t i : order)
    jobs.push_back({{"/bin/sh", "-c", "cd \"$0\" && exec ngspice -b deck.sp", decks[i].folder}, decks[i].folder + "/deck.log"});
  auto ordered = run_jobs(jobs, workers);
  std::vector<int> status(decks.size());
  for (size_t j = 0; j < order.size(); ++j) status[order[j]] = ordered[j];
  return status;
}

// OpenSTA on one script, its log beside it; `where` names the run in a complaint
std::string sta_output(const std::string& script, const std::string& log, const std::string& where) {
  auto sta = run_process({"sta", "-no_splash", "-no_init", "-exit", absolute_path(script)}, "");
  write_file_atomic(log, sta.output);
  if (sta.status == 126 || sta.status == 127) throw InputError("sta could not be started; is OpenSTA on the PATH?");
  if (sta.status != 0) throw InputError("sta exited with " + std::to_string(sta.status) + ", log " + log);
  auto complaints = sta_complaints(sta.output);
  if (!complaints.empty()) throw InputError("sta at " + where + ": " + complaints.front());
  return sta.output;
}

std::vector<ReportedPath> sta_paths(const std::string& script, const std::string& log, const std::string& where) {
  return parse_path_report(sta_output(script, log, where));
}

// One deck runs the rise and the fall of one start input under one side
// vector: changes `first` and `first` + 1 in input_changes' order. The first
// change of every pair that flips an output, in order; a pair that flips none
// has no deck.
std::vector<size_t> change_pairs(const std::vector<InputChange>& changes) {
  std::vector<size_t> pairs;
  for (size_t k = 0; k + 1 < changes.size(); k += 2)
    if (!changes[k].ends.empty() || !changes[k + 1].ends.empty()) pairs.push_back(k);
  return pairs;
}

// The delays and levels of one change deck, into its changes' ends. A measure
// that ngspice did not print is a fault of its change, and so is an end level
// off its rail.
std::vector<std::string> read_change_deck(const std::string& folder, int status, double supply,
                                          std::vector<InputChange>& changes, size_t first, bool coarse) {
  std::vector<std::string> faults;
  if (status != 0) return {"ngspice -b " + folder + "/deck.sp exited with " + std::to_string(status)};
  Measures measures;
  try {
    measures = parse_direct_output(read_file(folder + "/deck.log"), folder + "/deck.sp");
  } catch (const InputError& error) {
    return {error.what()};
  }
  for (size_t i = 0; i < 2; ++i) {
    auto& change = changes[first + i];
    std::string name = "c" + std::to_string(i);
    for (size_t j = 0; j < change.ends.size(); ++j) {
      auto& end = change.ends[j];
      std::string e = name + "e" + std::to_string(j);
      std::string where = change_text(change, end) + ": ";
      try {
        double delay = measures.required(e + "_out") - measures.required(name + "_in");
        if (coarse) {
          end.coarse = delay;
          continue;
        }
        end.delay = delay;
        end.before = measures.required(e + "_before");
        end.after = measures.required(e + "_after");
        if (!(delay > 0)) faults.push_back(where + "ngspice gives a delay of " + format_number(delay) + " s");
        if (!settled_at_rail(end.before, supply, !end.rising))
          faults.push_back(where + "the end stands at " + format_number(end.before) + " V as the start's edge begins");
        if (!settled_at_rail(end.after, supply, end.rising))
          faults.push_back(where + "the end stands at " + format_number(end.after) + " V at the window's end");
      } catch (const InputError& error) {
        faults.push_back(where + error.what());
      }
    }
  }
  return faults;
}

// The largest move of a delay of changes `first` and `first` + 1 at twice the step, coarse over fine less one
double largest_move(const std::vector<InputChange>& changes, size_t first) {
  double largest = 0;
  for (size_t k = first; k < first + 2; ++k)
    for (auto& end : changes[k].ends) {
      double move = end.coarse / end.delay - 1;
      if (std::fabs(move) > std::fabs(largest)) largest = move;
    }
  return largest;
}

// The runs of one change pair over points: the carry sweep's or the chain's
struct PointPart {
  std::string name;
  std::vector<SweepRun>& runs;
  SweepIndex& worst;
  std::optional<size_t>& coarse;
  double& step_change;
  std::vector<std::string>& faults;
};

PointPart point_part(CornerPaths& corner, DeckKind kind) {
  if (kind == DeckKind::chain)
    return {"chain", corner.chain, corner.chain_worst, corner.chain_coarse, corner.chain_step_change, corner.chain_faults};
  return {"sweep", corner.sweep, corner.sweep_worst, corner.sweep_coarse, corner.sweep_step_change, corner.sweep_faults};
}

// A point as faults name it
std::string point_text(const PointPart& part, const SweepPoint& point) {
  return part.name + " at " + format_number(point.transition) + " s and " + format_number(point.load) + " F";
}

// Everything a corner's decks of one netlist need
struct CornerDecks {
  std::string name;
  std::string design;  // the netlist's top module
  double supply = 0;
  std::string header;
  std::string liberty;       // absolute
  std::string netlist_path;  // absolute
  std::map<std::string, CellLogic> logic;
  double time_unit = 1;         // s
  double capacitance_unit = 1;  // F
  LibertyView view;             // for the driver waveform at each transition
  GateNetlist netlist;
  std::map<std::string, CellPorts> ports;
  std::string folder;
};

}  // namespace

std::vector<CornerPaths> run_paths(const PathsSetting& setting) {
  Kit kit = load_kit("kits", setting.kit_name);
  auto corners = load_liberty_corners(setting.limits);
  std::string cells_path = absolute_path(kit.cells.netlist);
  std::string cells_text = read_file(cells_path);
  std::string deck_template = read_template(setting.decks_dir + "/direct/path.sp");
  if (!file_exists(setting.script)) throw InputError("there is no file " + setting.script);
  std::string script = absolute_path(setting.script);
  if (!file_exists(setting.vector_script)) throw InputError("there is no file " + setting.vector_script);
  std::string vector_script = absolute_path(setting.vector_script);
  if (!file_exists(setting.changes_script)) throw InputError("there is no file " + setting.changes_script);
  std::string changes_script = absolute_path(setting.changes_script);
  std::string change_template = read_template(setting.decks_dir + "/direct/changes.sp");

  std::vector<CornerPaths> results;
  std::vector<CornerDecks> contexts;
  std::vector<DeckRun> fine_runs;

  // The corner's circuit, which every deck of the adder at it shares
  auto adder_deck = [&](AdderDeck& deck, const CornerDecks& context, double transition, double load, double step) {
    deck.header_path = context.header;
    deck.netlist_path = cells_path;
    deck.supply = context.supply;
    deck.transition = transition;
    deck.load = load;
    deck.step = step;
    auto driver = view_driver_edges(context.view, deck.transition, context.liberty);
    deck.rise = driver.rise;
    deck.fall = driver.fall;
  };

  auto path_deck_for = [&](const CornerPaths& corner_paths, const CornerDecks& context, const PathRun& run,
                           const SideVector& side, double step) {
    auto edges = path_edges(run.reported);
    PathDeck deck;
    adder_deck(deck, context, corner_paths.transition, corner_paths.load, step);
    deck.start = edges.start;
    deck.start_rising = edges.start_rising;
    deck.end = edges.end;
    deck.end_rising = edges.end_rising;
    deck.held = side.held;
    deck.edge_at = corner_paths.transition;
    deck.stop = path_stop(deck.edge_at, deck.edge_length(deck.start_rising), run.reported.delay(), corner_paths.longest);
    deck.title = context.design + " at " + context.name + ", " + edges.start + " " + edge_name(edges.start_rising) + " to " +
                 edges.end + " " + edge_name(edges.end_rising) + ", side vector " + std::to_string(side.bits) +
                 ", step " + format_number(step) + " s";
    return std::pair{path_deck(deck_template, deck, context.netlist, context.ports, kit.cells), deck.stop / step};
  };

  // The deck of one pair of changes at a transition and load, at its fine step
  // times `factor`, in `folder`, or beside it with _coarse when the factor is not 1
  struct ChangeRun {
    std::vector<std::string> lines;
    std::string folder;
    double step = 0;
    double cost = 0;
  };
  auto change_deck_for = [&](const CornerDecks& context, const std::vector<InputChange>& changes, double transition,
                             double load, double window, double factor, const std::string& folder) {
    ChangeRun run;
    run.step = factor * change_step(changes, transition);
    ChangeDeck deck;
    adder_deck(deck, context, transition, load, run.step);
    deck.title = context.design + " at " + context.name + ", " + changes.front().start + " rising and falling" +
                 side_text(changes.front().side) + ", transition " + format_number(transition) + " s, load " +
                 format_number(load) + " F, step " + format_number(run.step) + " s";
    deck.window = window;
    run.lines = change_deck(change_template, deck, changes, context.netlist, context.ports, kit.cells);
    run.folder = folder + (factor == 1 ? "" : "_coarse");
    run.cost = 2 * deck.window / deck.step;
    return run;
  };

  // The pair of changes from `first` at the corner's transition and load
  auto pair_deck_for = [&](const CornerPaths& corner_paths, const CornerDecks& context, size_t first, double factor) {
    std::vector<InputChange> changes(corner_paths.changes.begin() + first, corner_paths.changes.begin() + first + 2);
    std::string folder = context.folder + "/changes/" + spice_node(changes.front().start) + "_side" +
                         std::to_string(changes.front().side.bits);
    return change_deck_for(context, changes, corner_paths.transition, corner_paths.load, corner_paths.change_window,
                           factor, folder);
  };

  auto point_folder = [](const CornerDecks& context, const PointPart& part, size_t point) {
    return context.folder + "/" + part.name + "/point" + std::to_string(point + 1);
  };

  // One change pair at each point, in one OpenSTA run and one change deck a point
  auto time_points = [&](CornerPaths& corner_paths, const CornerDecks& context, DeckKind kind,
                         const std::vector<InputChange>& pair, const std::vector<SweepPoint>& points) {
    auto part = point_part(corner_paths, kind);
    std::vector<VectorCase> cases;
    size_t ends = 0;
    for (auto& change : pair) {
      cases.push_back(vector_case(context.netlist, context.logic, PathEdges{change.start, change.rising, "", false, {}},
                                  change.side));
      ends += change.ends.size();
    }
    for (size_t i = 0; i < points.size(); ++i) {
      SweepRun run{points[i], pair};
      std::string folder = point_folder(context, part, i);
      make_dirs(folder);
      write_file_atomic(folder + "/opensta.tcl",
                        changes_tcl(run.changes, cases,
                                    {context.liberty, context.netlist_path, context.design, changes_script},
                                    run.point.transition / context.time_unit, run.point.load / context.capacitance_unit));
      auto found = parse_case_reports(sta_output(folder + "/opensta.tcl", folder + "/opensta.log",
                                                 context.name + ", " + part.name + " point " + std::to_string(i + 1)),
                                      ends);
      size_t at = 0;
      for (auto& change : run.changes)
        for (auto& end : change.ends) {
          end.opensta = found[at++];
          auto off = off_change_pin(end.opensta, context.netlist, context.logic, change);
          if (!off.empty())
            part.faults.push_back(point_text(part, run.point) + ": " + change_text(change, end) +
                                  ": OpenSTA's path passes " + off + " with an edge that the change does not give it");
        }
      // Every output that the pair flips is an end, and OpenSTA's slowest path
      // to it under the change's case is its last edge, so the longest of these
      // covers every edge that reaches an output. An end is read at its rail,
      // which it reaches about one output slew after its 50 % crossing, and at
      // the heaviest loads that slew is as long as the delay, so it is added.
      auto edges = view_driver_edges(context.view, run.point.transition, context.liberty);
      run.window = sweep_window(run.changes, edges.longest_edge(run.point.transition));
      auto deck = change_deck_for(context, run.changes, run.point.transition, run.point.load, run.window, 1, folder);
      run.step = deck.step;
      write_direct_deck(kit, deck.lines, deck.folder);
      fine_runs.push_back({results.size(), part.runs.size(), 0, deck.folder, deck.cost, kind});
      part.runs.push_back(run);
    }
  };

  // The chain's netlist and cells, the same at every corner
  auto chain_netlist = read_chain_netlist(setting.chain_netlist);
  std::string chain_path = absolute_path(setting.chain_netlist);
  std::vector<CornerDecks> chain_contexts;


  for (auto& name : setting.corners) {
    auto corner = std::find_if(corners.begin(), corners.end(), [&](const LibertyCorner& c) { return c.name == name; });
    if (corner == corners.end()) throw InputError("corner " + name + " is not in " + setting.limits);

    // Library and netlist
    std::string liberty = setting.libraries.at(name), netlist_path = setting.netlists.at(name);
    if (!file_exists(liberty)) throw InputError("there is no file " + liberty);
    if (!file_exists(netlist_path)) throw InputError("there is no mapped netlist " + netlist_path + "; run nadir map-corners");
    auto library = parse_liberty(read_file(liberty), liberty);
    auto logic = liberty_cell_logic(library, liberty);
    auto spans = common_table_spans(library, liberty);
    double time_unit = unit_of(library, liberty, "time_unit", "s");
    double capacitance_unit = unit_of(library, liberty, "capacitive_load_unit", "f");
    CornerDecks context;
    context.name = name;
    context.design = "adder4";
    context.supply = corner->vdd;
    context.liberty = absolute_path(liberty);
    context.netlist_path = absolute_path(netlist_path);
    context.logic = logic;
    context.view = read_liberty_view(read_file(liberty), liberty);
    context.time_unit = time_unit;
    context.capacitance_unit = capacitance_unit;
    context.netlist = read_gate_netlist(read_file(netlist_path), context.design);
    for (auto& instance : context.netlist.instances)
      if (!context.ports.count(instance.cell))
        context.ports[instance.cell] = read_cell_ports(cells_text, instance.cell, kit.cells);

    CornerPaths corner_paths;
    corner_paths.corner = name;
    corner_paths.transition = middle_of_span(spans.transition.low * time_unit, spans.transition.high * time_unit);
    corner_paths.load = middle_of_span(spans.load.low * capacitance_unit, spans.load.high * capacitance_unit);

    // OpenSTA
    context.folder = setting.work_dir + "/" + name;
    make_dirs(context.folder);
    context.header = absolute_path(write_header_file(kit.header(name, corner->process, corner->vdd, corner->temperature),
                                                     context.folder + "/header.spice"));
    std::ostringstream run_script;
    run_script << "set liberty {" << absolute_path(liberty) << "}\n"
               << "set netlist {" << absolute_path(netlist_path) << "}\n"
               << "set transition " << format_number(corner_paths.transition / time_unit) << "\n"
               << "set load " << format_number(corner_paths.load / capacitance_unit) << "\n"
               << "set path_count " << kReportedPaths << "\n"
               << "set endpoint_path_count " << kPathsPerEndpoint << "\n"
               << "source {" << script << "}\n";
    write_file_atomic(context.folder + "/run.tcl", run_script.str());
    auto reported = sta_paths(context.folder + "/run.tcl", context.folder + "/sta.log", name);
    if (reported.size() > kReportedPaths)
      throw InputError("sta reported " + std::to_string(reported.size()) + " paths at " + name + ", more than asked for");
    corner_paths.reported = reported.size();
    corner_paths.longest = reported.front().delay();

    // The paths timed
    std::map<size_t, std::vector<SideVector>> sides;
    auto true_path = [&](size_t i) {
      sides[i] = sensitising_vectors(context.netlist, logic, path_edges(reported[i]));
      return !sides[i].empty();
    };
    auto selection = select_paths(reported, true_path, kTimedPaths, kPathsPerEndpoint);
    for (size_t i : selection.false_paths) corner_paths.false_paths.push_back(reported[i]);
    corner_paths.same_endpoint = selection.same_endpoint;
    corner_paths.faults = selection.faults;

    // Fine decks, one a side vector
    for (size_t i : selection.timed) {
      PathRun run;
      run.reported = reported[i];
      run.sensitising = sides.at(i).size();
      run.step = fine_path_step(run.reported, corner_paths.transition);
      for (size_t position : spanning_subset(run.sensitising, kMostSideVectors)) {
        VectorRun vector;
        vector.side = sides.at(i)[position];
        std::string folder = context.folder + "/path" + std::to_string(corner_paths.paths.size() + 1) + "/side" +
                             std::to_string(vector.side.bits);
        auto [lines, cost] = path_deck_for(corner_paths, context, run, vector.side, run.step);
        write_direct_deck(kit, lines, folder);
        fine_runs.push_back({results.size(), corner_paths.paths.size(), run.vectors.size(), folder, cost});
        run.vectors.push_back(vector);
      }
      corner_paths.paths.push_back(run);
    }

    // Every single-input change, timed in OpenSTA under its case in one run
    corner_paths.changes = input_changes(context.netlist, logic, kChangeSideVectors);
    std::vector<VectorCase> cases;
    size_t ends = 0;
    for (auto& change : corner_paths.changes) {
      cases.push_back(vector_case(context.netlist, logic, PathEdges{change.start, change.rising, "", false, {}}, change.side));
      ends += change.ends.size();
    }
    std::string changes_folder = context.folder + "/changes";
    make_dirs(changes_folder);
    write_file_atomic(changes_folder + "/opensta.tcl",
                      changes_tcl(corner_paths.changes, cases,
                                  {context.liberty, context.netlist_path, context.design, changes_script},
                                  corner_paths.transition / time_unit, corner_paths.load / capacitance_unit));
    auto change_paths = parse_case_reports(
        sta_output(changes_folder + "/opensta.tcl", changes_folder + "/opensta.log", name + ", single-input changes"),
        ends);
    size_t at = 0;
    for (auto& change : corner_paths.changes)
      for (auto& end : change.ends) {
        end.opensta = change_paths[at++];
        auto off = off_change_pin(end.opensta, context.netlist, logic, change);
        if (!off.empty())
          corner_paths.change_faults.push_back(change_text(change, end) + ": OpenSTA's path passes " + off +
                                               " with an edge that the change does not give it");
      }
    corner_paths.change_window =
        view_driver_edges(context.view, corner_paths.transition, context.liberty).longest_edge(corner_paths.transition) +
        kChangeWindowPaths * corner_paths.longest;

    // One deck a start input and side vector
    for (size_t first : change_pairs(corner_paths.changes)) {
      auto run = pair_deck_for(corner_paths, context, first, 1);
      write_direct_deck(kit, run.lines, run.folder);
      fine_runs.push_back({results.size(), first, 0, run.folder, run.cost, DeckKind::change});
      corner_paths.change_steps.low =
          corner_paths.change_steps.low == 0 ? run.step : std::min(corner_paths.change_steps.low, run.step);
      corner_paths.change_steps.high = std::max(corner_paths.change_steps.high, run.step);
    }

    // The carry sweep
    auto axes = common_table_axes(library, liberty);
    for (auto& value : axes.transition) value *= time_unit;
    for (auto& value : axes.load) value *= capacitance_unit;
    time_points(corner_paths, context, DeckKind::sweep, change_pair(context.netlist, logic, kSweepStart, kSweepSide),
                sweep_points(axes.transition, axes.load, corner_paths.load));

    // The fan-out-of-four chain, its input's rise and fall with nothing held
    CornerDecks chain_context = context;
    chain_context.design = kChainDesign;
    chain_context.netlist = chain_netlist;
    chain_context.netlist_path = chain_path;
    for (auto& instance : chain_netlist.instances)
      if (!chain_context.ports.count(instance.cell))
        chain_context.ports[instance.cell] = read_cell_ports(cells_text, instance.cell, kit.cells);
    time_points(corner_paths, chain_context, DeckKind::chain, change_pair(chain_netlist, logic, kChainStart, {}),
                chain_points(axes.transition, corner_paths.transition, corner_paths.load));

    results.push_back(corner_paths);
    contexts.push_back(context);
    chain_contexts.push_back(chain_context);
  }

  // NGSPICE, EVERY SIDE VECTOR AT THE FINE STEP, AND EVERY CHANGE DECK
  auto fine_status = run_decks(fine_runs, setting.workers);
  for (size_t j = 0; j < fine_runs.size(); ++j) {
    auto& deck_run = fine_runs[j];
    if (deck_run.kind == DeckKind::sweep || deck_run.kind == DeckKind::chain) {
      auto part = point_part(results[deck_run.corner], deck_run.kind);
      auto& run = part.runs[deck_run.path];
      for (auto& fault : read_change_deck(deck_run.folder, fine_status[j], contexts[deck_run.corner].supply,
                                          run.changes, 0, false))
        part.faults.push_back(point_text(part, run.point) + ": " + fault);
      continue;
    }
    if (deck_run.kind == DeckKind::change) {
      auto& corner = results[deck_run.corner];
      auto faults = read_change_deck(deck_run.folder, fine_status[j], contexts[deck_run.corner].supply, corner.changes,
                                     deck_run.path, false);
      corner.change_faults.insert(corner.change_faults.end(), faults.begin(), faults.end());
      continue;
    }
    auto& run = results[deck_run.corner].paths[deck_run.path];
    auto& vector = run.vectors[deck_run.vector];
    double supply = contexts[deck_run.corner].supply;
    try {
      auto fine = read_deck_result(deck_run.folder, fine_status[j]);
      vector.delay = fine.delay;
      vector.end_level = fine.end_level;
      if (!settled_at_rail(fine.end_level, supply, run.reported.points.back().rising))
        run.faults.push_back("side vector " + std::to_string(vector.side.bits) + ": the end output stands at " +
                             format_number(fine.end_level) + " V at the stop time");
      if (!(fine.delay > 0))
        run.faults.push_back("side vector " + std::to_string(vector.side.bits) + ": ngspice gives a delay of " +
                             format_number(fine.delay) + " s");
    } catch (const InputError& error) {
      run.faults.push_back(error.what());
    }
  }

  // OpenSTA under each simulated vector's case, against that vector's ngspice delay
  for (size_t c = 0; c < results.size(); ++c)
    for (size_t p = 0; p < results[c].paths.size(); ++p) {
      auto& run = results[c].paths[p];
      if (!run.faults.empty()) continue;
      auto& context = contexts[c];
      auto edges = path_edges(run.reported);
      std::vector<double> errors;
      for (auto& vector : run.vectors) {
        std::string folder = context.folder + "/path" + std::to_string(p + 1) + "/side" + std::to_string(vector.side.bits);
        auto tcl = vector_case_tcl(vector_case(context.netlist, context.logic, edges, vector.side), edges,
                                   {context.liberty, context.netlist_path, context.design, vector_script},
                                   results[c].transition / context.time_unit, results[c].load / context.capacitance_unit);
        write_file_atomic(folder + "/opensta.tcl", tcl);
        std::string where = "side vector " + std::to_string(vector.side.bits) + ": ";
        auto paths = sta_paths(folder + "/opensta.tcl", folder + "/opensta.log",
                               context.name + ", side vector " + std::to_string(vector.side.bits));
        if (paths.size() != 1)
          throw InputError("sta gave " + std::to_string(paths.size()) + " paths for one vector, log " + folder + "/opensta.log");
        vector.opensta = paths.front();
        vector.error = vector.opensta.delay() / vector.delay - 1;
        errors.push_back(vector.error);
        if (!same_route(vector.opensta, run.reported))
          run.faults.push_back(where + "OpenSTA times another route than the reported path under the vector's case");
        if (!within_path_bound(vector.error))
          run.faults.push_back(where + "OpenSTA under the vector's case misses its ngspice delay by " +
                               percent(vector.error) + ", more than " + format_number(100 * kPathBound) + " %");
      }
      run.worst = worst_error(errors);
    }

  // One end's error, and a fault line after `prefix` when it misses; false
  // for an end that has no ngspice delay
  auto judge_end = [](const InputChange& change, ChangeEnd& end, const std::string& prefix,
                      std::vector<std::string>& faults) {
    if (!(end.delay > 0)) return false;
    end.error = end.opensta.delay() / end.delay - 1;
    if (!within_path_bound(end.error))
      faults.push_back(prefix + change_text(change, end) + ": OpenSTA misses ngspice by " + percent(end.error) +
                       ", more than " + format_number(100 * kPathBound) + " %");
    return true;
  };

  // Each change's OpenSTA delay against its ngspice delay; the deck of the
  // farthest error runs again at twice the step
  std::vector<DeckRun> coarse_runs;
  for (size_t c = 0; c < results.size(); ++c) {
    auto& corner = results[c];
    bool timed = !corner.changes.empty();
    for (auto& change : corner.changes)
      for (auto& end : change.ends)
        if (!judge_end(change, end, "", corner.change_faults)) timed = false;
    if (!timed) continue;
    corner.change_worst = worst_change(corner.changes);
    size_t first = corner.change_worst.change - corner.change_worst.change % 2;
    auto run = pair_deck_for(corner, contexts[c], first, 2);
    write_direct_deck(kit, run.lines, run.folder);
    coarse_runs.push_back({c, first, 0, run.folder, run.cost, DeckKind::change});
    corner.coarse_group = first;
  }

  // The same for the sweep and the chain, each its farthest error over every point and end
  for (size_t c = 0; c < results.size(); ++c)
    for (DeckKind kind : {DeckKind::sweep, DeckKind::chain}) {
      auto part = point_part(results[c], kind);
      auto& context = kind == DeckKind::chain ? chain_contexts[c] : contexts[c];
      bool timed = !part.runs.empty();
      for (auto& run : part.runs)
        for (auto& change : run.changes)
          for (auto& end : change.ends)
            if (!judge_end(change, end, point_text(part, run.point) + ": ", part.faults)) timed = false;
      if (!timed) continue;
      part.worst = worst_sweep(part.runs);
      auto& run = part.runs[part.worst.run];
      auto deck = change_deck_for(context, run.changes, run.point.transition, run.point.load, run.window, 2,
                                  point_folder(context, part, part.worst.run));
      write_direct_deck(kit, deck.lines, deck.folder);
      coarse_runs.push_back({c, part.worst.run, 0, deck.folder, deck.cost, kind});
      part.coarse = part.worst.run;
    }

  // The slowest side vector again at the coarse step
  for (size_t c = 0; c < results.size(); ++c)
    for (size_t p = 0; p < results[c].paths.size(); ++p) {
      auto& run = results[c].paths[p];
      if (run.vectors.empty() || std::any_of(run.vectors.begin(), run.vectors.end(),
                                              [](const VectorRun& vector) { return !(vector.delay > 0); }))
        continue;
      std::vector<double> delays;
      for (auto& vector : run.vectors) delays.push_back(vector.delay);
      run.spread = delay_spread(delays);
      run.ngspice = run.vectors[run.spread.slowest].delay;
      run.graph_error = run.reported.delay() / run.ngspice - 1;
      std::string folder = contexts[c].folder + "/path" + std::to_string(p + 1) + "/coarse";
      auto [lines, cost] = path_deck_for(results[c], contexts[c], run, run.vectors[run.spread.slowest].side, 2 * run.step);
      write_direct_deck(kit, lines, folder);
      coarse_runs.push_back({c, p, run.spread.slowest, folder, cost});
    }
  auto coarse_status = run_decks(coarse_runs, setting.workers);
  for (size_t j = 0; j < coarse_runs.size(); ++j) {
    if (coarse_runs[j].kind == DeckKind::sweep || coarse_runs[j].kind == DeckKind::chain) {
      auto part = point_part(results[coarse_runs[j].corner], coarse_runs[j].kind);
      auto& run = part.runs[coarse_runs[j].path];
      auto faults = read_change_deck(coarse_runs[j].folder, coarse_status[j], contexts[coarse_runs[j].corner].supply,
                                     run.changes, 0, true);
      for (auto& fault : faults) part.faults.push_back(point_text(part, run.point) + ": " + fault);
      if (!faults.empty()) continue;
      part.step_change = largest_move(run.changes, 0);
      if (!within_step_bound(part.step_change))
        part.faults.push_back(point_text(part, run.point) + ": halving the step of the changes of " +
                              run.changes.front().start + " moves a delay by " + percent(part.step_change) +
                              ", more than " + format_number(100 * kPathStepBound) + " %");
      continue;
    }
    if (coarse_runs[j].kind == DeckKind::change) {
      auto& corner = results[coarse_runs[j].corner];
      size_t first = coarse_runs[j].path;
      auto faults = read_change_deck(coarse_runs[j].folder, coarse_status[j], contexts[coarse_runs[j].corner].supply,
                                     corner.changes, first, true);
      corner.change_faults.insert(corner.change_faults.end(), faults.begin(), faults.end());
      if (!faults.empty()) continue;
      corner.change_step_change = largest_move(corner.changes, first);
      if (!within_step_bound(corner.change_step_change))
        corner.change_faults.push_back("halving the step of the changes of " + corner.changes[first].start +
                                       " under side vector " + std::to_string(corner.changes[first].side.bits) +
                                       " moves a delay by " + percent(corner.change_step_change) + ", more than " +
                                       format_number(100 * kPathStepBound) + " %");
      continue;
    }
    auto& run = results[coarse_runs[j].corner].paths[coarse_runs[j].path];
    try {
      run.ngspice_coarse = read_deck_result(coarse_runs[j].folder, coarse_status[j]).delay;
      run.step_change = run.ngspice_coarse / run.ngspice - 1;
      if (!within_step_bound(run.step_change))
        run.faults.push_back("halving the step moves the slowest delay by " + percent(run.step_change) +
                             ", more than " + format_number(100 * kPathStepBound) + " %");
    } catch (const InputError& error) {
      run.faults.push_back(error.what());
    }
  }

  // Every timed end of every change, one line a case in the order of the OpenSTA run
  for (size_t c = 0; c < results.size(); ++c) {
    std::ostringstream table;
    table << "case,start,start_edge,side_vector,end,end_edge,ngspice_s,opensta_s,error\n";
    size_t number = 0;
    for (auto& change : results[c].changes)
      for (auto& end : change.ends)
        table << number++ << "," << change.start << "," << edge_name(change.rising) << "," << change.side.bits << ","
              << end.end << "," << edge_name(end.rising) << "," << format_number(end.delay) << ","
              << format_number(end.opensta.delay()) << "," << format_number(end.error) << "\n";
    write_file_atomic(contexts[c].folder + "/changes/changes.csv", table.str());
  }

  // Every end of the sweep and of the chain, one line a point and end
  for (size_t c = 0; c < results.size(); ++c)
    for (DeckKind kind : {DeckKind::sweep, DeckKind::chain}) {
      auto part = point_part(results[c], kind);
      std::ostringstream table;
      table << "transition_s,load_f,start,start_edge,end,end_edge,ngspice_s,opensta_s,error\n";
      for (auto& run : part.runs)
        for (auto& change : run.changes)
          for (auto& end : change.ends)
            table << format_number(run.point.transition) << "," << format_number(run.point.load) << "," << change.start
                  << "," << edge_name(change.rising) << "," << end.end << "," << edge_name(end.rising) << ","
                  << format_number(end.delay) << "," << format_number(end.opensta.delay()) << ","
                  << format_number(end.error) << "\n";
      write_file_atomic(contexts[c].folder + "/" + part.name + "/" + part.name + ".csv", table.str());
    }
  return results;
}

}  // namespace nadir
