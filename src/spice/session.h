#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace nadir {

// A point that ngspice could not simulate, or whose vectors cannot be trusted.
struct PointError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The saved vectors of one analysis, as delivered by the data callbacks.
struct Table {
  std::string scale;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  const std::vector<double>& column(const std::string& name) const;
  size_t points() const { return columns.empty() ? 0 : columns.front().size(); }
  const std::vector<double>& sweep() const { return column(scale); }
};

// Fails the point unless every sample holds the value a source was set to.
void expect_constant(const std::vector<double>& values, double expected, const std::string& what);

// libngspice copies each command into a buffer of 1024 bytes and cuts a longer
// one without its terminator, so a command may take at most this many characters.
inline constexpr size_t kCommandChars = 1023;

// The room left in a `stop` command for the conditions a breakpoint callback
// returns, beside the session's own condition on the time.
inline constexpr size_t kBreakpointChars = kCommandChars - 64;

// The process's one libngspice instance.
class Session {
 public:
  static Session& get();

  void load_osdi(const std::vector<std::string>& paths);
  void load_deck(const std::vector<std::string>& lines);
  void command(const std::string& line);

  // Runs one analysis and returns its vectors. Fails unless every saved vector
  // has exactly the expected number of points.
  Table analyse(const std::string& line, size_t expected_points);

  // Runs a transient and returns its vectors at the simulator's own time
  // points. Fails unless the time vector runs from 0 to `stop`.
  Table transient(const std::string& line, double stop);

  // A transient that ngspice halts at breakpoints. `next` is called once the
  // first time step is done and again at each halt, with the vectors so far,
  // and returns the conditions of the next `stop` command (such as
  // "when v(out) < 0.599"), or nothing to end the transient at that halt. A
  // first condition on the time, at which ngspice would add a time point, fails,
  // and so do conditions longer than kBreakpointChars.
  // Fails unless the time vector rises from 0 to `stop`, or to the halt at
  // which `next` ended it.
  struct Halted {
    Table table;
    bool ended = false;  // at a halt, before `stop`
  };
  using Breakpoint = std::function<std::optional<std::string>(const Table&)>;
  Halted transient(const std::string& line, double stop, const Breakpoint& next);

  // Sets a source's DC value with alter and reads it back.
  void set_dc(const std::string& source, double volts);

  // Prints an expression and returns its value, to read an altered source back.
  double read_back(const std::string& expression);

  const std::vector<std::string>& transcript() const { return transcript_; }
  long transients() const { return transients_; }
  long decks() const { return decks_; }  // decks loaded so far
  std::string version() const { return version_; }

  // Callback state, public for the C callbacks only
  void on_line(const std::string& line);
  void on_init(const std::vector<std::string>& names);
  void on_data(const std::vector<double>& values, int scale);
  void on_exit(int status);

 private:
  Session();
  void check(const std::string& what, int status, size_t first_line);
  Table collect(const std::string& line);
  Table table_of(const std::string& line) const;
  void check_time(const Table& table, const std::string& line, double stop, bool ended,
                  const std::vector<std::string>& said) const;
  int arm(const std::string& conditions);

  std::vector<std::string> transcript_;
  std::vector<std::string> init_names_;
  std::vector<std::vector<double>> rows_;
  int scale_index_ = -1;
  bool resuming_ = false;       // a resumed run announces its vectors again
  bool vectors_changed_ = false;
  bool loaded_ = false;
  bool exited_ = false;
  int exit_status_ = 0;
  long transients_ = 0;
  long decks_ = 0;
  std::string version_;
};

}  // namespace nadir
