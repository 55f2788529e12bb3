#include "sta/mapping.h"

#include "liberty/reader.h"

#include <cctype>
#include <chrono>
#include <cstdio>
#include <regex>
#include <sstream>

#include "baseline/checks.h"
#include "util.h"

namespace nadir {

// CELLS OF A LIBERTY FILE

namespace {

// Text with /* */ and // comments blanked. An unterminated block comment is an input error.
std::string without_comments(const std::string& text, const std::string& path) {
  std::string out;
  out.reserve(text.size());
  for (size_t i = 0; i < text.size(); ++i) {
    if (text.compare(i, 2, "/*") == 0) {
      auto end = text.find("*/", i + 2);
      if (end == std::string::npos) throw InputError(path + ": a /* comment is never closed");
      out += ' ';
      i = end + 1;
    } else if (text.compare(i, 2, "//") == 0) {
      auto end = text.find('\n', i);
      if (end == std::string::npos) break;
      i = end - 1;
    } else {
      out += text[i];
    }
  }
  return out;
}

}  // namespace

std::set<std::string> liberty_cell_names(const std::string& liberty_text, const std::string& path) {
  std::set<std::string> names;
  auto library = parse_liberty(liberty_text, path);
  for (auto* cell : library.children("cell")) names.insert(cell->name());
  if (names.empty()) throw InputError(path + " holds no cell group");
  return names;
}

std::vector<std::string> buffer_cells(const std::map<std::string, CellLogic>& cells) {
  std::vector<std::string> buffers;
  for (auto& [name, cell] : cells)
    if (cell.inputs.size() == 1 && cell.truth_table == std::vector<int>{0, 1}) buffers.push_back(name);
  return buffers;
}

// THE MAPPED NETLIST

int NetlistCheck::total() const {
  int count = 0;
  for (auto& [cell, number] : cells) count += number;
  return count;
}

namespace {

bool is_word_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

// Statements of a Verilog text, split at semicolons and at endmodule, with an
// escaped identifier (backslash to blank) kept whole.
std::vector<std::string> verilog_statements(const std::string& text) {
  std::vector<std::string> statements;
  std::string current;
  auto flush = [&]() {
    std::string statement = trim(current);
    current.clear();
    while (starts_with(statement, "endmodule") &&
           (statement.size() == 9 || !is_word_char(statement[9]))) {
      statements.push_back("endmodule");
      statement = trim(statement.substr(9));
    }
    if (!statement.empty()) statements.push_back(statement);
  };
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (c == '\\') {
      while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) current += text[i++];
      current += ' ';
    } else if (c == ';') {
      flush();
    } else {
      current += c;
    }
  }
  flush();
  return statements;
}

std::string without_attributes(const std::string& text) {
  std::string out;
  size_t at = 0;
  while (true) {
    auto start = text.find("(*", at);
    if (start == std::string::npos) break;
    auto end = text.find("*)", start + 2);
    if (end == std::string::npos) throw InputError("the mapped netlist has an attribute (* that is never closed");
    out += text.substr(at, start - at);
    at = end + 2;
  }
  return out + text.substr(at);
}

std::string first_word(const std::string& statement) {
  size_t end = 0;
  if (!statement.empty() && statement[0] == '\\') {
    while (end < statement.size() && !std::isspace(static_cast<unsigned char>(statement[end]))) ++end;
  } else {
    while (end < statement.size() && is_word_char(statement[end])) ++end;
  }
  return statement.substr(0, end);
}

// What an assign side holds: wires and bits only, a constant among them, or
// anything else (an operator, a call), which is logic.
enum class Operand { wires, constant, logic };

class OperandReader {
 public:
  explicit OperandReader(const std::string& text) : text_(text) {}

  Operand read() {
    Operand kind = term();
    skip_blanks();
    return at_ < text_.size() ? Operand::logic : kind;
  }

 private:
  void skip_blanks() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool take(char c) {
    skip_blanks();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }

  Operand term() {
    skip_blanks();
    if (at_ >= text_.size()) return Operand::logic;
    if (take('{')) {
      Operand kind = Operand::wires;
      do {
        Operand part = term();
        if (part == Operand::logic) return part;
        if (part == Operand::constant) kind = part;
      } while (take(','));
      return take('}') ? kind : Operand::logic;
    }
    static const std::regex constant(R"(^(\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+))");
    static const std::regex name(R"(^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*))");
    static const std::regex select(R"(^\s*\[\s*\d+\s*(:\s*\d+\s*)?\])");
    std::smatch found;
    std::string rest = text_.substr(at_);
    if (std::regex_search(rest, found, constant)) {
      at_ += found.length(0);
      return Operand::constant;
    }
    if (!std::regex_search(rest, found, name)) return Operand::logic;
    at_ += found.length(0);
    rest = text_.substr(at_);
    if (std::regex_search(rest, found, select)) at_ += found.length(0);
    return Operand::wires;
  }

  const std::string& text_;
  size_t at_ = 0;
};

std::string shortened(const std::string& statement) {
  std::string flat;
  for (char c : statement) {
    bool blank = std::isspace(static_cast<unsigned char>(c));
    if (blank && (flat.empty() || flat.back() == ' ')) continue;
    flat += blank ? ' ' : c;
  }
  return flat.size() > 80 ? flat.substr(0, 77) + "..." : flat;
}

}  // namespace

NetlistCheck check_mapped_netlist(const std::string& verilog_text, const std::string& top,
                                  const std::set<std::string>& library_cells) {
  static const std::set<std::string> declarations = {"input", "output", "inout", "wire"};
  static const std::regex instance(R"(^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(([\s\S]*)\)$)");
  NetlistCheck check;
  std::string module;
  bool top_seen = false;
  auto statements = verilog_statements(without_attributes(without_comments(verilog_text, "the mapped netlist")));

  for (auto& statement : statements) {
    std::string word = first_word(statement);
    if (word == "module") {
      if (!module.empty()) throw InputError("the mapped netlist opens module " + shortened(statement) + " inside " + module);
      module = first_word(trim(statement.substr(6)));
      if (module.empty()) throw InputError("the mapped netlist has a module without a name");
      if (module == top) top_seen = true;
      else check.faults.push_back("module " + module + " besides the top " + top);
      continue;
    }
    if (module.empty()) throw InputError("the mapped netlist has a statement outside any module: " + shortened(statement));
    if (word == "endmodule") {
      module.clear();
      continue;
    }
    if (module != top || declarations.count(word)) continue;

    if (word == "assign") {
      std::string body = statement.substr(6);
      auto equals = body.find('=');
      if (equals == std::string::npos) {
        check.faults.push_back("an assign the check does not read: " + shortened(statement));
        continue;
      }
      Operand left = OperandReader(body.substr(0, equals)).read();
      Operand right = OperandReader(body.substr(equals + 1)).read();
      if (left != Operand::wires || right == Operand::logic)
        check.faults.push_back("logic outside library cells: " + shortened(statement));
      else if (right == Operand::constant)
        check.faults.push_back("a constant, which needs a tie cell the library lacks: " + shortened(statement));
      continue;
    }

    std::smatch found;
    if (!std::regex_match(statement, found, instance)) {
      check.faults.push_back("a statement outside library cells: " + shortened(statement));
      continue;
    }
    std::string cell = found[1].str();
    if (cell[0] == '\\') cell = cell.substr(1);
    if (cell[0] == '$') check.faults.push_back("Yosys internal cell " + cell + " (" + found[2].str() + ")");
    else if (!library_cells.count(cell)) check.faults.push_back("cell " + cell + " is not in the library (" + found[2].str() + ")");
    else ++check.cells[cell];
  }

  if (!module.empty()) throw InputError("the mapped netlist never closes module " + module);
  if (!top_seen) throw InputError("the mapped netlist has no module " + top);
  return check;
}

std::vector<std::string> warning_lines(const std::string& log) {
  static const std::regex warning(R"(\bwarning)", std::regex::icase);
  std::vector<std::string> lines;
  for (auto& line : split_lines(log))
    if (std::regex_search(line, warning)) lines.push_back(trim(line));
  return lines;
}

// SIMULATION

std::vector<AdderVector> adder_vectors() {
  std::vector<AdderVector> vectors;
  for (unsigned a = 0; a < 16; ++a)
    for (unsigned b = 0; b < 16; ++b)
      for (unsigned cin = 0; cin < 2; ++cin) vectors.push_back({a, b, cin});
  return vectors;
}

std::string eval_script(const std::string& liberty_path, const std::string& netlist_path,
                        const std::vector<AdderVector>& vectors) {
  std::ostringstream script;
  script << "read_liberty \"" << liberty_path << "\"\n";
  script << "read_verilog \"" << netlist_path << "\"\n";
  script << "hierarchy -check -top adder4\n";
  script << "flatten\n";
  for (auto& vector : vectors)
    script << "eval -set a 4'd" << vector.a << " -set b 4'd" << vector.b << " -set cin 1'd" << vector.cin
           << " -show sum -show cout\n";
  return script.str();
}

namespace {

struct EvalResult {
  std::string signal;
  std::string bits;
};

std::string bit_text(unsigned value, int width) {
  std::string bits;
  for (int i = width - 1; i >= 0; --i) bits += (value >> i) & 1u ? '1' : '0';
  return bits;
}

}  // namespace

std::vector<std::string> sum_mismatches(const std::string& eval_log, const std::vector<AdderVector>& vectors) {
  static const std::regex result(R"(^Eval result: \\(\w+) = (\d+)'(\S+)\.\s*$)");
  std::vector<EvalResult> results;
  for (auto& line : split_lines(eval_log)) {
    std::smatch found;
    if (std::regex_match(line, found, result)) results.push_back({found[1].str(), found[3].str()});
  }

  std::vector<std::string> mismatches;
  if (results.size() != 2 * vectors.size()) {
    mismatches.push_back("the evaluation gave " + std::to_string(results.size()) + " results for " +
                         std::to_string(vectors.size()) + " vectors, two each expected");
    return mismatches;
  }
  for (size_t i = 0; i < vectors.size(); ++i) {
    auto& vector = vectors[i];
    auto& sum = results[2 * i];
    auto& cout = results[2 * i + 1];
    std::string expected_sum = bit_text(vector.sum(), 4), expected_cout = bit_text(vector.cout(), 1);
    if (sum.signal == "sum" && cout.signal == "cout" && sum.bits == expected_sum && cout.bits == expected_cout) continue;
    mismatches.push_back("a=" + std::to_string(vector.a) + " b=" + std::to_string(vector.b) +
                         " cin=" + std::to_string(vector.cin) + ": " + sum.signal + " " + sum.bits + " " +
                         cout.signal + " " + cout.bits + ", expected sum " + expected_sum + " cout " +
                         expected_cout);
  }
  return mismatches;
}

// THE CHECK

namespace {

ProcessResult run_yosys(const std::vector<std::string>& arguments, const std::string& log_path) {
  // ABC hangs under a long TMPDIR, so Yosys always gets /tmp.
  std::vector<std::string> argv = {"env", "TMPDIR=/tmp", "yosys"};
  argv.insert(argv.end(), arguments.begin(), arguments.end());
  auto result = run_process(argv, "");
  write_file_atomic(log_path, result.output);
  if (result.status == 126 || result.status == 127)
    throw InputError("yosys could not be started (status " + std::to_string(result.status) + "); is it on the PATH?");
  return result;
}

void add_run_faults(const std::string& what, const ProcessResult& result, const std::string& log_path,
                    std::vector<std::string>& faults) {
  for (auto& line : warning_lines(result.output)) faults.push_back(what + " warning: " + line);
  if (result.status == 0) return;
  faults.push_back(what + " exited with status " + std::to_string(result.status) + ", log " + log_path);
  for (auto& line : split_lines(result.output))
    if (starts_with(line, "ERROR") || line.find("cannot be used") != std::string::npos)
      faults.push_back(what + ": " + trim(line));
}

void require_plain_path(const std::string& path) {
  for (char c : path)
    if (std::isspace(static_cast<unsigned char>(c)) || c == '"')
      throw InputError("Yosys splits its commands at blanks, so the path '" + path + "' cannot be passed to it");
}

}  // namespace

MappingOutcome run_mapping(const std::string& liberty_path, const std::string& design_dir,
                           const std::string& work_dir) {
  std::string script = design_dir + "/map.tcl";
  for (auto& path : {liberty_path, script, design_dir + "/adder4.v"}) {
    if (!file_exists(path)) throw InputError("there is no file " + path);
    require_plain_path(path);
  }
  require_plain_path(work_dir);
  auto cells = liberty_cell_logic(parse_liberty(read_file(liberty_path), liberty_path), liberty_path);
  std::set<std::string> library_cells;
  for (auto& [name, cell] : cells) library_cells.insert(name);

  MappingOutcome outcome;
  make_dirs(work_dir);
  outcome.netlist_path = work_dir + "/adder4_mapped.v";
  std::remove(outcome.netlist_path.c_str());
  if (buffer_cells(cells).empty()) {
    outcome.faults.push_back("the library holds no buffer, a cell whose function is its one input such as "
                             "sg13g2_buf_1, and ABC cannot map without one");
    return outcome;
  }
  auto start = std::chrono::steady_clock::now();
  auto stop_clock = [&]() {
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  };

  std::string map_log = work_dir + "/map.log";
  auto mapped = run_yosys({"-p", "tcl " + script + " " + liberty_path + " " + outcome.netlist_path}, map_log);
  add_run_faults("mapping", mapped, map_log, outcome.faults);
  if (mapped.status != 0) {
    stop_clock();
    return outcome;
  }

  outcome.netlist = check_mapped_netlist(read_file(outcome.netlist_path), "adder4", library_cells);
  outcome.faults.insert(outcome.faults.end(), outcome.netlist.faults.begin(), outcome.netlist.faults.end());

  // Evaluate sums
  auto vectors = adder_vectors();
  outcome.vectors = vectors.size();
  std::string eval_path = work_dir + "/eval.ys", eval_log = work_dir + "/eval.log";
  write_file_atomic(eval_path, eval_script(liberty_path, outcome.netlist_path, vectors));
  auto evaluated = run_yosys({"-s", eval_path}, eval_log);
  stop_clock();
  add_run_faults("evaluation", evaluated, eval_log, outcome.faults);
  if (evaluated.status != 0) return outcome;

  auto mismatches = sum_mismatches(evaluated.output, vectors);
  const size_t shown = 8;
  for (size_t i = 0; i < mismatches.size() && i < shown; ++i) outcome.faults.push_back("wrong sum at " + mismatches[i]);
  if (mismatches.size() > shown)
    outcome.faults.push_back("and " + std::to_string(mismatches.size() - shown) + " more vectors give a wrong sum");
  return outcome;
}

// CORNER SELECTION

std::string corner_present_key(const std::string& corner) { return "liberty:liberty:" + corner + "/present"; }

std::string cell_present_key(const std::string& cell, const std::string& corner) {
  return "liberty:liberty:" + cell + "/" + corner + "/present";
}

CornerSelection select_mapping_corners(const std::vector<LibertyCorner>& corners,
                                       const std::map<std::string, std::set<std::string>>& written,
                                       const std::set<std::string>& needed_cells) {
  for (auto& [name, cells] : written) {
    bool known = false;
    for (auto& corner : corners) known = known || corner.name == name;
    if (!known) throw InputError("a library is written for corner " + name + ", which the Liberty limits do not name");
  }

  CornerSelection selection;
  for (auto& corner : corners) {
    auto library = written.find(corner.name);
    if (library == written.end()) {
      selection.left_out.push_back({corner.name, corner_present_key(corner.name)});
      continue;
    }
    bool complete = true;
    for (auto& cell : needed_cells) {
      if (library->second.count(cell)) continue;
      selection.left_out.push_back({corner.name, cell_present_key(cell, corner.name)});
      complete = false;
    }
    if (complete) selection.run.push_back(corner.name);
  }
  return selection;
}

std::vector<std::string> keys_without_row(const CornerSelection& selection, const std::string& pending_text) {
  std::vector<std::string> keys;
  for (auto& left : selection.left_out) keys.push_back(left.key);
  return keys_without_row(keys, pending_text);
}

}  // namespace nadir
