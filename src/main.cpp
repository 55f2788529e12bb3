#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>

#include "baseline/checks.h"
#include "kit/kit.h"
#include "liberty/characterise.h"
#include "liberty/playback.h"
#include "report/report.h"
#include "run/run.h"
#include "spice/session.h"
#include "sta/mapping.h"
#include "sta/paths.h"
#include "study/noise.h"
#include "util.h"

using namespace nadir;

namespace {

const char* kUsage = R"(usage:
  nadir run [--kit K] [--corner C] [--study devices|cells|noise|calibration] [--sample ci|full] [-j N]
            [--option NAME=VALUE]... [--cell-study FILE] [--noise-study FILE] [--baselines DIR] [--out DIR]
            [--doc FILE]
                                        writes build/runs/K/C/STUDY for the CI sample and
                                        build/runs/K/SAMPLE/C/STUDY for another, unless --out names a folder
  nadir accept [--kit K] [--corner C] [--study devices|cells|noise|calibration] [--sample ci|full] [--run DIR]
            [--baselines DIR]
  nadir bench devices|cells|noise|noise_direct|calibration [--kit K]
                                        under signoff run, from the $SIGNOFF_* settings; noise runs the
                                        session alone, noise_direct the session and its direct decks
  nadir report width|margins|immunity [--kit K] [--sample S] [--corners tt,ss,ff] [--out FILE]
                                        Vth_cc against W, each cell's worst NM and lowest supply,
                                        or each cell's noise immunity height, from the last run
                                        of each corner
  nadir tau [--kit K] [--update studies/noise.toml]
                                        measures tau at every supply step at tt and writes its table
  nadir liberty --corner C [--sample ci|full] [--tables KINDS] [-j N]
                                        characterises the sample's cells of studies/liberty.toml at one
                                        corner of signoff/liberty.limits.toml and writes
                                        build/liberty/sg13g2_nadir_C.lib (build/liberty/SAMPLE/ for another
                                        sample); a cell whose tables miss is left out and named, and
                                        each input that differs from the provenance of the library
                                        committed under liberty/SAMPLE/ is named. --tables takes a comma
                                        list of timing (delay and transition tables), levels
                                        (input_voltage and output_voltage groups) and noise (the six
                                        noise tables), all three by default; a partial library
                                        characterises and writes only those, with every cell, pin,
                                        leakage and timing group
  nadir playback --corner C [--sample ci|full] [--library FILE] [-j N]
                                        reads the library written for the corner back and runs its
                                        voltage groups and noise tables against direct ngspice decks
                                        at points the tables never held; exits 1 on a miss, and on a
                                        library not written unless liberty:liberty:C/present stands
                                        in signoff/pending
  nadir map LIBERTY [--out DIR]         maps sta/adder4.v onto the library's cells with Yosys and fails on
                                        a warning, a cell or logic outside the library, or a wrong sum;
                                        writes build/sta/LIBRARY unless --out names a folder
  nadir map-corners [--sample ci|full]  maps the adder onto the library of every Liberty corner that is
                                        written and holds the cells it needs, prints each other corner as
                                        not run with its pending key, and fails when a mapping fails or a
                                        key has no row in signoff/pending
  nadir paths [--corner C] [--sample ci|full] [-j N]
                                        times the three longest paths of the mapped adder that can be
                                        sensitised, each to its own endpoint, in OpenSTA at every corner
                                        that map-corners runs (or at C alone), runs each whole path at
                                        transistor level in ngspice for every side vector that sensitises
                                        it, and fails when OpenSTA misses the slowest by more than 10 %,
                                        halving the step moves that delay by more than 1 %, or a corner has
                                        fewer than three true paths; also times every single-input change,
                                        the carry's (cin under a=0101 b=1010) at the middle of every
                                        interval of the library's transition and load axes, and the rise
                                        and fall through the fan-out-of-four chain sta/fo4_chain.v at the
                                        first and the middle transition; writes build/paths/CORNER
  nadir check-pending FILE              fails when a pending row names an accuracy check
  nadir check-baselines DIR             fails when a baseline file is over 200 kB
  nadir help                            this text
nadir runs from the project's root, where kits/, decks/, studies/ and baselines/ are.
)";

struct Options {
  std::string command;
  std::vector<std::string> words;
  std::map<std::string, std::string> flags;
  std::vector<std::string> options;  // each --option NAME=VALUE

  std::string get(const std::string& name, const std::string& fallback) const {
    auto found = flags.find(name);
    return found == flags.end() ? fallback : found->second;
  }
};

// The flags each command takes, and how many words follow the command.
struct Grammar {
  std::set<std::string> flags;
  size_t words = 0;
};

const std::map<std::string, Grammar>& grammars() {
  static const std::map<std::string, Grammar> table = {
      {"run", {{"kit", "corner", "study", "sample", "jobs", "option", "cell-study", "noise-study", "baselines", "out",
                "doc"}}},
      {"accept", {{"kit", "corner", "study", "sample", "run", "baselines"}}},
      {"bench", {{"kit"}, 1}},
      {"shard", {{"kit", "study", "sample", "cell-study", "noise-study", "part", "header", "netlist", "out", "direct"}}},
      {"report", {{"kit", "sample", "corners", "out", "noise-study"}, 1}},
      {"tau", {{"kit", "update"}}},
      {"map", {{"out"}, 1}},
      {"liberty", {{"kit", "corner", "sample", "tables", "jobs"}}},
      {"map-corners", {{"sample"}}},
      {"playback", {{"kit", "corner", "sample", "library", "jobs"}}},
      {"paths", {{"corner", "sample", "jobs"}}},
      {"liberty-shard", {{"kit", "corner", "limits", "part", "header", "netlist", "tau", "tau-nominal", "study",
                          "sample", "noise-study", "driver", "out"}}},
      {"check-pending", {{}, 1}},
      {"check-baselines", {{}, 1}},
  };
  return table;
}

std::string flag_name(const std::string& name) { return name == "jobs" ? "-j" : "--" + name; }

// A flag the command does not take, a flag given twice (--option aside) or a
// stray word is refused before anything runs, so that a misspelt flag never
// runs a default the user did not ask for.
Options parse_options(int argc, char** argv) {
  Options options;
  if (argc < 2) throw InputError(std::string("no command given\n") + kUsage);
  options.command = argv[1];
  auto grammar = grammars().find(options.command);
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "-j" || starts_with(word, "-")) {
      std::string name = word == "-j" ? "jobs" : starts_with(word, "--") ? word.substr(2) : word;
      if (grammar != grammars().end() && !grammar->second.flags.count(name))
        throw InputError(options.command + " takes no flag " + word + "\n" + kUsage);
      if (i + 1 >= argc) throw InputError("flag " + word + " needs a value");
      if (name == "option") {
        options.options.push_back(argv[++i]);
      } else {
        if (options.flags.count(name)) throw InputError("flag " + flag_name(name) + " is given twice");
        options.flags[name] = argv[++i];
      }
    } else {
      options.words.push_back(word);
    }
  }
  if (grammar != grammars().end() && options.words.size() > grammar->second.words)
    throw InputError(options.command + " takes " + std::to_string(grammar->second.words) + " word" +
                     (grammar->second.words == 1 ? "" : "s") + " after it, not '" +
                     options.words[grammar->second.words] + "'");
  return options;
}

// A worker count is a whole number of at least 1.
int worker_count(const Options& options) {
  auto found = options.flags.find("jobs");
  if (found == options.flags.end()) return static_cast<int>(sysconf(_SC_NPROCESSORS_ONLN));
  double count = parse_number(found->second, "-j");
  if (count < 1 || count != std::floor(count) || count > 4096)
    throw InputError("-j takes a whole number of workers, at least 1, not '" + found->second + "'");
  return static_cast<int>(count);
}

std::string joined_command(int argc, char** argv) {
  std::string text = "build/nadir";
  for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
  return text;
}

void require_project_root() {
  if (file_exists("kits") && file_exists("decks")) return;
  char here[4096];
  std::string folder = getcwd(here, sizeof here) ? here : ".";
  throw InputError("nadir runs from the project's root, where kits/ and decks/ are; " + folder + " has none");
}

// A trailing slash on $PDK_ROOT would leave '//' in the model paths.
void normalise_pdk_root() {
  std::string root = env_or("PDK_ROOT", "");
  while (root.size() > 1 && root.back() == '/') root.pop_back();
  if (!root.empty()) setenv("PDK_ROOT", root.c_str(), 1);
}

int run(const Options& options, const std::string& command) {
  Setting setting;
  setting.kit_name = options.get("kit", setting.kit_name);
  setting.corner = options.get("corner", setting.corner);
  setting.study = options.get("study", setting.study);
  setting.sample = options.get("sample", setting.sample);
  setting.cell_study = options.get("cell-study", setting.cell_study);
  setting.noise_study = options.get("noise-study", setting.noise_study);
  setting.baselines = options.get("baselines", setting.baselines);
  setting.options = options.options;
  setting.doc_path = options.get("doc", "");
  if (!setting.doc_path.empty() && setting.study != "calibration")
    throw InputError("--doc applies to the calibration study only");
  setting.workers = worker_count(options);
  setting.out = options.get("out", run_folder(setting.kit_name, setting.sample, setting.corner, setting.study));
  setting.command = command;

  auto outcome = run_study(setting);
  print_drift(outcome, std::cout);
  std::cout << "results: " << setting.out << "/results.csv\n";
  if (outcome.calibration) std::cout << "calibration: " << setting.out << "/calibration.md\n";
  print_summary(outcome, std::cout);
  std::cout << "session work: " << outcome.transients << " transients in " << format_number(outcome.session_seconds)
            << " s of processor time, summed over the shards\n";
  if (!outcome.compared)
    throw InputError("no baseline at " +
                     baseline_path(setting.baselines, setting.kit_name, setting.sample, baseline_study(setting.study),
                                   setting.corner) +
                     "; the run is complete in " + setting.out + " for nadir accept");
  bool calibrated = !outcome.calibration || within_reference(*outcome.calibration);
  return outcome.drift.flags.empty() && outcome.direct.failed == 0 && calibrated ? 0 : 1;
}

int accept(const Options& options) {
  Results expected;
  expected.kit = options.get("kit", "ihp-sg13g2");
  expected.corner = options.get("corner", "tt");
  std::string study = options.get("study", "devices");
  expected.study = baseline_study(study);
  expected.sample = options.get("sample", "ci");
  std::string folder = options.get("run", run_folder(expected.kit, expected.sample, expected.corner, study));
  std::string path = baseline_path(options.get("baselines", "baselines"), expected.kit, expected.sample,
                                   expected.study, expected.corner);
  accept_run(folder, expected, path);
  std::cout << "accepted " << folder << "/results.csv into " << path << "\n";
  return 0;
}

// Under signoff run: one worker, the corner's header and baseline by corner name.
int bench(const Options& options, const std::string& command) {
  if (options.words.empty()) throw InputError("bench needs a name");
  Setting setting;
  setting.study = options.words.front();
  // The noise bench's direct decks are a bench of their own, so that a fault
  // aimed at the session's rows reruns the session alone.
  if (setting.study == "noise_direct") setting.study = "noise";
  else if (setting.study == "noise") setting.direct = false;
  setting.kit_name = options.get("kit", setting.kit_name);
  setting.corner = env_or("SIGNOFF_CORNER", "");
  setting.header_path = env_or("SIGNOFF_HEADER", "");
  setting.netlist_path = env_or("SIGNOFF_NETLIST", "");
  std::string dir = env_or("SIGNOFF_DIR", "");
  std::string temperature = env_or("SIGNOFF_TEMP", "");
  if (setting.corner.empty() || setting.header_path.empty() || dir.empty() || temperature.empty())
    throw InputError("bench runs under signoff: SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_TEMP and SIGNOFF_DIR must be set");
  double header_temp = header_temperature(split_lines(read_file(setting.header_path)), setting.header_path);
  if (std::fabs(header_temp - parse_number(temperature, "SIGNOFF_TEMP")) > 1e-9)
    throw InputError("SIGNOFF_TEMP is " + temperature + " but the header's .temp line sets " +
                     format_number(header_temp));
  setting.out = dir + "/run";
  setting.workers = 1;
  setting.command = command;

  auto outcome = run_study(setting);
  print_drift(outcome, std::cout);
  if (!outcome.compared)
    throw InputError("no baseline for " + setting.study + " at corner " + setting.corner);
  print_bench_figures(setting.study, load_kit("kits", setting.kit_name).bias.vds_low, outcome, std::cout);
  print_summary(outcome, std::cout);
  return 0;
}

int shard(const Options& options) {
  ShardSetting shard;
  shard.kit_name = options.get("kit", "");
  shard.study = options.get("study", "");
  shard.sample = options.get("sample", "ci");
  shard.cell_study = options.get("cell-study", "studies/cells.toml");
  shard.noise_study = options.get("noise-study", "studies/noise.toml");
  shard.part = options.get("part", "");
  shard.header_path = options.get("header", "");
  shard.netlist_path = options.get("netlist", "");
  shard.out = options.get("out", "");
  std::string direct = options.get("direct", "yes");
  if (direct != "yes" && direct != "no") throw InputError("--direct takes yes or no, not '" + direct + "'");
  shard.direct = direct == "yes";
  run_shard(shard);
  return 0;
}

int report(const Options& options, const std::string& command) {
  std::string what = options.words.empty() ? "" : options.words.front();
  Kit kit = load_kit("kits", options.get("kit", "ihp-sg13g2"));
  std::string sample = options.get("sample", what == "margins" ? "full" : "ci");
  auto corners = split(options.get("corners", "tt,ss,ff"), ',');
  std::string text;
  if (what == "width") {
    std::vector<Results> runs;
    for (auto& corner : corners) runs.push_back(completed_run(run_folder(kit.name, sample, corner, "devices")));
    text = width_report(kit, runs, command);
  } else if (what == "margins") {
    std::vector<CellRun> runs;
    for (auto& corner : corners) {
      std::string folder = run_folder(kit.name, sample, corner, "cells");
      runs.push_back({completed_run(folder, true), read_direct_csv(folder + "/direct.csv")});
    }
    text = margins_report(runs, command);
  } else if (what == "immunity") {
    std::vector<NoiseRun> runs;
    for (auto& corner : corners) {
      std::string folder = run_folder(kit.name, sample, corner, "noise");
      runs.push_back({completed_run(folder), run_command(folder)});
    }
    text = immunity_report(runs, load_noise_study(options.get("noise-study", "studies/noise.toml"), sample).tau,
                           command);
  } else {
    throw InputError("report takes width, margins or immunity");
  }
  std::string out = options.get("out", "");
  if (out.empty()) std::cout << text;
  else write_file_atomic(out, text);
  return 0;
}

int tau(const Options& options, const std::string& command) {
  Kit kit = load_kit("kits", options.get("kit", "ihp-sg13g2"));
  std::string study_path = options.get("update", "studies/noise.toml");
  auto supplies = load_noise_study_supplies(study_path, "full");
  std::string folder = "build/runs/" + kit.name + "/tau";
  make_dirs(folder);
  std::string header = write_header_file(kit.header("tt"), folder + "/header.spice");
  auto delays = measure_tau(kit, supplies, header, kit.cells.netlist, "decks/tau.sp");
  for (auto& delay : delays)
    std::cout << "tau at " << format_number(delay.supply) << " V = " << format_number(delay.tau()) << " s (fall "
              << format_number(delay.fall) << ", rise " << format_number(delay.rise) << ")\n";
  write_file_atomic(study_path, with_tau_table(read_file(study_path), delays, command, Session::get().version()));
  return 0;
}

int map(const Options& options) {
  if (options.words.empty()) throw InputError("map needs the Liberty file");
  std::string liberty = options.words.front();
  std::string stem = liberty.substr(liberty.find_last_of('/') + 1);
  stem = stem.substr(0, stem.rfind(".lib"));
  auto outcome = run_mapping(liberty, "sta", options.get("out", "build/sta/" + stem));

  std::cout << "library: " << liberty << "\n";
  if (!outcome.netlist.cells.empty()) {
    std::cout << "mapped cells: " << outcome.netlist.total() << "\n";
    for (auto& [cell, count] : outcome.netlist.cells) std::cout << "  " << cell << " " << count << "\n";
    std::cout << "netlist: " << outcome.netlist_path << "\n";
  }
  std::cout << "vectors: " << outcome.vectors << "\n";
  std::cout << "yosys time: " << format_number(outcome.seconds) << " s\n";
  for (auto& fault : outcome.faults) std::cout << "fault: " << fault << "\n";
  std::cout << (outcome.faults.empty() ? "mapping passed\n" : "mapping failed\n");
  return outcome.faults.empty() ? 0 : 1;
}

int map_corners(const Options& options) {
  std::string sample = options.get("sample", "ci");
  auto corners = load_liberty_corners("signoff/liberty.limits.toml");
  std::map<std::string, std::set<std::string>> written;
  for (auto& corner : corners) {
    std::string path = liberty_path(sample, corner.name);
    if (file_exists(path)) written[corner.name] = liberty_cell_names(read_file(path), path);
  }
  auto selection = select_mapping_corners(corners, written, kAdderCells);

  bool passed = true;
  for (auto& corner : selection.run) {
    std::string path = liberty_path(sample, corner);
    auto outcome = run_mapping(path, "sta", "build/sta/" + (sample == "ci" ? "" : sample + "/") + corner);
    std::cout << "corner " << corner << ": " << outcome.netlist.total() << " cells,";
    for (auto& [cell, count] : outcome.netlist.cells) std::cout << " " << cell << " " << count;
    std::cout << "; " << outcome.vectors << " vectors\n";
    for (auto& fault : outcome.faults) std::cout << "fault: " << corner << ": " << fault << "\n";
    passed = passed && outcome.faults.empty();
  }
  for (auto& left : selection.left_out) std::cout << left.line() << "\n";
  for (auto& key : keys_without_row(selection, read_file("signoff/pending"))) {
    std::cout << "fault: " << key << " is left out with no row in signoff/pending\n";
    passed = false;
  }
  std::cout << (passed ? "mapping passed\n" : "mapping failed\n");
  return passed ? 0 : 1;
}

std::string seconds_text(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", seconds);
  return text;
}

// Enough digits to tell the side vectors apart
std::string fine_seconds_text(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", seconds);
  return text;
}

std::string ppm_text(double share) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2g", 1e6 * share);
  return text;
}

std::string percent_text(double share) {
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f %%", 100 * share);
  return text;
}

int paths(const Options& options) {
  std::string sample = options.get("sample", "ci");
  auto corners = load_liberty_corners("signoff/liberty.limits.toml");
  std::string only = options.get("corner", "");
  if (!only.empty() && std::none_of(corners.begin(), corners.end(), [&](auto& corner) { return corner.name == only; }))
    throw InputError("corner " + only + " is not in signoff/liberty.limits.toml");
  std::map<std::string, std::set<std::string>> written;
  for (auto& corner : corners) {
    std::string path = liberty_path(sample, corner.name);
    if (file_exists(path)) written[corner.name] = liberty_cell_names(read_file(path), path);
  }
  auto selection = select_mapping_corners(corners, written, kAdderCells);
  if (!only.empty()) {
    selection.run.erase(std::remove_if(selection.run.begin(), selection.run.end(),
                                       [&](auto& corner) { return corner != only; }),
                        selection.run.end());
    selection.left_out.erase(std::remove_if(selection.left_out.begin(), selection.left_out.end(),
                                            [&](auto& left) { return left.corner != only; }),
                             selection.left_out.end());
  }

  PathsSetting setting;
  std::string sta_dir = "build/sta/" + (sample == "ci" ? "" : sample + "/");
  for (auto& corner : selection.run) {
    setting.corners.push_back(corner);
    setting.libraries[corner] = liberty_path(sample, corner);
    setting.netlists[corner] = sta_dir + corner + "/adder4_mapped.v";
  }
  setting.work_dir = "build/paths" + (sample == "ci" ? "" : "/" + sample);
  setting.workers = worker_count(options);
  auto results = run_paths(setting);

  auto path_text = [](const ReportedPath& path) {
    return path.start + (path.points.front().rising ? " rise" : " fall") + " to " + path.end +
           (path.points.back().rising ? " rise" : " fall") + ", " + std::to_string((path.points.size() - 2) / 2) +
           " stages";
  };
  auto side_text = [](const SideVector& side) {
    std::string text = "side vector " + std::to_string(side.bits) + " (";
    for (auto& [input, level] : side.held) text += (text.back() == '(' ? "" : " ") + input + "=" + std::to_string(level);
    return text + ")";
  };

  bool passed = true;
  for (auto& corner : results) {
    std::cout << "corner " << corner.corner << ": input transition " << seconds_text(corner.transition)
              << " s, output load " << seconds_text(corner.load) << " F, " << corner.reported
              << " paths reported\n";
    for (auto& path : corner.false_paths) {
      std::cout << "  false path, not simulated: " << path_text(path) << ", opensta " << seconds_text(path.delay())
                << " s, through";
      for (size_t i = 1; i + 1 < path.points.size(); i += 2) std::cout << " " << path.points[i].pin;
      std::cout << "\n";
    }
    if (corner.same_endpoint > 0)
      std::cout << "  " << corner.same_endpoint << " longer paths to an endpoint already timed, not simulated\n";
    for (size_t i = 0; i < corner.paths.size(); ++i) {
      auto& run = corner.paths[i];
      std::cout << "  path " << i + 1 << ": " << path_text(run.reported) << ", " << run.sensitising
                << " side vectors sensitise it, " << run.vectors.size() << " simulated\n";
      if (run.ngspice > 0) {
        auto& slowest = run.vectors[run.spread.slowest];
        auto& fastest = run.vectors[run.spread.fastest];
        auto& worst = run.vectors[run.worst];
        if (worst.opensta.points.size() > 0)
          std::cout << "    error " << percent_text(worst.error) << " at worst, under " << side_text(worst.side)
                    << ": opensta under its case " << seconds_text(worst.opensta.delay()) << " s, ngspice "
                    << fine_seconds_text(worst.delay) << " s\n";
        std::cout << "    opensta with no case set " << seconds_text(run.reported.delay()) << " s, "
                  << percent_text(run.graph_error) << " against the slowest ngspice "
                  << fine_seconds_text(slowest.delay) << " s, " << side_text(slowest.side) << "\n"
                  << "    fastest ngspice " << fine_seconds_text(fastest.delay) << " s, " << side_text(fastest.side)
                  << ", the slowest " << ppm_text(slowest.delay / fastest.delay - 1) << " ppm above it, step "
                  << seconds_text(run.step) << " s";
        if (run.ngspice_coarse > 0)
          std::cout << ", slowest " << seconds_text(run.ngspice_coarse) << " s at twice the step ("
                    << percent_text(run.step_change) << ")";
        std::cout << "\n";
      }
      for (auto& fault : run.faults) std::cout << "fault: " << corner.corner << " path " << i + 1 << ": " << fault << "\n";
      passed = passed && run.faults.empty();
    }
    size_t timed = 0;
    double lowest = 0, highest = 0;
    for (auto& change : corner.changes)
      for (auto& end : change.ends)
        if (end.delay > 0) {
          lowest = timed == 0 ? end.error : std::min(lowest, end.error);
          highest = timed == 0 ? end.error : std::max(highest, end.error);
          ++timed;
        }
    std::cout << "  single-input changes: " << corner.changes.size() << " changes, each input rising and falling under "
              << kChangeSideVectors << " side vectors, " << timed << " output edges timed, window "
              << seconds_text(corner.change_window) << " s, steps " << seconds_text(corner.change_steps.low) << " to "
              << seconds_text(corner.change_steps.high) << " s\n";
    if (corner.coarse_group) {
      auto& change = corner.changes[corner.change_worst.change];
      auto& end = change.ends[corner.change_worst.end];
      std::cout << "    errors from " << percent_text(lowest) << " to " << percent_text(highest) << "; at worst "
                << percent_text(end.error) << ", " << change.start << (change.rising ? " rise" : " fall") << " to "
                << end.end << (end.rising ? " rise" : " fall") << " under " << side_text(change.side) << ", "
                << (end.opensta.points.size() - 2) / 2 << " stages: opensta " << seconds_text(end.opensta.delay())
                << " s, ngspice " << fine_seconds_text(end.delay) << " s\n";
      auto& pair = corner.changes[*corner.coarse_group];
      std::cout << "    the changes of " << pair.start << " under side vector " << pair.side.bits
                << " at twice the step: largest move " << percent_text(corner.change_step_change) << "\n";
    }
    for (auto& fault : corner.change_faults)
      std::cout << "fault: " << corner.corner << " changes: " << fault << "\n";
    passed = passed && corner.change_faults.empty() && timed > 0;

    // The carry sweep, a line a point
    auto edge_text = [](bool rising) { return rising ? " rise" : " fall"; };
    auto point_text = [](const SweepPoint& point) {
      return "transition " + seconds_text(point.transition) + " s, load " + seconds_text(point.load) + " F";
    };
    if (!corner.sweep.empty()) {
      auto& pair = corner.sweep.front().changes;
      std::cout << "  carry sweep: " << pair.front().start << " rising and falling under " << side_text(pair.front().side)
                << ", " << corner.sweep.size() << " points, " << pair[0].ends.size() + pair[1].ends.size()
                << " output edges each\n";
    }
    for (auto& run : corner.sweep) {
      std::cout << "    " << point_text(run.point) << ":";
      std::optional<double> carry, lowest, highest;
      for (auto& change : run.changes)
        for (auto& end : change.ends) {
          if (!(end.delay > 0)) continue;
          if (change.rising && end.end == kSweepEnd && end.rising) carry = end.error;
          lowest = std::min(lowest.value_or(end.error), end.error);
          highest = std::max(highest.value_or(end.error), end.error);
        }
      if (carry)
        std::cout << " " << run.changes.front().start << " rise to " << kSweepEnd << " rise " << percent_text(*carry)
                  << ",";
      if (lowest) std::cout << " every end from " << percent_text(*lowest) << " to " << percent_text(*highest);
      else std::cout << " not timed";
      std::cout << "\n";
    }
    if (corner.sweep_coarse) {
      auto& run = corner.sweep[corner.sweep_worst.run];
      auto& change = run.changes[corner.sweep_worst.at.change];
      auto& end = change.ends[corner.sweep_worst.at.end];
      std::cout << "    at worst " << percent_text(end.error) << ", " << change.start << edge_text(change.rising) << " to "
                << end.end << edge_text(end.rising) << " at " << point_text(run.point) << ", "
                << (end.opensta.points.size() - 2) / 2 << " stages: opensta " << seconds_text(end.opensta.delay())
                << " s, ngspice " << fine_seconds_text(end.delay) << " s\n"
                << "    that point at twice the step: largest move " << percent_text(corner.sweep_step_change) << "\n";
    }
    for (auto& fault : corner.sweep_faults) std::cout << "fault: " << corner.corner << " sweep: " << fault << "\n";
    passed = passed && corner.sweep_faults.empty() && corner.sweep_coarse.has_value();

    // The fan-out-of-four chain, a line a point
    if (!corner.chain.empty())
      std::cout << "  fo4 chain: " << kChainStart << " rising and falling to " << kChainEnd << ", "
                << corner.chain.size() << " points\n";
    for (auto& run : corner.chain) {
      std::string line;
      for (auto& change : run.changes)
        for (auto& end : change.ends) {
          line += (line.empty() ? " " : "; ") + change.start + edge_text(change.rising) + " to " + end.end +
                  edge_text(end.rising);
          if (end.delay > 0)
            line += " ngspice " + fine_seconds_text(end.delay) + " s, opensta " + seconds_text(end.opensta.delay()) +
                    " s, " + percent_text(end.error);
          else
            line += " not timed";
        }
      std::cout << "    " << point_text(run.point) << ":" << line << "\n";
    }
    if (corner.chain_coarse) {
      auto& run = corner.chain[corner.chain_worst.run];
      auto& change = run.changes[corner.chain_worst.at.change];
      auto& end = change.ends[corner.chain_worst.at.end];
      std::cout << "    at worst " << percent_text(end.error) << ", " << change.start << edge_text(change.rising) << " to "
                << end.end << edge_text(end.rising) << " at " << point_text(run.point) << ", "
                << (end.opensta.points.size() - 2) / 2 << " stages\n"
                << "    that point at twice the step: largest move " << percent_text(corner.chain_step_change) << "\n";
    }
    for (auto& fault : corner.chain_faults) std::cout << "fault: " << corner.corner << " chain: " << fault << "\n";
    passed = passed && corner.chain_faults.empty() && corner.chain_coarse.has_value();
    for (auto& fault : corner.faults) std::cout << "fault: " << corner.corner << ": " << fault << "\n";
    passed = passed && corner.faults.empty();
  }
  for (auto& left : selection.left_out) std::cout << left.line() << "\n";
  for (auto& key : keys_without_row(selection, read_file("signoff/pending"))) {
    std::cout << "fault: " << key << " is left out with no row in signoff/pending\n";
    passed = false;
  }
  std::cout << (passed ? "paths passed\n" : "paths failed\n");
  return passed ? 0 : 1;
}

int liberty(const Options& options, const std::string& command) {
  LibertySetting setting;
  setting.kit_name = options.get("kit", setting.kit_name);
  setting.corner = options.get("corner", "");
  if (setting.corner.empty()) throw InputError("liberty needs --corner");
  setting.sample = options.get("sample", setting.sample);
  if (options.flags.count("tables")) setting.tables = parse_table_kinds(options.flags.at("tables"));
  setting.workers = worker_count(options);
  setting.out = run_folder(setting.kit_name, setting.sample, setting.corner, "liberty");
  setting.library = liberty_path(setting.sample, setting.corner);
  setting.committed = committed_liberty_path(setting.sample, setting.corner);
  setting.command = command;
  auto outcome = run_liberty(setting);

  std::cout << "tau at " << setting.corner << " = " << format_number(outcome.tau) << " s, at tt_1p20V_25C "
            << format_number(outcome.tau_nominal) << " s\n";
  std::cout << "tables: " << setting.tables.text() << "\n";
  if (setting.tables.timing) {
    auto& driver = outcome.driver;
    std::cout << "driver waveform: a chain of sg13g2_inv_1 at a fan-out of four, a ramp of "
              << format_number(driver.transition) << " s into the first; its fourth net rises in "
              << format_number(driver.output_rise) << " s and falls in " << format_number(driver.output_fall)
              << " s (slews), from 0.1 % to 99.9 % in " << format_number(driver.waveform.rise.length())
              << " and " << format_number(driver.waveform.fall.length()) << " times that; halving the step "
              << format_number(driver.step) << " s moves a shape time by " << format_number(driver.step_move) << "\n";
  }
  for (auto& cell : outcome.library.cells)
    for (auto& group : cell.timing)
      std::cout << "table " << cell.name << " " << group.related_pin << " " << group.cell_rise.transitions.size()
                << " x " << group.cell_rise.loads.size() << ", noise immunity widths "
                << group.noise_immunity_low.widths.size() << " low, " << group.noise_immunity_high.widths.size()
                << " high, propagated heights " << group.propagated_noise_height_low.heights.size() << " and "
                << group.propagated_noise_width_low.heights.size() << " low, "
                << group.propagated_noise_height_high.heights.size() << " and "
                << group.propagated_noise_width_high.heights.size() << " high\n";
  for (auto& line : outcome.left_out) std::cout << "left out: " << line << "\n";
  for (auto& line : outcome.noise_left_out) std::cout << "noise tables left out: " << line << "\n";
  std::cout << "session work: " << outcome.transients << " transients in " << format_number(outcome.session_seconds)
            << " s of processor time, summed over the shards\n";
  std::cout << "noise tables: " << outcome.noise_transients << " transients in "
            << format_number(outcome.noise_seconds) << " s of processor time, summed over the noise shards\n";
  if (outcome.library.cells.empty()) std::cout << "no cell left: no library written at " << setting.library << "\n";
  else std::cout << "library: " << setting.library << "\n";

  // Named as the bench names them, with the exit status left at 0: signoff's
  // [[rebuilt]] judges the tables, and its fault builds run this command.
  auto& check = outcome.provenance;
  if (!check.not_compared.empty()) {
    std::cout << "provenance not compared: " << check.not_compared << "\n";
  } else {
    for (auto& change : check.changes.inputs) std::cout << "provenance: " << change << "\n";
    for (auto& change : check.changes.options) std::cout << "option changed: " << change << "\n";
    if (check.changes.inputs.empty() && check.changes.options.empty())
      std::cout << "provenance: no input changed since " << check.committed << "\n";
  }
  return 0;
}

// Four significant digits, in ps for a width and mV for the rest
std::string playback_figure(const std::string& kind, double value) {
  bool width = kind == "propagated_noise_width";
  char text[40];
  std::snprintf(text, sizeof text, "%.4g %s", value * (width ? 1e12 : 1e3), width ? "ps" : "mV");
  return text;
}

int playback(const Options& options) {
  PlaybackSetting setting;
  setting.kit_name = options.get("kit", setting.kit_name);
  setting.corner = options.get("corner", "");
  if (setting.corner.empty()) throw InputError("playback needs --corner");
  std::string sample = options.get("sample", "ci");
  setting.sample = playback_sample(sample);
  setting.library = options.get("library", liberty_path(sample, setting.corner));
  setting.workers = worker_count(options);
  setting.out = run_folder(setting.kit_name, sample, setting.corner, "playback");

  // A corner's library not written fails unless its pending row stands
  if (!options.flags.count("library") && !file_exists(setting.library)) {
    find_corner(load_liberty_corners(setting.limits), setting.corner, setting.limits);
    std::string key = corner_present_key(setting.corner);
    if (keys_without_row({key}, read_file("signoff/pending")).empty()) {
      std::cout << "not played back: " << key << ": " << setting.library << " is not written\n";
      return 0;
    }
    std::cout << "fault: " << key << ": " << setting.library << " is not written and no row stands in signoff/pending\n";
    std::cout << "playback failed\n";
    return 1;
  }
  auto outcome = run_playback(setting);

  std::cout << "library: " << outcome.library << "\n";
  std::cout << "sample: " << sample << "\n";
  std::cout << "direct decks: " << outcome.decks << "\n";
  for (auto& group : outcome.without_tables) std::cout << "no noise table: " << group << "\n";
  bool passed = true;
  for (auto& key : noise_keys_without_row(outcome.without_tables, setting.corner, read_file("signoff/pending"))) {
    std::cout << "fault: " << key << " has no noise table and no row in signoff/pending\n";
    passed = false;
  }
  for (auto& kind : playback_kinds()) {
    const PlaybackItem* worst = nullptr;
    int count = 0;
    for (auto& item : outcome.items) {
      if (item.kind != kind) continue;
      ++count;
      if (!worst || item.error / item.bound > worst->error / worst->bound) worst = &item;
    }
    std::cout << "worst " << kind << " at " << setting.corner << ": ";
    if (!worst) std::cout << "no item\n";
    else std::cout << playback_figure(kind, worst->error) << " against " << playback_figure(kind, worst->bound) << " at "
                   << worst->where << " (" << count << " items)\n";
  }
  for (auto& item : outcome.items) {
    if (item.agrees()) continue;
    passed = false;
    std::cout << "miss: " << setting.corner << " " << item.kind << " " << item.where << ": library "
              << playback_figure(item.kind, item.library) << ", ngspice " << playback_figure(item.kind, item.simulated)
              << ", error " << playback_figure(item.kind, item.error) << " against "
              << playback_figure(item.kind, item.bound) << "\n";
  }
  std::cout << (passed ? "playback passed\n" : "playback failed\n");
  return passed ? 0 : 1;
}

int liberty_shard(const Options& options) {
  LibertyShard shard;
  shard.kit_name = options.get("kit", "");
  shard.corner = options.get("corner", "");
  shard.limits = options.get("limits", "signoff/liberty.limits.toml");
  shard.part = options.get("part", "");
  shard.header_path = options.get("header", "");
  shard.netlist_path = options.get("netlist", "");
  shard.tau = parse_number(options.get("tau", ""), "--tau");
  shard.tau_nominal = parse_number(options.get("tau-nominal", ""), "--tau-nominal");
  shard.study = options.get("study", shard.study);
  shard.sample = options.get("sample", shard.sample);
  shard.noise_study = options.get("noise-study", shard.noise_study);
  shard.driver = options.get("driver", "");
  shard.out = options.get("out", "");
  run_liberty_shard(shard);
  return 0;
}

int check_pending(const Options& options) {
  if (options.words.empty()) throw InputError("check-pending needs the pending file");
  // The project's configurations judge the list wherever the list lies.
  auto rows = accuracy_rows(read_file(options.words.front()), read_spec_rows("signoff"));
  for (auto& row : rows) std::cout << "accuracy check on the pending list: " << row << "\n";
  return rows.empty() ? 0 : 1;
}

int check_baselines(const Options& options) {
  if (options.words.empty()) throw InputError("check-baselines needs the baselines folder");
  auto files = oversized_baselines(options.words.front());
  for (auto& file : files) std::cout << "baseline over 200 kB: " << file << "\n";
  return files.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  setenv("OMP_NUM_THREADS", "1", 1);
  normalise_pdk_root();
  try {
    Options options = parse_options(argc, argv);
    if (options.command == "help" || options.command == "--help" || options.command == "-h") {
      std::cout << kUsage;
      return 0;
    }
    std::string command = joined_command(argc, argv);
    if (options.command == "check-pending") return check_pending(options);
    if (options.command == "check-baselines") return check_baselines(options);
    require_project_root();
    if (options.command == "run") return run(options, command);
    if (options.command == "accept") return accept(options);
    if (options.command == "bench") return bench(options, command);
    if (options.command == "shard") return shard(options);
    if (options.command == "report") return report(options, command);
    if (options.command == "tau") return tau(options, command);
    if (options.command == "map") return map(options);
    if (options.command == "liberty") return liberty(options, command);
    if (options.command == "map-corners") return map_corners(options);
    if (options.command == "paths") return paths(options);
    if (options.command == "liberty-shard") return liberty_shard(options);
    if (options.command == "playback") return playback(options);
    throw InputError("unknown command '" + options.command + "'\n" + kUsage);
  } catch (const PointError& error) {
    std::cerr << "nadir: failed point: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "nadir: " << error.what() << "\n";
    return 2;
  }
}
