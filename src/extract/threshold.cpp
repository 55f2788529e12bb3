#include "extract/threshold.h"

#include <cmath>

namespace nadir {

std::vector<double> central_difference(const std::vector<double>& x, const std::vector<double>& y) {
  std::vector<double> slope(x.size(), 0.0);
  for (size_t i = 1; i + 1 < x.size(); ++i) slope[i] = (y[i + 1] - y[i - 1]) / (x[i + 1] - x[i - 1]);
  return slope;
}

Figure vth_constant_current(const Sweep& sweep, double target) {
  const auto& v = sweep.vgs;
  const auto& id = sweep.id;
  if (v.size() < 2 || v.size() != id.size()) return Figure::absent("sweep too short");
  if (id.front() >= target) return Figure::absent("criterion met at first sample");
  if (v.front() == 0.0 && id.front() > kLeakageShare * target)
    return Figure::absent("leakage at VGS = 0 above 1 % of target");

  for (size_t i = 1; i < v.size(); ++i) {
    if (id[i] < target) continue;
    if (id[i - 1] <= 0.0) return Figure::absent("current not positive below target");
    double lower = std::log(id[i - 1]);
    double upper = std::log(id[i]);
    double share = (std::log(target) - lower) / (upper - lower);
    return Figure::of(v[i - 1] + share * (v[i] - v[i - 1]));
  }
  return Figure::absent("current never reaches target");
}

std::optional<Peak> peak_gm(const Sweep& sweep) {
  if (sweep.vgs.size() < 3) return std::nullopt;
  auto gm = central_difference(sweep.vgs, sweep.id);
  Peak peak{1, gm[1]};
  for (size_t i = 2; i + 1 < gm.size(); ++i)
    if (gm[i] > peak.gm) peak = {i, gm[i]};
  return peak;
}

Figure vth_linear(const Sweep& sweep, double vds) {
  auto peak = peak_gm(sweep);
  if (!peak) return Figure::absent("sweep too short");
  if (peak->gm <= 0.0) return Figure::absent("no positive gm");
  if (peak->index == 1 || peak->index + 2 == sweep.vgs.size()) return Figure::absent("gm peak at sweep end");
  double vgs = sweep.vgs[peak->index];
  double id = sweep.id[peak->index];
  return Figure::of(vgs - id / peak->gm - vds / 2);
}

}  // namespace nadir
