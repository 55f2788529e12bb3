// ctest liberty_readers: OpenSTA reads the writer's output for the hand-worked
// case, for a case with refined table indices, for the hand-worked noise case
// and for partial libraries of it with no warning (one without timing tables
// with exactly one warning 1311 a timing group), and Yosys reads them all. A
// reader that is missing or does not start fails the test.
#include <cstdio>
#include <string>

#include "liberty/writer.h"
#include "liberty_cases.h"
#include "session_setup.h"
#include "util.h"

using namespace nadir;

namespace {

// Lines that OpenSTA or Yosys print as a warning or an error.
std::string complaints(const std::string& output) {
  std::string found;
  for (auto& line : split_lines(output)) {
    std::string word = lower(line);
    if (word.find("warning") != std::string::npos || word.find("error") != std::string::npos) found += line + "\n";
  }
  return found;
}

ProcessResult run_sta(const std::string& folder, const std::string& name, const std::string& path) {
  write_file_atomic(folder + "/" + name + ".tcl", "read_liberty " + path + "\nputs \"CELLS [llength [get_lib_cells */*]]\"\n");
  return run_process({"sta", "-no_splash", "-no_init", "-exit", name + ".tcl"}, folder);
}

void read_back(const Library& library, const std::string& folder, Expectations& expect) {
  std::string path = absolute_path(folder) + "/" + library.name + ".lib";
  write_file_atomic(path, write_liberty(library));
  std::string cells = std::to_string(library.cells.size());

  // OPENSTA
  auto sta = run_sta(folder, library.name, path);
  std::printf("sta on %s (exit %d):\n%s", library.name.c_str(), sta.status, sta.output.c_str());
  expect(sta.status == 0, library.name + ": sta exited with " + std::to_string(sta.status));
  // A library without timing tables draws warning 1311 for each of its
  // timing groups, which hold only the arc and its other tables.
  std::string complained = complaints(sta.output);
  if (!library.tables.timing) {
    size_t groups = 0;
    for (auto& cell : library.cells) groups += cell.timing.size();
    size_t warned = 0;
    std::string others;
    for (auto& line : split_lines(complained)) {
      bool bare = line.find("Warning 1311: ") != std::string::npos &&
                  line.find("no table models found in timing group") != std::string::npos;
      if (bare) ++warned;
      else others += line + "\n";
    }
    expect(warned == groups, library.name + ": sta gave " + std::to_string(warned) + " warnings 1311 for " +
                                 std::to_string(groups) + " timing groups");
    complained = others;
  }
  expect(complained.empty(), library.name + ": sta complained:\n" + complained);
  expect(sta.output.find("CELLS " + cells + "\n") != std::string::npos, library.name + ": sta did not list " + cells + " cells");

  // YOSYS
  auto yosys = run_process({"yosys", "-p", "read_liberty -lib " + path}, folder);
  std::printf("yosys on %s (exit %d):\n%s", library.name.c_str(), yosys.status, yosys.output.c_str());
  expect(yosys.status == 0, library.name + ": yosys exited with " + std::to_string(yosys.status));
  expect(complaints(yosys.output).empty(), library.name + ": yosys complained:\n" + complaints(yosys.output));
  expect(yosys.output.find("Imported " + cells + " cell types from liberty file.") != std::string::npos,
         library.name + ": yosys did not import " + cells + " cells");
}

}  // namespace

int main() {
  Expectations expect;
  try {
    std::string folder = "build/test-liberty-readers";
    make_dirs(folder);
    read_back(hand_library(), folder, expect);
    read_back(refined_library(), folder, expect);
    read_back(noise_hand_library(), folder, expect);
    for (const char* kinds : {"timing", "levels", "noise", "timing,levels"})
      read_back(partial_library(noise_hand_library(), parse_table_kinds(kinds)), folder, expect);

    // The complaint check must see a warning: the hand case with its template
    // index reversed draws OpenSTA's non-increasing index warning.
    std::string text = write_liberty(hand_library());
    std::string index = "\n    index_1 (\"0.02, 0.5\");\n";
    size_t at = text.find(index);
    if (at == std::string::npos) throw InputError("the hand case has no template index_1 to reverse");
    text.replace(at, index.size(), "\n    index_1 (\"0.5, 0.02\");\n");
    std::string reversed = absolute_path(folder) + "/reversed_index.lib";
    write_file_atomic(reversed, text);
    auto sta = run_sta(folder, "reversed_index", reversed);
    std::printf("sta on reversed_index (exit %d):\n%s", sta.status, sta.output.c_str());
    expect(!complaints(sta.output).empty(), "sta printed no warning on a reversed template index");
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
  return expect.failures == 0 ? 0 : 1;
}
