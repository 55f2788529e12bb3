#include "extract/glitch.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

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

// EARLY END OF THE SETTLE WINDOW
SettleBand settle_band(double level) { return {level - kSettleVolts, level + kSettleVolts}; }

namespace {

bool inside(const SettleBand& band, double value) { return value >= band.low && value <= band.high; }

std::string exact_number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

std::string band_conditions(const std::string& node, const SettleBand& band) {
  return "when v(" + node + ") >= " + exact_number(band.low) + " when v(" + node + ") <= " + exact_number(band.high);
}

}  // namespace

SettleScan scan_settle(const Table& table, const std::string& output, const std::vector<std::string>& nodes,
                       bool rests_high, double after) {
  const auto& time = table.sweep();
  if (time.empty()) throw PointError("the settle scan has no samples");
  std::vector<std::string> names = {output};
  names.insert(names.end(), nodes.begin(), nodes.end());
  std::vector<const std::vector<double>*> columns;
  std::vector<SettleBand> bands;
  for (auto& name : names) {
    const auto& column = table.column(name);
    if (column.size() != time.size())
      throw PointError("vector " + name + " holds " + std::to_string(column.size()) + " samples, the time " +
                       std::to_string(time.size()));
    for (double value : column)
      if (!std::isfinite(value)) throw PointError("vector " + name + " holds a sample that is not a number");
    columns.push_back(&column);
    bands.push_back(settle_band(column.front()));
  }

  const auto& out = *columns.front();
  SettleScan scan;
  for (size_t i = 0; i < time.size(); ++i) {
    if (!scan.away) {
      scan.away = rests_high ? out[i] < bands[0].low : out[i] > bands[0].high;
      continue;
    }
    if (!inside(bands[0], out[i])) continue;
    if (time[i] <= after) {
      scan.away = false;
      continue;
    }
    bool all = true;
    for (size_t k = 1; k < columns.size() && all; ++k) all = inside(bands[k], (*columns[k])[i]);
    if (all) {
      scan.end = i;
      break;
    }
  }

  size_t last = scan.end ? *scan.end : time.size() - 1;
  for (size_t k = 0; k < columns.size(); ++k)
    if (!inside(bands[k], (*columns[k])[last])) scan.outside.push_back(names[k]);
  return scan;
}

std::optional<std::string> settle_breakpoint(const Table& table, const SettleScan& scan, const std::string& output,
                                             const std::vector<std::string>& nodes, bool rests_high, double after,
                                             size_t room) {
  if (scan.end) return std::nullopt;
  auto band_of = [&](const std::string& node) { return settle_band(table.column(node).front()); };
  auto out_band = band_of(output);
  std::string conditions;
  if (!scan.away) {
    conditions = rests_high ? "when v(" + output + ") < " + exact_number(out_band.low)
                            : "when v(" + output + ") > " + exact_number(out_band.high);
  } else if (table.sweep().back() <= after) {
    conditions = band_conditions(output, out_band);
  } else {
    std::vector<std::string> order = scan.outside;
    std::vector<std::string> all = {output};
    all.insert(all.end(), nodes.begin(), nodes.end());
    for (auto& node : all)
      if (std::find(order.begin(), order.end(), node) == order.end()) order.push_back(node);
    for (auto& node : order) {
      std::string more = band_conditions(node, band_of(node));
      if (conditions.size() + 1 + more.size() > room) break;
      conditions += (conditions.empty() ? "" : " ") + more;
    }
  }
  if (conditions.empty() || conditions.size() > room)
    throw PointError("the conditions of a settle breakpoint take more than " + std::to_string(room) + " characters");
  return conditions;
}

// OUTPUT GLITCH WIDTH
namespace {

Figure too_small(double peak) {
  return Figure::absent("no width at half a peak of " + format_number(peak * 1e3) + " mV under " +
                        format_number(kWidthPeakVolts * 1e3) + " mV");
}

}  // namespace

Figure glitch_width(const std::vector<double>& time, const std::vector<double>& out, bool rests_high) {
  if (out.size() < 2 || time.size() != out.size()) throw PointError("the output's vectors are short or ragged");
  double peak = glitch_peak(out, rests_high);
  if (peak < kWidthPeakVolts) return too_small(peak);

  // Deviation toward the other rail, and each stretch of it beyond half the peak
  std::vector<double> toward(out.size());
  for (size_t i = 0; i < out.size(); ++i) toward[i] = rests_high ? out.front() - out[i] : out[i] - out.front();
  double half = peak / 2;
  auto crossing = [&](size_t i) {
    return time[i] + (half - toward[i]) / (toward[i + 1] - toward[i]) * (time[i + 1] - time[i]);
  };
  double width = 0;
  double away = 0;
  bool beyond = false;
  for (size_t i = 0; i + 1 < out.size(); ++i) {
    if (!beyond && toward[i] < half && toward[i + 1] >= half) {
      away = crossing(i);
      beyond = true;
    } else if (beyond && toward[i] >= half && toward[i + 1] < half) {
      width += crossing(i) - away;
      beyond = false;
    }
  }
  if (beyond)
    throw PointError("the output does not come back across half its peak of " + format_number(peak * 1e3) +
                     " mV before the end of the window");
  return Figure::of(width);
}

Figure glitch_width(double peak, const std::vector<Figure>& away, const std::vector<Figure>& back, bool more) {
  if (peak < kWidthPeakVolts) return too_small(peak);
  if (away.size() != back.size() || away.empty()) throw InputError("a width needs as many crossings back as away");
  if (more)
    return Figure::absent("more than " + std::to_string(away.size()) + " stretches beyond half the peak of " +
                          format_number(peak * 1e3) + " mV");
  double width = 0;
  for (size_t k = 0; k < away.size(); ++k) {
    if (!away[k].present() && !back[k].present() && k > 0) break;
    if (!away[k].present() || !back[k].present())
      return Figure::absent("no crossing " + std::string(away[k].present() ? "back" : "away") + " of half the peak of " +
                            format_number(peak * 1e3) + " mV in stretch " + std::to_string(k + 1));
    width += *back[k].value - *away[k].value;
  }
  return Figure::of(width);
}

Immunity search_immunity(const std::vector<double>& heights, const std::vector<double>& peaks, double supply,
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
  if (above > 0 && std::fabs(peaks[above - 1] - half) <= bound) {
    immunity.height = Figure::of(heights[above - 1]);
    immunity.peak = peaks[above - 1];
    return immunity;
  }

  // Bracket from the grid
  // Height 0 runs no glitch, so its peak is 0.
  double grid_low = above == 0 ? 0.0 : heights[above - 1];
  double low = grid_low;
  double high = heights[above];
  double low_off = (above == 0 ? 0.0 : peaks[above - 1]) - half;
  double high_off = peaks[above] - half;
  int moved = 0;  // -1 after the low end moved, +1 after the high end

  // Regula falsi, Illinois
  while (immunity.steps < kImmunitySteps) {
    double height = high - high_off * (high - low) / (high_off - low_off);
    double peak = peak_at(height);
    ++immunity.steps;
    if (std::fabs(peak - half) <= bound) {
      immunity.height = Figure::of(height);
      immunity.peak = peak;
      return immunity;
    }

    // An end that stays for a second step has its distance from half the
    // supply halved, which pulls the next height toward it, so that a convex
    // curve cannot hold one end for the whole search.
    if (peak >= half) {
      high = height;
      high_off = peak - half;
      if (moved == +1) low_off /= 2;
      moved = +1;
    } else {
      low = height;
      low_off = peak - half;
      if (moved == -1) high_off /= 2;
      moved = -1;
    }
  }
  throw PointError("immunity search between heights " + format_number(grid_low) + " and " +
                   format_number(heights[above]) + " ended with the bracket " + format_number(low) + " to " +
                   format_number(high) + " and did not bring the peak within 0.05 % of the supply of half the supply in " +
                   std::to_string(kImmunitySteps) + " steps");
}

}  // namespace nadir
