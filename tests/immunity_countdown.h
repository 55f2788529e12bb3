#pragma once

#include <functional>

// Peaks 1.01 search bounds short of half the supply until call `meets`, and
// 0.99 bounds above it from then on, for a search that meets its bound at a
// chosen step
struct Countdown {
  int meets = 0;
  double half = 0;   // V
  double bound = 0;  // V, the search's stop band
  int calls = 0;

  std::function<double(double)> callback() {
    return [this](double) {
      ++calls;
      return calls < meets ? half - 1.01 * bound : half + 0.99 * bound;
    };
  }
};
