#pragma once

#include <string>
#include <vector>

#include "baseline/results.h"
#include "kit/kit.h"

namespace nadir {

struct BiasPoint {
  double vds = 0;
  double vsb = 0;  // reverse-bias magnitude
};

std::vector<BiasPoint> device_points(const Kit& kit);
std::string device_key(const Device& device, const Geometry& geometry, const BiasPoint& point);
double current_target(const Geometry& geometry);  // 100 nA x W/L

// The thresholds of one device type from its deck, loaded once into the session.
std::vector<Row> run_devices_session(const Kit& kit, const Device& device, const std::string& header_path,
                                     const std::string& decks_dir);

// The same figures from the direct decks, one `ngspice -b` process per bias point.
std::vector<Row> run_devices_direct(const Kit& kit, const Device& device, const std::string& header_path,
                                    const std::string& decks_dir, const std::string& work_dir);

}  // namespace nadir
