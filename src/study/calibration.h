#pragma once

#include <string>
#include <vector>

#include "baseline/results.h"

namespace nadir {

// The notes leave the tangent threshold of their 2/0.15 NMOS unnamed.
inline const char* kTangentName = "vtn_015_lin";
inline constexpr double kReferenceBoundMv = 1.0;

// REFERENCE NOTES
struct Reference {
  std::vector<std::pair<std::string, double>> thresholds;  // V, the expected measurements and then the tangent
  double gm_peak = 0;                                      // S
  double vgs_gm_peak = 0;                                  // V
};

// Reads the "Expected measurements:" line and, in section "Two ways to extract
// a threshold", the tangent threshold and the gm peak with its gate voltage.
// A missing or garbled line is an input error.
Reference parse_reference(const std::string& text, const std::string& what);

// MAPPING
struct Mapped {
  std::string name;
  std::string key;
  std::string figure;
};

struct CalibrationPlan {
  std::string kit;
  std::string reference;  // path of the notes
  std::vector<Mapped> thresholds;
  std::string peak_key;   // where gm_peak and vgs_gm_peak are read
};

CalibrationPlan load_calibration_plan(const std::string& path);

// COMPARISON
struct CalibrationItem {
  std::string name;
  std::string key;
  std::string figure;
  std::string unit;
  double reference = 0;
  Figure ours;
  double difference = 0;  // ours - reference, in the figure's unit
};

struct Calibration {
  std::vector<CalibrationItem> thresholds;
  CalibrationItem gm_peak;
  CalibrationItem vgs_gm_peak;
  double worst_mv = 0;                 // largest |ours - reference| over the thresholds present
  std::vector<std::string> missing;    // a mapped name with no row of ours or an absent figure, and why
};

// Pairs each reference figure with our row. Every reference threshold must be
// mapped and every mapped name must be in the reference, or it is an input error.
Calibration calibrate(const Reference& reference, const CalibrationPlan& plan, const std::vector<Row>& rows);

// True when nothing is missing and the worst difference is within the bound.
bool within_reference(const Calibration& calibration);

// The report, generated: `run` gives the corner, temperature and ngspice version,
// and `summary` closes it.
std::string calibration_markdown(const Calibration& calibration, const std::string& command, const Results& run,
                                 const std::string& summary);

}  // namespace nadir
