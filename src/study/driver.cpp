#include "study/driver.h"

#include <algorithm>
#include <cmath>
#include <optional>
#include <toml++/toml.hpp>

#include "extract/waveform.h"
#include "spice/session.h"
#include "study/deck.h"
#include "study/timing.h"
#include "toml_file.h"
#include "util.h"

namespace nadir {

EdgeShape normalised_edge(const std::vector<double>& time, const std::vector<double>& v, double from, double to,
                          bool rising, const std::string& what) {
  if (time.size() < 3 || v.size() != time.size()) throw PointError(what + ": short or ragged samples");
  double start = value_at(time, v, from), end = value_at(time, v, to);
  if (!(rising ? end > start : end < start))
    throw PointError(what + " goes from " + format_number(start) + " to " + format_number(end) + " V, not " +
                     (rising ? "up" : "down"));

  // A bump before the edge or a ripple near a rail may cross a share's level
  // more than once, so each share below half takes its last crossing before
  // the half crossing, and each share above half its first one after it.
  auto level_of = [&](double share) { return start + std::clamp(share, kEdgeEndShare, 1 - kEdgeEndShare) * (end - start); };
  auto half = crossings(time, v, level_of(0.5), from, to);
  if (half.size() != 1 || half.front().rising != rising)
    throw PointError(what + " crosses half its swing " + std::to_string(half.size()) + " times between " +
                     format_number(from) + " and " + format_number(to) + " s, not once " + (rising ? "rising" : "falling"));
  std::vector<double> at;
  for (double share : kDriverShares) {
    auto found = crossings(time, v, level_of(share), from, to);
    std::optional<double> pick;
    for (auto& crossing : found) {
      if (crossing.rising != rising) continue;
      if (share < 0.5 && crossing.time <= half.front().time) pick = crossing.time;
      if (share >= 0.5 && crossing.time >= half.front().time && !pick) pick = crossing.time;
    }
    if (!pick)
      throw PointError(what + " does not cross " + format_number(level_of(share)) + " V " +
                       (rising ? "rising" : "falling") + " on its side of the half crossing between " +
                       format_number(from) + " and " + format_number(to) + " s");
    at.push_back(*pick);
  }

  EdgeShape shape;
  shape.shares = kDriverShares;
  EdgeShape crossed{kDriverShares, at};
  double span = crossed.time_at(kSlewUpper) - crossed.time_at(kSlewLower);
  for (double t : at) shape.times.push_back((t - at.front()) / span);
  check_edge_shape(shape, what);
  return shape;
}

double shape_distance(const EdgeShape& one, const EdgeShape& other) {
  if (one.shares != other.shares || one.times.size() != other.times.size())
    throw InputError("two edge shapes are compared at different shares");
  double largest = 0;
  for (size_t i = 0; i < one.times.size(); ++i) largest = std::max(largest, std::fabs(one.times[i] - other.times[i]));
  return largest;
}

DriverRun measure_driver_waveform(const Kit& kit, double supply, double transition, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir) {
  if (!(supply > 0) || !(transition > 0)) throw InputError("the driver waveform needs a positive supply and transition");
  auto& session = Session::get();
  session.load_osdi(kit.osdi);
  Fields fields = {{"HEADER", header_path}, {"NETLIST", netlist_path}, {"VDD", format_number(supply)}};
  session.load_deck(fill_template(read_template(driver_deck_path(decks_dir)), fields, {}, "driver deck"));
  session.command("save v(n0) v(n3)");
  session.set_dc("vdd", supply);

  DriverRun run;
  run.transition = transition;
  PulseShape shape;
  shape.transition = transition;
  shape.hold = 20 * shape.ramp();

  // One pulse through the chain; the hold doubles until the last stage settles
  struct Edges {
    EdgeShape rise, fall;
    double rise_time = 0, fall_time = 0;
  };
  auto pulse = [&](double step) {
    for (int doublings = 0;; ++doublings) {
      double ramp = shape.ramp();
      session.command("alter @vin[pulse] = [ 0 " + format_number(supply) + " 0 " + format_number(ramp) + " " +
                      format_number(ramp) + " " + format_number(shape.hold) + " " + format_number(10 * shape.stop()) +
                      " ]");
      double stop = shape.stop();
      Table table = session.transient(
          "tran " + format_number(step) + " " + format_number(stop) + " 0 " + format_number(step), stop);
      ++run.transients;
      const auto& time = table.sweep();
      const auto& out = table.column("n3");
      bool settled = pulse_settled(time, out, supply, shape, false);
      Edges edges;
      if (settled) {
        edges.rise = normalised_edge(time, out, 0, shape.back(), true, "the driver's rising edge");
        edges.fall = normalised_edge(time, out, shape.back(), time.back(), false, "the driver's falling edge");
        auto span = [&](double from, double to, bool rising) {
          auto low = crossings(time, out, kSlewLower * supply, from, to);
          auto high = crossings(time, out, kSlewUpper * supply, from, to);
          if (low.size() != 1 || high.size() != 1)
            throw PointError("the driver's edge crosses a slew threshold more than once");
          return rising ? high.front().time - low.front().time : low.front().time - high.front().time;
        };
        edges.rise_time = span(0, shape.back(), true);
        edges.fall_time = span(shape.back(), time.back(), false);
      }
      session.command("destroy all");
      if (settled) return edges;
      if (doublings == kHoldDoublings)
        throw PointError("the driver chain's output does not settle within " + format_number(100 * kOutputSettleShare) +
                         " % of the supply after a hold of " + format_number(shape.hold) + " s");
      shape.hold *= 2;
    }
  };

  // The step follows the faster of the input ramp and the chain's own edges
  double ramp = shape.rise.length() * transition;
  auto first = pulse(ramp / kDriverStepDivisor);
  run.step = std::min({ramp, first.rise_time, first.fall_time}) / kDriverStepDivisor;
  auto coarse = pulse(run.step);
  auto fine = pulse(run.step / 2);
  run.step /= 2;
  run.step_move = std::max(shape_distance(coarse.rise, fine.rise), shape_distance(coarse.fall, fine.fall));
  if (run.step_move > kDriverStepBound)
    throw PointError("halving the driver deck's step moves a shape time by " + format_number(run.step_move) +
                     " of the edge's slew, more than " + format_number(kDriverStepBound));
  run.waveform.rise = fine.rise;
  run.waveform.fall = fine.fall;
  run.output_rise = fine.rise_time;
  run.output_fall = fine.fall_time;
  return run;
}

DriverRun corner_driver_waveform(const Kit& kit, const LibertyCorner& corner, const TimingAxes& axes,
                                 const std::string& header_path, const std::string& netlist_path,
                                 const std::string& decks_dir) {
  if (axes.transitions.empty() || axes.loads.empty()) throw InputError("the driver waveform needs the timing axes");
  auto run = measure_driver_waveform(kit, corner.vdd, axes.transitions[axes.transitions.size() / 2], header_path,
                                     netlist_path, decks_dir);
  run.waveform.transitions = {axes.transitions.front(), axes.transitions.back()};
  return run;
}

// SERIALISATION

void write_driver_waveform(const std::string& path, const DriverWaveform& waveform) {
  check_edge_shape(waveform.rise, path + ": rise");
  check_edge_shape(waveform.fall, path + ": fall");
  toml::table table{{"transitions", number_array(waveform.transitions)},
                    {"rise", toml::table{{"shares", number_array(waveform.rise.shares)},
                                         {"times", number_array(waveform.rise.times)}}},
                    {"fall", toml::table{{"shares", number_array(waveform.fall.shares)},
                                         {"times", number_array(waveform.fall.times)}}}};
  write_toml(path, table);
}

DriverWaveform read_driver_waveform(const std::string& path) {
  auto file = read_toml(path);
  toml::node_view<const toml::node> root(file);
  DriverWaveform waveform;
  waveform.transitions = numbers_of(root["transitions"], path + ": transitions");
  for (auto [edge, name] : {std::pair{&waveform.rise, "rise"}, std::pair{&waveform.fall, "fall"}}) {
    edge->shares = numbers_of(root[name]["shares"], path + ": " + name + ".shares");
    edge->times = numbers_of(root[name]["times"], path + ": " + name + ".times");
    check_edge_shape(*edge, path + ": " + name);
  }
  return waveform;
}

}  // namespace nadir
