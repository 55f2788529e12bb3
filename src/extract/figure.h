#pragma once

#include <optional>
#include <string>

namespace nadir {

// A figure, or the reason it has none.
struct Figure {
  std::optional<double> value;
  std::string reason;

  static Figure of(double value) { return {value, ""}; }
  static Figure absent(const std::string& why) { return {std::nullopt, why}; }
  bool present() const { return value.has_value(); }
};

}  // namespace nadir
