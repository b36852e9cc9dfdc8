// ------------------------------------------------------------------------------
// search.hpp    central share solving and bandwidth search
// ------------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

#include "load/ladder.hpp"
#include "load/series.hpp"

namespace sds {

// ==== limits ==================================================================
// Shares solved from Y11 and from Y21 may differ by this much (relative).
// Series arithmetic on these few terms leaves errors near 1e-16, and any
// wrong term worth having a model for is far above 1e-9.
constexpr double central_share_agreement = 1e-9;

// A first-order term sampled at a third share may leave the line through
// its values at shares 0 and 1 by this much, relative to the larger of them.
constexpr double affine_tolerance = 1e-12;

// Bandwidth scan in omega RC, then bisection of the first step that fails.
constexpr double bandwidth_scan_start     = 0.01;
constexpr double bandwidth_scan_stop      = 1e5;
constexpr int    scan_points_per_decade   = 200;
constexpr double bandwidth_bisection_step = 1e-4;  // relative

// ==== central share ===========================================================
struct ShortCircuitSeries {
    Series input;     // R * Y11
    Series transfer;  // R * Y21
};

// Two-section model of a line of unit R and C with central share `share`,
// far end shorted, as series in s.
ShortCircuitSeries two_section_expansion(double share, int order);

// Root of term(share) = target, with term taken as affine from its values at
// shares 0 and 1. Throws sds::Error if term is flat, not finite, or not
// affine at share 1/4 within affine_tolerance.
double affine_root(const std::function<double(double)>& term, double target,
                   const std::string& name);

// |a - b| over the larger magnitude, zero when both are zero.
double relative_gap(double a, double b);

// ==== bandwidth ===============================================================
// Worst of |Y_ladder / Y_line - 1| over Y11 and Y21.
double admittance_error(const PortAdmittances& ladder, const PortAdmittances& line);

// First x in [start, stop] where error(x) rises above limit, scanned on a
// logarithmic grid and bisected to bandwidth_bisection_step. Throws
// sds::Error when error is above limit at start, never above it up to stop,
// or not a number.
double first_crossing(const std::function<double(double)>& error, double limit, double start,
                      double stop);

}  // namespace sds
