// Test driver, not a ctest. Prints the six noise tables of sg13g2_inv_1 at one Liberty corner from direct
// ngspice decks, for the hand-written playback case of tests/cases/playback:
//   build/playback_tables CORNER WIDTHS HEIGHTS LOAD_PF
// with the widths in tau and the heights in shares of the supply as comma
// lists. The immunity is searched with direct decks as the noise study
// searches it in its session.
#include <cstdio>
#include <iostream>

#include "direct/direct.h"
#include "extract/glitch.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "liberty/playback.h"
#include "spice/session.h"
#include "study/timing.h"
#include "util.h"

using namespace nadir;

namespace {

std::vector<double> list_of(const std::string& text) {
  std::vector<double> values;
  for (auto& word : split(text, ',')) values.push_back(parse_number(trim(word), "list entry"));
  return values;
}

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string joined(const std::vector<double>& values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value * scale);
  return text;
}

}  // namespace

int main(int argc, char** argv) {
  setenv("OMP_NUM_THREADS", "1", 1);
  try {
    if (argc != 5) throw InputError("usage: playback_tables CORNER WIDTHS HEIGHTS LOAD_PF");
    Kit kit = load_kit("kits", "ihp-sg13g2");
    LibertyCorner corner;
    for (auto& entry : load_liberty_corners("signoff/liberty.limits.toml"))
      if (entry.name == argv[1]) corner = entry;
    if (corner.name.empty()) throw InputError(std::string("no corner ") + argv[1]);
    auto widths = list_of(argv[2]);
    auto heights = list_of(argv[3]);
    double load = parse_number(argv[4], "load");
    auto study = load_noise_study("studies/noise.toml", "ci");

    std::string folder = "build/playback-tables/" + corner.name;
    make_dirs(folder);
    std::string netlist = absolute_path(kit.cells.netlist);
    std::string header = absolute_path(write_header_file(
        kit.header(corner.name, corner.process, corner.vdd, corner.temperature), folder + "/header.spice"));
    auto& session = Session::get();
    for (auto& line : kit.init) session.command(line);
    double tau = measure_corner_tau(kit, corner, header, netlist, "decks");
    std::cerr << "tau " << tau << " s\n";

    Arc arc;
    arc.cell = "sg13g2_inv_1";
    arc.pin = "A";
    arc.inverting = true;
    int decks = 0;
    int runs = 0;
    auto run = [&](const std::vector<GlitchSpec>& specs) {
      return run_glitches(kit, study, specs, corner.vdd, tau, header, netlist,
                          folder + "/run" + std::to_string(runs++), 2, decks);
    };

    for (int level = 0; level < 2; ++level) {
      const char* name = level == 0 ? "low" : "high";
      std::vector<GlitchSpec> specs;
      for (double width : widths)
        for (double height : heights)
          specs.push_back({arc, level, width * tau, height, "grid/" + std::string(name) + "/w" + number(width) + "/h" + number(height)});
      auto grid = run(specs);

      // IMMUNITY
      std::vector<double> immunity_widths, immunity_heights;
      for (size_t w = 0; w < widths.size(); ++w) {
        std::vector<double> peaks;
        for (size_t h = 0; h < heights.size(); ++h) peaks.push_back(grid[w * heights.size() + h].peak);
        auto found = search_immunity(heights, peaks, corner.vdd, [&](double height) {
          return run({{arc, level, widths[w] * tau, height, "search/" + std::string(name)}}).front().peak;
        });
        if (!found.height.present()) {
          if (!immunity_widths.empty()) throw InputError("immunity absent above a width with one");
          continue;
        }
        immunity_widths.push_back(widths[w] * tau);
        immunity_heights.push_back(*found.height.value * corner.vdd);
      }

      std::string pad = "        ";
      std::cout << pad << "noise_immunity_" << name << " (noise_template_" << immunity_widths.size() << ") {\n";
      std::cout << pad << "  index_1 (\"" << joined(immunity_widths, 1e9) << "\");\n";
      std::cout << pad << "  index_2 (\"" << number(load) << "\");\n";
      std::cout << pad << "  values (";
      for (size_t i = 0; i < immunity_heights.size(); ++i)
        std::cout << (i ? ", " : "") << "\"" << number(immunity_heights[i]) << "\"";
      std::cout << ");\n" << pad << "}\n";

      std::vector<double> width_axis, height_axis;
      for (double width : widths) width_axis.push_back(width * tau);
      for (double height : heights) height_axis.push_back(height * corner.vdd);
      for (const char* kind : {"height", "width"}) {
        bool is_width = std::string(kind) == "width";
        std::cout << pad << "propagated_noise_" << kind << "_" << name << " (propagation_template_" << widths.size()
                  << "x" << heights.size() << ") {\n";
        std::cout << pad << "  index_1 (\"" << joined(width_axis, 1e9) << "\");\n";
        std::cout << pad << "  index_2 (\"" << joined(height_axis, 1) << "\");\n";
        std::cout << pad << "  index_3 (\"" << number(load) << "\");\n";
        std::string lead = pad + "  values (";
        for (size_t w = 0; w < widths.size(); ++w)
          for (size_t h = 0; h < heights.size(); ++h) {
            const auto& result = grid[w * heights.size() + h];
            bool first = w == 0 && h == 0;
            bool last = w + 1 == widths.size() && h + 1 == heights.size();
            std::cout << (first ? lead : std::string(lead.size(), ' ')) << "\""
                      << number(is_width ? result.width * 1e9 : result.peak) << "\"" << (last ? ");\n" : ", \\\n");
          }
        std::cout << pad << "}\n";
      }
    }
    std::cerr << decks << " direct decks\n";
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "playback_tables: " << error.what() << "\n";
    return 2;
  }
}
