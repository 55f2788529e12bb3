#include "run/run.h"

#include <dirent.h>
#include <fcntl.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <ctime>
#include <memory>
#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>

#include "kit/kit.h"
#include "report/report.h"
#include "spice/session.h"
#include "study/cells.h"
#include "study/devices.h"
#include "study/noise.h"
#include "util.h"

namespace nadir {

namespace {

const char* kRunMarker = ".nadir-run";
const char* kFailedLine = "The run failed: ";
const char* kDisagreementRow = "| direct disagreements | ";

std::vector<std::string> folder_entries(const std::string& path) {
  DIR* dir = opendir(path.c_str());
  if (!dir) throw InputError("cannot read folder " + path);
  std::vector<std::string> names;
  while (auto* entry = readdir(dir)) {
    std::string name = entry->d_name;
    if (name != "." && name != "..") names.push_back(name);
  }
  closedir(dir);
  return names;
}

// A symbolic link is removed itself and never followed, so that emptying a run
// folder cannot reach files outside it.
void remove_tree(const std::string& path) {
  struct stat info;
  if (lstat(path.c_str(), &info) != 0) throw InputError("cannot stat " + path);
  if (!S_ISDIR(info.st_mode)) {
    if (unlink(path.c_str()) != 0) throw InputError("cannot remove " + path);
    return;
  }
  for (auto& name : folder_entries(path)) remove_tree(path + "/" + name);
  if (rmdir(path.c_str()) != 0) throw InputError("cannot remove folder " + path);
}

// A run holds its folder's lock for its whole life, and its shards inherit it,
// so that a second run into the same folder is refused instead of mixing its
// results in. The shards die with the run (run_jobs sets the parent-death
// signal), so a killed run frees the lock at once. Readers of a finished run
// take it shared.
void lock_run_folder(const std::string& folder, bool shared) {
  int handle = open(folder.c_str(), O_RDONLY | O_DIRECTORY);
  if (handle < 0) throw InputError("cannot open run folder " + folder);
  if (flock(handle, (shared ? LOCK_SH : LOCK_EX) | LOCK_NB) != 0) {
    close(handle);
    throw InputError("run folder " + folder + " is in use by " + (shared ? "a run that has not ended" : "another run"));
  }
}

// A shard's folder: its device type or cell, and for a noise arc the pin and
// side state below the cell, such as sg13g2_mux2_1/S/A0=1_A1=0.
std::string shard_folder(const std::string& part) {
  std::string folder;
  for (char c : part) folder += c == '&' ? '_' : c;
  if (folder.size() >= 2 && folder.compare(folder.size() - 2, 2, "/-") == 0) folder.replace(folder.size() - 1, 1, "none");
  return folder;
}

std::vector<std::string> read_header(const std::string& path) {
  auto lines = split_lines(read_file(path));
  header_files(lines);
  return lines;
}

std::string failed_report(const Setting& setting, const std::string& message) {
  std::ostringstream out;
  out << "# " << setting.study << " at " << setting.corner << "\n\n";
  out << kFailedLine << message << "\n\n";
  out << "Made by `" << setting.command << "`. No figure of this run may be accepted as a baseline.\n";
  return out.str();
}

// The reference notes against the device study's rows.
void calibrate_run(const Setting& setting, const CalibrationPlan& plan, const Reference& reference,
                   Outcome& outcome) {
  auto calibration = calibrate(reference, plan, outcome.results.rows);
  std::ostringstream summary;
  if (outcome.compared)
    summary << "Against the stored baseline " << outcome.drift.flags.size() << " figures are flagged. ";
  else
    summary << "There is no stored baseline for this corner yet. ";
  summary << "Against the direct decks the largest voltage difference is " << format_number(outcome.direct.worst_mv)
          << " mV, and " << outcome.direct.failed << " figures are outside their bound or absent on one side.\n";
  auto text = calibration_markdown(calibration, setting.command, outcome.results, summary.str());
  write_file_atomic(setting.out + "/calibration.md", text);
  if (!setting.doc_path.empty()) write_file_atomic(setting.doc_path, text);

  if (!calibration.missing.empty()) {
    std::string names;
    for (auto& line : calibration.missing) names += (names.empty() ? "" : "; ") + line;
    throw InputError("calibration: " + std::to_string(calibration.missing.size()) +
                     " reference figures have no figure of ours: " + names);
  }
  outcome.calibration = calibration;
}

Outcome run_steps(const Setting& setting) {
  bool calibrating = setting.study == "calibration";
  std::string study = baseline_study(setting.study);
  if (study != "devices" && study != "cells" && study != "noise")
    throw InputError("study '" + setting.study + "' is not built yet");
  Kit kit = load_kit("kits", setting.kit_name);

  CalibrationPlan plan;
  Reference reference;
  if (calibrating) {
    plan = load_calibration_plan("studies/calibration.toml");
    if (plan.kit != kit.name)
      throw InputError("the calibration runs on kit " + plan.kit + ", not on " + kit.name);
    reference = parse_reference(read_file(plan.reference), plan.reference);
  }

  std::string header_path = setting.header_path;
  if (header_path.empty()) {
    header_path = write_header_file(with_options(kit.header(setting.corner), setting.options),
                                    setting.out + "/header.spice");
  } else if (!setting.options.empty()) {
    throw InputError("--option applies to a standalone run; under signoff the header is signoff's");
  }
  auto header = read_header(header_path);
  header_path = absolute_path(header_path);

  std::vector<std::string> parts;
  std::string netlist_path;
  if (study == "devices") {
    for (auto& device : kit.devices) parts.push_back(device.type);
  } else {
    netlist_path = setting.netlist_path.empty() ? kit.cells.netlist : setting.netlist_path;
    if (!file_exists(netlist_path)) throw InputError("cell netlist not found: " + netlist_path);
    netlist_path = absolute_path(netlist_path);
    if (study == "cells") {
      parts = load_cell_study(setting.cell_study, setting.sample).cells;
    } else {
      // One shard an arc, so that no worker is left alone on a cell of many arcs.
      for (auto& line : kit.init) Session::get().command(line);
      parts = noise_shards(kit, load_noise_study(setting.noise_study, setting.sample), header_path, netlist_path,
                           "decks");
    }
  }

  std::vector<Job> jobs;
  std::vector<std::string> folders;
  for (auto& part : parts) {
    std::string folder = setting.out + "/" + shard_folder(part);
    std::vector<std::string> argv = {self_path(), "shard", "--kit", kit.name, "--study", study,
                                     "--sample", setting.sample, "--header", header_path, "--part", part};
    if (!netlist_path.empty())
      argv.insert(argv.end(), {"--netlist", netlist_path, "--cell-study", setting.cell_study, "--noise-study",
                               setting.noise_study});
    if (!setting.direct) argv.insert(argv.end(), {"--direct", "no"});
    argv.insert(argv.end(), {"--out", folder});
    jobs.push_back({argv, folder + "/shard.log"});
    folders.push_back(folder);
  }
  auto status = run_jobs(jobs, setting.workers, shard_progress(parts, folders));

  Outcome outcome;
  std::vector<Row> direct_rows;
  std::string ngspice;
  for (size_t i = 0; i < jobs.size(); ++i) {
    if (status[i] != 0) throw PointError(shard_failure(jobs[i], folders[i], status[i]));
    auto bench = read_results(folders[i] + "/bench.csv");
    auto direct = read_results(folders[i] + "/direct.csv");
    auto work = shard_work(folders[i]);
    outcome.transients += work.transients;
    outcome.session_seconds += work.session_seconds;
    ngspice = bench.provenance.ngspice;
    outcome.results.rows.insert(outcome.results.rows.end(), bench.rows.begin(), bench.rows.end());
    direct_rows.insert(direct_rows.end(), direct.rows.begin(), direct.rows.end());
  }

  auto& results = outcome.results;
  results.kit = kit.name;
  results.corner = setting.corner;
  results.study = study;
  results.sample = setting.sample;
  results.provenance = provenance_of(header, kit.osdi, ngspice);
  results.provenance.ngspice_direct = direct_ngspice_version();
  results.provenance.init = kit.init;
  if (study == "noise") {
    auto noise = load_noise_study(setting.noise_study, setting.sample);
    for (double supply : noise.sample.supplies) results.provenance.tau[supply] = noise.tau.at(supply);
    results.provenance.settings["noise.session_step"] = noise.session_step;
    results.provenance.settings["noise.direct_step"] = noise.direct_step;
  }
  if (!netlist_path.empty()) {
    std::string netlist = read_file(netlist_path);
    for (auto& part : parts) {
      std::string cell = part.substr(0, part.find('/'));
      results.provenance.cells[cell] = sha256_hex(subckt_text(netlist, cell));
    }
  }
  write_file_atomic(setting.out + "/results.csv", to_csv(results));

  if (setting.direct) {
    outcome.direct = compare_direct(results.rows, direct_rows);
    write_file_atomic(setting.out + "/direct.csv", direct_csv(outcome.direct));
  } else {
    outcome.direct.run = false;
  }

  std::string path = baseline_path(setting.baselines, kit.name, setting.sample, study, setting.corner);
  if (file_exists(path)) {
    outcome.drift = compare_baseline(results, read_results(path));
    outcome.compared = true;
  }
  if (calibrating) calibrate_run(setting, plan, reference, outcome);
  return outcome;
}

}  // namespace

// Only a folder that a run made, or an empty one, is emptied, so that a
// mistyped --out never deletes anything else. The folder itself stays, because
// its lock lives on it.
void prepare_run_folder(const std::string& folder) {
  make_dirs(folder);
  lock_run_folder(folder, false);
  if (!file_exists(folder + "/" + kRunMarker) && !folder_entries(folder).empty())
    throw InputError("run folder " + folder + " holds files that no run wrote; name an empty or new folder");
  for (auto& name : folder_entries(folder)) remove_tree(folder + "/" + name);
  write_file_atomic(folder + "/" + kRunMarker, "");
}

constexpr const char* kWorkFile = "work.txt";

ShardWork shard_work(const std::string& folder) {
  ShardWork work;
  std::string path = folder + "/" + kWorkFile;
  if (!file_exists(path)) return work;
  for (auto& line : split_lines(read_file(path))) {
    auto equals = line.find(" = ");
    if (equals == std::string::npos) continue;
    double value = parse_number(line.substr(equals + 3), path);
    if (line.substr(0, equals) == "transients") work.transients = static_cast<long>(value);
    else if (line.substr(0, equals) == "session_seconds") work.session_seconds = value;
  }
  return work;
}

void write_shard_work(const std::string& folder, long transients, double session_seconds) {
  write_file_atomic(folder + "/" + kWorkFile, "transients = " + std::to_string(transients) +
                                                  "\nsession_seconds = " + format_number(session_seconds) + "\n");
}

std::function<void(size_t, int)> shard_progress(const std::vector<std::string>& parts,
                                                const std::vector<std::string>& folders) {
  struct Count {
    std::chrono::steady_clock::time_point started = std::chrono::steady_clock::now();
    size_t ended = 0;
    long transients = 0;
  };
  auto count = std::make_shared<Count>();
  return [parts, folders, count](size_t index, int code) {
    count->transients += shard_work(folders[index]).transients;
    double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - count->started).count();
    std::fprintf(stderr, "shard %zu of %zu %s: %s, %ld transients run, %.0f s elapsed\n", ++count->ended,
                 parts.size(), code == 0 ? "done" : "failed", parts[index].c_str(), count->transients, elapsed);
  };
}

std::string shard_failure(const Job& job, const std::string& folder, int status) {
  auto lines = split_lines(file_exists(job.log_path) ? trim(read_file(job.log_path)) : "");
  size_t first = lines.empty() ? 0 : lines.size() - 1;
  while (first > 0 && !starts_with(lines[first], "nadir:")) --first;
  std::string said;
  for (size_t line = first; line < lines.size(); ++line) said += (said.empty() ? "" : "\n") + lines[line];
  return "shard " + folder + " failed (" + std::to_string(status) + "): " + (said.empty() ? "no output" : said);
}

Outcome run_study(const Setting& setting) {
  prepare_run_folder(setting.out);
  try {
    auto outcome = run_steps(setting);
    write_file_atomic(setting.out + "/report.md",
                      summary_markdown(outcome.results, outcome.compared ? &outcome.drift : nullptr, outcome.direct,
                                       setting.command));
    return outcome;
  } catch (const std::exception& error) {
    write_file_atomic(setting.out + "/report.md", failed_report(setting, error.what()));
    throw;
  }
}

void run_shard(const ShardSetting& shard) {
  if (shard.out.empty() || shard.header_path.empty() || shard.part.empty())
    throw InputError("shard needs --part, --out and --header");
  if (!shard.direct && shard.study != "noise") throw InputError("only the noise study runs without its direct decks");
  Kit kit = load_kit("kits", shard.kit_name);

  Results bench, direct;
  auto& session = Session::get();
  // Processor time, so that the figure does not depend on what else the machine runs.
  std::clock_t started = std::clock();
  auto session_done = [&]() {
    write_shard_work(shard.out, session.transients(), static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC);
  };
  for (auto& line : kit.init) session.command(line);
  bench.provenance.ngspice = session.version();
  if (shard.study == "devices") {
    const Device* found = nullptr;
    for (auto& device : kit.devices)
      if (device.type == shard.part) found = &device;
    if (!found) throw InputError("kit " + kit.name + " has no device of type '" + shard.part + "'");
    bench.rows = run_devices_session(kit, *found, shard.header_path, "decks");
    session_done();
    write_file_atomic(shard.out + "/bench.csv", to_csv(bench));
    direct.rows = run_devices_direct(kit, *found, shard.header_path, "decks", shard.out + "/direct");
  } else if (shard.study == "cells") {
    auto supplies = load_cell_study(shard.cell_study, shard.sample).supplies;
    std::vector<Arc> arcs;
    bench.rows = run_cells_session(kit, shard.part, supplies, shard.header_path, shard.netlist_path, "decks", arcs);
    session_done();
    write_file_atomic(shard.out + "/bench.csv", to_csv(bench));
    direct.rows = run_cells_direct(kit, shard.part, arcs, supplies, shard.header_path, shard.netlist_path, "decks",
                                   shard.out + "/direct");
  } else if (shard.study == "noise") {
    auto study = load_noise_study(shard.noise_study, shard.sample);
    std::string cell = shard.part.substr(0, shard.part.find('/'));
    study.sample.arcs = {shard.part};
    std::vector<DirectGlitch> points;
    bench.rows = run_noise_session(kit, study, cell, shard.header_path, shard.netlist_path, "decks", points);
    session_done();
    write_file_atomic(shard.out + "/bench.csv", to_csv(bench));
    if (!shard.direct) {
      write_file_atomic(shard.out + "/direct.csv", to_csv(direct));
      return;
    }
    direct.rows = run_noise_direct(kit, cell, study.direct_step, points, shard.header_path, shard.netlist_path,
                                   "decks", shard.out + "/direct");
    std::set<std::pair<std::string, std::string>> sampled;
    for (auto& point : points) {
      sampled.insert({point.key, point.figure});
      if (point.figure == "glitch_peak") sampled.insert({point.key, "glitch_width"});
    }
    for (auto& row : bench.rows)
      if ((row.figure == "glitch_peak" || row.figure == "glitch_width" || row.figure == "immunity_peak") &&
          !sampled.count({row.key, row.figure}))
        direct.rows.push_back({"noise", row.key, row.figure, Figure::absent(kNotSampled), row.unit});
  } else {
    throw InputError("study '" + shard.study + "' is not built yet");
  }
  write_file_atomic(shard.out + "/direct.csv", to_csv(direct));
}

std::string baseline_study(const std::string& study) { return study == "calibration" ? "devices" : study; }

std::string run_folder(const std::string& kit, const std::string& sample, const std::string& corner,
                       const std::string& study) {
  return "build/runs/" + kit + "/" + (sample == "ci" ? "" : sample + "/") + corner + "/" + study;
}

std::string baseline_path(const std::string& baselines, const std::string& kit, const std::string& sample,
                          const std::string& study, const std::string& corner) {
  return baselines + "/" + kit + "/" + sample + "/" + study + "/" + corner + ".csv";
}

Results completed_run(const std::string& run_folder, bool disagreeing) {
  std::string report_path = run_folder + "/report.md";
  if (!file_exists(report_path)) throw InputError("no report in " + run_folder + "; the last run did not finish");
  lock_run_folder(run_folder, true);
  auto lines = split_lines(read_file(report_path));
  for (auto& line : lines)
    if (line.find(kDirectNotRun) != std::string::npos)
      throw InputError("the last run in " + run_folder + " ran without its direct decks");
  for (auto& line : lines)
    if (starts_with(line, kFailedLine))
      throw InputError("the last run in " + run_folder + " failed (" + line.substr(std::string(kFailedLine).size()) + ")");
  bool counted = false;
  for (auto& line : lines) {
    if (!starts_with(line, kDisagreementRow)) continue;
    std::string count = line.substr(std::string(kDisagreementRow).size());
    count = trim(count.substr(0, count.find('|')));
    if (parse_number(count, report_path) != 0 && !disagreeing)
      throw InputError("the last run in " + run_folder + " disagrees with its direct decks in " + count + " figures");
    counted = true;
  }
  if (!counted) throw InputError(report_path + " has no direct disagreement count");
  return read_results(run_folder + "/results.csv");
}

std::string run_command(const std::string& run_folder) {
  static const std::regex made_by("made by `([^`]+)`");
  std::string report_path = run_folder + "/report.md";
  std::smatch match;
  std::string text = file_exists(report_path) ? read_file(report_path) : "";
  if (!std::regex_search(text, match, made_by)) throw InputError(report_path + " names no command that made the run");
  return match[1];
}

void accept_run(const std::string& run_folder, const Results& expected, const std::string& path) {
  Results results;
  try {
    results = completed_run(run_folder);
  } catch (const InputError& error) {
    throw InputError(std::string(error.what()) + "; the baseline is left as it was");
  }
  if (results.kit != expected.kit || results.corner != expected.corner || results.study != expected.study ||
      results.sample != expected.sample)
    throw InputError(run_folder + "/results.csv holds " + results.kit + " " + results.corner + " " + results.study +
                     " " + results.sample + ", not " + expected.kit + " " + expected.corner + " " + expected.study +
                     " " + expected.sample);
  write_file_atomic(path, to_csv(results));
}

std::vector<std::string> with_options(const std::vector<std::string>& header, const std::vector<std::string>& options) {
  if (options.empty()) return header;
  static const std::regex setting(R"(^([A-Za-z][A-Za-z0-9_]*)=(\S+)$)");
  std::vector<std::pair<std::string, std::string>> added;
  for (auto& option : options) {
    std::smatch match;
    if (!std::regex_match(option, match, setting))
      throw InputError("--option takes NAME=VALUE, not '" + option + "'");
    added.emplace_back(lower(match[1]), match[2]);
  }

  auto lines = header;
  auto is_option = [](const std::string& line) {
    std::istringstream words(line);
    std::string card;
    words >> card;
    card = lower(card);
    return card == ".option" || card == ".options";
  };
  auto found = std::find_if(lines.begin(), lines.end(), is_option);
  if (found == lines.end()) found = lines.insert(lines.end(), ".option");

  std::istringstream words(*found);
  std::string card, word;
  words >> card;
  std::vector<std::pair<std::string, std::string>> settings;
  while (words >> word) {
    auto equals = word.find('=');
    settings.emplace_back(lower(word.substr(0, equals)), equals == std::string::npos ? "" : word.substr(equals));
  }
  for (auto& [name, value] : added) {
    auto same = std::find_if(settings.begin(), settings.end(), [&](auto& entry) { return entry.first == name; });
    if (same != settings.end()) same->second = "=" + value;
    else settings.emplace_back(name, "=" + value);
  }
  std::string line = card;
  for (auto& [name, value] : settings) line += " " + name + value;
  *found = line;
  return lines;
}

void print_drift(const Outcome& outcome, std::ostream& out) {
  for (auto& flag : outcome.drift.flags) out << "drift: " << flag.key << " " << flag.figure << ": " << flag.what << "\n";
  for (auto& change : outcome.drift.provenance_changes) out << "provenance: " << change << "\n";
  for (auto& change : outcome.drift.option_changes) out << "option changed: " << change << "\n";
  if (!outcome.drift.option_changes.empty()) {
    if (outcome.drift.largest_ratio > 1 + 1e-9) out << "largest shift: " << outcome.drift.largest_shift << "\n";
    else out << "no figure shifted beyond its tolerance\n";
  }
  for (auto& item : outcome.direct.items)
    if (!item.agrees)
      out << "direct: " << item.key << " " << item.figure << " bench "
          << (item.bench.present() ? format_number(*item.bench.value) : item.bench.reason) << ", direct "
          << (item.direct.present() ? format_number(*item.direct.value) : item.direct.reason) << "\n";
}

void print_summary(const Outcome& outcome, std::ostream& out) {
  out << "drift_flagged = " << outcome.drift.flags.size() << "\n";
  if (outcome.direct.run) {
    out << "direct_worst_mv = " << format_number(outcome.direct.worst_mv) << "\n";
    out << "direct_failed = " << outcome.direct.failed << "\n";
  }
  if (outcome.calibration) out << "reference_worst_mv = " << format_number(outcome.calibration->worst_mv) << "\n";
}

namespace {

std::string volts_name(std::string text) {
  std::replace(text.begin(), text.end(), '.', 'v');
  return text;
}

// Cell-device figures under names that carry the bias and the printed unit,
// such as dvth_body_sg13_lv_nmos_vsb0v4_mv.
void print_device_figure(const Row& row, const std::vector<std::string>& parts, const std::string& low_drain,
                         std::ostream& out) {
  std::string name = row.figure + "_" + parts[0];
  if (parts.size() == 5) {
    if (parts[3] != low_drain) name += "_" + volts_name(parts[3]);
    if (parts[4] != "vsb0") name += "_" + volts_name(parts[4]);
  }
  double scale = 1e3;
  if (row.unit == "V") name += "_mv";
  else if (row.unit == "V/V") name += "_mv_per_v";
  else if (row.unit == "V/dec") name += "_mv_per_dec";
  else scale = 1;
  out << name << " = " << format_number(*row.value.value * scale) << "\n";
}

}  // namespace

void print_bench_figures(const std::string& study, double vds_low, const Outcome& outcome, std::ostream& out) {
  std::string low_drain = "vds" + format_number(vds_low);
  if (study == "noise") {
    double worst = -1;
    for (auto& row : outcome.results.rows) {
      if (!row.value.present() || (row.figure != "immunity_peak" && row.figure != "immunity_height")) continue;
      double supply = 0;
      std::string name;
      for (auto& part : split(row.key, '/')) {
        if (starts_with(part, "vdd")) supply = parse_number(part.substr(3), "supply of " + row.key);
        if (part == "-") continue;
        std::string clean;
        for (char c : part)
          if (c == '.') clean += 'v';
          else if (c == '&') clean += '_';
          else if (c != '=') clean += c;
        name += (name.empty() ? "" : "_") + clean;
      }
      if (row.figure == "immunity_height")
        out << "immunity_" << name << "_mv = " << format_number(*row.value.value * 1e3) << "\n";
      else
        worst = std::max(worst, std::fabs(*row.value.value - supply / 2) / supply * 100);
    }
    if (worst >= 0) out << "immunity_off_pct = " << format_number(worst) << "\n";
  }
  if (study == "calibration" && outcome.calibration) {
    for (auto& item : outcome.calibration->thresholds)
      out << item.name << "_mv = " << format_number(*item.ours.value * 1e3) << "\n";
    out << "gm_peak_us = " << format_number(*outcome.calibration->gm_peak.ours.value * 1e6) << "\n";
    out << "vgs_gm_peak_mv = " << format_number(*outcome.calibration->vgs_gm_peak.ours.value * 1e3) << "\n";
  }
  for (auto& row : outcome.results.rows) {
    if (!row.value.present()) continue;
    auto parts = split(row.key, '/');
    if (study == "devices" && parts.size() > 1 && parts[1] == "cells") print_device_figure(row, parts, low_drain, out);
    if (study == "cells" && row.figure == "nm_worst")
      out << "nm_" << parts[0] << "_" << volts_name(parts[1].substr(3)) << "_mv = "
          << format_number(*row.value.value * 1e3) << "\n";
    if (study == "cells" && row.figure == "lowest_supply" && parts.size() == 1)
      out << "lowest_supply_" << parts[0] << "_mv = " << format_number(*row.value.value * 1e3) << "\n";
  }
}

}  // namespace nadir
