#pragma once

#include <map>
#include <string>
#include <vector>

#include "baseline/drift.h"
#include "extract/figure.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "study/driver.h"
#include "study/noise.h"

namespace nadir {

struct LibertySetting {
  std::string kit_name = "ihp-sg13g2";
  std::string corner;
  std::string sample = "ci";
  std::string limits = "signoff/liberty.limits.toml";
  std::string study = "studies/liberty.toml";
  std::string noise_study = "studies/noise.toml";  // the noise study's time steps
  int workers = 1;
  std::string out;        // the run folder
  std::string library;    // the .lib to write
  std::string committed;  // the .lib of liberty/ whose provenance this one is compared with
  std::string command;
  TableKinds tables;      // the kinds characterised and written
};

// A library's provenance against that of the committed library: each changed
// input, or why the two could not be compared (the committed library is not
// there, records no provenance or a garbled one).
struct ProvenanceCheck {
  std::string committed;
  std::string not_compared;
  ProvenanceChanges changes;
};

struct LibertyOutcome {
  Library library;
  std::vector<std::string> left_out;  // CELL: the arcs whose tables miss, with their worst middle point
  // ARC: the noise tables that miss, with their worst middle point or their
  // absent entry. The arc's timing group is written without its six noise tables.
  std::vector<std::string> noise_left_out;
  double tau = 0;                     // inverter delay at the corner, s
  double tau_nominal = 0;             // the same at tt_1p20V_25C
  DriverRun driver;                   // with timing tables
  long transients = 0;
  double session_seconds = 0;
  long noise_transients = 0;        // of the noise shards alone
  double noise_seconds = 0;
  ProvenanceCheck provenance;
};

// The cells of one sample of studies/liberty.toml.
std::vector<std::string> load_liberty_cells(const std::string& path, const std::string& sample);

// The sample's cells written without noise tables (sample.SAMPLE.without_noise),
// none when the key is absent; a name that is not one of the sample's cells is
// an input error.
std::vector<std::string> load_cells_without_noise(const std::string& path, const std::string& sample);

// build/liberty/sg13g2_nadir_CORNER.lib for the CI sample, build/liberty/SAMPLE/... for another.
std::string liberty_path(const std::string& sample, const std::string& corner);

// liberty/SAMPLE/sg13g2_nadir_CORNER.lib, the library committed for a sample.
std::string committed_liberty_path(const std::string& sample, const std::string& corner);

// What a library of these cells is made from: the corner's header with every
// model and OSDI file it loads, the cell netlist and LEF as whole files and
// each cell's .subckt text, the driver waveform's deck `driver_deck` (a path
// from the project's root, recorded as given), the kit's session commands,
// the noise study's window and step, and the ngspice version.
Provenance library_provenance(const Kit& kit, const std::vector<std::string>& header,
                              const std::vector<std::string>& cells, const NoiseStudy& noise,
                              const std::string& driver_deck, const std::string& ngspice);

// Reads the committed library's provenance and compares this one with it.
ProvenanceCheck check_provenance(const Provenance& now, const std::string& committed);

// Characterises the sample's cells at one Liberty corner, one shard a cell for
// the pins and leakage, one a cell for the transfer curves, one an arc for the
// timing tables and one an arc for the noise tables, and writes the library.
// The immunity tables' load is the input capacitance of sg13g2_inv_1 at the
// corner, which the sample must hold. A cell with an arc whose tables miss their
// bound, or whose transfer curve has no VIL and VIH at the corner, is left out of
// the library and named in the outcome; when every cell is left out no library
// is written. The library's provenance is compared with the committed one's
// whether or not it is written. With only some kinds of table in the setting,
// only their shards and the pins shards run, the timing groups of an arc are
// written bare where timing is not asked for, and only those kinds can leave
// a cell out.
LibertyOutcome run_liberty(const LibertySetting& setting);

struct LibertyShard {
  std::string kit_name;
  std::string corner;
  std::string limits;
  std::string part;  // pins:CELL, cells:CELL, timing:ARC or noise:ARC
  std::string header_path;
  std::string netlist_path;
  double tau = 0;
  double tau_nominal = 0;
  std::string study = "studies/liberty.toml";
  std::string sample = "ci";
  std::string noise_study = "studies/noise.toml";
  std::string driver;  // the driver waveform's TOML, for the timing shards
  std::string out;
};

// One worker process of run_liberty.
void run_liberty_shard(const LibertyShard& shard);

// The transfer-curve levels of one arc at the corner, each a figure or the
// reason it has none.
struct ArcTransfer {
  std::string key;  // CELL/PIN/SIDE
  std::string pin;
  std::map<std::string, int> side;
  Figure vil, vih, vol, voh;
};

// The pins' input_voltage and the output's output_voltage levels of a cell
// from its arcs' transfer curves. An arc without VIL, VIH, VOL or VOH gives
// its reason and leaves the levels unmeasured, so the writer refuses them; an arc whose pin and side state no
// timing group names, or a group without its arc, is an input error.
std::string set_cell_levels(CellModel& cell, const std::vector<ArcTransfer>& arcs, const std::string& corner);

// The noise groups of one arc's noise shard merged into the timing groups of
// its timing shard, each matched by related pin and side state, with the
// immunity tables' load (F). The corner's tau (s) and supply (V) word the
// reasons. A group whose noise tables carry a miss, or an absent or empty
// table entry (never filled), keeps none of its six and gives one line
// ARC: REASON; a timing group without its noise group is an input error.
std::vector<std::string> merge_noise_groups(std::vector<TimingGroup>& timing, const std::vector<TimingGroup>& noise,
                                            const std::string& arc, double load, double tau, double supply);

// Shard results, written as TOML so that the parent reads them back whole.
void write_timing_groups(const std::string& path, const std::vector<TimingGroup>& groups);
std::vector<TimingGroup> read_timing_groups(const std::string& path);
// The noise tables of timing groups, with their related pin, side state and
// miss; an absent table entry is written and read back as nan.
void write_noise_groups(const std::string& path, const std::vector<TimingGroup>& groups);
std::vector<TimingGroup> read_noise_groups(const std::string& path);
void write_pin_model(const std::string& path, const CellModel& cell);
CellModel read_pin_model(const std::string& path);
void write_arc_transfers(const std::string& path, const std::vector<ArcTransfer>& arcs);
std::vector<ArcTransfer> read_arc_transfers(const std::string& path);

}  // namespace nadir
