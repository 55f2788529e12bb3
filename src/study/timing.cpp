#include "study/timing.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>

#include "extract/waveform.h"
#include "spice/session.h"
#include "study/noise.h"
#include "util.h"

namespace nadir {

namespace {

// A straight ramp spans its slew in this share of its full time
constexpr double kRampShare = kSlewUpper - kSlewLower;
constexpr int kStepReruns = 3;

double one_crossing(const std::vector<double>& time, const std::vector<double>& v, double level, double from,
                    double to, bool rising, const std::string& what) {
  auto found = crossings(time, v, level, from, to);
  if (found.size() != 1 || found.front().rising != rising)
    throw PointError(what + " crosses " + format_number(level) + " V " + std::to_string(found.size()) +
                     " times between " + format_number(from) + " and " + format_number(to) + " s, not once " +
                     (rising ? "rising" : "falling"));
  return found.front().time;
}

bool near_rail(double volts, double rail, double supply) {
  return std::fabs(volts - rail) <= kOutputSettleShare * supply;
}

double significant4(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", value);
  return std::strtod(text, nullptr);
}

std::vector<double> geometric(double first, double last, int count, double scale) {
  std::vector<double> values;
  for (int i = 0; i < count; ++i)
    values.push_back(significant4(significant4(first * std::pow(last / first, double(i) / (count - 1))) * scale));
  return values;
}

void check_axis(const std::vector<double>& axis, const std::string& what) {
  if (axis.size() < 2) throw InputError("a timing table needs two " + what + " or more");
  for (size_t i = 0; i < axis.size(); ++i)
    if (!(axis[i] > 0) || (i > 0 && axis[i] <= axis[i - 1]))
      throw InputError("the " + what + " of a timing table must be positive and rise");
}


// A source held at one level for the whole pulse
std::string level_pwl(double level, const PulseShape& shape) {
  return "0 " + format_number(level) + " " + format_number(shape.stop()) + " " + format_number(level);
}

std::string edge_pwl(const EdgeShape& edge, double start, double transition, double top, double stop) {
  std::string text = start > 0 ? "0 0 " : "";
  for (size_t i = 0; i < edge.shares.size(); ++i)
    text += format_number(start + edge.times[i] * transition) + " " + format_number(edge.shares[i] * top) + " ";
  return text + format_number(stop) + " " + format_number(top);
}

std::array<TimingTable, 4> tables_of(const TimingAxes& axes,
                                     const std::map<std::pair<double, double>, TimingValues>& values) {
  std::array<TimingTable, 4> tables;
  for (size_t k = 0; k < tables.size(); ++k) {
    tables[k].transitions = axes.transitions;
    tables[k].loads = axes.loads;
    for (double transition : axes.transitions) {
      tables[k].values.emplace_back();
      for (double load : axes.loads) tables[k].values.back().push_back(values.at({transition, load})[k]);
    }
  }
  return tables;
}

}  // namespace

void check_corner_header(const std::string& header_path, const LibertyCorner& corner) {
  auto lines = split_lines(read_file(header_path));
  if (lines.empty() || trim(lines.front()) != "* " + corner.name)
    throw InputError(header_path + " is not the header of corner " + corner.name);
  double temperature = header_temperature(lines, header_path);
  if (std::fabs(temperature - corner.temperature) > 1e-9)
    throw InputError(header_path + " sets .temp " + format_number(temperature) + ", corner " + corner.name + " " +
                     format_number(corner.temperature));
  for (auto& line : lines)
    if (starts_with(trim(line), ".param vdd=")) {
      double vdd = parse_number(trim(line).substr(11), header_path + " .param vdd");
      if (std::fabs(vdd - corner.vdd) > 1e-9)
        throw InputError(header_path + " sets vdd=" + format_number(vdd) + ", corner " + corner.name + " " +
                         format_number(corner.vdd));
      return;
    }
  throw InputError(header_path + " has no .param vdd line");
}

// AXES
TimingAxes timing_axes(const LibertyCorner& corner, double tau, double tau_nominal) {
  double scale = 1;
  if (corner.vdd < 1.0) {
    if (!(tau > 0) || !(tau_nominal > 0))
      throw InputError("the timing axes of " + corner.name + " need both inverter delays");
    scale = tau / tau_nominal;
  }
  return {geometric(0.02e-9, 2.5e-9, 7, scale), geometric(1e-15, 300e-15, 7, 1)};
}

double measure_corner_tau(const Kit& kit, const LibertyCorner& corner, const std::string& header_path,
                          const std::string& netlist_path, const std::string& decks_dir) {
  check_corner_header(header_path, corner);
  return measure_tau(kit, {corner.vdd}, header_path, netlist_path, decks_dir + "/tau.sp").front().tau();
}

// MEASUREMENT
EdgeTiming measure_edge(const std::vector<double>& time, const std::vector<double>& in,
                        const std::vector<double>& out, double supply, double from, double to, bool input_rises,
                        bool output_rises) {
  double input_half = one_crossing(time, in, supply / 2, from, to, input_rises, "the input");
  double half = one_crossing(time, out, supply / 2, from, to, output_rises, "the output");
  double low = one_crossing(time, out, kSlewLower * supply, from, to, output_rises, "the output");
  double high = one_crossing(time, out, kSlewUpper * supply, from, to, output_rises, "the output");
  EdgeTiming edge{half - input_half, output_rises ? high - low : low - high};
  if (!(edge.transition > 0)) throw PointError("the output passes its upper slew threshold before its lower one");
  return edge;
}

bool pulse_settled(const std::vector<double>& time, const std::vector<double>& out, double supply,
                   const PulseShape& shape, bool inverting) {
  double rest = inverting ? supply : 0.0;
  return near_rail(value_at(time, out, shape.back()), supply - rest, supply) && near_rail(out.back(), rest, supply);
}

TimingValues measure_pulse(const std::vector<double>& time, const std::vector<double>& in,
                           const std::vector<double>& out, double supply, const PulseShape& shape, bool inverting) {
  if (time.size() < 3 || in.size() != time.size() || out.size() != time.size())
    throw PointError("the pulse's vectors are short or ragged");
  double rest = inverting ? supply : 0.0;
  if (!near_rail(out.front(), rest, supply))
    throw PointError("the output starts at " + format_number(out.front()) + " V, off its rail " + format_number(rest) +
                     " V");
  if (!pulse_settled(time, out, supply, shape, inverting))
    throw PointError("the output is not within " + format_number(100 * kOutputSettleShare) +
                     " % of the supply of its rail before the return edge and at the end");
  auto first = measure_edge(time, in, out, supply, 0, shape.back(), true, !inverting);
  auto second = measure_edge(time, in, out, supply, shape.back(), time.back(), false, inverting);
  const EdgeTiming& rise = inverting ? second : first;
  const EdgeTiming& fall = inverting ? first : second;
  return {rise.delay, fall.delay, rise.transition, fall.transition};
}

void check_pulse_input(const std::vector<double>& time, const std::vector<double>& in, double supply,
                       const PulseShape& shape, const std::string& node) {
  if (in.size() < 3 || in.size() != time.size()) throw PointError(node + " has short or ragged samples");
  if (std::fabs(in.front()) > 1e-9 || std::fabs(in.back()) > 1e-9)
    throw PointError(node + " starts at " + format_number(in.front()) + " V and ends at " + format_number(in.back()) +
                     " V, not at 0");
  auto [lowest, highest] = std::minmax_element(in.begin(), in.end());
  if (std::fabs(*highest - supply) > 1e-6 * supply || *lowest < -1e-6 * supply)
    throw PointError(node + " runs from " + format_number(*lowest) + " to " + format_number(*highest) +
                     " V, altered to 0 and " + format_number(supply) + " V");

  double tolerance = 1e-3 * shape.transition / kRampShare;
  double rise_half = shape.rise.time_at(0.5) * shape.transition;
  double fall_half = shape.back() + shape.fall.time_at(0.5) * shape.transition;
  double rise = one_crossing(time, in, supply / 2, 0, shape.back(), true, node);
  double fall = one_crossing(time, in, supply / 2, shape.back(), time.back(), false, node);
  if (std::fabs(rise - rise_half) > tolerance || std::fabs(fall - fall_half) > tolerance)
    throw PointError(node + " crosses half the supply at " + format_number(rise) + " and " + format_number(fall) +
                     " s, altered to " + format_number(rise_half) + " and " + format_number(fall_half) + " s");
  double rise_time = one_crossing(time, in, kSlewUpper * supply, 0, shape.back(), true, node) -
                     one_crossing(time, in, kSlewLower * supply, 0, shape.back(), true, node);
  double fall_time = one_crossing(time, in, kSlewLower * supply, shape.back(), time.back(), false, node) -
                     one_crossing(time, in, kSlewUpper * supply, shape.back(), time.back(), false, node);
  for (double measured : {rise_time, fall_time})
    if (std::fabs(measured - shape.transition) > 1e-3 * shape.transition)
      throw PointError(node + " takes " + format_number(measured) + " s between its slew thresholds, altered to " +
                       format_number(shape.transition) + " s");
}

// INTERPOLATION
double bilinear(const TimingTable& table, double transition, double load) {
  const auto& xs = table.transitions;
  const auto& ys = table.loads;
  if (xs.size() < 2 || ys.size() < 2 || table.values.size() != xs.size())
    throw InputError("a timing table needs two index values or more on each axis, and a row for each transition");
  for (auto& row : table.values)
    if (row.size() != ys.size()) throw InputError("a timing table row does not match its loads");
  if (!(transition >= xs.front() && transition <= xs.back() && load >= ys.front() && load <= ys.back()))
    throw InputError("point (" + format_number(transition) + " s, " + format_number(load) +
                     " F) lies outside the timing table");

  size_t i = std::min<size_t>(std::upper_bound(xs.begin(), xs.end(), transition) - xs.begin(), xs.size() - 1) - 1;
  size_t j = std::min<size_t>(std::upper_bound(ys.begin(), ys.end(), load) - ys.begin(), ys.size() - 1) - 1;
  double u = (transition - xs[i]) / (xs[i + 1] - xs[i]);
  double v = (load - ys[j]) / (ys[j + 1] - ys[j]);
  const auto& f = table.values;
  return (1 - u) * (1 - v) * f[i][j] + (1 - u) * v * f[i][j + 1] + u * (1 - v) * f[i + 1][j] + u * v * f[i + 1][j + 1];
}

double bound_excess(double table, double simulated, double share, double floor) {
  return std::fabs(table - simulated) / std::max(share * std::fabs(simulated), floor);
}

RefinedTables refine_timing_tables(const TimingAxes& start,
                                   const std::function<TimingValues(double transition, double load)>& run,
                                   int max_added) {
  check_axis(start.transitions, "transitions");
  check_axis(start.loads, "loads");
  std::map<std::pair<double, double>, TimingValues> values;
  auto at = [&](double transition, double load) -> const TimingValues& {
    auto found = values.find({transition, load});
    if (found == values.end()) found = values.emplace(std::make_pair(transition, load), run(transition, load)).first;
    return found->second;
  };
  auto middle = [](const std::vector<double>& axis, size_t i) { return (axis[i] + axis[i + 1]) / 2; };

  RefinedTables result;
  TimingAxes axes = start;
  while (true) {
    for (double transition : axes.transitions)
      for (double load : axes.loads) at(transition, load);
    auto tables = tables_of(axes, values);

    // CHECKS
    double worst = 0;
    std::string worst_text;
    auto excess_at = [&](double transition, double load) {
      const auto& simulated = at(transition, load);
      double largest = 0;
      for (size_t k = 0; k < tables.size(); ++k) {
        double table_value = bilinear(tables[k], transition, load);
        double off = table_value - simulated[k];
        double excess = bound_excess(table_value, simulated[k], kMiddleShare, kMiddleSeconds);
        largest = std::max(largest, excess);
        if (excess > worst) {
          worst = excess;
          char text[320];
          std::snprintf(text, sizeof text,
                        "%s at transition %.4g s and load %.4g F: table %.5g s, simulation %.5g s, off by %+.2f %% "
                        "(%.3g ps) against 2.5 %% or 1 ps",
                        kTimingTables[k], transition, load, table_value, simulated[k],
                        100 * off / std::fabs(simulated[k]), off * 1e12);
          worst_text = text;
        }
      }
      return largest;
    };

    size_t transitions = axes.transitions.size();
    size_t loads = axes.loads.size();
    std::vector<std::vector<double>> along_transitions(transitions - 1, std::vector<double>(loads));
    std::vector<std::vector<double>> along_loads(transitions, std::vector<double>(loads - 1));
    std::vector<double> split_transition(transitions - 1, 0), split_load(loads - 1, 0);
    for (size_t i = 0; i + 1 < transitions; ++i)
      for (size_t j = 0; j < loads; ++j) {
        along_transitions[i][j] = excess_at(middle(axes.transitions, i), axes.loads[j]);
        if (along_transitions[i][j] > 1) split_transition[i] = std::max(split_transition[i], along_transitions[i][j]);
      }
    for (size_t i = 0; i < transitions; ++i)
      for (size_t j = 0; j + 1 < loads; ++j) {
        along_loads[i][j] = excess_at(axes.transitions[i], middle(axes.loads, j));
        if (along_loads[i][j] > 1) split_load[j] = std::max(split_load[j], along_loads[i][j]);
      }
    for (size_t i = 0; i + 1 < transitions; ++i)
      for (size_t j = 0; j + 1 < loads; ++j) {
        double excess = excess_at(middle(axes.transitions, i), middle(axes.loads, j));
        if (excess <= 1) continue;
        double by_transition = (along_transitions[i][j] + along_transitions[i][j + 1]) / 2;
        double by_load = (along_loads[i][j] + along_loads[i + 1][j]) / 2;
        if (by_transition >= by_load) split_transition[i] = std::max(split_transition[i], excess);
        else split_load[j] = std::max(split_load[j], excess);
      }

    // ADDED INDEX VALUES
    // Where more intervals miss than an axis may still gain, the worst go first.
    auto chosen = [](std::vector<double> excess, int allowed) {
      std::vector<size_t> order;
      for (size_t i = 0; i < excess.size(); ++i)
        if (excess[i] > 0) order.push_back(i);
      std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return excess[a] > excess[b]; });
      for (size_t rank = std::max(allowed, 0); rank < order.size(); ++rank) excess[order[rank]] = 0;
      return excess;
    };
    int wanted_transitions = static_cast<int>(std::count_if(split_transition.begin(), split_transition.end(),
                                                            [](double value) { return value > 0; }));
    int wanted_loads = static_cast<int>(
        std::count_if(split_load.begin(), split_load.end(), [](double value) { return value > 0; }));
    if (wanted_transitions == 0 && wanted_loads == 0) break;
    split_transition = chosen(split_transition, max_added - result.added_transitions);
    split_load = chosen(split_load, max_added - result.added_loads);
    int new_transitions = static_cast<int>(std::count_if(split_transition.begin(), split_transition.end(),
                                                         [](double value) { return value > 0; }));
    int new_loads = static_cast<int>(
        std::count_if(split_load.begin(), split_load.end(), [](double value) { return value > 0; }));
    if (new_transitions == 0 && new_loads == 0) {
      result.miss = worst_text + ", with " + std::to_string(result.added_transitions) + " transitions and " +
                    std::to_string(result.added_loads) + " loads added of at most " + std::to_string(max_added) +
                    " each";
      break;
    }
    std::vector<double> refined_transitions, refined_loads;
    for (size_t i = 0; i < transitions; ++i) {
      refined_transitions.push_back(axes.transitions[i]);
      if (i + 1 < transitions && split_transition[i] > 0) refined_transitions.push_back(middle(axes.transitions, i));
    }
    for (size_t j = 0; j < loads; ++j) {
      refined_loads.push_back(axes.loads[j]);
      if (j + 1 < loads && split_load[j] > 0) refined_loads.push_back(middle(axes.loads, j));
    }
    axes = {refined_transitions, refined_loads};
    result.added_transitions += new_transitions;
    result.added_loads += new_loads;
  }
  result.tables = tables_of(axes, values);
  result.points = static_cast<int>(values.size());
  return result;
}

std::string rising_pwl(const PulseShape& shape, double supply) {
  check_edge_shape(shape.rise, "the rising input edge");
  return edge_pwl(shape.rise, 0, shape.transition, supply, shape.stop());
}

std::string falling_pwl(const PulseShape& shape, double supply) {
  check_edge_shape(shape.fall, "the falling input edge");
  return edge_pwl(shape.fall, shape.back(), shape.transition, -supply, shape.stop());
}

// SESSION
std::vector<Arc> load_timing_deck(const Kit& kit, const CellPorts& cell, double supply, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir) {
  load_cell_deck(kit, cell, decks_dir + "/timing.sp", cell_fields(cell, kit.cells, header_path, netlist_path, supply));
  return discover_arcs(cell, read_truth_table(cell, supply));
}

PointRun run_timing_point(const CellPorts& cell, const Arc& arc, double supply, double transition, double load,
                          const TimingGuess& guess, const DriverWaveform& driver, const PulseSettings& settings) {
  if (!(settings.step_divisor >= 1)) throw InputError("the timing study's time step divisor is not set");
  if (!(transition > 0) || !(load > 0) || !(guess.transition > 0) || !(guess.hold > 0))
    throw InputError("a timing point needs a positive transition, load, expected transition and hold");
  auto& session = Session::get();
  std::string node = "in_" + lower(arc.pin);

  PointRun run;
  run.shape.transition = transition;
  run.shape.rise = driver.rise;
  run.shape.fall = driver.fall;
  run.shape.hold = guess.hold;
  session.set_dc("vdd", supply);
  for (auto& input : cell.inputs) {
    double level = input == arc.pin ? 0.0 : arc.side.at(input) * supply;
    session.set_dc("v_" + lower(input), level);
  }
  session.command("alter @cload[capacitance] = " + format_number(load));
  double altered = session.read_back("@cload[capacitance]");
  if (std::fabs(altered - load) > 1e-6 * load)
    throw PointError("cload reads " + format_number(altered) + " F, altered to " + format_number(load) + " F");

  double expected = guess.transition;
  for (int reruns = 0;; ++reruns) {
    double step = std::min(transition / kRampShare, expected) / settings.step_divisor;
    TimingValues values;
    while (true) {
      // Each input is two sources in series, the second carrying the falling edge
      for (auto& input : cell.inputs) {
        std::string source = lower(input);
        if (input == arc.pin) {
          session.command("alter @v_" + source + "[pwl] = [ " + rising_pwl(run.shape, supply) + " ]");
          session.command("alter @vf_" + source + "[pwl] = [ " + falling_pwl(run.shape, supply) + " ]");
        } else {
          session.command("alter @v_" + source + "[pwl] = [ " + level_pwl(arc.side.at(input) * supply, run.shape) + " ]");
          session.command("alter @vf_" + source + "[pwl] = [ " + level_pwl(0, run.shape) + " ]");
        }
      }
      double stop = run.shape.stop();
      Table table = session.transient(
          "tran " + format_number(step) + " " + format_number(stop) + " 0 " + format_number(step), stop);
      ++run.transients;
      const auto& time = table.sweep();
      check_pulse_input(time, table.column(node), supply, run.shape, node);
      expect_constant(table.column("vdd"), supply, "supply node");
      for (auto& [pin, level] : arc.side) expect_constant(table.column("in_" + lower(pin)), level * supply, "side input");
      const auto& out = table.column("out");
      bool done = pulse_settled(time, out, supply, run.shape, arc.inverting);
      if (done) values = measure_pulse(time, table.column(node), out, supply, run.shape, arc.inverting);
      session.command("destroy all");
      if (done) break;
      if (run.doublings == settings.doublings)
        throw PointError("output not within " + format_number(100 * kOutputSettleShare) +
                         " % of the supply of its rail after a hold of " + format_number(run.shape.hold) + " s (" +
                         std::to_string(run.doublings) + " doublings)");
      ++run.doublings;
      run.shape.hold *= 2;
    }

    double measured = std::min(values[2], values[3]);
    double edge = transition / kRampShare;
    if (std::min(edge, expected) <= std::min(edge, measured)) {
      run.values = values;
      run.step = step;
      return run;
    }
    if (reruns == kStepReruns)
      throw PointError("the output transition of " + format_number(measured) + " s stayed below its guess after " +
                       std::to_string(kStepReruns) + " reruns");
    // A tenth below the measured transition, so that one rerun is enough.
    expected = 0.9 * measured;
  }
}

std::vector<TimingGroup> run_timing_session(const Kit& kit, const std::string& cell_name, const LibertyCorner& corner,
                                            const TimingAxes& axes, const DriverWaveform& driver,
                                            const std::string& header_path, const std::string& netlist_path,
                                            const std::string& decks_dir, const std::vector<std::string>& only) {
  check_corner_header(header_path, corner);
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  auto arcs = load_timing_deck(kit, cell, corner.vdd, header_path, netlist_path, decks_dir);
  if (arcs.empty()) throw InputError("cell " + cell.name + " has no timing arc at " + corner.name);
  arcs = arcs_named(arcs, only, cell.name, corner.name);

  std::vector<TimingGroup> groups;
  for (auto& arc : arcs) {
    std::map<std::pair<double, double>, PointRun> runs;

    // The nearest point run below in both transition and load, whose output
    // transition is then no longer than this point's, sets the step. The hold
    // is its settling time scaled by the larger of the two ratios.
    auto guess_for = [&](double transition, double load) {
      double ramp = transition / kRampShare;
      const std::pair<const std::pair<double, double>, PointRun>* nearest = nullptr;
      double distance = std::numeric_limits<double>::infinity();
      for (auto& entry : runs) {
        auto [below_transition, below_load] = entry.first;
        if (below_transition > transition || below_load > load) continue;
        double apart = std::log(transition / below_transition) + std::log(load / below_load);
        if (apart < distance) {
          distance = apart;
          nearest = &entry;
        }
      }
      if (!nearest) return TimingGuess{ramp, 7 * ramp};
      const auto& values = nearest->second.values;
      double scale = std::max(transition / nearest->first.first, load / nearest->first.second);
      double delay = std::max({values[0], values[1], 0.0});
      return TimingGuess{std::min(values[2], values[3]), scale * (delay + 6 * std::max(values[2], values[3]))};
    };

    auto refined = refine_timing_tables(axes, [&](double transition, double load) {
      try {
        auto run = run_timing_point(cell, arc, corner.vdd, transition, load, guess_for(transition, load), driver);
        runs[{transition, load}] = run;
        return run.values;
      } catch (const PointError& error) {
        throw PointError(arc.key() + " at " + corner.name + ", transition " + format_number(transition) +
                         " s, load " + format_number(load) + " F: " + error.what());
      }
    });

    TimingGroup group;
    group.related_pin = arc.pin;
    group.side = arc.side;
    group.inverting = arc.inverting;
    group.cell_rise = refined.tables[0];
    group.cell_fall = refined.tables[1];
    group.rise_transition = refined.tables[2];
    group.fall_transition = refined.tables[3];
    if (!refined.miss.empty()) group.miss = arc.key() + " at " + corner.name + ": " + refined.miss;
    groups.push_back(group);
  }
  return groups;
}

}  // namespace nadir
