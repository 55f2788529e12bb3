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

// Gate voltage at which |ID| first reaches the current, with no leakage rule.
Figure crossing(const Sweep& sweep, double current);

// Tangent at peak gm, extended to zero current, less VDS/2.
Figure vth_linear(const Sweep& sweep, double vds);

// Tangent of sqrt(|ID|) at its steepest point, extended to zero current.
Figure vth_saturation(const Sweep& sweep);

struct Peak {
  size_t index = 0;
  double gm = 0;
};
std::optional<Peak> peak_gm(const Sweep& sweep);

// SLOPES
inline constexpr double kDecadeLow = 1e-9;     // A per W/L
inline constexpr double kDecadeHigh = 10e-9;   // A per W/L
inline constexpr double kWindowLow = 10e-12;   // A per W/L
inline constexpr double kBoltzmannOverCharge = 8.617333262e-5;  // V/K

// Gate voltage step across one decade of current, 1 nA to 10 nA times W/L, in V/dec.
Figure ss_decade(const Sweep& sweep, double w_over_l);

// ln 10 / max(gm/ID), gm from central differences over two samples either
// side, searched where |ID| lies between 10 pA and 10 nA times W/L, in V/dec.
// Neither slope has a leakage rule: a leakage floor only flattens the curve,
// so it cannot make the smallest local slope.
Figure ss_minimum(const Sweep& sweep, double w_over_l);

// SS / (ln 10 kT/q) at the given temperature in degrees Celsius.
Figure ideality(const Figure& slope, double celsius);

// (Vth at the low drain voltage - Vth at the high one) / their difference, in V/V.
Figure dibl(const Figure& vth_low, const Figure& vth_high, double vds_low, double vds_high);

// Threshold under reverse body bias less the threshold without it.
Figure body_shift(const Figure& vth_biased, const Figure& vth_unbiased);

// Central-difference derivative; the ends have none and stay zero.
std::vector<double> central_difference(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace nadir
