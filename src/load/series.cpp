// ------------------------------------------------------------------------------
// series.cpp    truncated power series arithmetic
// ------------------------------------------------------------------------------
#include "load/series.hpp"

#include <cmath>
#include <string>

#include "common/error.hpp"
#include "model/grid.hpp"

namespace sds {

namespace {

void check_order(int order) {
    if (order < 0)
        throw Error("series order must not be negative, got " + std::to_string(order));
}

double term(const Series& a, int k) { return k < int(a.size()) ? a[k] : 0.0; }

}  // namespace

// ==== sums and products =======================================================
Series series_sum(const Series& a, const Series& b, int order) {
    check_order(order);
    Series result(order + 1);
    for (int k = 0; k <= order; ++k)
        result[k] = term(a, k) + term(b, k);
    return result;
}

Series series_scaled(const Series& a, double factor, int order) {
    check_order(order);
    Series result(order + 1);
    for (int k = 0; k <= order; ++k)
        result[k] = factor * term(a, k);
    return result;
}

Series series_product(const Series& a, const Series& b, int order) {
    check_order(order);
    Series result(order + 1, 0.0);
    for (int k = 0; k <= order; ++k)
        for (int i = 0; i <= k; ++i)
            result[k] += term(a, i) * term(b, k - i);
    return result;
}

// ==== division ================================================================
Series series_reciprocal(const Series& a, int order) {
    check_order(order);
    double lead = term(a, 0);
    if (lead == 0.0 || !std::isfinite(lead))
        throw Error("series has no reciprocal, constant term " + format_number(lead));

    Series result(order + 1);
    result[0] = 1.0 / lead;
    for (int k = 1; k <= order; ++k) {
        double sum = 0.0;
        for (int i = 1; i <= k; ++i)
            sum += term(a, i) * result[k - i];
        result[k] = -sum / lead;
    }
    return result;
}

Series series_quotient(const Series& a, const Series& b, int order) {
    return series_product(a, series_reciprocal(b, order), order);
}

// ==== evaluation ==============================================================
std::complex<double> series_value(const Series& a, std::complex<double> x) {
    std::complex<double> value = 0.0;
    for (auto k = a.rbegin(); k != a.rend(); ++k)
        value = value * x + *k;
    return value;
}

}  // namespace sds
