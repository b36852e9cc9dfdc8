// ------------------------------------------------------------------------------
// series.hpp    truncated power series arithmetic
// ------------------------------------------------------------------------------
#pragma once

#include <complex>
#include <vector>

namespace sds {

// Coefficient k of x^k. Every result holds exactly order + 1 terms, missing
// input terms counting as zero.
using Series = std::vector<double>;

Series series_sum(const Series& a, const Series& b, int order);
Series series_scaled(const Series& a, double factor, int order);
Series series_product(const Series& a, const Series& b, int order);

// Throws sds::Error when the constant term is zero or not finite.
Series series_reciprocal(const Series& a, int order);
Series series_quotient(const Series& a, const Series& b, int order);

std::complex<double> series_value(const Series& a, std::complex<double> x);

}  // namespace sds
