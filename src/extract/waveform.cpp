#include "extract/waveform.h"

#include <algorithm>

#include "spice/session.h"
#include "util.h"

namespace nadir {

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& v, double level,
                                double from, double to) {
  std::vector<Crossing> found;
  for (size_t i = 0; i + 1 < v.size(); ++i) {
    double a = v[i] - level;
    double b = v[i + 1] - level;
    if (!((a < 0 && b > 0) || (a > 0 && b < 0) || (a == 0 && b != 0))) continue;
    double at = a == 0 ? time[i] : time[i] + a / (a - b) * (time[i + 1] - time[i]);
    if (at >= from && at <= to) found.push_back({at, b > a});
  }
  return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& v, double t) {
  if (time.size() != v.size()) throw PointError("a waveform of " + std::to_string(v.size()) + " samples over " +
                                                std::to_string(time.size()) + " times");
  if (time.empty() || t < time.front() || t > time.back()) throw PointError("no sample about " + format_number(t) + " s");
  size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
  if (i == time.size()) return v.back();
  if (i == 0) return v.front();
  return v[i - 1] + (t - time[i - 1]) / (time[i] - time[i - 1]) * (v[i] - v[i - 1]);
}

}  // namespace nadir
