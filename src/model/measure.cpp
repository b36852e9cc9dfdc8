// ------------------------------------------------------------------------------
// measure.cpp    delay and slew of one transient edge
// ------------------------------------------------------------------------------
#include "model/measure.hpp"

#include <cmath>
#include <string>

#include "common/error.hpp"
#include "common/number.hpp"

namespace sds {

// ==== thresholds ==============================================================
void check_thresholds(const Thresholds& thresholds, const ThresholdNames& names) {
    auto fraction = [&](double value, const std::string& name) {
        if (!(value > 0.0 && value < 1.0))
            throw Error(names.source + ": " + name + " is " + format_number(100 * value) +
                        " % of vdd, it must lie strictly between 0 and 100 %");
    };
    fraction(thresholds.input_rise, names.input_rise);
    fraction(thresholds.input_fall, names.input_fall);
    fraction(thresholds.output_rise, names.output_rise);
    fraction(thresholds.output_fall, names.output_fall);
    fraction(thresholds.slew_lower_rise, names.slew_lower_rise);
    fraction(thresholds.slew_upper_rise, names.slew_upper_rise);
    fraction(thresholds.slew_lower_fall, names.slew_lower_fall);
    fraction(thresholds.slew_upper_fall, names.slew_upper_fall);

    auto ordered = [&](double lower, double upper, const std::string& lower_name, const std::string& upper_name) {
        if (!(lower < upper))
            throw Error(names.source + ": " + lower_name + " (" + format_number(100 * lower) +
                        " %) must be below " + upper_name + " (" + format_number(100 * upper) + " %)");
    };
    ordered(thresholds.slew_lower_rise, thresholds.slew_upper_rise, names.slew_lower_rise, names.slew_upper_rise);
    ordered(thresholds.slew_lower_fall, thresholds.slew_upper_fall, names.slew_lower_fall, names.slew_upper_fall);

    if (!(thresholds.derate > 0.0 && thresholds.derate <= 1.0))
        throw Error(names.source + ": " + names.derate + " is " + format_number(thresholds.derate) +
                    ", it must lie in (0, 1]");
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
