#pragma once

#include <algorithm>
#include <string>
#include <vector>

#include "extract/glitch.h"
#include "spice/session.h"
#include "study/noise.h"
#include "util.h"

namespace nadir {

struct FullWindow {
  double peak = 0;
  Figure width;
  bool in_band_at_glitch_end = false;  // a window ending at the first sample within 1 mV would end here
  double peak_time = 0;
};

// The point's glitch run to `stop` in one plain transient, as the session ran
// every window before the early end.
inline FullWindow full_window(const NoiseStudy& study, const GlitchPoint& point, double stop) {
  auto& session = Session::get();
  auto shape = glitch_shape(point.width_tau * point.tau);
  double base = point.level * point.supply;
  double top = point.level == 0 ? base + point.height * point.supply : base - point.height * point.supply;
  session.command("alter @v_" + lower(point.arc.pin) + "[pulse] = [ " + format_number(base) + " " +
                  format_number(top) + " 0 " + format_number(shape.edge) + " " + format_number(shape.edge) + " " +
                  format_number(shape.flat) + " " + format_number(10 * stop) + " ]");
  double step = std::min(point.width_tau, 1.0) * point.tau / study.session_step;
  Table table = session.transient(
      "tran " + format_number(step) + " " + format_number(stop) + " 0 " + format_number(step), stop);
  session.command("destroy all");

  bool high = output_rests_high(point.arc, point.level);
  const auto& time = table.sweep();
  const auto& out = table.column("out");
  FullWindow full;
  full.peak = glitch_peak(out, high);
  full.width = glitch_width(time, out, high);
  size_t after = std::upper_bound(time.begin(), time.end(), shape.end) - time.begin();
  full.in_band_at_glitch_end = after < out.size() && settled(out.front(), out[after]);
  auto extreme = high ? std::min_element(out.begin(), out.end()) : std::max_element(out.begin(), out.end());
  full.peak_time = time[extreme - out.begin()];
  return full;
}

}  // namespace nadir
