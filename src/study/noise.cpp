#include "study/noise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "direct/direct.h"
#include "extract/glitch.h"
#include "spice/session.h"
#include "study/deck.h"
#include "toml_file.h"
#include "util.h"

namespace nadir {

namespace {

const char* kTauBegin = "# BEGIN TAU";
constexpr int kDirectStretches = 4;  // of decks/direct/noise.sp, beyond half the peak
const char* kTauEnd = "# END TAU";

std::vector<double> numbers(const toml::node_view<const toml::node>& node, const std::string& what) {
  auto* array = node.as_array();
  if (!array || array->empty()) throw InputError(what + " is missing or empty");
  std::vector<double> out;
  for (auto& item : *array) {
    auto value = item.value<double>();
    if (!value || *value <= 0) throw InputError(what + " holds a value that is not a positive number");
    out.push_back(*value);
  }
  return out;
}

NoiseSample read_sample(const toml::node_view<const toml::node>& node, const std::string& what) {
  if (!node.as_table()) throw InputError(what + " is missing");
  NoiseSample sample;
  if (auto* arcs = node["arcs"].as_array())
    for (auto& item : *arcs) {
      auto key = item.value<std::string>();
      if (!key) throw InputError(what + ".arcs holds a value that is not an arc key");
      sample.arcs.push_back(*key);
    }
  sample.supplies = numbers(node["supplies"], what + ".supplies");
  sample.widths = numbers(node["widths"], what + ".widths");
  sample.heights = numbers(node["heights"], what + ".heights");
  for (size_t i = 1; i < sample.heights.size(); ++i)
    if (sample.heights[i] <= sample.heights[i - 1]) throw InputError(what + ".heights must rise");
  if (sample.heights.back() != 1.0) throw InputError(what + ".heights must end at 1, the full supply");
  return sample;
}

bool contains(const std::vector<double>& values, double value) {
  return std::any_of(values.begin(), values.end(), [&](double entry) { return std::fabs(entry - value) < 1e-12; });
}

std::string pulse_of(double base, double top, const GlitchShape& shape, double period) {
  return format_number(base) + " " + format_number(top) + " 0 " + format_number(shape.edge) + " " +
         format_number(shape.edge) + " " + format_number(shape.flat) + " " + format_number(period);
}

// The simulator's step stays below min(w, tau) / divisor.
std::string tran_line(const GlitchPoint& point, double stop, double divisor) {
  if (!(divisor >= 1)) throw InputError("the noise study's time step divisor is not set");
  double step = std::min(point.width_tau, 1.0) * point.tau / divisor;
  return "tran " + format_number(step) + " " + format_number(stop) + " 0 " + format_number(step);
}

double input_level(const Arc& arc, const std::string& pin, const GlitchPoint& point) {
  return (pin == arc.pin ? point.level : arc.side.at(pin)) * point.supply;
}

double glitch_top(const GlitchPoint& point) {
  double base = point.level * point.supply;
  return point.level == 0 ? base + point.height * point.supply : base - point.height * point.supply;
}

// Time at which v crosses `level` between samples i and i+1.
double crossing_time(const std::vector<double>& time, const std::vector<double>& v, size_t i, double level) {
  return time[i] + (level - v[i]) / (v[i + 1] - v[i]) * (time[i + 1] - time[i]);
}

// The input must show the glitch that was altered in: its static level at
// t = 0, its top, and its width at half height.
void check_input(const Table& table, const std::string& node, const GlitchPoint& point) {
  const auto& time = table.sweep();
  const auto& v = table.column(node);
  double base = point.level * point.supply;
  double top = glitch_top(point);
  if (std::fabs(v.front() - base) > 1e-9) throw PointError(node + " starts at " + format_number(v.front()) + " V");
  double extreme = point.level == 0 ? *std::max_element(v.begin(), v.end()) : *std::min_element(v.begin(), v.end());
  if (std::fabs(extreme - top) > 1e-6 * point.supply)
    throw PointError(node + " reaches " + format_number(extreme) + " V, altered to " + format_number(top) + " V");
  double half = (base + top) / 2;
  std::vector<double> crossings;
  for (size_t i = 0; i + 1 < v.size(); ++i)
    if ((v[i] - half) * (v[i + 1] - half) < 0 || (v[i] == half && v[i + 1] != half)) crossings.push_back(crossing_time(time, v, i, half));
  double width = point.width_tau * point.tau;
  if (crossings.size() != 2 || std::fabs(crossings[1] - crossings[0] - width) > 1e-3 * width)
    throw PointError(node + " is not one glitch of width " + format_number(width) + " s at half height");
}

// The nodes the early end watches besides the output, and the deck they belong to
struct WatchedNodes {
  long deck = -1;
  std::vector<std::string> nodes;
};

WatchedNodes& watched_nodes() {
  static WatchedNodes watched;
  return watched;
}

Fields noise_fields(const CellPorts& cell, const Kit& kit, const std::string& header, const std::string& netlist,
                    double supply) {
  auto fields = cell_fields(cell, kit.cells, header, netlist, supply);
  fields["LOAD"] = "sg13g2_inv_1";
  return fields;
}

}  // namespace

std::vector<double> load_noise_study_supplies(const std::string& path, const std::string& sample) {
  auto table = read_toml(path);
  const toml::node_view<const toml::node> root{table};
  return read_sample(root["sample"][sample], path + ": sample." + sample).supplies;
}

NoiseStudy load_noise_settings(const std::string& path) {
  auto table = read_toml(path);
  const toml::node_view<const toml::node> root{table};
  NoiseStudy study;
  for (auto [name, divisor] : {std::pair{"session", &study.session_step}, std::pair{"direct", &study.direct_step}}) {
    auto value = root["step"][name].value<double>();
    if (!value || *value < 1)
      throw InputError(path + ": step." + name + ", the divisor of min(w, tau) that gives the maximum time step, "
                       "is missing or below 1");
    *divisor = *value;
  }
  return study;
}

NoiseStudy load_noise_study(const std::string& path, const std::string& sample) {
  auto table = read_toml(path);
  NoiseStudy study = load_noise_settings(path);
  const toml::node_view<const toml::node> root{table};
  auto* cells = table["cells"].as_array();
  if (!cells) throw InputError(path + ": needs cells");
  for (auto& cell : *cells) {
    auto name = cell.value<std::string>();
    if (!name) throw InputError(path + ": a cell name is not a string");
    study.cells.push_back(*name);
  }
  auto* tau = table["tau"].as_table();
  if (!tau) throw InputError(path + ": needs the [tau] table that build/nadir tau writes");
  for (auto& [supply, value] : *tau) {
    auto seconds = value.value<double>();
    if (!seconds || *seconds <= 0) throw InputError(path + ": tau." + std::string(supply.str()) + " is not positive");
    study.tau[parse_number(std::string(supply.str()), path + " tau")] = *seconds;
  }
  study.sample = read_sample(root["sample"][sample], path + ": sample." + sample);
  if (root["sample"][sample]["direct"]) study.direct = read_sample(root["sample"][sample]["direct"], path + ": sample." + sample + ".direct");
  else study.direct = study.sample;
  for (double supply : study.sample.supplies)
    if (!study.tau.count(supply)) throw InputError(path + ": no tau at " + format_number(supply) + " V");
  return study;
}

std::string curve_key(const GlitchPoint& point) {
  return point.arc.key() + "/level" + std::to_string(point.level) + "/vdd" + format_number(point.supply) + "/w" +
         format_number(point.width_tau);
}

std::string glitch_key(const GlitchPoint& point) { return curve_key(point) + "/h" + format_number(point.height); }

bool output_rests_high(const Arc& arc, int level) { return arc.inverting ? level == 0 : level == 1; }

std::vector<Arc> load_noise_deck(const Kit& kit, const CellPorts& cell, double supply, const std::string& header_path,
                                 const std::string& netlist_path, const std::string& decks_dir) {
  auto nets = internal_nets(read_file(netlist_path), cell);
  load_cell_deck(kit, cell, decks_dir + "/noise.sp", noise_fields(cell, kit, header_path, netlist_path, kit.vdd));

  // Watched nodes of the early end
  // The load's output is watched too, because it couples back into the output
  // through the load's gate to drain capacitance while it is still moving.
  auto& session = Session::get();
  std::vector<std::string> watched = {"load"};
  for (auto& net : nets) watched.push_back("x1." + net);
  std::string saves = "save";
  for (auto& node : watched) saves += " v(" + node + ")";
  session.command(saves);
  watched_nodes() = {session.decks(), watched};

  return discover_arcs(cell, read_truth_table(cell, supply));
}

void set_static_level(const CellPorts& cell, const GlitchPoint& point) {
  auto& session = Session::get();
  session.set_dc("vdd", point.supply);
  for (auto& input : cell.inputs) {
    double volts = input_level(point.arc, input, point);
    session.set_dc("v_" + lower(input), volts);
    session.command("alter @v_" + lower(input) + "[pulse] = [ " + pulse_of(volts, volts, glitch_shape(point.tau), 1) +
                    " ]");
  }
}

namespace {

// The glitch transient ends early by scan_settle: ngspice halts it where
// settle_breakpoint says, and it ends at the halt where the rule holds.
// At some glitch widths ngspice stops at the glitch's first corner with
// "Timestep too small", a rounding error short of the corner on the step grid.
// The run is made again once at a step 0.1 % finer, which steps past it.
Session::Halted glitch_transient(const GlitchPoint& point, const GlitchRun& run, double divisor) {
  auto& session = Session::get();
  bool high = output_rests_high(point.arc, point.level);
  double after = glitch_shape(point.width_tau * point.tau).end;
  auto& watched = watched_nodes();
  if (watched.deck != session.decks()) throw PointError("the session holds no noise deck loaded by load_noise_deck");
  const auto& nodes = watched.nodes;
  auto next = [&](const Table& so_far) {
    auto scan = scan_settle(so_far, "out", nodes, high, after);
    return settle_breakpoint(so_far, scan, "out", nodes, high, after, kBreakpointChars);
  };

  auto attempt = [&](double steps) {
    auto halted = session.transient(tran_line(point, run.stop, steps), run.stop, next);
    if (halted.ended) {
      const auto& time = halted.table.sweep();
      auto scan = scan_settle(halted.table, "out", nodes, high, after);
      if (!scan.end || *scan.end + 1 != time.size())
        throw PointError("the transient halted at " + format_number(time.back()) +
                         " s, where the early end's rule does not hold");
    }
    return halted;
  };
  try {
    return attempt(divisor);
  } catch (const PointError& error) {
    if (std::string(error.what()).find("Timestep too small") == std::string::npos) throw;
  }
  session.command("destroy all");
  return attempt(divisor * kFinerStep);
}

}  // namespace

GlitchRun run_glitch(const NoiseStudy& study, const GlitchPoint& point) {
  auto& session = Session::get();
  auto shape = glitch_shape(point.width_tau * point.tau);
  std::string node = "in_" + lower(point.arc.pin);
  double base = point.level * point.supply;
  bool high = output_rests_high(point.arc, point.level);

  GlitchRun run;
  double window = study.window_tau * point.tau;
  for (run.doublings = 0; run.doublings <= study.doublings; ++run.doublings, window *= 2) {
    run.stop = shape.end + window;
    session.command("alter @v_" + lower(point.arc.pin) + "[pulse] = [ " +
                    pulse_of(base, glitch_top(point), shape, 10 * run.stop) + " ]");
    auto halted = glitch_transient(point, run, study.session_step);
    const Table& table = halted.table;
    check_input(table, node, point);
    const auto& out = table.column("out");
    bool done = halted.ended || settled(out);
    if (done) {
      run.peak = glitch_peak(out, high);
      run.width = glitch_width(table.sweep(), out, high);
      run.end = table.sweep().back();
    }
    session.command("destroy all");
    if (done) return run;
  }
  throw PointError("output not settled within 1 mV after " + format_number(window / 2 / point.tau) +
                   " tau behind the glitch");
}

std::vector<std::string> noise_shards(const Kit& kit, const NoiseStudy& study, const std::string& header_path,
                                      const std::string& netlist_path, const std::string& decks_dir) {
  std::string netlist = read_file(netlist_path);
  auto devices = [&](const std::string& cell) {
    size_t count = 0;
    for (auto& line : split_lines(subckt_text(netlist, cell))) {
      char card = static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));
      if (card == 'm' || card == 'x') ++count;
    }
    return count;
  };

  std::vector<std::pair<size_t, std::string>> shards;
  for (auto& cell_name : study.cells) {
    std::vector<std::string> keys;
    for (auto& key : study.sample.arcs)
      if (starts_with(key, cell_name + "/")) keys.push_back(key);
    if (study.sample.arcs.empty()) {
      auto cell = ports_from_file(kit, netlist_path, cell_name);
      load_cell_deck(kit, cell, decks_dir + "/noise.sp", noise_fields(cell, kit, header_path, netlist_path, kit.vdd));
      for (auto& arc : discover_arcs(cell, read_truth_table(cell, kit.vdd))) keys.push_back(arc.key());
    }
    if (keys.empty()) throw InputError("the noise study names no arc of " + cell_name);
    for (auto& key : keys) shards.emplace_back(devices(cell_name), key);
  }
  for (auto& key : study.sample.arcs)
    if (std::none_of(study.cells.begin(), study.cells.end(),
                     [&](const std::string& cell) { return starts_with(key, cell + "/"); }))
      throw InputError("arc " + key + " of the noise study belongs to no cell of the study");
  std::stable_sort(shards.begin(), shards.end(), [](auto& a, auto& b) { return a.first > b.first; });
  std::vector<std::string> keys;
  for (auto& shard : shards) keys.push_back(shard.second);
  return keys;
}

std::vector<Row> run_noise_session(const Kit& kit, const NoiseStudy& study, const std::string& cell_name,
                                   const std::string& header_path, const std::string& netlist_path,
                                   const std::string& decks_dir, std::vector<DirectGlitch>& direct) {
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  auto arcs = load_noise_deck(kit, cell, kit.vdd, header_path, netlist_path, decks_dir);
  std::vector<Arc> chosen;
  std::set<std::string> listed;
  for (auto& key : study.sample.arcs)
    if (starts_with(key, cell.name + "/")) listed.insert(key);
  for (auto& arc : arcs)
    if (study.sample.arcs.empty() || listed.erase(arc.key())) chosen.push_back(arc);
  if (!listed.empty()) throw InputError("arc " + *listed.begin() + " of the noise study is not an arc of " + cell.name);
  if (chosen.empty()) throw InputError("the noise study names no arc of " + cell.name);

  std::vector<Row> rows;
  for (auto& arc : chosen) {
    for (int level : {0, 1}) {
      for (double supply : study.sample.supplies) {
        GlitchPoint point{arc, level, supply, study.tau.at(supply), 0, 0};
        std::string where = arc.key() + " level " + std::to_string(level) + " at " + format_number(supply) + " V";
        try {
          set_static_level(cell, point);
        } catch (const PointError& error) {
          throw PointError(where + ": " + error.what());
        }

        for (double width : study.sample.widths) {
          point.width_tau = width;
          bool direct_curve = contains(study.direct.supplies, supply) && contains(study.direct.widths, width);
          int doublings = 0;
          std::vector<double> peaks, stops;
          for (double height : study.sample.heights) {
            point.height = height;
            try {
              auto run = run_glitch(study, point);
              peaks.push_back(run.peak);
              stops.push_back(run.stop);
              doublings = std::max(doublings, run.doublings);
              rows.push_back({"noise", glitch_key(point), "glitch_peak", Figure::of(run.peak), "V"});
              rows.push_back({"noise", glitch_key(point), "glitch_width", run.width, "s"});
              if (direct_curve && contains(study.direct.heights, height))
                direct.push_back({point, glitch_key(point), "glitch_peak", run.stop});
            } catch (const PointError& error) {
              throw PointError(glitch_key(point) + ": " + error.what());
            }
          }

          GlitchPoint probe = point;
          double probe_stop = 0;
          auto immunity = search_immunity(study.sample.heights, peaks, supply, [&](double height) {
            probe.height = height;
            try {
              auto run = run_glitch(study, probe);
              doublings = std::max(doublings, run.doublings);
              probe_stop = run.stop;
              return run.peak;
            } catch (const PointError& error) {
              throw PointError(glitch_key(probe) + ": " + error.what());
            }
          });
          std::string key = curve_key(point);
          if (immunity.height.present()) {
            rows.push_back({"noise", key, "immunity_height", Figure::of(*immunity.height.value * supply), "V"});
            rows.push_back({"noise", key, "immunity_peak", Figure::of(immunity.peak), "V"});
            if (direct_curve) {
              probe.height = *immunity.height.value;
              if (immunity.steps == 0) {
                auto grid = std::find(study.sample.heights.begin(), study.sample.heights.end(), probe.height);
                probe_stop = stops[grid - study.sample.heights.begin()];
              }
              direct.push_back({probe, key, "immunity_peak", probe_stop});
            }
          } else {
            rows.push_back({"noise", key, "immunity_height", immunity.height, "V"});
          }
          rows.push_back({"noise", key, "window_doublings", Figure::of(doublings), "1"});
        }
      }
    }
  }
  return rows;
}

std::vector<std::string> direct_noise_deck(const Kit& kit, const CellPorts& cell, const GlitchPoint& point,
                                           double stop, double step_divisor, const std::string& key,
                                           const std::string& header_path, const std::string& netlist_path,
                                           const std::string& decks_dir) {
  auto shape = glitch_shape(point.width_tau * point.tau);
  bool high = output_rests_high(point.arc, point.level);
  auto fields = noise_fields(cell, kit, header_path, netlist_path, point.supply);
  fields["KEY"] = key;
  fields["TRAN"] = tran_line(point, stop, step_divisor);
  fields["HALF"] = high ? "out_start - (out_start - out_min) / 2" : "out_start + (out_max - out_start) / 2";
  fields["AWAY"] = high ? "fall" : "rise";
  fields["BACK"] = high ? "rise" : "fall";
  std::vector<Fields> pins;
  for (auto& input : cell.inputs) {
    double volts = input_level(point.arc, input, point);
    double top = input == point.arc.pin ? glitch_top(point) : volts;
    pins.push_back({{"PIN", lower(input)},
                    {"LEVEL", format_number(volts)},
                    {"PULSE", pulse_of(volts, top, shape, 10 * stop)}});
  }
  return fill_template(read_template(decks_dir + "/direct/noise.sp"), fields, pins, "direct noise deck");
}

DirectNoise read_direct_noise(const Measures& measures, const GlitchPoint& point, double stop,
                              const std::string& key) {
  DirectNoise result;
  result.start = measures.required("out_start");
  if (std::fabs(measures.required("t_end") - stop) > 1e-6 * stop)
    throw InputError("direct deck " + key + " ended at " + format_number(measures.required("t_end")) + " s");
  result.settled = settled(result.start, measures.required("out_end"));
  result.peak = Figure::absent("output not settled");
  result.width = result.peak;
  if (!result.settled) return result;
  double volts = glitch_peak(result.start, measures.required("out_min"), measures.required("out_max"),
                             output_rests_high(point.arc, point.level));
  result.peak = Figure::of(volts);
  std::vector<Figure> away, back;
  for (int k = 1; k <= kDirectStretches; ++k) {
    away.push_back(measures.optional("t_away" + std::to_string(k), "no crossing away"));
    back.push_back(measures.optional("t_back" + std::to_string(k), "no crossing back"));
  }
  std::string more = "t_away" + std::to_string(kDirectStretches + 1);
  result.width = glitch_width(volts, away, back, measures.optional(more, "none").present());
  return result;
}

std::vector<Row> run_noise_direct(const Kit& kit, const std::string& cell_name, double step_divisor,
                                  const std::vector<DirectGlitch>& points, const std::string& header_path,
                                  const std::string& netlist_path, const std::string& decks_dir,
                                  const std::string& work_dir) {
  auto cell = ports_from_file(kit, netlist_path, cell_name);
  std::vector<Row> rows;
  int index = 0;
  for (auto& entry : points) {
    auto deck = direct_noise_deck(kit, cell, entry.point, entry.stop, step_divisor, entry.key, header_path,
                                  netlist_path, decks_dir);
    auto measures = run_direct_deck(kit, deck, work_dir + "/glitch" + std::to_string(index++));
    auto result = read_direct_noise(measures, entry.point, entry.stop, entry.key);
    rows.push_back({"noise", entry.key, entry.figure, result.peak, "V"});
    if (entry.figure == "glitch_peak") rows.push_back({"noise", entry.key, "glitch_width", result.width, "s"});
  }
  return rows;
}

// TAU
std::vector<Delay> measure_tau(const Kit& kit, const std::vector<double>& supplies, const std::string& header_path,
                               const std::string& netlist_path, const std::string& deck_path) {
  auto& session = Session::get();
  session.load_osdi(kit.osdi);
  Fields fields = {{"HEADER", header_path}, {"NETLIST", netlist_path}, {"VDD", format_number(kit.vdd)}};
  session.load_deck(fill_template(read_template(deck_path), fields, {}, "tau deck"));
  session.command("save v(a) v(b)");

  std::vector<Delay> delays;
  double guess = 50e-12;
  for (double supply : supplies) {
    std::string where = "tau at " + format_number(supply) + " V";
    Delay delay;
    delay.supply = supply;
    bool measured = false;
    for (int attempt = 0; attempt < 12 && !measured; ++attempt) {
      double half = 50 * guess;
      double stop = 3 * half;
      double step = guess / 20;
      try {
        session.set_dc("vdd", supply);
        session.command("alter @vin[pulse] = [ 0 " + format_number(supply) + " " + format_number(half) + " " +
                        format_number(guess / 10) + " " + format_number(guess / 10) + " " +
                        format_number(half - guess / 10) + " " + format_number(4 * half) + " ]");
        Table table = session.transient("tran " + format_number(step) + " " + format_number(stop) + " 0 " +
                                            format_number(step),
                                        stop);
        const auto& time = table.sweep();
        const auto& a = table.column("a");
        const auto& b = table.column("b");
        session.command("destroy all");

        // Both inverters must have come to rest before each input edge and at the
        // end: over the last tenth of each half period neither moves by 0.1 % of the supply.
        auto at = [&](const std::vector<double>& v, double t) {
          size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
          return v[std::min(i, v.size()) - 1];
        };
        bool rested = true;
        for (double edge : {half, 2 * half, stop})
          for (auto* v : {&a, &b})
            rested = rested && std::fabs(at(*v, edge) - at(*v, edge - half / 10)) < 1e-3 * supply;
        if (!rested) {
          guess *= 2;
          continue;
        }
        auto first_crossing = [&](const std::vector<double>& v, double after) {
          double level = supply / 2;
          for (size_t i = 0; i + 1 < v.size(); ++i)
            if (time[i + 1] > after && (v[i] - level) * (v[i + 1] - level) <= 0 && v[i] != v[i + 1])
              return crossing_time(time, v, i, level);
          throw PointError("no crossing of half the supply after " + format_number(after) + " s");
        };
        delay.rise = first_crossing(b, half) - first_crossing(a, half);
        delay.fall = first_crossing(b, 2 * half) - first_crossing(a, 2 * half);
        if (delay.rise <= 0 || delay.fall <= 0) throw PointError("a delay is not positive");
        if (step > delay.tau() / 20) {
          guess = delay.tau();
          continue;
        }
        measured = true;
      } catch (const PointError& error) {
        throw PointError(where + ": " + error.what());
      }
    }
    if (!measured) throw PointError(where + ": the chain did not settle within 12 attempts");
    delays.push_back(delay);
    guess = delay.tau();
  }
  return delays;
}

std::string with_tau_table(const std::string& study_text, const std::vector<Delay>& delays,
                           const std::string& command, const std::string& ngspice) {
  auto begin = study_text.find(kTauBegin);
  auto end = study_text.find(kTauEnd);
  if (begin == std::string::npos || end == std::string::npos || end < begin)
    throw InputError("the noise study has no '" + std::string(kTauBegin) + "' ... '" + kTauEnd + "' block");
  std::ostringstream table;
  table << kTauBegin << "\n";
  table << "# Generated by `" << command << "` (" << ngspice << ", tt, 27 C). Do not edit.\n";
  table << "# tt delay of an sg13g2_inv_1 driven by one and driving one, (rise + fall) / 2, in s.\n";
  table << "[tau]\n";
  for (auto& delay : delays) {
    char line[128];
    std::snprintf(line, sizeof line, "\"%s\" = %.4e  # fall %.4e, rise %.4e\n", format_number(delay.supply).c_str(),
                  delay.tau(), delay.fall, delay.rise);
    table << line;
  }
  return study_text.substr(0, begin) + table.str() + study_text.substr(end);
}

}  // namespace nadir
