#include "liberty/reader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <set>

#include "baseline/results.h"
#include "util.h"

namespace nadir {

namespace {

// TOKENS

enum class TokenKind { word, text, punctuation, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string value;
  int line = 0;
};

bool is_punctuation(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

// A backslash ending a line, blanks allowed after it, continues the line
size_t continuation(const std::string& text, size_t at) {
  if (text[at] != '\\') return 0;
  size_t next = at + 1;
  while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r')) ++next;
  if (next < text.size() && text[next] == '\n') return next + 1 - at;
  return 0;
}

std::vector<Token> tokens_of(const std::string& text, const std::string& what) {
  std::vector<Token> tokens;
  int line = 1;
  size_t at = 0;
  auto fail = [&](const std::string& message) { throw InputError(what + " line " + std::to_string(line) + ": " + message); };
  while (at < text.size()) {
    char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (size_t length = continuation(text, at)) {
      at += length;
      ++line;
    } else if (c == '/' && at + 1 < text.size() && text[at + 1] == '*') {
      size_t close = text.find("*/", at + 2);
      if (close == std::string::npos) fail("a comment is not closed");
      for (size_t i = at; i < close; ++i) line += text[i] == '\n';
      at = close + 2;
    } else if (c == '"') {
      Token token{TokenKind::text, "", line};
      ++at;
      while (true) {
        if (at >= text.size()) fail("a quoted string is not closed");
        if (text[at] == '"') break;
        if (text[at] == '\n') fail("a quoted string runs past the end of its line");
        if (size_t length = continuation(text, at)) {
          at += length;
          ++line;
          continue;
        }
        if (text[at] == '\\' && at + 1 < text.size() && text[at + 1] == '"') ++at;
        token.value += text[at++];
      }
      ++at;
      tokens.push_back(token);
    } else if (is_punctuation(c)) {
      tokens.push_back({TokenKind::punctuation, std::string(1, c), line});
      ++at;
    } else if (c == '\\') {
      fail("a backslash that does not end its line");
    } else {
      Token token{TokenKind::word, "", line};
      while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at])) && !is_punctuation(text[at]) &&
             text[at] != '"' && text[at] != '\\' && !(text[at] == '/' && at + 1 < text.size() && text[at + 1] == '*'))
        token.value += text[at++];
      tokens.push_back(token);
    }
  }
  tokens.push_back({TokenKind::end, "", line});
  return tokens;
}

// STATEMENTS

class Parser {
 public:
  Parser(std::vector<Token> tokens, std::string what) : tokens_(std::move(tokens)), what_(std::move(what)) {}

  LibertyGroup library() {
    const Token& first = peek();
    if (first.kind != TokenKind::word) fail(first, "the text does not start with a group");
    std::string kind = take().value;
    expect("(", "after " + kind);
    LibertyGroup group;
    group.kind = kind;
    group.line = first.line;
    group.names = arguments(kind);
    expect("{", "to open group " + kind);
    body(group);
    if (peek().kind != TokenKind::end) fail(peek(), "text follows the closing brace of group " + kind);
    return group;
  }

 private:
  const Token& peek() const { return tokens_[at_]; }
  const Token& take() { return tokens_[at_ < tokens_.size() - 1 ? at_++ : at_]; }

  [[noreturn]] void fail(const Token& token, const std::string& message) const {
    throw InputError(what_ + " line " + std::to_string(token.line) + ": " + message);
  }

  bool is(const char* punctuation) const {
    return peek().kind == TokenKind::punctuation && peek().value == punctuation;
  }

  void expect(const char* punctuation, const std::string& where) {
    if (!is(punctuation)) {
      const Token& token = peek();
      std::string found = token.kind == TokenKind::end ? "the end of the text" : "'" + token.value + "'";
      fail(token, std::string("expected '") + punctuation + "' " + where + ", found " + found);
    }
    take();
  }

  // Comma-separated words or strings up to the closing parenthesis
  std::vector<std::string> arguments(const std::string& owner) {
    std::vector<std::string> values;
    if (is(")")) {
      take();
      return values;
    }
    while (true) {
      const Token& token = peek();
      if (token.kind != TokenKind::word && token.kind != TokenKind::text)
        fail(token, "expected an argument of " + owner + ", found " +
                        (token.kind == TokenKind::end ? "the end of the text" : "'" + token.value + "'"));
      std::string value = take().value;
      while (peek().kind == TokenKind::word) value += " " + take().value;
      values.push_back(value);
      if (is(")")) {
        take();
        return values;
      }
      expect(",", "between the arguments of " + owner);
    }
  }

  void body(LibertyGroup& group) {
    while (!is("}")) {
      const Token& token = peek();
      if (token.kind == TokenKind::end) fail(token, "group " + group.kind + " from line " + std::to_string(group.line) + " is not closed");
      if (token.kind != TokenKind::word) fail(token, "expected an attribute or group in " + group.kind + ", found '" + token.value + "'");
      std::string name = take().value;
      if (is(":")) {
        take();
        LibertyAttribute attribute{name, {}, false, token.line};
        std::string value;
        while (peek().kind == TokenKind::word || peek().kind == TokenKind::text)
          value += (value.empty() ? "" : " ") + take().value;
        if (value.empty()) fail(peek(), "attribute " + name + " has no value");
        if (!is(";")) fail(token, "missing semicolon after attribute " + name);
        take();
        attribute.values.push_back(value);
        group.attributes.push_back(attribute);
      } else if (is("(")) {
        take();
        auto values = arguments(name);
        if (is(";")) {
          take();
          group.attributes.push_back({name, values, true, token.line});
        } else if (is("{")) {
          take();
          LibertyGroup child;
          child.kind = name;
          child.names = values;
          child.line = token.line;
          body(child);
          group.groups.push_back(child);
        } else {
          fail(token, "missing semicolon after attribute " + name);
        }
      } else {
        fail(peek(), "expected ':' or '(' after " + name);
      }
    }
    take();
  }

  std::vector<Token> tokens_;
  std::string what_;
  size_t at_ = 0;
};

// NUMBERS AND UNITS

double parse_liberty_number(const std::string& text, const std::string& what) {
  std::string word = trim(text);
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (word.empty() || *end != '\0' || !std::isfinite(value)) throw InputError(what + " '" + word + "' is not a number");
  return value;
}

std::vector<double> number_list(const std::string& text, const std::string& what) {
  std::vector<double> values;
  std::string entry;
  for (size_t i = 0; i <= text.size(); ++i) {
    if (i == text.size() || text[i] == ',') {
      values.push_back(parse_liberty_number(entry, what));
      entry.clear();
    } else {
      entry += text[i];
    }
  }
  return values;
}

// "1ns" or "10ps", as a multiple of `base` units named in `scales`
double unit_of(const std::string& text, const std::map<std::string, double>& scales, const std::string& what) {
  std::string word = lower(trim(text));
  size_t split = 0;
  while (split < word.size() && (std::isdigit(static_cast<unsigned char>(word[split])) || word[split] == '.')) ++split;
  auto scale = scales.find(trim(word.substr(split)));
  if (split == 0 || scale == scales.end()) throw InputError(what + " '" + text + "' is not a unit this reader knows");
  return parse_liberty_number(word.substr(0, split), what) * scale->second;
}

std::string simple_value(const LibertyGroup& group, const std::string& name, const std::string& what) {
  const LibertyAttribute* attribute = group.find(name);
  if (!attribute) throw InputError(what + " has no " + name);
  if (attribute->complex) throw InputError(what + " line " + std::to_string(attribute->line) + ": " + name + " is not a simple attribute");
  return attribute->values.front();
}

std::string optional_value(const LibertyGroup& group, const std::string& name, const std::string& what) {
  return group.find(name) ? simple_value(group, name, what) : "";
}

// TABLES

// The template kind a table of this kind must name, or empty for any
std::string template_kind_of(const std::string& table_kind) {
  static const std::set<std::string> delays = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  if (delays.count(table_kind)) return "lu_table_template";
  if (starts_with(table_kind, "noise_immunity_")) return "noise_lut_template";
  if (starts_with(table_kind, "propagated_noise_")) return "propagation_lut_template";
  return "";
}

const std::set<std::string>& template_kinds() {
  static const std::set<std::string> kinds = {"lu_table_template", "noise_lut_template", "propagation_lut_template",
                                              "power_lut_template"};
  return kinds;
}

std::vector<double> index_of(const LibertyAttribute& attribute, const std::string& what) {
  if (!attribute.complex || attribute.values.size() != 1)
    throw InputError(what + " line " + std::to_string(attribute.line) + ": " + attribute.name + " is not one quoted list");
  auto index = number_list(attribute.values.front(), what + " " + attribute.name);
  for (size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1])) throw InputError(what + " " + attribute.name + " does not increase at entry " + std::to_string(i));
  return index;
}

LibertyTable table_of(const LibertyGroup& group, const std::map<std::string, const LibertyGroup*>& templates,
                      const std::string& what) {
  std::string where = what + " " + group.kind + " (line " + std::to_string(group.line) + ")";
  LibertyTable table;
  table.kind = group.kind;
  if (group.names.size() != 1) throw InputError(where + " does not name one template");
  table.template_name = group.names.front();
  auto found = templates.find(table.template_name);
  if (found == templates.end()) throw InputError(where + " names the unknown template " + table.template_name);
  const LibertyGroup& shape = *found->second;
  std::string wanted = template_kind_of(table.kind);
  if (!wanted.empty() && shape.kind != wanted)
    throw InputError(where + " names " + shape.kind + " " + table.template_name + " where a " + wanted + " belongs");

  for (int axis = 1; axis <= 3; ++axis) {
    std::string variable = "variable_" + std::to_string(axis);
    std::string index = "index_" + std::to_string(axis);
    if (!shape.find(variable)) {
      if (group.find(index) || shape.find(index)) throw InputError(where + " has an " + index + " without a " + variable + " in its template");
      continue;
    }
    if (static_cast<int>(table.variables.size()) != axis - 1)
      throw InputError("template " + table.template_name + " has " + variable + " without the variables before it");
    table.variables.push_back(simple_value(shape, variable, "template " + table.template_name));
    const LibertyAttribute* own = group.find(index);
    const LibertyAttribute* given = own ? own : shape.find(index);
    if (!given) throw InputError(where + " has no " + index + ", nor has its template");
    table.indices.push_back(index_of(*given, own ? where : "template " + table.template_name));
  }
  if (table.variables.empty()) throw InputError("template " + table.template_name + " has no variable_1");

  const LibertyAttribute* values = group.find("values");
  if (!values || !values->complex) throw InputError(where + " has no values");
  size_t row_length = table.indices.back().size();
  size_t rows = 1;
  for (size_t axis = 0; axis + 1 < table.indices.size(); ++axis) rows *= table.indices[axis].size();
  if (values->values.size() != rows)
    throw InputError(where + " has " + std::to_string(values->values.size()) + " rows of values where its index gives " + std::to_string(rows));
  for (auto& row : values->values) {
    auto numbers = number_list(row, where + " values");
    if (numbers.size() != row_length)
      throw InputError(where + " has a row of " + std::to_string(numbers.size()) + " values where its last index has " +
                       std::to_string(row_length));
    table.values.insert(table.values.end(), numbers.begin(), numbers.end());
  }
  return table;
}

LibertyVoltage voltage_of(const LibertyGroup& group, const char* prefix, const std::string& what) {
  std::string where = what + " " + group.kind + " " + group.name();
  std::string p = prefix;
  LibertyVoltage voltage;
  voltage.low = parse_liberty_number(simple_value(group, p + "l", where), where + " " + p + "l");
  voltage.high = parse_liberty_number(simple_value(group, p + "h", where), where + " " + p + "h");
  voltage.least = parse_liberty_number(simple_value(group, p + "min", where), where + " " + p + "min");
  voltage.most = parse_liberty_number(simple_value(group, p + "max", where), where + " " + p + "max");
  return voltage;
}

// FUNCTIONS

constexpr size_t kMostFunctionInputs = 16;

// A function parsed into nodes, each evaluated over one row of inputs
class FunctionParser {
 public:
  FunctionParser(const std::string& text, const std::vector<std::string>& inputs) : text_(text), inputs_(inputs) {}

  std::vector<int> table() {
    skip_blanks();
    if (done()) fail("the function is empty");
    int root = any();
    skip_blanks();
    if (!done()) {
      if (text_[at_] == ')') fail("a closing parenthesis with none open");
      fail("unknown operator '" + std::string(1, text_[at_]) + "'");
    }
    std::vector<int> rows;
    for (unsigned row = 0; row < (1u << inputs_.size()); ++row) rows.push_back(value(root, row));
    return rows;
  }

 private:
  struct Node {
    char op = 0;  // 'i' an input, 'c' a constant, '!', '^', '&', '|'
    int left = -1;
    int right = -1;
    int index = 0;  // the input, or the constant's value
  };

  [[noreturn]] void fail(const std::string& message) const {
    throw InputError("function '" + text_ + "': " + message);
  }

  bool done() const { return at_ >= text_.size(); }

  void skip_blanks() {
    while (!done() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool take(const char* operators) {
    skip_blanks();
    if (done() || !std::strchr(operators, text_[at_])) return false;
    ++at_;
    return true;
  }

  static bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

  // A term starts here, so that two terms side by side are an and
  bool term_follows() {
    skip_blanks();
    return !done() && (is_name_char(text_[at_]) || text_[at_] == '(' || text_[at_] == '!');
  }

  int node(char op, int left, int right = -1) {
    nodes_.push_back({op, left, right, 0});
    return static_cast<int>(nodes_.size()) - 1;
  }

  int any() {
    int left = conjunction();
    while (take("|+")) left = node('|', left, conjunction());
    return left;
  }

  int conjunction() {
    int left = exclusive();
    while (true) {
      if (take("&*") || term_follows()) left = node('&', left, exclusive());
      else return left;
    }
  }

  int exclusive() {
    int left = inverted();
    while (take("^")) left = node('^', left, inverted());
    return left;
  }

  int inverted() {
    if (take("!")) return node('!', inverted());
    int term = primary();
    while (take("'")) term = node('!', term);
    return term;
  }

  int primary() {
    skip_blanks();
    if (done()) fail("an operand is missing at the end");
    char c = text_[at_];
    if (c == '(') {
      ++at_;
      skip_blanks();
      if (!done() && text_[at_] == ')') fail("a pair of parentheses holds nothing");
      int inside = any();
      if (!take(")")) {
        if (done()) fail("a parenthesis is not closed");
        fail("unknown operator '" + std::string(1, text_[at_]) + "'");
      }
      return inside;
    }
    if (std::strchr("&*|+^')", c)) fail("an operand is missing before '" + std::string(1, c) + "'");
    if (!is_name_char(c)) fail("unknown operator '" + std::string(1, c) + "'");
    std::string name;
    while (!done() && is_name_char(text_[at_])) name += text_[at_++];
    if (name == "0" || name == "1") {
      int constant = node('c', -1);
      nodes_[constant].index = name == "1";
      return constant;
    }
    auto input = std::find(inputs_.begin(), inputs_.end(), name);
    if (input == inputs_.end()) fail("names " + name + ", which is no input pin of the cell");
    int leaf = node('i', -1);
    nodes_[leaf].index = static_cast<int>(input - inputs_.begin());
    return leaf;
  }

  int value(int at, unsigned row) const {
    const Node& n = nodes_[at];
    switch (n.op) {
      case 'i': return (row >> n.index) & 1;
      case 'c': return n.index;
      case '!': return !value(n.left, row);
      case '^': return value(n.left, row) ^ value(n.right, row);
      case '&': return value(n.left, row) & value(n.right, row);
      default: return value(n.left, row) | value(n.right, row);
    }
  }

  const std::string& text_;
  const std::vector<std::string>& inputs_;
  std::vector<Node> nodes_;
  size_t at_ = 0;
};

}  // namespace

std::vector<int> function_truth_table(const std::string& function, const std::vector<std::string>& inputs) {
  if (inputs.size() > kMostFunctionInputs)
    throw InputError("function '" + function + "': " + std::to_string(inputs.size()) + " inputs, more than the " +
                     std::to_string(kMostFunctionInputs) + " the reader tabulates");
  return FunctionParser(function, inputs).table();
}

std::string LibertyGroup::name() const { return names.empty() ? "" : names.front(); }

const LibertyAttribute* LibertyGroup::find(const std::string& attribute) const {
  for (auto& entry : attributes)
    if (entry.name == attribute) return &entry;
  return nullptr;
}

std::optional<std::string> LibertyGroup::simple(const std::string& attribute) const {
  auto* found = find(attribute);
  if (!found || found->complex || found->values.size() != 1) return std::nullopt;
  return found->values.front();
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& child_kind) const {
  std::vector<const LibertyGroup*> found;
  for (auto& group : groups)
    if (group.kind == child_kind) found.push_back(&group);
  return found;
}

LibertyGroup parse_liberty(const std::string& text, const std::string& what) {
  Parser parser(tokens_of(text, what), what);
  return parser.library();
}

double lookup(const LibertyTable& table, const std::vector<double>& point) {
  size_t axes = table.indices.size();
  if (point.size() != axes)
    throw InputError(table.kind + ": a point of " + std::to_string(point.size()) + " coordinates for " +
                     std::to_string(axes) + " variables");
  std::vector<size_t> lower(axes), strides(axes, 1);
  std::vector<double> share(axes, 0);
  for (size_t axis = axes; axis-- > 1;) strides[axis - 1] = strides[axis] * table.indices[axis].size();
  for (size_t axis = 0; axis < axes; ++axis) {
    const auto& index = table.indices[axis];
    double x = point[axis];
    std::string where = table.kind + " " + table.variables[axis] + " " + format_number(x);
    if (index.size() == 1) {
      if (std::fabs(x - index.front()) > 1e-9 * std::max(1.0, std::fabs(index.front())))
        throw InputError(where + " is not the one entry " + format_number(index.front()) + " of its index");
      continue;
    }
    if (!(x >= index.front() && x <= index.back()))
      throw InputError(where + " lies outside its index " + format_number(index.front()) + " to " +
                       format_number(index.back()));
    size_t i = 0;
    while (i + 2 < index.size() && x >= index[i + 1]) ++i;
    lower[axis] = i;
    share[axis] = (x - index[i]) / (index[i + 1] - index[i]);
  }

  double value = 0;
  for (size_t corner = 0; corner < (size_t{1} << axes); ++corner) {
    double weight = 1;
    size_t at = 0;
    for (size_t axis = 0; axis < axes; ++axis) {
      bool upper = (corner >> axis) & 1;
      if (table.indices[axis].size() == 1 && upper) weight = 0;
      weight *= upper ? share[axis] : 1 - share[axis];
      at += (lower[axis] + (upper ? 1 : 0)) * strides[axis];
    }
    if (weight != 0) value += weight * table.values.at(at);
  }
  return value;
}

LibertyView read_liberty_view(const std::string& text, const std::string& what) {
  LibertyGroup library = parse_liberty(text, what);
  if (library.kind != "library") throw InputError(what + ": the text holds a " + library.kind + " group, not a library");
  LibertyView view;
  view.name = library.name();
  view.nom_voltage = parse_liberty_number(simple_value(library, "nom_voltage", what), what + " nom_voltage");
  view.time_unit = unit_of(simple_value(library, "time_unit", what), {{"ps", 1e-12}, {"ns", 1e-9}, {"us", 1e-6}},
                           what + " time_unit");
  view.voltage_unit = unit_of(simple_value(library, "voltage_unit", what), {{"mv", 1e-3}, {"v", 1}}, what + " voltage_unit");
  const LibertyAttribute* load = library.find("capacitive_load_unit");
  if (!load || !load->complex || load->values.size() != 2) throw InputError(what + " has no capacitive_load_unit (N, UNIT)");
  view.capacitance_unit = unit_of(load->values[0] + load->values[1], {{"ff", 1e-15}, {"pf", 1e-12}}, what + " capacitive_load_unit");

  // VOLTAGE GROUPS AND TEMPLATES
  for (auto [kind, prefix, groups] : {std::tuple{"input_voltage", "vi", &view.input_voltages},
                                      std::tuple{"output_voltage", "vo", &view.output_voltages}})
    for (auto* group : library.children(kind)) {
      if (group->name().empty()) throw InputError(what + " line " + std::to_string(group->line) + ": " + kind + " has no name");
      if (!groups->emplace(group->name(), voltage_of(*group, prefix, what)).second)
        throw InputError(what + ": " + kind + " " + group->name() + " is defined twice");
    }
  std::map<std::string, const LibertyGroup*> templates;
  for (auto& group : library.groups)
    if (template_kinds().count(group.kind) && !templates.emplace(group.name(), &group).second)
      throw InputError(what + ": template " + group.name() + " is defined twice");

  // DRIVER WAVEFORMS
  for (auto* group : library.children("normalized_driver_waveform")) {
    std::string name = optional_value(*group, "driver_waveform_name", what + " normalized_driver_waveform");
    auto table = table_of(*group, templates, what + " normalized_driver_waveform " + name);
    if (table.variables != std::vector<std::string>{"input_net_transition", "normalized_voltage"})
      throw InputError(what + ": normalized_driver_waveform " + name + " is not over input_net_transition and normalized_voltage");
    if (!view.driver_waveforms.emplace(name, table).second)
      throw InputError(what + ": normalized_driver_waveform " + name + " is defined twice");
  }

  // CELLS
  for (auto* cell_group : library.children("cell")) {
    LibertyCell cell;
    cell.name = cell_group->name();
    std::string where = what + " cell " + cell.name;
    std::string both = optional_value(*cell_group, "driver_waveform", where);
    cell.driver_rise = optional_value(*cell_group, "driver_waveform_rise", where);
    cell.driver_fall = optional_value(*cell_group, "driver_waveform_fall", where);
    if (cell.driver_rise.empty()) cell.driver_rise = both;
    if (cell.driver_fall.empty()) cell.driver_fall = both;
    for (auto& name : {cell.driver_rise, cell.driver_fall})
      if (!name.empty() && !view.driver_waveforms.count(name))
        throw InputError(where + " names the driver waveform " + name + ", which the library does not hold");
    std::vector<std::string> inputs;
    for (auto* pin_group : cell_group->children("pin"))
      if (simple_value(*pin_group, "direction", where + " pin " + pin_group->name()) == "input")
        inputs.push_back(pin_group->name());
    for (auto* pin_group : cell_group->children("pin")) {
      LibertyPin pin;
      pin.name = pin_group->name();
      std::string at = where + " pin " + pin.name;
      pin.direction = simple_value(*pin_group, "direction", at);
      if (const LibertyAttribute* function = pin_group->find("function")) {
        pin.function = simple_value(*pin_group, "function", at);
        try {
          pin.truth_table = function_truth_table(pin.function, inputs);
        } catch (const InputError& error) {
          throw InputError(what + " line " + std::to_string(function->line) + ": cell " + cell.name + " pin " +
                           pin.name + " " + error.what());
        }
      }
      pin.input_voltage = optional_value(*pin_group, "input_voltage", at);
      pin.output_voltage = optional_value(*pin_group, "output_voltage", at);
      if (!pin.input_voltage.empty() && !view.input_voltages.count(pin.input_voltage))
        throw InputError(at + " names the unknown input_voltage group " + pin.input_voltage);
      if (!pin.output_voltage.empty() && !view.output_voltages.count(pin.output_voltage))
        throw InputError(at + " names the unknown output_voltage group " + pin.output_voltage);
      for (auto* timing_group : pin_group->children("timing")) {
        LibertyTiming timing;
        timing.related_pin = simple_value(*timing_group, "related_pin", at + " timing");
        timing.timing_sense = optional_value(*timing_group, "timing_sense", at + " timing");
        timing.when = optional_value(*timing_group, "when", at + " timing");
        std::string in = at + " timing of " + timing.related_pin + (timing.when.empty() ? "" : " when " + timing.when);
        for (auto& table_group : timing_group->groups) {
          if (!table_group.find("values")) continue;
          if (!timing.tables.emplace(table_group.kind, table_of(table_group, templates, in)).second)
            throw InputError(in + " holds " + table_group.kind + " twice");
        }
        pin.timing.push_back(timing);
      }
      cell.pins.push_back(pin);
    }
    view.cells.push_back(cell);
  }
  return view;
}

DriverWaveform view_driver_edges(const LibertyView& view, double transition, const std::string& what) {
  if (view.cells.empty()) throw InputError(what + " holds no cell");
  for (auto& cell : view.cells)
    if (cell.driver_rise != view.cells.front().driver_rise || cell.driver_fall != view.cells.front().driver_fall)
      throw InputError(what + ": cells " + view.cells.front().name + " and " + cell.name + " name different driver waveforms");

  DriverWaveform driver{straight_edge(), straight_edge(), {}};
  for (auto [name, edge] : {std::pair{view.cells.front().driver_rise, &driver.rise},
                            std::pair{view.cells.front().driver_fall, &driver.fall}}) {
    if (name.empty()) continue;
    const auto& table = view.driver_waveforms.at(name);
    const auto& slews = table.indices[0];
    const auto& shares = table.indices[1];
    size_t nearest = 0;
    for (size_t i = 1; i < slews.size(); ++i)
      if (std::fabs(slews[i] * view.time_unit - transition) < std::fabs(slews[nearest] * view.time_unit - transition))
        nearest = i;
    EdgeShape row;
    for (size_t j = 0; j < shares.size(); ++j) {
      row.shares.push_back((shares[j] - shares.front()) / (shares.back() - shares.front()));
      row.times.push_back(table.values[nearest * shares.size() + j]);
    }
    auto marks = [&](double share) {
      auto at = std::find(row.shares.begin(), row.shares.end(), share);
      if (at == row.shares.end())
        throw InputError(what + ": driver waveform " + name + " holds no point at " + format_number(share) + " of the swing");
      return row.times[at - row.shares.begin()];
    };
    double start = row.times.front(), span = marks(kSlewUpper) - marks(kSlewLower);
    for (double& time : row.times) time = (time - start) / span;
    check_edge_shape(row, what + " driver waveform " + name);
    *edge = row;
  }
  return driver;
}

LibertyView read_liberty_view_file(const std::string& path) {
  if (!file_exists(path)) throw InputError("Liberty file not found: " + path);
  return read_liberty_view(read_file(path), path);
}

Provenance read_liberty_provenance(const std::string& text, const std::string& what) {
  size_t open = text.find_first_not_of(" \t\r\n");
  if (open == std::string::npos || text.compare(open, 2, "/*") != 0)
    throw InputError(what + ": no opening comment, so no provenance");
  size_t close = text.find("*/", open + 2);
  if (close == std::string::npos) throw InputError(what + ": the opening comment is not closed");
  int line = 1;
  for (size_t i = 0; i < open; ++i) line += text[i] == '\n';
  auto lines = split_lines(text.substr(open + 2, close - open - 2));
  if (!starts_with(trim(lines.empty() ? "" : lines.front()), "Generated by `"))
    throw InputError(what + " line " + std::to_string(line) +
                     ": the opening comment does not name the command that wrote it");

  Provenance provenance;
  bool any = false;
  for (size_t i = 1; i < lines.size(); ++i) {
    std::string entry = trim(lines[i]);
    if (entry.empty()) continue;
    std::string where = what + " line " + std::to_string(line + static_cast<int>(i));
    auto equals = entry.find(" = ");
    if (equals == std::string::npos || !read_provenance_line(entry.substr(0, equals), entry.substr(equals + 3),
                                                             provenance, where))
      throw InputError(where + ": '" + entry + "' is not a provenance line");
    any = true;
  }
  if (!any) throw InputError(what + ": the opening comment records no provenance");

  // Every hash a SHA-256, so that a cut or mistyped one is not taken for a change
  auto is_hash = [](const std::string& hash) {
    return hash.size() == 64 && hash.find_first_not_of("0123456789abcdef") == std::string::npos;
  };
  for (auto& [path, hash] : provenance.files)
    if (!is_hash(hash)) throw InputError(what + ": the hash of " + path + " is not a SHA-256");
  for (auto& [cell, hash] : provenance.cells)
    if (!is_hash(hash)) throw InputError(what + ": the hash of cell " + cell + " is not a SHA-256");
  for (auto [absent, part] : {std::pair{provenance.ngspice.empty(), "ngspice version"},
                              std::pair{provenance.temperature.empty(), "temperature"},
                              std::pair{provenance.header.empty(), "header lines"},
                              std::pair{provenance.files.empty(), "model files"},
                              std::pair{provenance.cells.empty(), "cell netlists"}})
    if (absent) throw InputError(what + ": the opening comment names no " + part);
  return provenance;
}

}  // namespace nadir
