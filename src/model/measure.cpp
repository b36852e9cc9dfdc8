// ------------------------------------------------------------------------------
// measure.cpp    delay and slew of one transient edge
// ------------------------------------------------------------------------------
#include "model/measure.hpp"

#include <cmath>
#include <string>

#include "common/error.hpp"

namespace sds {

namespace {

void check_fraction(double value, const char* name) {
    if (!(value > 0.0 && value < 1.0))
        throw Error(std::string("threshold ") + name + " must lie strictly between 0 and 1, got " +
                    format_number(value));
}

}  // namespace

// ==== thresholds ==============================================================
void check_thresholds(const Thresholds& thresholds) {
    check_fraction(thresholds.input_rise, "input_rise");
    check_fraction(thresholds.input_fall, "input_fall");
    check_fraction(thresholds.output_rise, "output_rise");
    check_fraction(thresholds.output_fall, "output_fall");
    check_fraction(thresholds.slew_lower_rise, "slew_lower_rise");
    check_fraction(thresholds.slew_upper_rise, "slew_upper_rise");
    check_fraction(thresholds.slew_lower_fall, "slew_lower_fall");
    check_fraction(thresholds.slew_upper_fall, "slew_upper_fall");
    if (!(thresholds.slew_lower_rise < thresholds.slew_upper_rise))
        throw Error("slew_lower_rise must be below slew_upper_rise");
    if (!(thresholds.slew_lower_fall < thresholds.slew_upper_fall))
        throw Error("slew_lower_fall must be below slew_upper_fall");
    if (!(thresholds.derate > 0.0 && thresholds.derate <= 1.0))
        throw Error("slew derate must lie in (0, 1], got " + format_number(thresholds.derate));
}

// ==== edge ====================================================================
EdgeTiming measure_edge(const EvalResult& result, const Waveform& input, int column,
                        bool output_rising, double vdd, const Thresholds& thresholds) {
    check_thresholds(thresholds);
    if (!(vdd > 0.0) || !std::isfinite(vdd))
        throw Error("vdd must be positive, got " + format_number(vdd));
    if (input.first_value() == input.last_value())
        throw Error("input waveform has no edge, it starts and ends at " +
                    format_number(input.first_value()) + " V");
    bool input_rising = input.last_value() > input.first_value();

    EdgeTiming timing;
    double input_level = vdd * (input_rising ? thresholds.input_rise : thresholds.input_fall);
    timing.input_time = input.crossing(input_level, input_rising);

    // delay
    double output_level = vdd * (output_rising ? thresholds.output_rise : thresholds.output_fall);
    timing.output_time = crossing_time(result, column, output_level, output_rising);
    timing.delay = timing.output_time - timing.input_time;

    // slew
    double lower = vdd * (output_rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall);
    double upper = vdd * (output_rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall);
    timing.lower_time = crossing_time(result, column, lower, output_rising);
    timing.upper_time = crossing_time(result, column, upper, output_rising);
    double span = output_rising ? timing.upper_time - timing.lower_time
                                : timing.lower_time - timing.upper_time;
    if (!(span > 0.0))
        throw Error("output column " + std::to_string(column) +
                    " passes its slew thresholds out of order");
    timing.slew = span / thresholds.derate;
    return timing;
}

}  // namespace sds
