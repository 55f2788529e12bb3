#pragma once

#include <vector>

namespace nadir {

// One crossing of a level by a sampled waveform, interpolated between samples
struct Crossing {
  double time = 0;
  bool rising = false;
};

// Crossings of `level` whose times lie inside [from, to], in order. A sample
// exactly at the level counts when the next one leaves it.
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& v, double level,
                                double from, double to);

// The waveform's value at time t, interpolated between the samples around it.
// A time outside the samples, or samples of unequal length, is a PointError.
double value_at(const std::vector<double>& time, const std::vector<double>& v, double t);

}  // namespace nadir
