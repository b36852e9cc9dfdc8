// ------------------------------------------------------------------------------
// waveform.hpp    piecewise-linear input waveform
// ------------------------------------------------------------------------------
#pragma once

#include <limits>
#include <vector>

namespace sds {

// ==== waveform ================================================================
// Piecewise linear through (time, volts) points with strictly increasing
// times, constant before the first point and after the last one. The points
// are the breakpoints the evaluator lands a step on.
class Waveform {
public:
    Waveform(std::vector<double> times, std::vector<double> volts);

    // Straight ramp from v0 at t_start to v1 at t_start + t_full.
    static Waveform ramp(double v0, double v1, double t_start, double t_full);

    double at(double time) const;
    // Slope of the segment that holds `time`. A breakpoint belongs to the
    // segment after it.
    double slope(double time) const;

    const std::vector<double>& breakpoints() const { return times_; }
    const std::vector<double>& volts() const { return volts_; }
    double start() const { return times_.front(); }
    double end() const { return times_.back(); }
    double first_value() const { return volts_.front(); }
    double last_value() const { return volts_.back(); }
    double lowest() const;
    double highest() const;

    // First time after `after` at which the waveform passes `level` in the
    // given direction. Throws sds::Error when it never does.
    double crossing(double level, bool rising,
                    double after = -std::numeric_limits<double>::infinity()) const;

private:
    std::vector<double> times_;
    std::vector<double> volts_;
};

}  // namespace sds
