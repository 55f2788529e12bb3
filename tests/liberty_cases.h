#pragma once

#include "liberty/model.h"
#include "util.h"

namespace nadir {

inline TimingTable table_2x2(double a, double b, double c, double d) {
  return {{0.02e-9, 0.5e-9}, {1e-15, 0.1e-12}, {{a, b}, {c, d}}};
}

// The provenance of the hand cases: one model file and the cell, their hashes
// taken of short stand-in texts.
inline Provenance hand_provenance(const std::string& corner, const std::string& temperature,
                                  const std::string& supply) {
  Provenance provenance;
  provenance.ngspice = "ngspice-45";
  provenance.temperature = temperature;
  provenance.options = {{"seed", "1"}};
  provenance.header = {"* " + corner, ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
                       ".option seed=1", ".temp " + temperature, ".param vdd=" + supply};
  provenance.files = {{"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", sha256_hex("cornerMOSlv")}};
  provenance.cells = {{"test_inv", sha256_hex(".subckt test_inv A Y VDD VSS")}};
  return provenance;
}

// The driver waveform of the hand case: unequal rise and fall shapes, each
// with a slew of 1, at the two transitions of the tables
inline DriverWaveform hand_driver() {
  return {{{0, 0.05, 0.5, 0.95, 1}, {0, 0.5, 1, 1.5, 2.5}}, {{0, 0.05, 0.5, 0.95, 1}, {0, 0.25, 0.75, 1.25, 2}},
          {0.02e-9, 0.5e-9}};
}

// The hand-worked case of tests/cases: one inverter, one timing group on a
// 2 x 2 table, two leakage states, unequal pin capacitances, its voltage
// groups and the hand driver waveform.
inline Library hand_library() {
  Library library;
  library.name = "hand_case";
  library.corner = {"tt_1p20V_25C", "tt", 1.2, 25, false};
  library.generated_by = "tests/liberty_cases.h hand_library";
  library.provenance = hand_provenance("tt_1p20V_25C", "25", "1.2");
  library.driver = hand_driver();

  CellModel cell;
  cell.name = "test_inv";
  cell.area = 1.5;
  cell.inputs = {{"A", 3.1e-15, 3.4e-15, 0.52, 0.68}};
  cell.output = "Y";
  cell.vol = 0.045;
  cell.voh = 1.15;
  cell.truth_table = {1, 0};
  TimingGroup group;
  group.related_pin = "A";
  group.inverting = true;
  group.cell_rise = table_2x2(12e-12, 300e-12, 40e-12, 345e-12);
  group.rise_transition = table_2x2(15e-12, 520e-12, 60e-12, 540e-12);
  group.cell_fall = table_2x2(10e-12, 250e-12, 35e-12, 290e-12);
  group.fall_transition = table_2x2(11e-12, 410e-12, 50e-12, 430e-12);
  cell.timing.push_back(group);
  cell.leakage = {{{{"A", 0}}, 54e-12}, {{{"A", 1}}, 21.5e-12}};
  library.cells.push_back(cell);
  return library;
}

// The hand-worked noise case of tests/cases: the inverter of hand_library at
// 0.6 V with one point in each of its six noise tables, in SI units.
inline Library noise_hand_library() {
  Library library = hand_library();
  library.name = "noise_hand_case";
  library.corner = {"tt_0p60V_27C", "tt", 0.6, 27, true};
  library.generated_by = "tests/liberty_cases.h noise_hand_library";
  library.provenance = hand_provenance("tt_0p60V_27C", "27", "0.6");
  library.cells[0].inputs[0].vil = 0.26;
  library.cells[0].inputs[0].vih = 0.34;
  library.cells[0].vol = 0.02;
  library.cells[0].voh = 0.58;
  TimingGroup& group = library.cells[0].timing[0];
  group.noise_immunity_low = {{0.25e-9}, 3.4e-15, {0.2955}};
  group.noise_immunity_high = {{0.5e-9}, 3.4e-15, {0.3172}};
  group.propagated_noise_height_low = {{0.25e-9}, {0.33}, {{24.66e-3}}};
  group.propagated_noise_height_high = {{0.5e-9}, {0.39}, {{34.15e-3}}};
  group.propagated_noise_width_low = {{0.25e-9}, {0.33}, {{27.85e-12}}};
  group.propagated_noise_width_high = {{0.5e-9}, {0.39}, {{33.77e-12}}};
  return library;
}

// A two-input cell with one group per side state of each input, and tables
// whose indices are refined past the template's 2 x 2.
inline Library refined_library() {
  Library library = hand_library();
  library.name = "refined_case";

  CellModel cell;
  cell.name = "test_nand2";
  cell.area = 2.5;
  cell.inputs = {{"A", 4.5e-15, 4.2e-15, 0.53, 0.69}, {"B", 4.0e-15, 4.6e-15, 0.55, 0.68}};
  cell.output = "Y";
  cell.vol = 0.049;
  cell.voh = 1.149;
  cell.truth_table = {1, 1, 1, 0};
  for (const char* pin : {"A", "B"}) {
    TimingGroup group;
    group.related_pin = pin;
    group.side = {{pin[0] == 'A' ? "B" : "A", 1}};
    group.inverting = true;
    group.cell_rise = {{0.02e-9, 0.26e-9, 0.5e-9}, {1e-15, 0.1e-12}, {{12e-12, 300e-12}, {30e-12, 320e-12}, {40e-12, 345e-12}}};
    group.rise_transition = table_2x2(15e-12, 520e-12, 60e-12, 540e-12);
    group.cell_fall = {{0.02e-9, 0.5e-9}, {1e-15, 0.05e-12, 0.1e-12}, {{10e-12, 130e-12, 250e-12}, {35e-12, 160e-12, 290e-12}}};
    group.fall_transition = table_2x2(11e-12, 410e-12, 50e-12, 430e-12);
    cell.timing.push_back(group);
  }
  for (int vector = 0; vector < 4; ++vector)
    cell.leakage.push_back({{{"A", vector & 1}, {"B", (vector >> 1) & 1}}, (20 + vector) * 1e-12});
  library.cells.push_back(cell);
  return library;
}

// The library holding only the kinds given, every table and level of the
// other kinds cleared as a partial characterisation leaves them.
inline Library partial_library(Library library, const TableKinds& kinds) {
  for (auto [held, name] : {std::pair{kinds.timing, "timing"}, std::pair{kinds.levels, "levels"},
                            std::pair{kinds.noise, "noise"}})
    if (held) library.name += std::string("_") + name;
  library.tables = kinds;
  for (auto& cell : library.cells) {
    if (!kinds.levels) {
      for (auto& pin : cell.inputs) pin.vil = pin.vih = kUnmeasured;
      cell.vol = cell.voh = kUnmeasured;
    }
    for (auto& group : cell.timing) {
      if (!kinds.timing) group.cell_rise = group.cell_fall = group.rise_transition = group.fall_transition = {};
      if (!kinds.noise) {
        group.noise_immunity_low = group.noise_immunity_high = {};
        group.propagated_noise_height_low = group.propagated_noise_height_high = {};
        group.propagated_noise_width_low = group.propagated_noise_width_high = {};
      }
    }
  }
  return library;
}

}  // namespace nadir
