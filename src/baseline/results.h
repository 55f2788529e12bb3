#pragma once

#include <map>
#include <string>
#include <vector>

#include "extract/figure.h"
#include "kit/kit.h"

namespace nadir {

struct Row {
  std::string study;
  std::string key;
  std::string figure;
  Figure value;
  std::string unit;
};

// One study at one corner: the rows and where they came from.
struct Results {
  std::string kit;
  std::string corner;
  std::string study;
  std::string sample;
  Provenance provenance;
  std::vector<Row> rows;

  const Row* find(const std::string& key, const std::string& figure) const;
};

// Provenance as NAME = VALUE lines, in the order a results table holds them.
std::vector<std::string> provenance_lines(const Provenance& provenance);

// Reads one NAME = VALUE line into `provenance`, false for a name that is not
// provenance. A line without its parts is an input error naming `where`.
bool read_provenance_line(const std::string& name, const std::string& value, Provenance& provenance,
                          const std::string& where);

std::string to_csv(const Results& results);

// Reads a results table or baseline. A file without its closing row count, a
// short row, an unparsed value or a (key, figure) that stands twice is an input
// error naming the file and line (both lines for a repeated row).
Results from_csv(const std::string& text, const std::string& what);
Results read_results(const std::string& path);

}  // namespace nadir
