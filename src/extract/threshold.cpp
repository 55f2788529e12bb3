#include "extract/threshold.h"

#include <algorithm>
#include <cmath>

namespace nadir {

std::vector<double> central_difference(const std::vector<double>& x, const std::vector<double>& y) {
  std::vector<double> slope(x.size(), 0.0);
  for (size_t i = 1; i + 1 < x.size(); ++i) slope[i] = (y[i + 1] - y[i - 1]) / (x[i + 1] - x[i - 1]);
  return slope;
}

Figure crossing(const Sweep& sweep, double current) {
  const auto& v = sweep.vgs;
  const auto& id = sweep.id;
  if (v.size() < 2 || v.size() != id.size()) return Figure::absent("sweep too short");
  if (id.front() >= current) return Figure::absent("criterion met at first sample");

  for (size_t i = 1; i < v.size(); ++i) {
    if (id[i] < current) continue;
    if (id[i - 1] <= 0.0) return Figure::absent("current not positive below target");
    double lower = std::log(id[i - 1]);
    double upper = std::log(id[i]);
    double share = (std::log(current) - lower) / (upper - lower);
    return Figure::of(v[i - 1] + share * (v[i] - v[i - 1]));
  }
  return Figure::absent("current never reaches target");
}

Figure vth_constant_current(const Sweep& sweep, double target) {
  if (sweep.vgs.size() < 2 || sweep.vgs.size() != sweep.id.size()) return Figure::absent("sweep too short");
  if (sweep.id.front() < target && sweep.vgs.front() == 0.0 && sweep.id.front() > kLeakageShare * target)
    return Figure::absent("leakage at VGS = 0 above 1 % of target");
  return crossing(sweep, target);
}

namespace {

std::optional<Peak> steepest(const std::vector<double>& vgs, const std::vector<double>& y) {
  if (vgs.size() < 3 || vgs.size() != y.size()) return std::nullopt;
  auto slope = central_difference(vgs, y);
  Peak peak{1, slope[1]};
  for (size_t i = 2; i + 1 < slope.size(); ++i)
    if (slope[i] > peak.gm) peak = {i, slope[i]};
  return peak;
}

// Tangent of y(VGS) at the interior sample of steepest rise, extended to y = 0.
Figure tangent_at_steepest(const std::vector<double>& vgs, const std::vector<double>& y) {
  auto peak = steepest(vgs, y);
  if (!peak) return Figure::absent("sweep too short");
  if (peak->gm <= 0.0) return Figure::absent("no positive gm");
  if (peak->index == 1 || peak->index + 2 == vgs.size()) return Figure::absent("gm peak at sweep end");
  return Figure::of(vgs[peak->index] - y[peak->index] / peak->gm);
}

}  // namespace

std::optional<Peak> peak_gm(const Sweep& sweep) { return steepest(sweep.vgs, sweep.id); }

Figure vth_linear(const Sweep& sweep, double vds) {
  auto tangent = tangent_at_steepest(sweep.vgs, sweep.id);
  if (!tangent.present()) return tangent;
  return Figure::of(*tangent.value - vds / 2);
}

Figure vth_saturation(const Sweep& sweep) {
  if (sweep.vgs.size() != sweep.id.size()) return Figure::absent("sweep too short");
  std::vector<double> root(sweep.id.size());
  for (size_t i = 0; i < root.size(); ++i) root[i] = std::sqrt(std::max(sweep.id[i], 0.0));
  return tangent_at_steepest(sweep.vgs, root);
}

Figure ss_decade(const Sweep& sweep, double w_over_l) {
  if (sweep.vgs.size() < 2 || sweep.vgs.size() != sweep.id.size()) return Figure::absent("sweep too short");
  auto start = crossing(sweep, kDecadeLow * w_over_l);
  auto end = crossing(sweep, kDecadeHigh * w_over_l);
  if (!start.present()) return start;
  if (!end.present()) return end;
  return Figure::of(*end.value - *start.value);
}

Figure ss_minimum(const Sweep& sweep, double w_over_l) {
  const auto& v = sweep.vgs;
  const auto& id = sweep.id;
  if (v.size() < 5 || v.size() != id.size()) return Figure::absent("sweep too short");
  double low = kWindowLow * w_over_l;
  double high = kDecadeHigh * w_over_l;

  double best = 0.0;
  bool found = false;
  for (size_t i = 2; i + 2 < v.size(); ++i) {
    if (id[i] < low || id[i] > high) continue;
    double ratio = (id[i + 2] - id[i - 2]) / (v[i + 2] - v[i - 2]) / id[i];
    if (!found || ratio > best) best = ratio;
    found = true;
  }
  if (!found) return Figure::absent("no sample between 10 pA and 10 nA x W/L");
  if (best <= 0.0) return Figure::absent("no positive gm/ID");
  return Figure::of(std::log(10.0) / best);
}

Figure ideality(const Figure& slope, double celsius) {
  if (!slope.present()) return slope;
  return Figure::of(*slope.value / (std::log(10.0) * kBoltzmannOverCharge * (celsius + 273.15)));
}

Figure dibl(const Figure& vth_low, const Figure& vth_high, double vds_low, double vds_high) {
  if (!vth_low.present()) return Figure::absent("no threshold at the low drain voltage");
  if (!vth_high.present()) return Figure::absent("no threshold at the high drain voltage");
  return Figure::of((*vth_low.value - *vth_high.value) / (vds_high - vds_low));
}

Figure body_shift(const Figure& vth_biased, const Figure& vth_unbiased) {
  if (!vth_biased.present()) return Figure::absent("no threshold under body bias");
  if (!vth_unbiased.present()) return Figure::absent("no threshold without body bias");
  return Figure::of(*vth_biased.value - *vth_unbiased.value);
}

}  // namespace nadir
