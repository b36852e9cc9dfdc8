// ------------------------------------------------------------------------------
// measure.hpp    delay and slew of one transient edge
// ------------------------------------------------------------------------------
#pragma once

#include <string>

#include "model/evaluator.hpp"
#include "model/waveform.hpp"

namespace sds {

// ==== thresholds ==============================================================
// Fractions of vdd. Every fraction must lie strictly between 0 and 1, because
// a finite edge never crosses 0 or 100 %, each lower slew threshold must be
// below its upper one, and derate must lie in (0, 1].
struct Thresholds {
    double input_rise = 0.5;
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower_rise = 0.2;
    double slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2;
    double slew_upper_fall = 0.8;
    double derate = 1.0;
};

// What the messages of check_thresholds call the figures: their source and
// one name for each member of Thresholds.
struct ThresholdNames {
    std::string source = "thresholds";
    std::string input_rise = "input_rise";
    std::string input_fall = "input_fall";
    std::string output_rise = "output_rise";
    std::string output_fall = "output_fall";
    std::string slew_lower_rise = "slew_lower_rise";
    std::string slew_upper_rise = "slew_upper_rise";
    std::string slew_lower_fall = "slew_lower_fall";
    std::string slew_upper_fall = "slew_upper_fall";
    std::string derate = "derate";
};

void check_thresholds(const Thresholds& thresholds, const ThresholdNames& names = ThresholdNames{});

// ==== edge ====================================================================
struct EdgeTiming {
    double input_time = 0.0;    // s, input threshold crossing
    double output_time = 0.0;   // s, output threshold crossing
    double lower_time = 0.0;    // s, lower slew threshold crossing
    double upper_time = 0.0;    // s, upper slew threshold crossing
    double delay = 0.0;         // s
    double slew = 0.0;          // s, Liberty table value
};

// The input direction follows the waveform's first and last values. The
// slew is the threshold-to-threshold time divided by the derate, so the
// table value times slew_derate_from_library gives that time back.
EdgeTiming measure_edge(const EvalResult& result, const Waveform& input, int column,
                        bool output_rising, double vdd, const Thresholds& thresholds);

}  // namespace sds
