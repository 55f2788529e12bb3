#pragma once

#include <string>

#include "kit/kit.h"
#include "study/noise.h"
#include "util.h"

namespace nadir {

// The SG13G2 kit and a tt header written into `folder`, for the test programs
// that drive the session.
struct SessionSetup {
  Kit kit;
  std::string header;
};

inline SessionSetup session_setup(const std::string& folder) {
  SessionSetup setup{load_kit("kits", "ihp-sg13g2"), ""};
  setup.header = write_header_file(setup.kit.header("tt"), folder + "/header.spice");
  if (!file_exists(setup.kit.cells.netlist)) throw InputError("cell netlist not found: " + setup.kit.cells.netlist);
  return setup;
}

// The sg13g2_inv_1 arc at one supply, with the tau of studies/noise.toml and no direct decks.
inline NoiseStudy inverter_study(double supply) {
  NoiseStudy study;
  study.cells.push_back("sg13g2_inv_1");
  study.tau = {{supply, load_noise_study("studies/noise.toml", "ci").tau.at(supply)}};
  study.sample.arcs.push_back("sg13g2_inv_1/A/-");
  study.sample.supplies.push_back(supply);
  study.direct = study.sample;
  study.direct.supplies.clear();
  return study;
}

}  // namespace nadir
