#include "study/cells.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "direct/direct.h"
#include "extract/transfer.h"
#include "spice/session.h"
#include "study/deck.h"
#include "toml_file.h"
#include "util.h"

namespace nadir {

namespace {

constexpr int kSweepSteps = 2000;

std::string node_of(const CellPorts& cell, const CellPins& pins, const std::string& port) {
  if (port == pins.supply) return "vdd";
  if (port == pins.ground) return "vss";
  if (port == cell.output) return "out";
  return "in_" + lower(port);
}


std::string arc_supply_key(const Arc& arc, double supply) { return arc.key() + "/" + supply_key(supply); }

void add_transfer(std::vector<Row>& rows, const std::string& key, const Transfer& transfer) {
  const std::pair<const char*, const Figure*> figures[] = {
      {"vil", &transfer.vil}, {"vih", &transfer.vih}, {"vol", &transfer.vol}, {"voh", &transfer.voh},
      {"vm", &transfer.vm},   {"nml", &transfer.nml}, {"nmh", &transfer.nmh}, {"nm", &transfer.nm}};
  for (auto& [name, figure] : figures) rows.push_back({"cells", key, name, *figure, "V"});
  rows.push_back({"cells", key, "gain_peak", transfer.gain_peak, "V/V"});
}


// Line of a cell's .subckt card, or the line count when there is none.
size_t find_subckt(const std::vector<std::string>& lines, const std::string& cell) {
  for (size_t i = 0; i < lines.size(); ++i) {
    std::istringstream words(lines[i]);
    std::string card, name;
    words >> card >> name;
    if (lower(card) == ".subckt" && name == cell) return i;
  }
  return lines.size();
}

}  // namespace

CellPorts read_cell_ports(const std::string& netlist_text, const std::string& cell, const CellPins& pins) {
  auto lines = split_lines(netlist_text);
  size_t i = find_subckt(lines, cell);
  if (i == lines.size()) throw InputError("cell " + cell + " is not in the netlist");
  std::istringstream words(lines[i]);
  std::string card, name;
  words >> card >> name;
  CellPorts ports;
  ports.name = cell;
  std::string word;
  auto take = [&](std::istringstream& stream) {
    while (stream >> word) {
      if (word.find('=') != std::string::npos) return false;
      ports.ports.push_back(word);
    }
    return true;
  };
  bool more = take(words);
  for (size_t j = i + 1; more && j < lines.size() && starts_with(trim(lines[j]), "+"); ++j) {
    std::istringstream next(trim(lines[j]).substr(1));
    more = take(next);
  }
  for (auto& port : ports.ports) {
    if (port == pins.supply || port == pins.ground) continue;
    bool is_output = false;
    for (auto& output : pins.outputs) is_output = is_output || port == output;
    if (is_output) {
      if (!ports.output.empty()) throw InputError("cell " + cell + " has more than one output");
      ports.output = port;
    } else {
      ports.inputs.push_back(port);
    }
  }
  if (ports.output.empty()) throw InputError("cell " + cell + " has no output among the kit's output names");
  if (ports.inputs.empty()) throw InputError("cell " + cell + " has no inputs");
  return ports;
}

std::vector<std::string> internal_nets(const std::string& netlist_text, const CellPorts& cell) {
  std::set<std::string> ports;
  for (auto& port : cell.ports) ports.insert(lower(port));

  // Continuation lines join their card first
  std::vector<std::string> cards;
  for (auto& line : split_lines(subckt_text(netlist_text, cell.name))) {
    if (starts_with(line, "+")) {
      if (cards.empty()) throw InputError("cell " + cell.name + " opens with a continuation line");
      cards.back() += " " + line.substr(1);
    } else {
      cards.push_back(line);
    }
  }

  std::vector<std::string> nets;
  for (auto& card : cards) {
    std::istringstream line(card);
    std::vector<std::string> words;
    for (std::string word; line >> word && word.find('=') == std::string::npos;) words.push_back(word);
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(card[0])));
    if (kind == '.') continue;
    size_t count = 0;
    if (kind == 'm' && words.size() >= 6) count = 4;
    if (kind == 'x' && words.size() >= 3) count = words.size() - 2;
    if (std::string("rcld").find(kind) != std::string::npos && words.size() >= 3) count = 2;
    if (count == 0) throw InputError("cell " + cell.name + ": cannot read the nets of the card '" + card + "'");
    for (size_t i = 1; i <= count; ++i) {
      std::string net = lower(words[i]);
      if (ports.count(net) || net == "0" || net == "gnd") continue;
      if (std::find(nets.begin(), nets.end(), net) == nets.end()) nets.push_back(net);
    }
  }
  return nets;
}

Fields cell_fields(const CellPorts& cell, const CellPins& pins, const std::string& header,
                   const std::string& netlist, double supply) {
  std::string ports;
  for (auto& port : cell.ports) ports += (ports.empty() ? "" : " ") + node_of(cell, pins, port);
  return {{"CELL", cell.name}, {"HEADER", header}, {"NETLIST", netlist}, {"PORTS", ports},
          {"VDD", format_number(supply)}};
}

CellPorts ports_from_file(const Kit& kit, const std::string& netlist_path, const std::string& cell) {
  return read_cell_ports(read_file(netlist_path), cell, kit.cells);
}

std::string subckt_text(const std::string& netlist_text, const std::string& cell) {
  auto lines = split_lines(netlist_text);
  size_t i = find_subckt(lines, cell);
  if (i == lines.size()) throw InputError("cell " + cell + " is not in the netlist");
  std::string text;
  for (size_t j = i; j < lines.size(); ++j) {
    std::istringstream line(lines[j]);
    std::string word, folded;
    line >> word;
    if (lower(word) == ".ends") return text;
    if (word.empty() || word[0] == '*') continue;
    folded = word;
    while (line >> word) folded += " " + word;
    text += folded + "\n";
  }
  throw InputError("cell " + cell + " has no .ends in the netlist");
}

void load_cell_deck(const Kit& kit, const CellPorts& cell, const std::string& template_path, const Fields& fields) {
  auto& session = Session::get();
  session.load_osdi(kit.osdi);
  std::vector<Fields> pins;
  for (auto& input : cell.inputs) pins.push_back({{"PIN", lower(input)}});
  session.load_deck(fill_template(read_template(template_path), fields, pins, template_path));
  std::string saves = "save v(out) v(vdd)";
  for (auto& input : cell.inputs) saves += " v(in_" + lower(input) + ")";
  session.command(saves);
}

TruthTable read_truth_table(const CellPorts& cell, double vdd) {
  auto& session = Session::get();
  TruthTable table(size_t{1} << cell.inputs.size());
  session.set_dc("vdd", vdd);
  for (size_t vector = 0; vector < table.size(); ++vector) {
    std::string where = cell.name + " truth table row " + std::to_string(vector);
    try {
      for (size_t i = 0; i < cell.inputs.size(); ++i)
        session.set_dc("v_" + lower(cell.inputs[i]), ((vector >> i) & 1) * vdd);
      Table op = session.analyse("op", 1);
      for (size_t i = 0; i < cell.inputs.size(); ++i)
        expect_constant(op.column("in_" + lower(cell.inputs[i])), ((vector >> i) & 1) * vdd, "input");
      double out = op.column("out").front();
      if (out > 0.9 * vdd) table[vector] = 1;
      else if (out < 0.1 * vdd) table[vector] = 0;
      else throw PointError("output settles at " + format_number(out) + " V, not within 10 % of a rail");
      session.command("destroy all");
    } catch (const PointError& error) {
      throw PointError(where + ": " + error.what());
    }
  }
  return table;
}

std::string Arc::key() const {
  std::string state;
  for (auto& [pin_name, level] : side) state += (state.empty() ? "" : "&") + pin_name + "=" + std::to_string(level);
  return cell + "/" + pin + "/" + (state.empty() ? "-" : state);
}

std::vector<Arc> discover_arcs(const CellPorts& cell, const TruthTable& table) {
  size_t inputs = cell.inputs.size();
  if (table.size() != (size_t{1} << inputs))
    throw InputError("truth table of " + cell.name + " has " + std::to_string(table.size()) + " rows");
  std::vector<Arc> arcs;
  for (size_t pin = 0; pin < inputs; ++pin) {
    for (size_t vector = 0; vector < table.size(); ++vector) {
      if (vector & (size_t{1} << pin)) continue;
      size_t raised = vector | (size_t{1} << pin);
      if (table[vector] == table[raised]) continue;
      Arc arc;
      arc.cell = cell.name;
      arc.pin = cell.inputs[pin];
      arc.inverting = table[vector] == 1;
      for (size_t other = 0; other < inputs; ++other)
        if (other != pin) arc.side[cell.inputs[other]] = (vector >> other) & 1;
      arcs.push_back(arc);
    }
  }
  return arcs;
}

CellStudy load_cell_study(const std::string& path, const std::string& sample) {
  toml::table table = read_toml(path);
  CellStudy study;
  auto* cells = table["cells"].as_array();
  auto* supplies = table["sample"][sample]["supplies"].as_array();
  if (!cells || !supplies) throw InputError(path + ": needs cells and sample." + sample + ".supplies");
  for (auto& cell : *cells) {
    auto name = cell.value<std::string>();
    if (!name) throw InputError(path + ": a cell name is not a string");
    study.cells.push_back(*name);
  }
  for (auto& supply : *supplies) {
    auto value = supply.value<double>();
    if (!value || *value <= 0) throw InputError(path + ": a supply is not a positive number");
    study.supplies.push_back(*value);
  }
  return study;
}

std::string supply_key(double supply) { return "vdd" + format_number(supply); }

std::vector<Row> run_cells_session(const Kit& kit, const std::string& cell_name, const std::vector<double>& supplies,
                                   const std::string& header_path, const std::string& netlist_path,
                                   const std::string& decks_dir, std::vector<Arc>& arcs) {
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  auto& session = Session::get();
  load_cell_deck(kit, cell, decks_dir + "/cells.sp", cell_fields(cell, kit.cells, header_path, netlist_path, kit.vdd));

  auto set_level = [&](const std::string& pin, double volts) { session.set_dc("v_" + lower(pin), volts); };
  auto set_supply = [&](double volts) { session.set_dc("vdd", volts); };

  auto table = read_truth_table(cell, kit.vdd);
  arcs = discover_arcs(cell, table);

  // TRANSFER CURVES
  std::vector<Row> rows;
  std::map<std::string, std::map<double, bool>> functional;
  std::map<double, std::vector<std::pair<std::string, Figure>>> margins;
  for (double supply : supplies) {
    set_supply(supply);
    for (auto& arc : arcs) {
      std::string key = arc_supply_key(arc, supply);
      try {
        for (auto& [pin, level] : arc.side) set_level(pin, level * supply);
        auto expect_held = [&](const Table& table) {
          expect_constant(table.column("vdd"), supply, "supply node");
          for (auto& [pin, level] : arc.side)
            expect_constant(table.column("in_" + lower(pin)), level * supply, "side input");
        };
        Table sweep = session.analyse("dc v_" + lower(arc.pin) + " 0 " + format_number(supply) + " " +
                                          format_number(supply / kSweepSteps),
                                      kSweepSteps + 1);
        const auto& vin = sweep.sweep();
        const auto& vout = sweep.column("out");
        if (std::fabs(vin.front()) > 1e-12 || std::fabs(vin.back() - supply) > 1e-9)
          throw PointError("input sweep runs from " + format_number(vin.front()) + " to " + format_number(vin.back()));
        expect_held(sweep);
        session.command("destroy all");
        auto transfer = extract_transfer(vin, vout, arc.inverting);

        // Steepest intervals again at a tenth of the step
        auto fine_sweep = [&](const SweepRange& range) {
          Table fine = session.analyse("dc v_" + lower(arc.pin) + " " + format_number(range.from) + " " +
                                           format_number(range.to) + " " + format_number(range.step),
                                       range.points);
          expect_held(fine);
          SweepVectors vectors{fine.sweep(), fine.column("out")};
          session.command("destroy all");
          return vectors;
        };
        if (transfer.gain_peak.present())
          transfer.gain_peak = resolved_peak_gain(*transfer.gain_peak.value, refined_peak_gain(vin, vout, fine_sweep));

        add_transfer(rows, key, transfer);
        functional[arc.key()][supply] = transfer.functional;
        margins[supply].emplace_back(arc.key(), transfer.nm);
      } catch (const PointError& error) {
        throw PointError(key + ": " + error.what());
      }
    }
  }

  // DERIVED FIGURES
  std::vector<std::pair<std::string, Figure>> lowest;
  for (auto& arc : arcs) {
    auto figure = lowest_functional_supply(functional[arc.key()]);
    rows.push_back({"cells", arc.key(), "lowest_supply", figure, "V"});
    lowest.emplace_back(arc.key(), figure);
  }
  for (double supply : supplies)
    rows.push_back({"cells", cell.name + "/" + supply_key(supply), "nm_worst", worst_margin(margins[supply]), "V"});
  rows.push_back({"cells", cell.name, "lowest_supply", worst_supply(lowest), "V"});
  return rows;
}

std::vector<Row> run_cells_direct(const Kit& kit, const std::string& cell_name, const std::vector<Arc>& arcs,
                                  const std::vector<double>& supplies, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir,
                                  const std::string& work_dir) {
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  std::string text = read_template(decks_dir + "/direct/cells.sp");
  std::vector<Row> rows;
  int index = 0;
  for (auto& arc : arcs) {
    for (double supply : supplies) {
      auto fields = cell_fields(cell, kit.cells, header_path, netlist_path, supply);
      fields["INPUT"] = lower(arc.pin);
      fields["SIDE"] = arc.key();
      fields["STEP"] = format_number(supply / kSweepSteps);
      fields["FINE_STEP"] = format_number(supply / kSweepSteps / kFineDivision);
      fields["TARGET"] = arc.inverting ? "-1" : "1";
      fields["LAST"] = std::to_string(kSweepSteps);
      fields["BEFORE_LAST"] = std::to_string(kSweepSteps - 1);
      std::vector<Fields> pins;
      for (auto& input : cell.inputs) {
        double level = input == arc.pin ? 0.0 : arc.side.at(input) * supply;
        pins.push_back({{"PIN", lower(input)}, {"LEVEL", format_number(level)}});
      }
      auto deck = fill_template(text, fields, pins, "direct cell deck");
      auto measures = run_direct_deck(kit, deck, work_dir + "/arc" + std::to_string(index) + "_" + supply_key(supply));

      // Fine sweep around the coarse peak sample
      std::string key = arc_supply_key(arc, supply);
      auto range = range_around(measures.required("v_peak"), supply / kSweepSteps, supply);
      try {
        expect_fine_sweep(range, static_cast<size_t>(std::lround(measures.required("fine_points"))),
                          measures.required("fine_first"), measures.required("fine_last"));
      } catch (const PointError& error) {
        throw InputError("direct deck of " + key + ": " + error.what());
      }

      Transfer transfer;
      transfer.gain_peak = resolved_peak_gain(measures.required("gain_coarse"), measures.required("gain_peak"));
      int crossings = static_cast<int>(std::lround(measures.required("crossings")));
      // The pair rule reads the coarse peak, as the session's extraction does
      std::string fault = pair_fault(measures.required("g_first"), measures.required("g_last"),
                                     measures.required("gain_coarse"), crossings);
      if (!fault.empty()) {
        for (auto* figure : {&transfer.vil, &transfer.vih, &transfer.vol, &transfer.voh, &transfer.vm, &transfer.nml,
                             &transfer.nmh, &transfer.nm})
          *figure = Figure::absent(fault);
      } else {
        transfer.vil = Figure::of(measures.required("vil"));
        transfer.vih = Figure::of(measures.required("vih"));
        double out_il = measures.required("out_il");
        double out_ih = measures.required("out_ih");
        transfer.voh = Figure::of(arc.inverting ? out_il : out_ih);
        transfer.vol = Figure::of(arc.inverting ? out_ih : out_il);
        form_margins(transfer);
        transfer.vm = measures.optional("vm", "no Vout = Vin crossing between VIL and VIH");
        if (transfer.vm.present() && (*transfer.vm.value < *transfer.vil.value || *transfer.vm.value > *transfer.vih.value))
          transfer.vm = Figure::absent("no Vout = Vin crossing between VIL and VIH");
      }
      add_transfer(rows, key, transfer);
    }
    ++index;
  }
  return rows;
}

std::vector<Arc> arcs_named(const std::vector<Arc>& arcs, const std::vector<std::string>& only,
                            const std::string& cell, const std::string& corner) {
  if (only.empty()) return arcs;
  std::vector<Arc> chosen;
  for (auto& key : only) {
    auto found = std::find_if(arcs.begin(), arcs.end(), [&](const Arc& arc) { return arc.key() == key; });
    if (found == arcs.end()) throw InputError(key + " is not an arc of " + cell + " at " + corner);
    chosen.push_back(*found);
  }
  return chosen;
}

}  // namespace nadir
