#include "baseline/results.h"

#include <map>
#include <sstream>

#include "util.h"

namespace nadir {

namespace {

const char* kColumns = "study,key,figure,value,reason,unit";

void check_cell(const std::string& text, const std::string& what) {
  if (text.find_first_of(",\n\r") != std::string::npos)
    throw InputError("a " + what + " may not hold a comma or line break: '" + text + "'");
}

}  // namespace

const Row* Results::find(const std::string& key, const std::string& figure) const {
  for (auto& row : rows)
    if (row.key == key && row.figure == figure) return &row;
  return nullptr;
}

std::vector<std::string> provenance_lines(const Provenance& provenance) {
  std::vector<std::string> lines;
  lines.push_back("ngspice = " + provenance.ngspice);
  if (!provenance.ngspice_direct.empty()) lines.push_back("ngspice_direct = " + provenance.ngspice_direct);
  lines.push_back("temperature = " + provenance.temperature);
  for (auto& [name, value] : provenance.options) lines.push_back("option = " + name + "=" + value);
  for (auto& line : provenance.init) lines.push_back("init = " + line);
  for (auto& line : provenance.header) lines.push_back("header = " + line);
  for (auto& [path, hash] : provenance.files) lines.push_back("file = " + hash + " " + path);
  for (auto& [cell, hash] : provenance.cells) lines.push_back("cell = " + hash + " " + cell);
  for (auto& [name, value] : provenance.settings) lines.push_back("setting = " + name + " " + format_number(value));
  for (auto& [supply, tau] : provenance.tau)
    lines.push_back("tau = " + format_number(supply) + " " + format_number(tau));
  return lines;
}

bool read_provenance_line(const std::string& name, const std::string& value, Provenance& provenance,
                          const std::string& where) {
  if (name == "ngspice") provenance.ngspice = value;
  else if (name == "ngspice_direct") provenance.ngspice_direct = value;
  else if (name == "temperature") provenance.temperature = value;
  else if (name == "header") provenance.header.push_back(value);
  else if (name == "init") provenance.init.push_back(value);
  else if (name == "option") {
    auto split_at = value.find('=');
    provenance.options[value.substr(0, split_at)] = split_at == std::string::npos ? "" : value.substr(split_at + 1);
  } else if (name == "file") {
    auto space = value.find(' ');
    if (space == std::string::npos) throw InputError(where + ": file line without a path");
    provenance.files.emplace_back(value.substr(space + 1), value.substr(0, space));
  } else if (name == "cell") {
    auto space = value.find(' ');
    if (space == std::string::npos) throw InputError(where + ": cell line without a name");
    provenance.cells[value.substr(space + 1)] = value.substr(0, space);
  } else if (name == "setting") {
    auto space = value.find(' ');
    if (space == std::string::npos) throw InputError(where + ": setting line without a name and a value");
    provenance.settings[value.substr(0, space)] = parse_number(value.substr(space + 1), where);
  } else if (name == "tau") {
    auto space = value.find(' ');
    if (space == std::string::npos) throw InputError(where + ": tau line without a supply and a value");
    provenance.tau[parse_number(value.substr(0, space), where)] = parse_number(value.substr(space + 1), where);
  } else {
    return false;
  }
  return true;
}

std::string to_csv(const Results& results) {
  std::ostringstream out;
  out << "# nadir-watch results, written by build/nadir\n";
  out << "# kit = " << results.kit << "\n";
  out << "# corner = " << results.corner << "\n";
  out << "# study = " << results.study << "\n";
  out << "# sample = " << results.sample << "\n";
  for (auto& line : provenance_lines(results.provenance)) out << "# " << line << "\n";
  out << kColumns << "\n";
  for (auto& row : results.rows) {
    for (auto* cell : {&row.study, &row.key, &row.figure, &row.value.reason, &row.unit}) check_cell(*cell, "results cell");
    out << row.study << "," << row.key << "," << row.figure << ","
        << (row.value.present() ? format_number(*row.value.value) : "") << "," << row.value.reason << "," << row.unit
        << "\n";
  }
  out << "# rows = " << results.rows.size() << "\n";
  return out.str();
}

Results from_csv(const std::string& text, const std::string& what) {
  Results results;
  auto lines = split_lines(text);
  bool columns_seen = false;
  long declared_rows = -1;
  std::map<std::pair<std::string, std::string>, size_t> first_line;  // (key, figure) -> line
  for (size_t number = 1; number <= lines.size(); ++number) {
    const std::string& line = lines[number - 1];
    std::string where = what + " line " + std::to_string(number);
    if (line.empty()) continue;
    if (declared_rows >= 0) throw InputError(where + ": text after the closing row count");
    if (starts_with(line, "# ")) {
      auto equals = line.find(" = ");
      if (equals == std::string::npos) continue;
      std::string name = line.substr(2, equals - 2);
      std::string value = line.substr(equals + 3);
      if (name == "kit") results.kit = value;
      else if (name == "corner") results.corner = value;
      else if (name == "study") results.study = value;
      else if (name == "sample") results.sample = value;
      else if (name == "rows") declared_rows = static_cast<long>(parse_number(value, where));
      else read_provenance_line(name, value, results.provenance, where);
      continue;
    }
    if (line == kColumns) {
      columns_seen = true;
      continue;
    }
    if (!columns_seen) throw InputError(where + ": row before the column line");
    auto cells = split(line, ',');
    if (cells.size() != 6) throw InputError(where + ": expected 6 cells, found " + std::to_string(cells.size()));
    Row row;
    row.study = cells[0];
    row.key = cells[1];
    row.figure = cells[2];
    row.unit = cells[5];
    if (cells[3].empty()) {
      if (cells[4].empty()) throw InputError(where + ": a figure with neither value nor reason");
      row.value = Figure::absent(cells[4]);
    } else {
      row.value = Figure::of(parse_number(cells[3], where));
    }
    auto [seen, fresh] = first_line.emplace(std::make_pair(row.key, row.figure), number);
    if (!fresh)
      throw InputError(what + " lines " + std::to_string(seen->second) + " and " + std::to_string(number) + ": key " +
                       row.key + " figure " + row.figure + " stands twice");
    results.rows.push_back(row);
  }
  if (!columns_seen) throw InputError(what + ": no column line; the file is empty or not a results table");
  if (declared_rows < 0) throw InputError(what + ": no closing row count; the file is truncated");
  if (declared_rows != static_cast<long>(results.rows.size()))
    throw InputError(what + ": declares " + std::to_string(declared_rows) + " rows and holds " +
                     std::to_string(results.rows.size()));
  return results;
}

Results read_results(const std::string& path) { return from_csv(read_file(path), path); }

}  // namespace nadir
