#pragma once

#include <optional>
#include <string>
#include <vector>

#include "extract/figure.h"

namespace nadir {

// One gate sweep of one device, as magnitudes (VGS or VSG, |ID|).
struct Sweep {
  std::vector<double> vgs;
  std::vector<double> id;
};

inline constexpr double kLeakageShare = 0.01;  // of the target, at VGS = 0

// Gate voltage at which |ID| reaches the target, linear in log |ID| between samples.
Figure vth_constant_current(const Sweep& sweep, double target);

// Tangent at peak gm, extended to zero current, less VDS/2.
Figure vth_linear(const Sweep& sweep, double vds);

struct Peak {
  size_t index = 0;
  double gm = 0;
};
std::optional<Peak> peak_gm(const Sweep& sweep);

// Central-difference derivative; the ends have none and stay zero.
std::vector<double> central_difference(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace nadir
