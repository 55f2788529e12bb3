#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/model.h"
#include "sta/netlist.h"
#include "study/cells.h"

namespace nadir {

// The agreement a whole path's delay needs with OpenSTA's, and the most that
// halving the time step may move it: a tenth of that bound.
constexpr double kPathBound = 0.10;
constexpr double kPathStepBound = 0.01;

// The coarse time step is the least slew on the path over this, and the fine
// one half of it. The move that the step check measures grows about fourfold
// each time the step doubles, and at this divisor it would stay within
// kPathStepBound with both steps doubled once more.
constexpr double kPathStepDivisor = 5;

// The end output must stand this close to its rail at the stop, a share of the supply
constexpr double kEndLevelBound = 0.10;

// Paths timed a corner, each to its own endpoint
constexpr size_t kTimedPaths = 3;

// OpenSTA reports this many paths in order of delay, at most kPathsPerEndpoint
// to one endpoint, for the search for the longest true paths.
constexpr size_t kReportedPaths = 200;
constexpr size_t kPathsPerEndpoint = 40;

// A path with more sensitising side vectors runs a spanning subset of this many
constexpr size_t kMostSideVectors = 32;

// OPENSTA REPORT

struct ReportPoint {
  std::string pin;   // a port bit such as b[0], or INSTANCE/PIN
  std::string cell;  // the cell, or in and out for a port
  bool rising = false;
  double slew = 0;     // s
  double arrival = 0;  // s
};

struct ReportedPath {
  std::string start;
  std::string end;
  std::vector<ReportPoint> points;  // the start port, each stage's input and output pin, the end port
  double arrival = 0;               // data arrival time, s

  double delay() const { return arrival - points.front().arrival; }
};

// The paths of `report_checks -fields {input_pin slew cap}` after `report_units`,
// for unconstrained paths from an input port to an output port. A report
// without its units, a path cut short or a line the parser does not know is an
// input error.
std::vector<ReportedPath> parse_path_report(const std::string& text);

// The stages and edges of a reported path
PathEdges path_edges(const ReportedPath& path);

// THE PATHS TIMED

// The longest paths of a report that can be sensitised, one an endpoint. The
// report must be in order of delay, longest first. A path is tried only when
// no longer one to its endpoint is timed. The paths tried and found false
// before the last one timed are kept for the report.
struct PathSelection {
  std::vector<size_t> timed;        // positions in the report, longest first
  std::vector<size_t> false_paths;  // longer than the last timed path, no side vector sensitises them
  size_t same_endpoint = 0;         // longer paths left out because their endpoint is timed
  std::vector<std::string> faults;  // why the check cannot run
};

// `true_path` says whether a reported path can be sensitised. Fewer than
// `wanted` true paths with distinct endpoints in the report is a fault, and
// so is an endpoint whose `per_endpoint` reported paths are all false and no
// shorter than the last path timed, since a true path to it that is longer
// than that path may lie beyond the report.
PathSelection select_paths(const std::vector<ReportedPath>& report, const std::function<bool(size_t)>& true_path,
                           size_t wanted, size_t per_endpoint);

// The fastest and the slowest of a path's delays over its side vectors
struct DelaySpread {
  size_t fastest = 0;
  size_t slowest = 0;
};

DelaySpread delay_spread(const std::vector<double>& delays);

// Lines of an OpenSTA log that report a warning or an error
std::vector<std::string> sta_complaints(const std::string& log);

// THE PATH DECK

// What every deck of the whole adder holds
struct AdderDeck {
  std::string title;
  std::string header_path;
  std::string netlist_path;  // the kit's cell netlist
  double supply = 0;
  double transition = 0;  // s, the slew of every input edge
  double load = 0;        // F, on every output
  double step = 0;        // s
  EdgeShape rise = straight_edge();  // the library's driver waveform at the transition
  EdgeShape fall = straight_edge();

  double edge_length(bool rising) const { return (rising ? rise : fall).length() * transition; }  // 0 % to 100 %
};

struct PathDeck : AdderDeck {
  std::string start;
  bool start_rising = false;
  std::string end;
  bool end_rising = false;
  std::map<std::string, int> held;  // level of every other input
  double edge_at = 0;               // s, where the start input leaves its rail
  double stop = 0;                  // s
};

// Deck lines from decks/direct/path.sp: every instance as an X line of the
// kit's subcircuit with its ports in subcircuit order, the start input one
// edge of the deck's shape, every other input a DC level and every output the load.
std::vector<std::string> path_deck(const std::string& template_text, const PathDeck& deck, const GateNetlist& netlist,
                                   const std::map<std::string, CellPorts>& cells, const CellPins& pins);

// The SPICE node of a netlist bit, such as n_a_0_ for a[0]
std::string spice_node(const std::string& net);

// THE CHECK

// OPENSTA UNDER ONE SIDE VECTOR

// What OpenSTA is told of one side vector: the level of each held input, for
// set_case_analysis, and each arc of an instance whose input pin the vector
// holds constant, for set_disable_timing. OpenSTA 3.1.0, as installed, still
// merges the slew of an arc from a constant pin into the pin it drives (the
// fault that OpenSTA's pull request "dcalc: no slew merge for constant disabled
// arcs" repairs), so the arc is disabled outright: a held input's edge never
// reaches the timed path, as in ngspice, where it is a DC level.
struct VectorCase {
  std::map<std::string, int> held;
  struct Arc {
    std::string instance;
    std::string from;
    std::string to;
    bool operator==(const Arc& other) const {
      return instance == other.instance && from == other.from && to == other.to;
    }
  };
  std::vector<Arc> disabled;  // in netlist order, then the cell's input order
};

// A net is constant under the vector when it takes one level with the start
// input at either rail. A stage of the path whose input is constant, or an
// input the vector does not hold, is an input error.
VectorCase vector_case(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                       const PathEdges& path, const SideVector& side);

// The Tcl lines that set the variables of sta/path_vector.tcl and source it:
// the library, the netlist and its top module, the transition and load in the
// library's units, the path's start and end ports and edges, the held inputs
// and the disabled arcs.
struct VectorRunFiles {
  std::string liberty;
  std::string netlist;
  std::string design;
  std::string script;
};
std::string vector_case_tcl(const VectorCase& vector, const PathEdges& path, const VectorRunFiles& files,
                            double transition, double load);

// Whether a path's error lies within kPathBound
bool within_path_bound(double error);

// The fine time step of a path's decks: the least of the input transition
// and every slew on the reported path, over kPathStepDivisor, halved. A slew
// or transition that is not positive is an input error.
double fine_path_step(const ReportedPath& path, double transition);

// The stop time of a path's deck: the end of the start edge (`edge_at` plus
// its length from 0 % to 100 %), then the longest path OpenSTA reports at the
// corner, by when every edge the start's edge sets off has arrived, and then
// the path's own delay, so that the end level is read one delay of the path
// after the last edge. A delay longer than the longest is an input error.
double path_stop(double edge_at, double edge_length, double delay, double longest);

// Whether doubling the step moved the slowest delay by at most kPathStepBound
bool within_step_bound(double change);

// Whether the end output's level at the stop lies within kEndLevelBound of
// the supply of the rail it switches to
bool settled_at_rail(double level, double supply, bool rising);

// Whether two reports follow the same pins with the same edges
bool same_route(const ReportedPath& one, const ReportedPath& other);

// The position of the error farthest from zero, the first on a tie
size_t worst_error(const std::vector<double>& errors);

// The fine run of one side vector, and OpenSTA's path under it
struct VectorRun {
  SideVector side;
  double delay = 0;       // s
  double end_level = 0;   // V, at the stop time
  ReportedPath opensta;   // OpenSTA's path under the vector's case
  double error = 0;       // OpenSTA under the vector over ngspice, less one
};

struct PathRun {
  ReportedPath reported;
  size_t sensitising = 0;          // side vectors that sensitise the path
  std::vector<VectorRun> vectors;  // those simulated, in vector order
  DelaySpread spread;              // into vectors
  double step = 0;                 // s, of the fine runs
  double ngspice = 0;              // s, the slowest vector's delay at the fine step
  double ngspice_coarse = 0;       // s, the slowest vector's delay at twice the fine step
  double graph_error = 0;          // OpenSTA's reported path, with no case set, over the slowest, less one
  size_t worst = 0;                // into vectors, the farthest error under a vector's case
  double step_change = 0;          // coarse over fine, less one
  std::vector<std::string> faults;
};

// SINGLE-INPUT CHANGES

// Each input switches, rising and falling, under this many side vectors, a
// spanning subset of all levels of the other inputs.
constexpr size_t kChangeSideVectors = 6;

// Each change's window is its longer input edge and then this many times the
// longest path that OpenSTA reports at the corner, by when every edge it starts has
// arrived. An end off its rail at the window's end is a fault, not a delay.
constexpr double kChangeWindowPaths = 1.5;

// One output that a change flips
struct ChangeEnd {
  std::string end;              // output port bit
  bool rising = false;
  double delay = 0;             // s, ngspice: start at 50 % to the end's last 50 % crossing in the window
  double before = 0;            // V, the end's level as the start's edge begins
  double after = 0;             // V, at the window's end
  double coarse = 0;            // s, at twice the step, in the deck run again only
  ReportedPath opensta;         // OpenSTA's slowest path under the change's case
  double error = 0;             // OpenSTA over ngspice, less one
};

// One change of one input under one side vector, with every output it flips
struct InputChange {
  std::string start;
  bool rising = false;
  SideVector side;
  std::vector<ChangeEnd> ends;  // in the netlist's output order
};

// Every change of each input in the netlist's order, under each side vector
// of the spanning subset of `side_vectors`, rising before falling, with the
// outputs whose level it flips. A change that flips no output has no ends.
std::vector<InputChange> input_changes(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                       size_t side_vectors);

// The rise and then the fall of `start`, every other input held at its level
// in `held`, with the outputs each flips. A netlist of one input holds none. A
// held level for a net that is no input, or no level for an input, is an input
// error.
std::vector<InputChange> change_pair(const GateNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                     const std::string& start, const std::map<std::string, int>& held);

// The Tcl lines that set the variables of sta/changes.tcl and source it:
// each case is one end of one change, with the change's held inputs and
// disabled arcs, and OpenSTA's report of it follows a line "nadir case N",
// N counting the ends of `changes` in order from 0.
std::string changes_tcl(const std::vector<InputChange>& changes, const std::vector<VectorCase>& cases,
                        const VectorRunFiles& files, double transition, double load);

// The path reports of a changes.tcl run by case number. The units precede the
// first case, and every case from 0 to `count` - 1 must hold one path. A case
// missing, repeated, out of order or holding other than one path, or a line
// before the first case that is not a unit, is an input error.
std::vector<ReportedPath> parse_case_reports(const std::string& text, size_t count);

// Whether OpenSTA's path under a change follows nets that the change switches,
// each with the edge the logic gives it. Returns the first pin that does not,
// or empty.
std::string off_change_pin(const ReportedPath& path, const GateNetlist& netlist,
                           const std::map<std::string, CellLogic>& cells, const InputChange& change);

// The deck of one input's rise and then fall under one side vector, every
// other input held at its level. The rise starts at the transition's time and
// the fall one window later, and the run stops ten steps after the fall's
// window. `window` must exceed both edges.
struct ChangeDeck : AdderDeck {
  double window = 0;  // s
};

// The start of change k's window in a change deck, the rise's (0) or the fall's (1)
double change_window_start(size_t k, double transition, double window);

// Deck lines from decks/direct/changes.sp for one rise and the fall after it
// under one side vector, as input_changes gives them. Measures per change k: c{k}_in, the start's
// 50 % crossing; per end j: c{k}e{j}_out, the end's last 50 % crossing in its
// edge's sense within the window, c{k}e{j}_before and c{k}e{j}_after, its level
// at the window's start and end.
std::vector<std::string> change_deck(const std::string& template_text, const ChangeDeck& deck,
                                     const std::vector<InputChange>& changes, const GateNetlist& netlist,
                                     const std::map<std::string, CellPorts>& cells, const CellPins& pins);

// Where among changes and their ends the error farthest from zero lies, the first on a tie
struct ChangeIndex {
  size_t change = 0;
  size_t end = 0;
};
ChangeIndex worst_change(const std::vector<InputChange>& changes);

// The fine step of a change deck: the least of the input transition and every
// slew on OpenSTA's paths of its changes, over kPathStepDivisor, halved. A
// slew or transition that is not positive is an input error.
double change_step(const std::vector<InputChange>& changes, double transition);

// THE CARRY SWEEP

// The carry's change pair, timed over the library's axes: cin under
// a = 0101 and b = 1010, where every bit propagates, so the carry passes
// through every bit on its way to cout.
inline const std::string kSweepStart = "cin";
inline const std::string kSweepEnd = "cout";
inline const std::map<std::string, int> kSweepSide = {
    {"a[3]", 0}, {"a[2]", 1}, {"a[1]", 0}, {"a[0]", 1}, {"b[3]", 1}, {"b[2]", 0}, {"b[1]", 1}, {"b[0]", 0}};

struct SweepPoint {
  double transition = 0;  // s
  double load = 0;        // F
};

// The geometric middle of each interval of an axis, as middle_of_span gives
// it. An axis of fewer than two values, or one that does not rise from above
// zero, is an input error.
std::vector<double> interval_middles(const std::vector<double>& axis);

// The middle of each transition interval at `load`, then the middle of each
// load interval at the first transition interval's middle, all in SI
std::vector<SweepPoint> sweep_points(const std::vector<double>& transitions, const std::vector<double>& loads,
                                     double load);

// The change pair at one point, in one OpenSTA run and one change deck
struct SweepRun {
  SweepPoint point;
  std::vector<InputChange> changes;  // the rise, then the fall
  double window = 0;                 // s
  double step = 0;                   // s, fine
};

// The window of a sweep deck: the longer input edge (0 % to 100 %), then
// kChangeWindowPaths times the longest delay plus output slew over the
// OpenSTA paths of its ends. A change without an end, an end without its
// path, or an edge length that is not positive is an input error.
double sweep_window(const std::vector<InputChange>& changes, double edge_length);

// Where among the runs, their changes and ends the error farthest from zero lies, the first on a tie
struct SweepIndex {
  size_t run = 0;
  ChangeIndex at;
};
SweepIndex worst_sweep(const std::vector<SweepRun>& runs);

// THE FAN-OUT-OF-FOUR CHAIN

// sta/fo4_chain.v: a buffer and nine inverters in series from in to out. The
// buffer and each of the first eight drive the next and three more inverters,
// each of which drives one inverter with its output open.
inline const std::string kChainDesign = "fo4_chain";
inline const std::string kChainStart = "in";
inline const std::string kChainEnd = "out";

// The chain's netlist, with in its only input and out its only output. A
// missing file, or text the reader refuses, is an input error.
GateNetlist read_chain_netlist(const std::string& path);

// The chain's points: the first transition of the library's common axis, then
// the corner's middle transition, both at `load`, in SI. An empty axis, a load
// or first transition that is not positive, or a middle not above the first
// transition is an input error.
std::vector<SweepPoint> chain_points(const std::vector<double>& transitions, double middle_transition, double load);

struct CornerPaths {
  std::string corner;
  double transition = 0;  // s
  double load = 0;        // F
  size_t reported = 0;    // paths in OpenSTA's report
  double longest = 0;     // s, the first path of the report
  std::vector<ReportedPath> false_paths;
  size_t same_endpoint = 0;
  std::vector<std::string> faults;  // the corner's check cannot run
  std::vector<PathRun> paths;
  std::vector<InputChange> changes;
  IndexSpan change_steps;                  // s, the least and greatest fine step of the change decks
  double change_window = 0;                // s
  ChangeIndex change_worst;                // the farthest error over every timed end
  std::optional<size_t> coarse_group;      // the first change of the pair whose deck runs again at twice the step
  double change_step_change = 0;           // that deck's largest move of a delay, coarse over fine less one
  std::vector<std::string> change_faults;  // a miss or a run that failed, one a line
  std::vector<SweepRun> sweep;             // in the order of sweep_points
  SweepIndex sweep_worst;
  std::optional<size_t> sweep_coarse;      // into sweep, the run whose deck runs again at twice the step
  double sweep_step_change = 0;            // that deck's largest move of a delay, coarse over fine less one
  std::vector<std::string> sweep_faults;
  std::vector<SweepRun> chain;             // in the order of chain_points
  SweepIndex chain_worst;
  std::optional<size_t> chain_coarse;      // into chain, the run whose deck runs again at twice the step
  double chain_step_change = 0;
  std::vector<std::string> chain_faults;
};

struct PathsSetting {
  std::string kit_name = "ihp-sg13g2";
  std::string limits = "signoff/liberty.limits.toml";
  std::string script = "sta/paths.tcl";
  std::string vector_script = "sta/path_vector.tcl";
  std::string changes_script = "sta/changes.tcl";
  std::string chain_netlist = "sta/fo4_chain.v";
  std::string decks_dir = "decks";
  std::vector<std::string> corners;
  std::map<std::string, std::string> libraries;  // corner to its Liberty file
  std::map<std::string, std::string> netlists;   // corner to its mapped adder
  std::string work_dir;
  int workers = 1;
};

// The transition and load of a corner: the geometric middle of the span that
// every timing table of its library covers, to four significant figures, in SI
double middle_of_span(double low, double high);

// Runs OpenSTA on each corner's library and mapped adder, picks the three
// longest paths that can be sensitised, runs each whole path in ngspice for
// every sensitising side vector (or a spanning subset) at the fine step and
// the slowest again at the coarse step, and times each simulated vector again
// in OpenSTA under its case. The check is each vector's OpenSTA delay against
// its ngspice delay; the reported path's delay with no case set is kept
// beside it. An unreadable library, netlist or report is an input error.
// Fewer than three true paths is a fault of the corner, and a deck that fails,
// a vector whose OpenSTA path leaves the reported route and a miss are faults
// of the path's run. The carry's change pair runs at every point of
// sweep_points over the library's common axes, and there a miss, a failed deck,
// an end off its rail or an OpenSTA path off the change is a fault of the
// corner's sweep. The rise and fall of the fan-out-of-four chain's input run
// the same way at each of chain_points, at the corner's middle load, and
// their faults are the corner's chain's.
std::vector<CornerPaths> run_paths(const PathsSetting& setting);

}  // namespace nadir
