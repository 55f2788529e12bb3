#pragma once

#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "baseline/drift.h"
#include "baseline/results.h"
#include "direct/direct.h"
#include "study/calibration.h"
#include "util.h"

namespace nadir {

struct Setting {
  std::string kit_name = "ihp-sg13g2";
  std::string corner = "tt";
  std::string study = "devices";
  std::string sample = "ci";
  std::string cell_study = "studies/cells.toml";
  std::string noise_study = "studies/noise.toml";
  std::string header_path;           // written here standalone, given by signoff on a bench
  std::string netlist_path;          // the kit's cell netlist standalone, given by signoff on a bench
  std::vector<std::string> options;  // NAME=VALUE, put on the header's .option line
  std::string out;
  std::string baselines = "baselines";
  std::string doc_path;              // a copy of the calibration report, when asked for
  int workers = 1;
  std::string command;
  bool direct = true;  // false: the session alone, its direct decks left to another bench
};

struct Outcome {
  Results results;
  DirectReport direct;
  Drift drift;
  bool compared = false;  // false when the corner has no baseline yet
  std::optional<Calibration> calibration;
  long transients = 0;          // run in the sessions of all shards
  double session_seconds = 0;   // processor time of the shards' sessions, summed
};

// Creates or empties a run folder and holds its lock for the life of the
// process. Only a folder that a run made, or an empty one, is emptied; one
// that another process holds is refused.
void prepare_run_folder(const std::string& folder);

// What a shard ran in its session: transients and processor seconds, read
// from the shard's folder; zero for a shard that ended before writing it.
struct ShardWork {
  long transients = 0;
  double session_seconds = 0;
};
ShardWork shard_work(const std::string& folder);
void write_shard_work(const std::string& folder, long transients, double session_seconds);

// Prints a line on standard error as each shard ends: shards done of all, the
// transients run so far and the elapsed time.
std::function<void(size_t, int)> shard_progress(const std::vector<std::string>& parts,
                                                const std::vector<std::string>& folders);

// The message of a failed shard, with the last lines that nadir wrote to its log.
std::string shard_failure(const Job& job, const std::string& folder, int status);

// Runs one study at one corner in its run folder, which is emptied first. The
// report is written last, and a failed run's report names where it stopped.
Outcome run_study(const Setting& setting);

struct ShardSetting {
  std::string kit_name;
  std::string study;
  std::string sample;
  std::string cell_study;
  std::string noise_study;
  std::string part;  // a device type, a cell, or a noise arc
  std::string header_path;
  std::string netlist_path;
  std::string out;
  bool direct = true;
};

// One worker process: one device type, one cell or one noise arc, its session and its direct decks.
void run_shard(const ShardSetting& shard);

// The study whose baseline a study compares with: the calibration keeps the
// device study's.
std::string baseline_study(const std::string& study);

// build/runs/KIT/CORNER/STUDY for the CI sample, build/runs/KIT/SAMPLE/CORNER/STUDY for another.
std::string run_folder(const std::string& kit, const std::string& sample, const std::string& corner,
                       const std::string& study);

std::string baseline_path(const std::string& baselines, const std::string& kit, const std::string& sample,
                          const std::string& study, const std::string& corner);

// The results of a run folder whose run finished and agrees with its direct
// decks; with `disagreeing` set, disagreements are allowed.
Results completed_run(const std::string& run_folder, bool disagreeing = false);

// The command that made the run, as its report names it.
std::string run_command(const std::string& run_folder);

// Writes the last run of a study and corner as its baseline. A run that failed,
// never finished or disagrees with its direct decks is refused.
void accept_run(const std::string& run_folder, const Results& expected, const std::string& path);

// The corner header with each NAME=VALUE set on its .option line.
std::vector<std::string> with_options(const std::vector<std::string>& header, const std::vector<std::string>& options);

void print_drift(const Outcome& outcome, std::ostream& out);
void print_summary(const Outcome& outcome, std::ostream& out);
void print_bench_figures(const std::string& study, double vds_low, const Outcome& outcome, std::ostream& out);

}  // namespace nadir
