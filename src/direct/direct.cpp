#include "direct/direct.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <regex>

#include "util.h"

namespace nadir {

double Measures::required(const std::string& name) const {
  auto found = values.find(name);
  if (found == values.end()) throw InputError("direct deck " + deck + " printed no value for " + name);
  return found->second;
}

Figure Measures::optional(const std::string& name, const std::string& reason) const {
  auto found = values.find(name);
  if (found != values.end()) return Figure::of(found->second);
  if (out_of_interval.count(name)) return Figure::absent(reason);
  throw InputError("direct deck " + deck + " neither printed nor failed measure " + name);
}

Measures parse_direct_output(const std::string& output, const std::string& deck) {
  static const std::regex value_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s.*)?$)");
  static const std::regex measure_failed(R"(^Error: measure\s+([A-Za-z_][A-Za-z0-9_]*)\s)");
  Measures measures;
  measures.deck = deck;
  bool done = false;
  for (auto& line : split_lines(output)) {
    std::smatch match;
    if (trim(line) == "direct_done") {
      done = true;
    } else if (std::regex_search(line, match, measure_failed)) {
      measures.out_of_interval.insert(lower(match[1]));
    } else if (line.find("Error") != std::string::npos) {
      throw InputError("direct deck " + deck + ": " + trim(line));
    } else if (std::regex_match(line, match, value_line)) {
      measures.values[lower(match[1])] = parse_number(match[2], "direct deck " + deck);
    }
  }
  if (!done) throw InputError("direct deck " + deck + " stopped before its last line");
  return measures;
}

void write_direct_deck(const Kit& kit, const std::vector<std::string>& deck, const std::string& folder) {
  make_dirs(folder);
  std::string init;
  for (auto& line : kit.init) init += line + "\n";
  for (auto& path : kit.osdi) init += "osdi " + path + "\n";
  write_file_atomic(folder + "/.spiceinit", init);
  std::string text;
  for (auto& line : deck) text += line + "\n";
  write_file_atomic(folder + "/deck.sp", text);
}

Job direct_deck_job(const Kit& kit, const std::vector<std::string>& deck, const std::string& folder) {
  write_direct_deck(kit, deck, folder);
  // The shell enters the folder so that ngspice reads the deck's own .spiceinit
  return {{"/bin/sh", "-c", "cd \"$0\" && exec ngspice -b deck.sp", absolute_path(folder)}, folder + "/deck.log"};
}

Measures read_direct_job(const std::string& folder, int status) {
  if (status != 0) throw InputError("direct deck " + folder + "/deck.sp exited with " + std::to_string(status));
  return parse_direct_output(read_file(folder + "/deck.log"), folder + "/deck.sp");
}

Measures run_direct_deck(const Kit& kit, const std::vector<std::string>& deck, const std::string& folder) {
  write_direct_deck(kit, deck, folder);
  auto result = run_process({"ngspice", "-b", "deck.sp"}, folder);
  write_file_atomic(folder + "/deck.log", result.output);
  if (result.status != 0)
    throw InputError("direct deck " + folder + "/deck.sp exited with " + std::to_string(result.status));
  return parse_direct_output(result.output, folder + "/deck.sp");
}

std::string direct_ngspice_version() {
  auto result = run_process({"ngspice", "-v"}, "");
  std::smatch match;
  static const std::regex version("ngspice-[0-9A-Za-z.+-]+");
  if (result.status != 0 || !std::regex_search(result.output, match, version))
    throw InputError("ngspice -v did not report a version (exit " + std::to_string(result.status) + ")");
  return match.str();
}

std::optional<Bound> direct_bound(const std::string& figure) {
  static const std::map<std::string, Bound> bounds = {
      {"vth_cc", {0.5e-3}}, {"vth_lin", {0.5e-3}}, {"vil", {1e-3}}, {"vih", {1e-3}}, {"vol", {1e-3}},
      {"voh", {1e-3}},      {"vm", {1e-3}},      {"nml", {1e-3}}, {"nmh", {1e-3}}, {"nm", {1e-3}},
      {"gain_peak", {0.01, true}}, {"vth_sat", {0.5e-3}}, {"ss_dec", {0.5e-3}},
      {"gm_peak", {0.01, true}},   {"vgs_gm_peak", {0.5e-3}},       {"glitch_peak", {2e-3}},
      {"immunity_peak", {2e-3}},   {"glitch_width", {0.05, true, 2e-12}}};
  // Checked by hand calculations, or formed from figures that are compared
  static const std::set<std::string> derived = {"nm_worst", "lowest_supply", "ss_min", "n_dec",
                                                "n_min",    "dibl",          "dvth_body",
                                                "immunity_height", "window_doublings"};
  auto found = bounds.find(figure);
  if (found != bounds.end()) return found->second;
  if (derived.count(figure)) return std::nullopt;
  throw InputError("no direct bound for figure " + figure);
}

DirectReport compare_direct(const std::vector<Row>& bench, const std::vector<Row>& direct) {
  DirectReport report;
  std::map<std::pair<std::string, std::string>, const Row*> direct_rows;
  for (auto& row : direct) direct_rows[{row.key, row.figure}] = &row;

  for (auto& row : bench) {
    auto bound = direct_bound(row.figure);
    if (!bound) continue;
    Comparison item;
    item.key = row.key;
    item.figure = row.figure;
    item.bench = row.value;
    item.bound = *bound;
    auto found = direct_rows.find({row.key, row.figure});
    bool paired = found != direct_rows.end();
    if (!paired) {
      item.direct = Figure::absent("no direct figure");
    } else {
      item.direct = found->second->value;
      direct_rows.erase(found);
      if (!item.direct.present() && item.direct.reason == kNotSampled) {
        ++report.unsampled;
        continue;
      }
    }
    if (item.bench.present() && item.direct.present()) {
      double difference = std::fabs(*item.bench.value - *item.direct.value);
      if (item.bound.relative) {
        item.difference = difference / std::fabs(*item.direct.value);
      } else {
        item.difference = difference;
        report.worst_mv = std::max(report.worst_mv, difference * 1e3);
      }
      item.agrees = item.bound.relative ? difference <= std::max(item.bound.value * std::fabs(*item.direct.value),
                                                                  item.bound.floor)
                                        : difference <= item.bound.value;
      ++report.compared;
    } else {
      item.agrees = paired && !item.bench.present() && !item.direct.present();
    }
    if (!item.agrees) ++report.failed;
    report.items.push_back(item);
  }
  for (auto& [key, row] : direct_rows) {
    auto bound = direct_bound(row->figure);
    if (!bound) continue;
    Comparison item{row->key, row->figure, Figure::absent("no bench figure"), row->value, 0, *bound, false};
    ++report.failed;
    report.items.push_back(item);
  }
  if (report.compared == 0) throw InputError("no figure was present in both the bench and its direct decks");
  return report;
}

}  // namespace nadir
