// ------------------------------------------------------------------------------
// waveform.cpp    piecewise-linear input waveform
// ------------------------------------------------------------------------------
#include "model/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.hpp"
#include "model/grid.hpp"

namespace sds {

// ==== construction ============================================================
Waveform::Waveform(std::vector<double> times, std::vector<double> volts)
    : times_(std::move(times)), volts_(std::move(volts)) {
    if (times_.empty())
        throw Error("waveform has no points");
    if (times_.size() != volts_.size())
        throw Error("waveform has " + std::to_string(times_.size()) + " times but " +
                    std::to_string(volts_.size()) + " voltages");
    for (std::size_t i = 0; i < times_.size(); ++i) {
        if (!std::isfinite(times_[i]) || !std::isfinite(volts_[i]))
            throw Error("waveform point " + std::to_string(i) + " is not a finite number");
        if (i > 0 && !(times_[i] > times_[i - 1]))
            throw Error("waveform times must increase strictly, point " + std::to_string(i) +
                        " is at " + format_number(times_[i]) + " s after " +
                        format_number(times_[i - 1]) + " s");
    }
}

Waveform Waveform::ramp(double v0, double v1, double t_start, double t_full) {
    if (!(t_full > 0.0))
        throw Error("ramp duration must be positive, got " + format_number(t_full));
    if (v0 == v1)
        throw Error("ramp needs two different end voltages, both are " + format_number(v0));
    return Waveform({t_start, t_start + t_full}, {v0, v1});
}

// ==== lookup ==================================================================
double Waveform::at(double time) const {
    if (time <= times_.front())
        return volts_.front();
    if (time >= times_.back())
        return volts_.back();
    std::size_t right = std::upper_bound(times_.begin(), times_.end(), time) - times_.begin();
    std::size_t left = right - 1;
    double fraction = (time - times_[left]) / (times_[right] - times_[left]);
    return volts_[left] + fraction * (volts_[right] - volts_[left]);
}

double Waveform::slope(double time) const {
    if (time < times_.front() || time >= times_.back())
        return 0.0;
    std::size_t right = std::upper_bound(times_.begin(), times_.end(), time) - times_.begin();
    std::size_t left = right - 1;
    return (volts_[right] - volts_[left]) / (times_[right] - times_[left]);
}

double Waveform::lowest() const { return *std::min_element(volts_.begin(), volts_.end()); }

double Waveform::highest() const { return *std::max_element(volts_.begin(), volts_.end()); }

// ==== crossing ================================================================
double Waveform::crossing(double level, bool rising, double after) const {
    // A crossing starts strictly on the far side of the level and ends on
    // or past it, so a segment that only touches the level does not count.
    double sign = rising ? 1.0 : -1.0;
    for (std::size_t i = 0; i + 1 < times_.size(); ++i) {
        if (times_[i + 1] <= after)
            continue;
        double start = std::max(times_[i], after);
        double begin = sign * (at(start) - level);
        double finish = sign * (volts_[i + 1] - level);
        if (begin < 0.0 && finish >= 0.0) {
            double fraction = (level - volts_[i]) / (volts_[i + 1] - volts_[i]);
            return times_[i] + fraction * (times_[i + 1] - times_[i]);
        }
    }
    throw Error(std::string("input waveform never ") + (rising ? "rises" : "falls") +
                " through " + format_number(level) + " V");
}

}  // namespace sds
