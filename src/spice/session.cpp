#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <regex>

#include "util.h"

namespace nadir {

namespace {

int send_char(char* text, int, void* user) {
  std::string line = text ? text : "";
  for (const char* stream : {"stdout ", "stderr "})
    if (starts_with(line, stream)) line = line.substr(std::strlen(stream));
  static_cast<Session*>(user)->on_line(line);
  return 0;
}

int send_stat(char*, int, void*) { return 0; }

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void* user) {
  static_cast<Session*>(user)->on_exit(status);
  return 0;
}

int send_data(pvecvaluesall all, int count, int, void* user) {
  std::vector<double> values(count);
  int scale = -1;
  for (int i = 0; i < count; ++i) {
    values[i] = all->vecsa[i]->creal;
    if (all->vecsa[i]->is_scale) scale = i;
  }
  static_cast<Session*>(user)->on_data(values, scale);
  return 0;
}

int send_init_data(pvecinfoall info, int, void* user) {
  std::vector<std::string> names;
  for (int i = 0; i < info->veccount; ++i) names.push_back(lower(info->vecs[i]->vecname));
  static_cast<Session*>(user)->on_init(names);
  return 0;
}

int background(NG_BOOL, int, void*) { return 0; }

}  // namespace

void expect_constant(const std::vector<double>& values, double expected, const std::string& what) {
  for (double value : values)
    if (std::fabs(value - expected) > 1e-9)
      throw PointError(what + " is " + format_number(value) + " V, set to " + format_number(expected) + " V");
}

const std::vector<double>& Table::column(const std::string& name) const {
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return columns[i];
  throw PointError("vector " + name + " missing from the analysis");
}

Session& Session::get() {
  static Session session;
  return session;
}

Session::Session() {
  // ngspice would otherwise start OpenMP threads that share the cores badly.
  setenv("OMP_NUM_THREADS", "1", 1);
  ngSpice_Init(send_char, send_stat, controlled_exit, send_data, send_init_data, background, this);
  command("set num_threads=1");
  command("version -s");
  for (auto it = transcript_.rbegin(); it != transcript_.rend(); ++it) {
    std::smatch match;
    if (std::regex_search(*it, match, std::regex("ngspice-[0-9A-Za-z.+-]+"))) {
      version_ = match.str();
      break;
    }
  }
  if (version_.empty()) throw PointError("libngspice did not report its version");
}

void Session::on_line(const std::string& line) { transcript_.push_back(line); }
void Session::on_init(const std::vector<std::string>& names) {
  if (resuming_) {
    if (names != init_names_) vectors_changed_ = true;
    return;
  }
  init_names_ = names;
  rows_.clear();
}
void Session::on_data(const std::vector<double>& values, int scale) {
  rows_.push_back(values);
  scale_index_ = scale;
}
void Session::on_exit(int status) {
  exited_ = true;
  exit_status_ = status;
}

void Session::check(const std::string& what, int status, size_t first_line) {
  if (exited_) {
    // ngspice's own lines before the exit usually name the file or card at fault.
    std::string said;
    size_t start = transcript_.size() > first_line + 6 ? transcript_.size() - 6 : first_line;
    for (size_t i = start; i < transcript_.size(); ++i)
      if (!trim(transcript_[i]).empty()) said += "\n  ngspice: " + trim(transcript_[i]);
    throw PointError("ngspice asked to exit (status " + std::to_string(exit_status_) + ") during '" + what + "'" + said);
  }
  for (size_t i = first_line; i < transcript_.size(); ++i)
    if (transcript_[i].find("Error") != std::string::npos)
      throw PointError("'" + what + "': " + trim(transcript_[i]));
  if (status != 0) throw PointError("'" + what + "' returned " + std::to_string(status));
}

// The transcript holds only the last command's lines, so it stays small over
// thousands of points.
void Session::command(const std::string& line) {
  transcript_.clear();
  if (line.size() > kCommandChars)
    throw PointError("the command '" + line.substr(0, 40) + " ...' takes " + std::to_string(line.size()) +
                     " characters, more than the " + std::to_string(kCommandChars) + " that libngspice reads");
  std::vector<char> buffer(line.begin(), line.end());
  buffer.push_back('\0');
  int status = ngSpice_Command(buffer.data());
  // ngspice keeps the parsed form of every command until it is sent a null
  // command, about 1 kB for an alter, which thousands of points would add up.
  ngSpice_Command(nullptr);
  check(line, status, 0);
}

void Session::load_osdi(const std::vector<std::string>& paths) {
  for (auto& path : paths) {
    if (!file_exists(path)) throw InputError("OSDI file not found: " + path);
    command("osdi " + path);
  }
}

void Session::load_deck(const std::vector<std::string>& lines) {
  if (loaded_) command("remcirc");
  transcript_.clear();
  std::vector<std::vector<char>> storage;
  std::vector<char*> pointers;
  for (auto& line : lines) {
    storage.emplace_back(line.begin(), line.end());
    storage.back().push_back('\0');
  }
  for (auto& line : storage) pointers.push_back(line.data());
  pointers.push_back(nullptr);
  int status = ngSpice_Circ(pointers.data());
  check("loading the deck", status, 0);
  loaded_ = true;
  ++decks_;
}

Table Session::collect(const std::string& line) {
  init_names_.clear();
  rows_.clear();
  scale_index_ = -1;
  command(line);
  return table_of(line);
}

Table Session::table_of(const std::string& line) const {
  Table table;
  table.names = init_names_;
  table.columns.assign(init_names_.size(), {});
  for (auto& row : rows_) {
    if (row.size() != init_names_.size()) throw PointError("'" + line + "': ragged data row");
    for (size_t i = 0; i < row.size(); ++i) table.columns[i].push_back(row[i]);
  }
  if (table.names.empty()) throw PointError("'" + line + "' delivered no vectors");
  if (scale_index_ < 0 || scale_index_ >= static_cast<int>(table.names.size()))
    throw PointError("'" + line + "' delivered no scale vector");
  table.scale = table.names[scale_index_];
  return table;
}

Table Session::analyse(const std::string& line, size_t expected_points) {
  Table table = collect(line);
  if (table.points() != expected_points)
    throw PointError("'" + line + "' delivered " + std::to_string(table.points()) + " points, expected " +
                     std::to_string(expected_points));
  return table;
}

Table Session::transient(const std::string& line, double stop) {
  ++transients_;
  Table table = collect(line);
  check_time(table, line, stop, false, transcript_);
  return table;
}

void Session::check_time(const Table& table, const std::string& line, double stop, bool ended,
                         const std::vector<std::string>& said) const {
  const auto& time = table.sweep();
  bool rising = true;
  for (size_t i = 1; i < time.size() && ended; ++i) rising = rising && time[i] > time[i - 1];
  bool end = !time.empty() && (ended ? time.back() < stop : std::fabs(time.back() - stop) <= 1e-6 * stop);
  if (time.size() >= 3 && time.front() == 0.0 && rising && end) return;

  std::string complaint;
  for (auto& text : said)
    if (!trim(text).empty()) complaint += (complaint.empty() ? "" : " / ") + trim(text);
  std::string expected = ended ? "a halt before " + format_number(stop) + " s" : "the run to end at " + format_number(stop) + " s";
  throw PointError("'" + line + "' delivered " + std::to_string(time.size()) + " points ending at " +
                   format_number(time.empty() ? 0.0 : time.back()) + " s" + (rising ? "" : ", its time not rising") +
                   ", expected " + expected + (complaint.empty() ? "" : "; ngspice: " + complaint));
}

// BREAKPOINTS
// Each breakpoint is deleted by its number once it has halted the run or the
// run has ended, so that `status` lists exactly the one just set. `delete all`
// is not used because it also clears the deck's save list.
// Where the first condition of a stop command is on the time, ngspice adds a
// time point there, so a halted transient would step differently from a plain
// one. The session's own "when time > 0" adds nothing, and every other
// condition on the time comes second.
int Session::arm(const std::string& conditions) {
  command("stop " + conditions);
  command("status");
  std::vector<int> numbers;
  for (auto& text : transcript_) {
    std::smatch match;
    if (std::regex_search(text, match, std::regex(R"(^\s*([0-9]+)\s+stop\b)"))) numbers.push_back(std::stoi(match[1]));
  }
  if (numbers.size() == 1) return numbers.front();
  for (int number : numbers) command("delete " + std::to_string(number));
  throw PointError("ngspice listed " + std::to_string(numbers.size()) + " breakpoints after 'stop " + conditions +
                   "', expected one");
}

Session::Halted Session::transient(const std::string& line, double stop, const Breakpoint& next) {
  ++transients_;
  init_names_.clear();
  rows_.clear();
  scale_index_ = -1;
  vectors_changed_ = false;

  // A condition met at the run's last time point ends the run without halting
  // it, and ngspice then keeps the halt pending for the next analysis, so no
  // breakpoint may hold that close to `stop`.
  char before_end[64];
  std::snprintf(before_end, sizeof before_end, " when time < %.17g", stop * (1 - 2e-6));

  Halted run;
  std::vector<std::string> said;
  std::string conditions = "when time > 0";
  bool resume = false;
  int armed = -1;
  try {
    while (true) {
      armed = arm(conditions + before_end);
      resuming_ = resume;
      command(resume ? "resume" : line);
      resuming_ = false;
      said.insert(said.end(), transcript_.begin(), transcript_.end());

      // ngspice says "pause requested" for a halt only where no earlier message
      // is pending (after gmin stepping it repeats that one), and "simulation
      // interrupted" for every halt.
      std::regex met(R"(^\s*)" + std::to_string(armed) + R"(\s*:\s*condition met)");
      bool halted = false, paused = false;
      for (auto& text : transcript_) {
        halted = halted || std::regex_search(text, met);
        paused = paused || text.find("simulation interrupted") != std::string::npos;
      }
      command("delete " + std::to_string(armed));
      armed = -1;
      if (vectors_changed_) throw PointError("'" + line + "' changed its vectors when resumed");
      if (halted != paused)
        throw PointError("'" + line + "' " + (halted ? "met its breakpoint without halting" : "halted without its breakpoint") +
                         " (stop " + conditions + before_end + ")");
      if (!halted) break;

      auto following = next(table_of(line));
      if (!following) {
        run.ended = true;
        break;
      }
      if (following->size() > kBreakpointChars)
        throw PointError("breakpoint 'stop " + following->substr(0, 40) + " ...' takes more than " +
                         std::to_string(kBreakpointChars) + " characters");
      if (std::regex_search(*following, std::regex(R"(^\s*when\s+time\b)")))
        throw PointError("breakpoint 'stop " + *following + "' starts with the time, at which ngspice would add a time point");
      conditions = *following;
      resume = true;
    }
  } catch (...) {
    resuming_ = false;
    if (armed >= 0) {
      try {
        command("delete " + std::to_string(armed));
      } catch (const PointError&) {
      }
    }
    throw;
  }

  run.table = table_of(line);
  check_time(run.table, line, stop, run.ended, said);
  return run;
}

void Session::set_dc(const std::string& source, double volts) {
  command("alter " + source + " dc=" + format_number(volts));
  double read = read_back("@" + source + "[dc]");
  if (std::fabs(read - volts) > 1e-12)
    throw PointError("alter of " + source + " was not applied (reads " + format_number(read) + " V)");
}

double Session::read_back(const std::string& expression) {
  command("print " + expression);
  std::regex pattern("^\\s*" + std::regex_replace(expression, std::regex(R"([\[\]\(\)@.])"), R"(\$&)") +
                     R"(\s*=\s*([-+0-9.eE]+))");
  for (auto& line : transcript_) {
    std::smatch match;
    if (std::regex_search(line, match, pattern)) return parse_number(match[1], "print " + expression);
  }
  throw PointError("no value printed for " + expression);
}

}  // namespace nadir
