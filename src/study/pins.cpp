#include "study/pins.h"

#include <cmath>

#include "extract/glitch.h"
#include "extract/waveform.h"
#include "spice/session.h"
#include "study/deck.h"
#include "util.h"

namespace nadir {

namespace {

std::string source_of(const std::string& pin) { return "v_" + lower(pin); }
std::string node_of(const std::string& pin) { return "in_" + lower(pin); }
std::string branch_of(const std::string& source) { return source + "#branch"; }

void load_pins_deck(const Kit& kit, const CellPorts& cell, const std::string& template_path, Fields fields,
                    const PinSettings& settings) {
  auto& session = Session::get();
  session.load_osdi(kit.osdi);
  fields["LOAD"] = format_number(settings.load);
  std::vector<Fields> pins;
  for (auto& input : cell.inputs) pins.push_back({{"PIN", lower(input)}});
  session.load_deck(fill_template(read_template(template_path), fields, pins, template_path));
  std::string saves = "save v(out) v(vdd) i(vdd)";
  for (auto& input : cell.inputs) saves += " v(" + node_of(input) + ") i(" + source_of(input) + ")";
  session.command(saves);
}

void set_pulse(const std::string& pin, const std::string& shape) {
  Session::get().command("alter @" + source_of(pin) + "[pulse] = [ " + shape + " ]");
}

std::string constant_pulse(double level) {
  std::string volts = format_number(level);
  return volts + " " + volts + " 0 1n 1n 1n 1";
}

unsigned vector_of(const CellPorts& cell, const std::map<std::string, int>& levels) {
  unsigned vector = 0;
  for (size_t i = 0; i < cell.inputs.size(); ++i) vector |= static_cast<unsigned>(levels.at(cell.inputs[i])) << i;
  return vector;
}

// The sample at a corner of the input pulse, which the simulator takes as a breakpoint.
size_t sample_at(const std::vector<double>& time, double corner) {
  size_t nearest = 0;
  for (size_t i = 1; i < time.size(); ++i)
    if (std::fabs(time[i] - corner) < std::fabs(time[nearest] - corner)) nearest = i;
  if (std::fabs(time[nearest] - corner) > 1e-9 * time.back())
    throw PointError("no time point at the pulse corner " + format_number(corner) + " s");
  return nearest;
}

// The input must show one pulse from 0 to the supply and back, and every other
// source its level throughout.
void check_sources(const Table& table, const CellPorts& cell, const Arc& arc, double supply, double fall_start) {
  const auto& time = table.sweep();
  const auto& input = table.column(node_of(arc.pin));
  std::string name = node_of(arc.pin);
  if (std::fabs(input.front()) > 1e-9 || std::fabs(input.back()) > 1e-9)
    throw PointError(name + " does not start and end at 0 V");
  size_t top = sample_at(time, fall_start);
  if (std::fabs(input[top] - supply) > 1e-9) throw PointError(name + " is not at the supply when its falling edge starts");
  expect_constant(table.column("vdd"), supply, "supply node");
  for (auto& pin : cell.inputs)
    if (pin != arc.pin) expect_constant(table.column(node_of(pin)), arc.side.at(pin) * supply, "side input " + pin);
}

struct PulseRun {
  EdgeCharge rise, fall;
};

// The output's largest distance from `rail` over [from, to].
double deviation(const std::vector<double>& time, const std::vector<double>& out, double rail, double from, double to) {
  double largest = 0;
  for (size_t i = 0; i < time.size(); ++i)
    if (time[i] >= from && time[i] <= to) largest = std::max(largest, std::fabs(out[i] - rail));
  return largest;
}

PulseRun run_pulse(const CellPorts& cell, const Arc& arc, double supply, double window, double high_rail,
                   double low_rail, const PinSettings& settings) {
  auto& session = Session::get();
  // The ramp grows with the window, because a fixed 10 ps ramp was not resolved
  // at a 131 us window (the input had left the supply at the falling corner's sample).
  double ramp = settings.ramp_share * window;
  double start = ramp;
  double fall_start = start + ramp + window;
  double stop = fall_start + ramp + window;
  for (auto& pin : cell.inputs)
    if (pin != arc.pin) set_pulse(pin, constant_pulse(arc.side.at(pin) * supply));
  set_pulse(arc.pin, "0 " + format_number(supply) + " " + format_number(start) + " " + format_number(ramp) + " " +
                         format_number(ramp) + " " + format_number(window) + " " +
                         format_number(10 * stop));

  double step = window / settings.step_divisor;
  Table table = session.transient("tran " + format_number(step) + " " + format_number(stop) + " 0 " +
                                      format_number(step), stop);
  check_sources(table, cell, arc, supply, fall_start);

  const auto& time = table.sweep();
  std::vector<double> delivered = table.column(branch_of(source_of(arc.pin)));
  for (auto& current : delivered) current = -current;
  const auto& out = table.column("out");

  size_t at = sample_at(time, fall_start);
  double split = time[at];
  PulseRun run;
  // Each edge's charge up to the output's first crossing of half the supply,
  // where the input must already stand at its rail, so that the figure is the
  // pin's and not the ramp's
  const auto& input = table.column(node_of(arc.pin));
  double half = supply / 2;
  auto to_delay = [&](double from, double to, bool input_rising) {
    bool output_rising = (input_rising ? high_rail : low_rail) > half;
    double crossing = 0;
    try {
      crossing = first_crossing(time, out, half, output_rising, from, to);
    } catch (const PointError&) {
      // Not yet switched in this window: the edge has not settled, and the window doubles
      return std::nan("");
    }
    double level = value_at(time, input, crossing);
    if (std::fabs(level - (input_rising ? supply : 0)) > kRailShare * supply)
      throw PointError("the input stands at " + format_number(level) + " V, off its rail, when the output crosses half "
                       "the supply");
    return integrate(time, delivered, from, crossing);
  };
  run.rise.to_delay = to_delay(0, split, true);
  run.fall.to_delay = to_delay(split, stop, false);
  run.rise.charge = integrate(time, delivered, 0, split);
  run.rise.tail = integrate(time, delivered, split - window / 2, split);
  run.rise.output_deviation = deviation(time, out, high_rail, split - window / 2, split);
  run.fall.charge = integrate(time, delivered, split, stop);
  run.fall.tail = integrate(time, delivered, stop - window / 2, stop);
  run.fall.output_deviation = deviation(time, out, low_rail, stop - window / 2, stop);
  session.command("destroy all");
  return run;
}

}  // namespace

double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level, bool rising,
                      double from, double to) {
  if (time.size() != values.size() || time.size() < 2) throw PointError("a crossing over mismatched or too few samples");
  for (auto& found : crossings(time, values, level, from, to))
    if (found.rising == rising) return found.time;
  throw PointError(std::string("the output does not ") + (rising ? "rise" : "fall") + " through " + format_number(level) +
                   " V between " + format_number(from) + " and " + format_number(to) + " s");
}

std::string edge_unsettled(const EdgeCharge& edge) {
  if (!std::isfinite(edge.to_delay) || !std::isfinite(edge.charge) || !std::isfinite(edge.tail) ||
      !std::isfinite(edge.output_deviation))
    return "a charge or the output is not finite";
  if (edge.output_deviation > kSettleVolts)
    return "the output lies up to " + format_number(edge.output_deviation * 1e3) +
           " mV from its rail in the last half of the window";
  return "";
}

double integrate(const std::vector<double>& time, const std::vector<double>& values, double from, double to) {
  if (time.size() != values.size() || time.size() < 2) throw PointError("integral over mismatched or too few samples");
  // The simulator's last time point may differ from the requested stop in the last digits.
  double slack = 1e-9 * (time.back() - time.front());
  if (!(from >= time.front() - slack) || !(to <= time.back() + slack) || !(from <= to))
    throw PointError("integral from " + format_number(from) + " to " + format_number(to) + " s lies outside the samples");
  double sum = 0;
  for (size_t i = 1; i < time.size(); ++i) {
    double left = std::max(time[i - 1], from), right = std::min(time[i], to);
    if (right > left) sum += values[i] * (right - left);
  }
  return sum;
}

PinFigures run_pins_session(const Kit& kit, const std::string& cell_name, double supply,
                            const std::string& header_path, const std::string& netlist_path,
                            const std::string& decks_dir, const PinSettings& settings) {
  if (!(settings.step_divisor >= 1) || !(settings.ramp_share > 0 && settings.ramp_share < 0.5) ||
      !(settings.first_window > 0) || !(settings.load > 0))
    throw InputError("pin study settings need a ramp share between 0 and 0.5, a positive window and load, "
                     "and a step divisor of at least 1");
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  auto& session = Session::get();
  long transients_before = session.transients();
  load_pins_deck(kit, cell, decks_dir + "/pins.sp", cell_fields(cell, kit.cells, header_path, netlist_path, supply),
                 settings);
  session.set_dc("vdd", supply);

  PinFigures figures;
  figures.truth_table = read_truth_table(cell, supply);
  figures.arcs = discover_arcs(cell, figures.truth_table);

  // CAPACITANCE
  for (auto& pin : cell.inputs) {
    const Arc* arc = nullptr;
    for (auto& candidate : figures.arcs)
      if (candidate.pin == pin && !arc) arc = &candidate;
    if (!arc) throw InputError(cell.name + " input " + pin + " has no arc");
    std::string where = cell.name + " input " + pin + " (" + arc->key() + ")";

    std::map<std::string, int> levels = arc->side;
    levels[pin] = 1;
    double high_rail = figures.truth_table[vector_of(cell, levels)] * supply;
    levels[pin] = 0;
    double low_rail = figures.truth_table[vector_of(cell, levels)] * supply;

    double window = settings.first_window;
    std::string reason;
    for (int doubling = 0; doubling <= settings.doublings; ++doubling, window *= 2) {
      PulseRun run;
      try {
        run = run_pulse(cell, *arc, supply, window, high_rail, low_rail, settings);
      } catch (const PointError& error) {
        throw PointError(where + ": " + error.what());
      }
      std::string rise = edge_unsettled(run.rise);
      std::string fall = edge_unsettled(run.fall);
      if (!rise.empty() || !fall.empty()) {
        reason = rise.empty() ? "falling edge: " + fall : "rising edge: " + rise;
        continue;
      }
      InputPin figure{pin, run.rise.to_delay / supply, -run.fall.to_delay / supply};
      if (!(figure.rise_capacitance > 0) || !(figure.fall_capacitance > 0))
        throw PointError(where + ": an edge drew no positive charge from its source");
      figures.inputs.push_back(figure);
      figures.windows[pin] = window;
      figures.tail_shares[pin] = std::max(run.rise.tail / run.rise.charge, run.fall.tail / run.fall.charge);
      break;
    }
    if (!figures.windows.count(pin))
      throw PointError(where + ": not settled after " + std::to_string(settings.doublings) + " doublings of the window, " +
                       reason);
  }

  // LEAKAGE
  for (unsigned vector = 0; vector < figures.truth_table.size(); ++vector) {
    std::string where = cell.name + " leakage of input vector " + std::to_string(vector);
    try {
      LeakageState state;
      for (size_t i = 0; i < cell.inputs.size(); ++i) {
        state.inputs[cell.inputs[i]] = (vector >> i) & 1;
        session.set_dc(source_of(cell.inputs[i]), ((vector >> i) & 1) * supply);
      }
      Table op = session.analyse("op", 1);
      for (size_t i = 0; i < cell.inputs.size(); ++i)
        expect_constant(op.column(node_of(cell.inputs[i])), ((vector >> i) & 1) * supply, "input");
      expect_constant(op.column("vdd"), supply, "supply node");
      state.power = supply * -op.column(branch_of("vdd")).front();
      if (!(state.power > 0)) throw PointError("the supply delivers " + format_number(state.power) + " W");
      double inputs = 0;
      for (auto& input : cell.inputs) inputs -= op.column(branch_of(source_of(input))).front();
      figures.leakage.push_back(state);
      figures.input_currents.push_back(inputs);
      session.command("destroy all");
    } catch (const PointError& error) {
      throw PointError(where + ": " + error.what());
    }
  }
  figures.transients = session.transients() - transients_before;
  return figures;
}

}  // namespace nadir
