#include "extract/glitch.h"

#include <algorithm>
#include <cmath>

#include "spice/session.h"
#include "util.h"

namespace nadir {

GlitchShape glitch_shape(double width) { return {width / 5, 0.8 * width, 1.2 * width}; }

double glitch_peak(double start, double lowest, double highest, bool rests_high) {
  return std::max(0.0, rests_high ? start - lowest : highest - start);
}

double glitch_peak(const std::vector<double>& out, bool rests_high) {
  if (out.empty()) throw PointError("no output samples");
  auto [lowest, highest] = std::minmax_element(out.begin(), out.end());
  return glitch_peak(out.front(), *lowest, *highest, rests_high);
}

bool settled(double start, double end) { return std::fabs(end - start) <= kSettleVolts; }

bool settled(const std::vector<double>& out) { return !out.empty() && settled(out.front(), out.back()); }

Immunity bisect_immunity(const std::vector<double>& heights, const std::vector<double>& peaks, double supply,
                         const std::function<double(double)>& peak_at) {
  if (heights.empty() || heights.size() != peaks.size()) throw InputError("immunity needs one peak per grid height");
  for (size_t i = 1; i < heights.size(); ++i)
    if (heights[i] <= heights[i - 1]) throw InputError("immunity grid heights must rise");

  double half = supply / 2;
  double bound = kImmunityShare * supply;
  Immunity immunity;
  size_t above = 0;
  while (above < heights.size() && peaks[above] < half) ++above;
  if (above == heights.size()) {
    immunity.height = Figure::absent("no height up to the supply reaches half the supply");
    return immunity;
  }
  if (std::fabs(peaks[above] - half) <= bound) {
    immunity.height = Figure::of(heights[above]);
    immunity.peak = peaks[above];
    return immunity;
  }
  double low = above == 0 ? 0.0 : heights[above - 1];
  double high = heights[above];
  if (above > 0 && std::fabs(peaks[above - 1] - half) <= bound) {
    immunity.height = Figure::of(low);
    immunity.peak = peaks[above - 1];
    return immunity;
  }

  while (immunity.steps < kBisectionSteps) {
    double middle = (low + high) / 2;
    double peak = peak_at(middle);
    ++immunity.steps;
    if (std::fabs(peak - half) <= bound) {
      immunity.height = Figure::of(middle);
      immunity.peak = peak;
      return immunity;
    }
    (peak >= half ? high : low) = middle;
  }
  throw PointError("immunity bisection between heights " + format_number(low) + " and " + format_number(high) +
                   " did not bring the peak within 1 % of the supply of half the supply in " +
                   std::to_string(kBisectionSteps) + " steps");
}

}  // namespace nadir
