#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "baseline/results.h"
#include "kit/kit.h"
#include "util.h"

namespace nadir {

// What one direct deck printed.
struct Measures {
  std::string deck;
  std::map<std::string, double> values;
  std::set<std::string> out_of_interval;

  double required(const std::string& name) const;
  // A measure that ngspice reported out of interval is absent with `reason`;
  // one that is neither printed nor reported is an error.
  Figure optional(const std::string& name, const std::string& reason) const;
};

// Parses the output of `ngspice -b`. Any Error line other than a measure out of
// interval, or a missing completion line, is an input error.
Measures parse_direct_output(const std::string& output, const std::string& deck);

// Writes the deck as deck.sp and a .spiceinit that holds the kit's init
// commands and loads its OSDI files into `folder`.
void write_direct_deck(const Kit& kit, const std::vector<std::string>& deck, const std::string& folder);

// Writes the deck and a .spiceinit that holds the kit's init commands and loads
// its OSDI files into `folder`, runs it as its own ngspice process and parses
// what it printed.
Measures run_direct_deck(const Kit& kit, const std::vector<std::string>& deck, const std::string& folder);

// The same deck written into `folder` as a job for run_jobs, which runs it as
// its own ngspice process with its output in folder/deck.log.
Job direct_deck_job(const Kit& kit, const std::vector<std::string>& deck, const std::string& folder);

// What the job's deck printed, once run_jobs gave its exit status.
Measures read_direct_job(const std::string& folder, int status);

// The version that `ngspice -v` reports, such as ngspice-45.
std::string direct_ngspice_version();

// The reason a shard gives a figure that its fixed direct sample leaves out.
// Only such a row, written by the shard, keeps a bench figure from needing a
// direct figure.
inline const char* kNotSampled = "not in the direct sample";

struct Bound {
  double value = 0;
  bool relative = false;  // a share of the direct value, not an absolute difference
  double floor = 0;       // with a relative bound, the absolute difference always allowed, in the figure's unit
};

struct Comparison {
  std::string key;
  std::string figure;
  Figure bench;
  Figure direct;
  double difference = 0;  // in the figure's unit, or relative with a relative bound
  Bound bound;
  bool agrees = false;
};

struct DirectReport {
  std::vector<Comparison> items;
  double worst_mv = 0;  // largest difference of a millivolt figure
  int compared = 0;
  int failed = 0;       // outside its bound, or absent on one side only
  int unsampled = 0;    // left out of a fixed direct sample by the shard that ran it
  bool run = true;      // false for a bench that leaves the direct decks to another bench
};

// Bound of a figure against its direct deck. Figures derived from others
// (a cell's worst margin, a lowest supply) have none and are not compared; an
// unknown figure is an error.
std::optional<Bound> direct_bound(const std::string& figure);

DirectReport compare_direct(const std::vector<Row>& bench, const std::vector<Row>& direct);

}  // namespace nadir
