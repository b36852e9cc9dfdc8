// ------------------------------------------------------------------------------
// search.cpp    central share solving and bandwidth search
// ------------------------------------------------------------------------------
#include "load/search.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "model/grid.hpp"

namespace sds {

// ==== central share ===========================================================
ShortCircuitSeries two_section_expansion(double share, int order) {
    // two resistors of 1/2 and end capacitors (1 - share)/2 around the centre
    const double conductance = 2.0;
    const double end_capacitance = 0.5 * (1.0 - share);

    // eliminate the centre node, self admittance 2g + s share
    Series centre = {2.0 * conductance, share};
    Series through = series_scaled(series_reciprocal(centre, order), conductance * conductance,
                                   order);

    ShortCircuitSeries result;
    result.input = series_sum(Series{conductance, end_capacitance},
                              series_scaled(through, -1.0, order), order);
    result.transfer = series_scaled(through, -1.0, order);
    return result;
}

double affine_root(const std::function<double(double)>& term, double target,
                   const std::string& name) {
    const double probe = 0.25;

    double at_zero = term(0.0);
    double at_one = term(1.0);
    double at_probe = term(probe);
    double slope = at_one - at_zero;
    if (!std::isfinite(at_zero) || !std::isfinite(at_one) || !std::isfinite(at_probe) ||
        !std::isfinite(target))
        throw Error("first-order term of " + name + " is not finite");
    if (slope == 0.0)
        throw Error("first-order term of " + name + " does not depend on the central share");

    double departure = std::abs(at_probe - (at_zero + probe * slope));
    double scale = std::max(std::abs(at_zero), std::abs(at_one));
    if (!(departure <= affine_tolerance * scale))
        throw Error("first-order term of " + name + " is not affine in the central share, " +
                    "off by " + format_number(departure) + " at share " + format_number(probe));
    return (target - at_zero) / slope;
}

double relative_gap(double a, double b) {
    double scale = std::max(std::abs(a), std::abs(b));
    if (scale == 0.0)
        return 0.0;
    return std::abs(a - b) / scale;
}

// ==== bandwidth ===============================================================
double admittance_error(const PortAdmittances& ladder, const PortAdmittances& line) {
    double input = std::abs(ladder.y11 / line.y11 - 1.0);
    double transfer = std::abs(ladder.y21 / line.y21 - 1.0);
    if (std::isnan(input) || std::isnan(transfer))
        return std::nan("");
    return std::max(input, transfer);
}

double first_crossing(const std::function<double(double)>& error, double limit, double start,
                      double stop) {
    if (!(limit > 0.0) || !std::isfinite(limit))
        throw Error("crossing limit must be positive and finite, got " + format_number(limit));
    if (!(start > 0.0) || !(stop > start) || !std::isfinite(stop))
        throw Error("crossing scan needs 0 < start < stop, got " + format_number(start) +
                    " and " + format_number(stop));

    auto above = [&](double x) {
        double value = error(x);
        if (std::isnan(value))
            throw Error("error is not a number at " + format_number(x));
        return value > limit;
    };
    if (above(start))
        throw Error("error is above " + format_number(limit) + " already at " +
                    format_number(start));

    // logarithmic scan up to the first failing point
    int steps = int(std::ceil(std::log10(stop / start) * scan_points_per_decade));
    double good = start;
    double bad = 0.0;
    for (int step = 1; step <= steps && bad == 0.0; ++step) {
        double x = std::min(stop, start * std::pow(10.0, double(step) / scan_points_per_decade));
        if (above(x))
            bad = x;
        else
            good = x;
    }
    if (bad == 0.0)
        throw Error("error stays within " + format_number(limit) + " up to " +
                    format_number(stop));

    while (bad - good > bandwidth_bisection_step * good) {
        double middle = 0.5 * (good + bad);
        if (above(middle))
            bad = middle;
        else
            good = middle;
    }
    return 0.5 * (good + bad);
}

}  // namespace sds
