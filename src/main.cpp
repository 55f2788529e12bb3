#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>

#include "baseline/checks.h"
#include "baseline/drift.h"
#include "baseline/results.h"
#include "direct/direct.h"
#include "kit/kit.h"
#include "report/report.h"
#include "spice/session.h"
#include "study/cells.h"
#include "study/devices.h"
#include "util.h"

using namespace nadir;

namespace {

const char* kUsage = R"(usage:
  nadir run [--kit K] [--corner C] [--study devices|cells] [--sample ci] [-j N] [--baselines DIR] [--out DIR]
  nadir accept [--kit K] [--corner C] [--study devices] [--sample ci] [--run DIR] [--baselines DIR]
  nadir bench devices|cells    under signoff run, from $SIGNOFF_* settings
  nadir check-pending FILE     fails when a row names an accuracy check
  nadir check-baselines DIR    fails when a file is over 200 kB
)";

struct Options {
  std::string command;
  std::vector<std::string> words;
  std::map<std::string, std::string> flags;

  std::string get(const std::string& name, const std::string& fallback) const {
    auto found = flags.find(name);
    return found == flags.end() ? fallback : found->second;
  }
};

Options parse_options(int argc, char** argv) {
  Options options;
  if (argc < 2) throw InputError(std::string("no command given\n") + kUsage);
  options.command = argv[1];
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "-j" || starts_with(word, "--")) {
      if (i + 1 >= argc) throw InputError("option " + word + " needs a value");
      options.flags[word == "-j" ? "jobs" : word.substr(2)] = argv[++i];
    } else {
      options.words.push_back(word);
    }
  }
  return options;
}

struct Setting {
  std::string kit_name;
  std::string corner;
  std::string study = "devices";
  std::string sample = "ci";
  std::string header_path;  // written by us standalone, given by signoff on a bench
  std::string netlist_path; // the kit's cell netlist standalone, given by signoff on a bench
  std::string out;
  std::string baselines = "baselines";
  int workers = 1;
  std::string command;
};

struct Outcome {
  Results results;
  DirectReport direct;
  bool compared = false;
  Drift drift;
};

std::vector<std::string> read_header(const std::string& path) {
  auto lines = split_lines(read_file(path));
  header_files(lines);
  return lines;
}

// RUN
Outcome run_study(const Setting& setting) {
  if (setting.study != "devices" && setting.study != "cells")
    throw InputError("study '" + setting.study + "' is not built yet");
  Kit kit = load_kit("kits", setting.kit_name);
  make_dirs(setting.out);

  std::string header_path = setting.header_path;
  if (header_path.empty()) {
    header_path = setting.out + "/header.spice";
    std::string text;
    for (auto& line : kit.header(setting.corner)) text += line + "\n";
    write_file_atomic(header_path, text);
  }
  auto header = read_header(header_path);
  header_path = absolute_path(header_path);

  std::vector<std::string> parts;
  std::string netlist_path;
  if (setting.study == "devices") {
    for (auto& device : kit.devices) parts.push_back(device.type);
  } else {
    netlist_path = setting.netlist_path.empty() ? kit.cells.netlist : setting.netlist_path;
    if (!file_exists(netlist_path)) throw InputError("cell netlist not found: " + netlist_path);
    netlist_path = absolute_path(netlist_path);
    parts = load_cell_study("studies/cells.toml", setting.sample).cells;
  }

  std::vector<Job> jobs;
  for (auto& part : parts) {
    std::string folder = setting.out + "/" + part;
    std::vector<std::string> argv = {self_path(), "shard", "--kit", kit.name, "--study", setting.study,
                                     "--sample", setting.sample, "--header", header_path, "--part", part};
    if (!netlist_path.empty()) argv.insert(argv.end(), {"--netlist", netlist_path});
    argv.insert(argv.end(), {"--out", folder});
    jobs.push_back({argv, folder + "/shard.log"});
  }
  auto status = run_jobs(jobs, setting.workers);

  Outcome outcome;
  std::vector<Row> direct_rows;
  std::string ngspice;
  for (size_t i = 0; i < jobs.size(); ++i) {
    std::string folder = jobs[i].argv.back();
    if (status[i] != 0) {
      std::string log = file_exists(jobs[i].log_path) ? trim(read_file(jobs[i].log_path)) : "";
      auto lines = split_lines(log);
      throw PointError("shard " + folder + " failed (" + std::to_string(status[i]) + "): " +
                       (lines.empty() ? "no output" : lines.back()));
    }
    auto bench = read_results(folder + "/bench.csv");
    auto direct = read_results(folder + "/direct.csv");
    ngspice = bench.provenance.ngspice;
    outcome.results.rows.insert(outcome.results.rows.end(), bench.rows.begin(), bench.rows.end());
    direct_rows.insert(direct_rows.end(), direct.rows.begin(), direct.rows.end());
  }

  auto& results = outcome.results;
  results.kit = kit.name;
  results.corner = setting.corner;
  results.study = setting.study;
  results.sample = setting.sample;
  results.provenance = provenance_of(header, kit.osdi, ngspice);
  if (!netlist_path.empty()) results.provenance.files.emplace_back(fold_pdk_root(netlist_path), sha256_file(netlist_path));
  write_file_atomic(setting.out + "/results.csv", to_csv(results));

  outcome.direct = compare_direct(results.rows, direct_rows);
  write_file_atomic(setting.out + "/direct.csv", direct_csv(outcome.direct));

  std::string baseline_path =
      setting.baselines + "/" + kit.name + "/" + setting.sample + "/" + setting.study + "/" + setting.corner + ".csv";
  if (!file_exists(baseline_path))
    throw InputError("no baseline at " + baseline_path + "; results are in " + setting.out +
                     "/results.csv for nadir accept");
  outcome.drift = compare_baseline(results, read_results(baseline_path));
  outcome.compared = true;
  write_file_atomic(setting.out + "/report.md", summary_markdown(results, &outcome.drift, outcome.direct, setting.command));
  return outcome;
}

int shard(const Options& options) {
  Kit kit = load_kit("kits", options.get("kit", ""));
  std::string study = options.get("study", "");
  std::string part = options.get("part", "");
  std::string out = options.get("out", "");
  std::string header = options.get("header", "");
  if (out.empty() || header.empty() || part.empty()) throw InputError("shard needs --part, --out and --header");

  Results bench, direct;
  bench.provenance.ngspice = Session::get().version();
  if (study == "devices") {
    const Device* found = nullptr;
    for (auto& device : kit.devices)
      if (device.type == part) found = &device;
    if (!found) throw InputError("kit " + kit.name + " has no device of type '" + part + "'");
    bench.rows = run_devices_session(kit, *found, header, "decks");
    write_file_atomic(out + "/bench.csv", to_csv(bench));
    direct.rows = run_devices_direct(kit, *found, header, "decks", out + "/direct");
  } else if (study == "cells") {
    std::string netlist = options.get("netlist", "");
    auto supplies = load_cell_study("studies/cells.toml", options.get("sample", "ci")).supplies;
    std::vector<Arc> arcs;
    bench.rows = run_cells_session(kit, part, supplies, header, netlist, "decks", arcs);
    write_file_atomic(out + "/bench.csv", to_csv(bench));
    direct.rows = run_cells_direct(kit, part, arcs, supplies, header, netlist, "decks", out + "/direct");
  } else {
    throw InputError("study '" + study + "' is not built yet");
  }
  write_file_atomic(out + "/direct.csv", to_csv(direct));
  return 0;
}

std::string joined_command(int argc, char** argv) {
  std::string text = "build/nadir";
  for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
  return text;
}

void print_drift(const Outcome& outcome) {
  for (auto& flag : outcome.drift.flags) std::cout << "drift: " << flag.key << " " << flag.figure << ": " << flag.what << "\n";
  for (auto& change : outcome.drift.provenance_changes) std::cout << "provenance: " << change << "\n";
  for (auto& change : outcome.drift.option_changes) std::cout << "option changed: " << change << "\n";
  if (!outcome.drift.option_changes.empty()) {
    if (outcome.drift.largest_ratio > 1 + 1e-9) std::cout << "largest shift: " << outcome.drift.largest_shift << "\n";
    else std::cout << "no figure shifted beyond its tolerance\n";
  }
  for (auto& item : outcome.direct.items)
    if (!item.agrees)
      std::cout << "direct: " << item.key << " " << item.figure << " bench "
                << (item.bench.present() ? format_number(*item.bench.value) : item.bench.reason) << ", direct "
                << (item.direct.present() ? format_number(*item.direct.value) : item.direct.reason) << "\n";
}

int run(const Options& options, const std::string& command) {
  Setting setting;
  setting.kit_name = options.get("kit", "ihp-sg13g2");
  setting.corner = options.get("corner", "tt");
  setting.study = options.get("study", "devices");
  setting.sample = options.get("sample", "ci");
  setting.baselines = options.get("baselines", "baselines");
  setting.workers = static_cast<int>(parse_number(options.get("jobs", std::to_string(sysconf(_SC_NPROCESSORS_ONLN))), "-j"));
  setting.out = options.get("out", "build/runs/" + setting.kit_name + "/" + setting.corner + "/" + setting.study);
  setting.command = command;
  auto outcome = run_study(setting);
  print_drift(outcome);
  std::cout << "results: " << setting.out << "/results.csv\n";
  std::cout << "drift_flagged = " << outcome.drift.flags.size() << "\n";
  std::cout << "direct_worst_mv = " << format_number(outcome.direct.worst_mv) << "\n";
  std::cout << "direct_failed = " << outcome.direct.failed << "\n";
  return outcome.drift.flags.empty() && outcome.direct.failed == 0 ? 0 : 1;
}

int accept(const Options& options) {
  std::string kit = options.get("kit", "ihp-sg13g2");
  std::string corner = options.get("corner", "tt");
  std::string study = options.get("study", "devices");
  std::string sample = options.get("sample", "ci");
  std::string folder = options.get("run", "build/runs/" + kit + "/" + corner + "/" + study);
  auto results = read_results(folder + "/results.csv");
  if (results.kit != kit || results.corner != corner || results.study != study || results.sample != sample)
    throw InputError(folder + "/results.csv holds " + results.kit + " " + results.corner + " " + results.study +
                     " " + results.sample + ", not " + kit + " " + corner + " " + study + " " + sample);
  std::string path = options.get("baselines", "baselines") + "/" + kit + "/" + sample + "/" + study + "/" + corner + ".csv";
  write_file_atomic(path, to_csv(results));
  std::cout << "accepted " << results.rows.size() << " rows into " << path << "\n";
  return 0;
}

// Under signoff run: one worker, the corner's header and baseline by corner name.
int bench(const Options& options, const std::string& command) {
  if (options.words.empty()) throw InputError("bench needs a name");
  Setting setting;
  setting.study = options.words.front();
  setting.kit_name = options.get("kit", "ihp-sg13g2");
  setting.corner = env_or("SIGNOFF_CORNER", "");
  setting.header_path = env_or("SIGNOFF_HEADER", "");
  setting.netlist_path = env_or("SIGNOFF_NETLIST", "");
  std::string dir = env_or("SIGNOFF_DIR", "");
  if (setting.corner.empty() || setting.header_path.empty() || dir.empty())
    throw InputError("bench runs under signoff: SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_DIR must be set");
  setting.out = dir + "/run";
  setting.workers = 1;
  setting.command = command;
  auto outcome = run_study(setting);
  print_drift(outcome);

  for (auto& row : outcome.results.rows) {
    if (!row.value.present()) continue;
    auto parts = split(row.key, '/');
    if (setting.study == "devices" && parts.size() > 1 && parts[1] == "cells")
      std::cout << row.figure << "_" << parts[0] << "_mv = " << format_number(*row.value.value * 1e3) << "\n";
    if (setting.study == "cells" && row.figure == "nm_worst") {
      std::string supply = parts[1].substr(3);
      std::replace(supply.begin(), supply.end(), '.', 'v');
      std::cout << "nm_" << parts[0] << "_" << supply << "_mv = " << format_number(*row.value.value * 1e3) << "\n";
    }
    if (setting.study == "cells" && row.figure == "lowest_supply" && parts.size() == 1)
      std::cout << "lowest_supply_" << parts[0] << "_mv = " << format_number(*row.value.value * 1e3) << "\n";
  }
  std::cout << "drift_flagged = " << outcome.drift.flags.size() << "\n";
  std::cout << "direct_worst_mv = " << format_number(outcome.direct.worst_mv) << "\n";
  std::cout << "direct_failed = " << outcome.direct.failed << "\n";
  return 0;
}

int check_pending(const Options& options) {
  if (options.words.empty()) throw InputError("check-pending needs the pending file");
  const std::string& pending = options.words.front();
  std::string folder = dir_of(pending).empty() ? "." : dir_of(pending);
  auto rows = accuracy_rows(read_file(pending), read_spec_rows(folder));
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
  try {
    Options options = parse_options(argc, argv);
    std::string command = joined_command(argc, argv);
    if (options.command == "run") return run(options, command);
    if (options.command == "accept") return accept(options);
    if (options.command == "bench") return bench(options, command);
    if (options.command == "shard") return shard(options);
    if (options.command == "check-pending") return check_pending(options);
    if (options.command == "check-baselines") return check_baselines(options);
    throw InputError("unknown command '" + options.command + "'\n" + kUsage);
  } catch (const PointError& error) {
    std::cerr << "nadir: failed point: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "nadir: " << error.what() << "\n";
    return 2;
  }
}
