// ------------------------------------------------------------------------------
// gp.cpp    Gaussian-process surrogate with Matern 5/2 kernel
// ------------------------------------------------------------------------------
#include "surrogate/gp.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <random>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/parallel.hpp"

namespace sds {
namespace {

using Eigen::Index;
using Eigen::MatrixXd;
using Eigen::VectorXd;

const double root_five = std::sqrt(5.0);
const double log_two_pi = std::log(2.0 * M_PI);

// ==== limits ==================================================================
constexpr double range_tolerance = 1e-9;

constexpr double length_scale_lower = 0.01;
constexpr double length_scale_upper = 10.0;
constexpr double signal_lower = 1e-3;
constexpr double signal_upper = 1e3;
constexpr double noise_lower = 1e-10;
constexpr double noise_upper = 1e-2;

constexpr int fit_subset_limit = 400;
constexpr int trial_starts_kept = 2;
constexpr int optimiser_iterations = 60;
constexpr int line_search_steps = 20;
constexpr double optimiser_step_limit = 2.0;
constexpr double optimiser_tolerance = 1e-4;

constexpr Index predict_chunk = 1024;
constexpr Index sample_point_limit = 6000;

constexpr Index feature_frequencies = 2048;
constexpr Index feature_chunk = 256;
constexpr double spectral_degrees = 5.0;

// Diagonal jitter relative to the signal variance, tried in this order.
constexpr std::array<double, 8> jitter_ladder = {0.0,  1e-10, 1e-9, 1e-8,
                                                  1e-7, 1e-6,  1e-5, 1e-4};

// ==== input checks ============================================================
void check_points(const MatrixXd& points, const std::string& where, const std::string& name) {
    if (points.rows() == 0 || points.cols() == 0)
        throw Error(where + ": " + name + " is empty");
    for (Index column = 0; column < points.cols(); ++column) {
        for (Index row = 0; row < points.rows(); ++row) {
            double value = points(row, column);
            std::string place = name + " row " + std::to_string(row) + " axis " +
                                std::to_string(column);
            if (!std::isfinite(value))
                throw Error(where + ": " + place + " is not a finite number");
            if (value < -range_tolerance || value > 1.0 + range_tolerance)
                throw Error(where + ": " + place + " is " + std::to_string(value) +
                            ", outside the normalised range [0, 1]");
        }
    }
}

void check_outputs(const MatrixXd& points, const VectorXd& values, const std::string& where) {
    if (values.size() != points.rows())
        throw Error(where + ": X has " + std::to_string(points.rows()) + " rows but y has " +
                    std::to_string(values.size()) + " values");
    for (Index row = 0; row < values.size(); ++row)
        if (!std::isfinite(values(row)))
            throw Error(where + ": y value " + std::to_string(row) + " is not a finite number");
}

void check_query(const MatrixXd& points, Index dims, const std::string& where) {
    if (points.cols() != dims)
        throw Error(where + ": Xs has " + std::to_string(points.cols()) +
                    " columns but the model has " + std::to_string(dims) + " axes");
    check_points(points, where, "Xs");
}

void check_hyper(const GpHyper& hyper, Index dims, const std::string& where) {
    if (hyper.length_scales.size() != dims)
        throw Error(where + ": " + std::to_string(hyper.length_scales.size()) +
                    " length scales given for " + std::to_string(dims) + " axes");
    for (Index axis = 0; axis < dims; ++axis)
        if (!(hyper.length_scales(axis) > 0.0) || !std::isfinite(hyper.length_scales(axis)))
            throw Error(where + ": length scale " + std::to_string(axis) + " must be positive");
    if (!(hyper.signal_variance > 0.0) || !std::isfinite(hyper.signal_variance))
        throw Error(where + ": signal variance must be positive");
    if (!(hyper.noise_variance >= 0.0) || !std::isfinite(hyper.noise_variance))
        throw Error(where + ": noise variance must not be negative");
}

// ==== kernel ==================================================================
MatrixXd scaled_columns(const MatrixXd& points, const VectorXd& length_scales) {
    MatrixXd scaled = points.transpose();
    for (Index axis = 0; axis < scaled.rows(); ++axis) scaled.row(axis) /= length_scales(axis);
    return scaled;
}

// Distances from one point to a run of columns, all divided by the length
// scales, into the head of distance.
template <typename Point>
void distances_to(const MatrixXd& scaled, Index first, Index count, const Point& point,
                  Eigen::ArrayXd& distance) {
    auto head = distance.head(count);
    head.setZero();
    for (Index axis = 0; axis < scaled.rows(); ++axis)
        head += (scaled.row(axis).segment(first, count).transpose().array() - point(axis)).square();
    head = head.sqrt();
}

// Matern 5/2 values of the head of distance, with the decay of each.
void matern_values(const Eigen::ArrayXd& distance, Index count, double signal, Eigen::ArrayXd& decay,
                   Eigen::ArrayXd& value) {
    auto head = distance.head(count);
    decay.head(count) = (-root_five * head).exp();
    value.head(count) = signal * (1.0 + root_five * head + 5.0 / 3.0 * head * head) * decay.head(count);
}

// Columns of left against columns of right, both already divided by the
// length scales.
MatrixXd cross_covariance(const MatrixXd& left, const MatrixXd& right, double signal) {
    Index count = left.cols();
    MatrixXd result(count, right.cols());
    Eigen::ArrayXd distance(count), decay(count), value(count);
    for (Index j = 0; j < right.cols(); ++j) {
        distances_to(left, 0, count, right.col(j), distance);
        matern_values(distance, count, signal, decay, value);
        result.col(j) = value.matrix();
    }
    return result;
}

MatrixXd self_covariance(const MatrixXd& scaled, double signal) {
    Index count = scaled.cols();
    MatrixXd result(count, count);
    Eigen::ArrayXd distance(count), decay(count), value(count);
    for (Index j = 0; j < count; ++j) {
        result(j, j) = signal;
        Index rest = count - j - 1;
        if (rest == 0) continue;
        distances_to(scaled, j + 1, rest, scaled.col(j), distance);
        matern_values(distance, rest, signal, decay, value);
        result.col(j).tail(rest) = value.head(rest).matrix();
        result.row(j).tail(rest) = value.head(rest).matrix().transpose();
    }
    return result;
}

// Tries the jitter ladder until the Cholesky factorisation succeeds.
bool factorise_with_jitter(const MatrixXd& covariance, double signal,
                           Eigen::LLT<MatrixXd>& factor, double& jitter) {
    for (double step : jitter_ladder) {
        jitter = step * signal;
        if (step == 0.0) {
            factor.compute(covariance);
        } else {
            MatrixXd shifted = covariance;
            shifted.diagonal().array() += jitter;
            factor.compute(shifted);
        }
        if (factor.info() == Eigen::Success) return true;
    }
    return false;
}

// Inverse of the lower triangle of a factor by column blocks. Each block is
// solved against the trailing triangle only, which takes a third of the work
// of a solve against the full identity. Above the diagonal blocks the result
// is left unset. Inversion by halves with matrix products is a little faster
// and as exact, but its rounding moved the fitted optimum enough to change a
// later sampling batch, so the solve is kept.
void invert_lower(const MatrixXd& factor, MatrixXd& inverse) {
    const Index block = 64;
    Index count = factor.rows();
    inverse.resize(count, count);
    for (Index first = 0; first < count; first += block) {
        Index width = std::min(block, count - first);
        Index rest = count - first;
        auto target = inverse.block(first, first, rest, width);
        target.setZero();
        target.topRows(width).setIdentity();
        factor.bottomRightCorner(rest, rest).triangularView<Eigen::Lower>().solveInPlace(target);
    }
}

// Adds scale * A'A to the lower triangle of product, A lower triangular.
// Each row block of A reaches only the columns up to its own end, so the
// update takes a third of the work of a full product.
void add_lower_gram(const MatrixXd& lower, double scale, MatrixXd& product) {
    const Index block = 32;
    Index count = lower.rows();
    for (Index first = 0; first < count; first += block) {
        Index width = std::min(block, count - first);
        Index end = first + width;
        product.topLeftCorner(end, end).selfadjointView<Eigen::Lower>().rankUpdate(
            lower.block(first, 0, width, end).transpose(), scale);
    }
}

// ==== random features =========================================================
// A prior draw is the sum of a w cos(v.x) + a w' sin(v.x) over the
// frequencies v, with standard normal w and w' and amplitudes a whose squares
// add up to the signal variance.
struct FourierPrior {
    MatrixXd frequencies;  // d x m, for inputs over the length scales
    MatrixXd weights;      // 2m x count, cosines above sines, amplitudes included
};

// The spectral density of the Matern 5/2 kernel over unit length scales is a
// Student-t of 5 degrees of freedom. A frequency of radius sqrt(5) tan(t) has
// the angle t in [0, pi/2) with density sin(t)^(d-1) cos(t)^4. The angles are
// stratified evenly over that range and each pair weighted by the density of
// its angle. Radii drawn from the density itself leave the few high
// frequencies, which carry the posterior spread near the training points, to
// chance. On 200 points in three axes the mean posterior variance of one seed
// then came out 0.72 to 1.24 times the exact one, and within 1 percent of it
// with the angles stratified.
FourierPrior draw_fourier_prior(Index dims, double signal, int count, std::mt19937_64& engine) {
    FourierPrior prior;
    std::normal_distribution<double> normal(0.0, 1.0);
    std::uniform_real_distribution<double> uniform(0.0, 1.0);

    // frequencies and the share of each in the signal variance
    const double stratum = 0.5 * M_PI / static_cast<double>(feature_frequencies);
    prior.frequencies.resize(dims, feature_frequencies);
    VectorXd share(feature_frequencies);
    VectorXd direction(dims);
    for (Index j = 0; j < feature_frequencies; ++j) {
        do {
            for (Index axis = 0; axis < dims; ++axis) direction(axis) = normal(engine);
        } while (!(direction.norm() > 0.0));
        double angle = (static_cast<double>(j) + uniform(engine)) * stratum;
        double radius = std::sqrt(spectral_degrees) * std::tan(angle);
        prior.frequencies.col(j) = radius / direction.norm() * direction;
        share(j) = std::pow(std::sin(angle), static_cast<double>(dims - 1)) * std::pow(std::cos(angle), 4.0);
    }
    VectorXd amplitude = (signal * share / share.sum()).cwiseSqrt();

    prior.weights.resize(2 * feature_frequencies, count);
    for (Index column = 0; column < count; ++column)
        for (Index row = 0; row < prior.weights.rows(); ++row)
            prior.weights(row, column) = amplitude(row % feature_frequencies) * normal(engine);
    return prior;
}

// Prior values at the columns of scaled, one row per point, a block of
// points at a time.
MatrixXd prior_values(const FourierPrior& prior, const MatrixXd& scaled) {
    Index count = scaled.cols();
    Index frequencies = prior.frequencies.cols();
    MatrixXd values(count, prior.weights.cols());
    MatrixXd phase(frequencies, feature_chunk);
    MatrixXd features(2 * frequencies, feature_chunk);
    for (Index first = 0; first < count; first += feature_chunk) {
        Index width = std::min(feature_chunk, count - first);
        phase.leftCols(width).noalias() = prior.frequencies.transpose() * scaled.middleCols(first, width);
        features.topLeftCorner(frequencies, width) = phase.leftCols(width).array().cos().matrix();
        features.bottomLeftCorner(frequencies, width) = phase.leftCols(width).array().sin().matrix();
        values.middleRows(first, width).noalias() =
            features.leftCols(width).transpose() * prior.weights;
    }
    return values;
}

// ==== likelihood ==============================================================
// Terms of the likelihood at one parameter point. The matrices keep their
// storage from one evaluation to the next.
struct Likelihood {
    double value = -std::numeric_limits<double>::infinity();
    bool valid = false;
    double signal = 0.0;
    double noise = 0.0;
    MatrixXd scaled;
    MatrixXd covariance;  // factor on and below the diagonal, signal part above
    MatrixXd radial;      // below the diagonal, with keep_pairs
    MatrixXd inverse;     // work matrix of the gradient
    VectorXd alpha;
};

// Parameters are the log length scales, log signal and log noise variance.
// keep_pairs holds on to the pair terms that likelihood_gradient() needs.
void evaluate_likelihood(const MatrixXd& points, const VectorXd& values, const VectorXd& parameters,
                         bool keep_pairs, Likelihood& result) {
    Index dims = points.cols();
    Index count = points.rows();
    VectorXd length_scales = parameters.head(dims).array().exp();
    result.value = -std::numeric_limits<double>::infinity();
    result.valid = false;
    result.signal = std::exp(parameters(dims));
    result.noise = std::exp(parameters(dims + 1));
    const double signal = result.signal;

    // Covariance of every pair, a column at a time so the decays are taken
    // together. The signal part is kept above the diagonal for the jitter
    // retries and the gradient.
    result.scaled = scaled_columns(points, length_scales);
    const MatrixXd& scaled = result.scaled;
    MatrixXd& covariance = result.covariance;
    covariance.resize(count, count);
    if (keep_pairs) result.radial.resize(count, count);
    Eigen::ArrayXd distance(count), decay(count), value(count);
    for (Index j = 0; j + 1 < count; ++j) {
        Index rest = count - j - 1;
        distances_to(scaled, j + 1, rest, scaled.col(j), distance);
        matern_values(distance, rest, signal, decay, value);
        covariance.col(j).tail(rest) = value.head(rest).matrix();
        covariance.row(j).tail(rest) = value.head(rest).matrix().transpose();
        if (keep_pairs)
            result.radial.col(j).tail(rest) =
                signal * 5.0 / 3.0 * (1.0 + root_five * distance.head(rest)) * decay.head(rest);
    }

    // factor in place, restoring the lower triangle before each retry
    bool factored = false;
    for (double step : jitter_ladder) {
        double diagonal = signal + result.noise;
        if (step != 0.0) diagonal += step * signal;
        covariance.diagonal().setConstant(diagonal);
        if (step != 0.0)
            for (Index j = 0; j + 1 < count; ++j)
                covariance.col(j).tail(count - j - 1) = covariance.row(j).tail(count - j - 1).transpose();
        Eigen::LLT<Eigen::Ref<MatrixXd>> factor(covariance);
        if (factor.info() != Eigen::Success) continue;
        result.alpha = factor.solve(values);
        factored = true;
        break;
    }
    if (!factored) return;

    double log_determinant = 2.0 * covariance.diagonal().array().log().sum();
    result.value = -0.5 * values.dot(result.alpha) - 0.5 * log_determinant -
                   0.5 * static_cast<double>(count) * log_two_pi;
    result.valid = std::isfinite(result.value);
}

// Gradient of a valid likelihood evaluated with keep_pairs. The weight
// matrix alpha alpha' - inverse(K) replaces the factor in the lower triangle,
// so the terms are spent.
VectorXd likelihood_gradient(Likelihood& likelihood) {
    const MatrixXd& scaled = likelihood.scaled;
    const VectorXd& alpha = likelihood.alpha;
    MatrixXd& weight = likelihood.covariance;        // on and below the diagonal
    const MatrixXd& kernel = likelihood.covariance;  // above it
    const double signal = likelihood.signal;
    Index dims = scaled.rows();
    Index count = scaled.cols();

    // inverse(K) = inverse(L)' inverse(L), lower triangle only
    invert_lower(likelihood.covariance, likelihood.inverse);
    for (Index j = 0; j < count; ++j)
        weight.col(j).tail(count - j) = alpha(j) * alpha.tail(count - j);
    add_lower_gram(likelihood.inverse, -1.0, weight);

    // trace(weight * dK) over the pairs, with the kernel value above the
    // diagonal and the radial term below it
    VectorXd gradient = VectorXd::Zero(dims + 2);
    double trace = 0.0;
    for (Index j = 0; j < count; ++j) {
        trace += weight(j, j);
        gradient(dims) += weight(j, j) * signal;
        for (Index i = j + 1; i < count; ++i) {
            double pair_weight = 2.0 * weight(i, j);
            gradient(dims) += pair_weight * kernel(j, i);
            double radial = pair_weight * likelihood.radial(i, j);
            for (Index axis = 0; axis < dims; ++axis) {
                double difference = scaled(axis, i) - scaled(axis, j);
                gradient(axis) += radial * difference * difference;
            }
        }
    }
    gradient(dims + 1) = likelihood.noise * trace;
    return 0.5 * gradient;
}

// ==== optimiser ===============================================================
struct Box {
    VectorXd lower;
    VectorXd upper;

    VectorXd clamp(const VectorXd& point) const { return point.cwiseMax(lower).cwiseMin(upper); }

    // Marks the parameters held at a bound by a gradient pointing outwards.
    std::vector<bool> held(const VectorXd& point, const VectorXd& gradient) const {
        std::vector<bool> result(static_cast<std::size_t>(point.size()));
        for (Index i = 0; i < point.size(); ++i)
            result[i] = (point(i) <= lower(i) && gradient(i) > 0.0) ||
                        (point(i) >= upper(i) && gradient(i) < 0.0);
        return result;
    }
};

// The gradient is taken only where the line search keeps the cost, because
// a rejected step needs no gradient.
struct Objective {
    const MatrixXd& points;
    const VectorXd& values;

    // Negative log likelihood, with the terms of its gradient.
    bool cost(const VectorXd& parameters, double& cost, Likelihood& terms) const {
        evaluate_likelihood(points, values, parameters, true, terms);
        if (!terms.valid) return false;
        cost = -terms.value;
        return true;
    }

    // Its gradient in the log parameters, from terms that are spent.
    bool gradient(Likelihood& terms, VectorXd& gradient) const {
        gradient = -likelihood_gradient(terms);
        return gradient.allFinite();
    }
};

// Projected BFGS with a backtracking Armijo search. Parameters held at a bound
// drop out of the step, so the noise variance reaches its floor at once
// instead of creeping towards it. The search stops at the iteration limit or
// after two steps in a row that gain less than the tolerance (in nats).
// The terms of the start come from the ranking of the starts, evaluated with
// keep_pairs, and are used again here.
VectorXd minimise(const Objective& objective, const Box& box, const VectorXd& start,
                  Likelihood terms, double& best_cost) {
    VectorXd position = box.clamp(start);
    VectorXd gradient;
    double cost = -terms.value;
    bool ready = terms.valid;
    if (position != start) ready = objective.cost(position, cost, terms);
    if (!ready || !objective.gradient(terms, gradient)) {
        best_cost = std::numeric_limits<double>::infinity();
        return position;
    }

    Index size = position.size();
    MatrixXd inverse_hessian = MatrixXd::Identity(size, size);
    bool scaled = false;
    int small_steps = 0;
    for (int iteration = 0; iteration < optimiser_iterations; ++iteration) {

        // search direction over the free parameters
        std::vector<bool> held = box.held(position, gradient);
        VectorXd free_gradient = gradient;
        for (Index i = 0; i < size; ++i) {
            if (!held[i]) continue;
            free_gradient(i) = 0.0;
            inverse_hessian.row(i).setZero();
            inverse_hessian.col(i).setZero();
            inverse_hessian(i, i) = 1.0;
        }
        if (free_gradient.lpNorm<Eigen::Infinity>() < 1e-8) break;

        VectorXd direction = -inverse_hessian * free_gradient;
        for (Index i = 0; i < size; ++i)
            if (held[i]) direction(i) = 0.0;
        if (direction.dot(free_gradient) >= 0.0) {
            inverse_hessian.setIdentity();
            scaled = false;
            direction = -free_gradient;
        }
        double longest = direction.lpNorm<Eigen::Infinity>();
        if (longest > optimiser_step_limit) direction *= optimiser_step_limit / longest;

        // backtracking line search
        double step = 1.0;
        bool accepted = false;
        VectorXd next_position;
        VectorXd next_gradient;
        double next_cost = 0.0;
        for (int trial = 0; trial < line_search_steps; ++trial) {
            next_position = box.clamp(position + step * direction);
            double predicted = gradient.dot(next_position - position);
            if (predicted < 0.0 && objective.cost(next_position, next_cost, terms) &&
                next_cost <= cost + 1e-4 * predicted && objective.gradient(terms, next_gradient)) {
                accepted = true;
                break;
            }
            step *= 0.5;
        }
        if (!accepted) break;

        // inverse Hessian update
        VectorXd shift = next_position - position;
        VectorXd change = next_gradient - gradient;
        for (Index i = 0; i < size; ++i)
            if (held[i]) change(i) = 0.0;
        double curvature = shift.dot(change);
        if (curvature > 1e-12 * shift.norm() * change.norm()) {
            if (!scaled) {
                inverse_hessian *= curvature / change.squaredNorm();
                scaled = true;
            }
            double rho = 1.0 / curvature;
            MatrixXd left = MatrixXd::Identity(size, size) - rho * shift * change.transpose();
            inverse_hessian = left * inverse_hessian * left.transpose() +
                              rho * shift * shift.transpose();
        }

        double decrease = cost - next_cost;
        position = next_position;
        gradient = next_gradient;
        cost = next_cost;
        small_steps = decrease < optimiser_tolerance ? small_steps + 1 : 0;
        if (small_steps == 2) break;
    }
    best_cost = cost;
    return position;
}

// ==== starting points =========================================================
// Length scale, signal variance and noise variance of each trial start. The
// likelihood is evaluated at every one and the best are refined.
struct Start {
    double length_scale;
    double signal;
    double noise;
};

constexpr std::array<Start, 8> trial_starts = {{
    {0.05, 1.0, 1e-6},
    {0.1, 1.0, 1e-6},
    {0.2, 1.0, 1e-4},
    {0.3, 1.0, 1e-8},
    {0.5, 1.0, 1e-6},
    {1.0, 1.0, 1e-6},
    {2.0, 3.0, 1e-8},
    {0.2, 0.3, 1e-3},
}};

// Every k-th point, with k = n / limit, so the local density of the design
// carries over into the subset.
std::vector<Index> fit_subset(Index count) {
    std::vector<Index> rows;
    Index kept = std::min<Index>(count, fit_subset_limit);
    for (Index i = 0; i < kept; ++i) rows.push_back(i * count / kept);
    return rows;
}

}  // namespace

// ==== likelihood entry ========================================================
double gp_log_likelihood(const MatrixXd& X, const VectorXd& y, const GpHyper& hyper,
                         VectorXd* gradient) {
    const std::string where = "gp likelihood";
    check_points(X, where, "X");
    check_outputs(X, y, where);
    check_hyper(hyper, X.cols(), where);
    if (!(hyper.noise_variance > 0.0)) throw Error(where + ": noise variance must be positive");

    Index dims = X.cols();
    VectorXd parameters(dims + 2);
    parameters.head(dims) = hyper.length_scales.array().log();
    parameters(dims) = std::log(hyper.signal_variance);
    parameters(dims + 1) = std::log(hyper.noise_variance);

    Likelihood likelihood;
    evaluate_likelihood(X, y, parameters, gradient != nullptr, likelihood);
    if (!likelihood.valid)
        throw Error(where + ": covariance is not positive definite even with jitter");
    if (gradient) *gradient = likelihood_gradient(likelihood);
    return likelihood.value;
}

// ==== prior draws =============================================================
MatrixXd gp_prior_sample(const MatrixXd& X, const GpHyper& hyper, int count, unsigned seed) {
    const std::string where = "gp prior sample";
    check_points(X, where, "X");
    check_hyper(hyper, X.cols(), where);
    if (count < 1) throw Error(where + ": sample count must be at least 1");

    std::mt19937_64 engine(seed);
    FourierPrior prior = draw_fourier_prior(X.cols(), hyper.signal_variance, count, engine);
    return prior_values(prior, scaled_columns(X, hyper.length_scales));
}

// ==== fitting =================================================================
void GaussianProcess::fit(const MatrixXd& X, const VectorXd& y) {
    const std::string where = "gp fit";
    check_points(X, where, "X");
    check_outputs(X, y, where);
    Index dims = X.cols();

    // standardised outputs
    double offset = y.mean();
    double spread = std::sqrt((y.array() - offset).square().mean());
    if (!(spread > 0.0)) spread = 1.0;
    VectorXd standard = (y.array() - offset) / spread;

    // subset for the hyperparameters
    std::vector<Index> rows = fit_subset(X.rows());
    MatrixXd subset_points(static_cast<Index>(rows.size()), dims);
    VectorXd subset_values(static_cast<Index>(rows.size()));
    for (Index i = 0; i < subset_points.rows(); ++i) {
        subset_points.row(i) = X.row(rows[i]);
        subset_values(i) = standard(rows[i]);
    }

    Box box;
    box.lower.resize(dims + 2);
    box.upper.resize(dims + 2);
    box.lower.head(dims).setConstant(std::log(length_scale_lower));
    box.upper.head(dims).setConstant(std::log(length_scale_upper));
    box.lower(dims) = std::log(signal_lower);
    box.upper(dims) = std::log(signal_upper);
    box.lower(dims + 1) = std::log(noise_lower);
    box.upper(dims + 1) = std::log(noise_upper);

    // Rank the trial starts by likelihood, the earlier start first among
    // equals. The terms of the best are kept for their refinement.
    struct Ranked {
        double cost;
        VectorXd parameters;
        Likelihood terms;
    };
    std::vector<Ranked> ranked;
    Likelihood terms;
    for (const Start& start : trial_starts) {
        VectorXd parameters(dims + 2);
        parameters.head(dims).setConstant(std::log(start.length_scale));
        parameters(dims) = std::log(start.signal);
        parameters(dims + 1) = std::log(start.noise);
        evaluate_likelihood(subset_points, subset_values, parameters, true, terms);
        if (!terms.valid) continue;
        double cost = -terms.value;
        auto place = std::upper_bound(ranked.begin(), ranked.end(), cost,
                                      [](double value, const Ranked& entry) { return value < entry.cost; });
        if (place - ranked.begin() >= trial_starts_kept) continue;
        ranked.insert(place, Ranked{cost, parameters, std::move(terms)});
        if (static_cast<int>(ranked.size()) > trial_starts_kept) {
            terms = std::move(ranked.back().terms);
            ranked.pop_back();
        }
    }
    if (ranked.empty())
        throw Error(where + ": covariance is not positive definite at any starting point");

    // refine the best starts
    Objective objective{subset_points, subset_values};
    double best_cost = std::numeric_limits<double>::infinity();
    VectorXd best_parameters = ranked.front().parameters;
    // Each start is refined on a thread of its own; the best is still picked
    // in rank order, so the result does not depend on the threads.
    int refined = static_cast<int>(ranked.size());
    std::vector<double> costs(refined, 0.0);
    std::vector<VectorXd> refined_parameters(refined);
    std::vector<ParallelJob> jobs;
    for (int i = 0; i < refined; ++i)
        jobs.push_back([&, i] {
            refined_parameters[i] = minimise(objective, box, ranked[i].parameters,
                                             std::move(ranked[i].terms), costs[i]);
        });
    run_together(jobs);
    for (int i = 0; i < refined; ++i) {
        if (costs[i] < best_cost) {
            best_cost = costs[i];
            best_parameters = refined_parameters[i];
        }
    }

    // exp(log(bound)) can land one ulp outside the bound
    GpHyper hyper;
    VectorXd length_scales = best_parameters.head(dims).array().exp();
    hyper.length_scales = length_scales.cwiseMax(length_scale_lower).cwiseMin(length_scale_upper);
    hyper.signal_variance = std::clamp(std::exp(best_parameters(dims)), signal_lower, signal_upper);
    hyper.noise_variance =
        std::clamp(std::exp(best_parameters(dims + 1)), noise_lower, noise_upper);
    factorise(X, y, hyper);
}

void GaussianProcess::fit_fixed(const MatrixXd& X, const VectorXd& y, const GpHyper& hyper) {
    const std::string where = "gp fit";
    check_points(X, where, "X");
    check_outputs(X, y, where);
    check_hyper(hyper, X.cols(), where);
    factorise(X, y, hyper);
}

void GaussianProcess::factorise(const MatrixXd& X, const VectorXd& y, const GpHyper& hyper) {
    fitted_ = false;
    offset_ = y.mean();
    scale_ = std::sqrt((y.array() - offset_).square().mean());
    if (!(scale_ > 0.0)) scale_ = 1.0;
    VectorXd standard = (y.array() - offset_) / scale_;

    hyper_ = hyper;
    points_ = scaled_columns(X, hyper.length_scales);
    MatrixXd covariance = self_covariance(points_, hyper.signal_variance);
    covariance.diagonal().array() += hyper.noise_variance;
    if (!factorise_with_jitter(covariance, hyper.signal_variance, factor_, jitter_))
        throw Error("gp fit: covariance is not positive definite even with a jitter of " +
                    std::to_string(jitter_ladder.back()) + " times the signal variance");
    alpha_ = factor_.solve(standard);

    double log_determinant = 2.0 * factor_.matrixLLT().diagonal().array().log().sum();
    hyper_.log_likelihood = -0.5 * standard.dot(alpha_) - 0.5 * log_determinant -
                            0.5 * static_cast<double>(X.rows()) * log_two_pi;
    fitted_ = true;
}

// ==== prediction ==============================================================
void GaussianProcess::predict(const MatrixXd& Xs, VectorXd& mean, VectorXd* sd) const {
    const std::string where = "gp predict";
    if (!fitted_) throw Error(where + ": the model has not been fitted");
    check_query(Xs, dims(), where);

    MatrixXd scaled = scaled_columns(Xs, hyper_.length_scales);
    Index count = scaled.cols();
    mean.resize(count);
    if (sd) sd->resize(count);

    for (Index first = 0; first < count; first += predict_chunk) {
        Index width = std::min(predict_chunk, count - first);
        MatrixXd cross = cross_covariance(points_, scaled.middleCols(first, width),
                                          hyper_.signal_variance);
        mean.segment(first, width) =
            (offset_ + scale_ * (cross.transpose() * alpha_).array()).matrix();
        if (sd) {
            factor_.matrixL().solveInPlace(cross);
            VectorXd variance = hyper_.signal_variance - cross.colwise().squaredNorm().array();
            sd->segment(first, width) = scale_ * variance.array().max(0.0).sqrt();
        }
    }
}

// ==== sampling ================================================================
GaussianProcess::SampleRoute GaussianProcess::sample_route(Index points) {
    return points > sample_point_limit ? SampleRoute::pathwise : SampleRoute::joint;
}

MatrixXd GaussianProcess::sample(const MatrixXd& Xs, int count, unsigned seed) const {
    const std::string where = "gp sample";
    if (!fitted_) throw Error(where + ": the model has not been fitted");
    check_query(Xs, dims(), where);
    if (count < 1) throw Error(where + ": sample count must be at least 1");
    if (sample_route(Xs.rows()) == SampleRoute::pathwise) return sample_pathwise(Xs, count, seed);

    // posterior mean and covariance
    MatrixXd scaled = scaled_columns(Xs, hyper_.length_scales);
    MatrixXd cross = cross_covariance(points_, scaled, hyper_.signal_variance);
    VectorXd mean = cross.transpose() * alpha_;
    factor_.matrixL().solveInPlace(cross);
    MatrixXd covariance = self_covariance(scaled, hyper_.signal_variance);
    covariance.noalias() -= cross.transpose() * cross;

    // The posterior covariance is numerically singular near training points
    // and between close sample points, so its factor always carries at least
    // 1e-10 of the signal variance on the diagonal.
    Eigen::LLT<MatrixXd> factor;
    bool factored = false;
    for (std::size_t step = 1; step < jitter_ladder.size() && !factored; ++step) {
        MatrixXd shifted = covariance;
        shifted.diagonal().array() += jitter_ladder[step] * hyper_.signal_variance;
        factor.compute(shifted);
        factored = factor.info() == Eigen::Success;
    }
    if (!factored)
        throw Error(where + ": posterior covariance is not positive definite even with jitter");

    // draws, one sample after the other
    std::mt19937_64 engine(seed);
    std::normal_distribution<double> normal(0.0, 1.0);
    MatrixXd draws(Xs.rows(), count);
    for (Index column = 0; column < count; ++column)
        for (Index row = 0; row < draws.rows(); ++row) draws(row, column) = normal(engine);

    MatrixXd samples = factor.matrixL() * draws;
    samples.colwise() += mean;
    return (offset_ + scale_ * samples.array()).matrix();
}

MatrixXd GaussianProcess::sample_pathwise(const MatrixXd& Xs, int count, unsigned seed) const {
    const std::string where = "gp sample";
    if (!fitted_) throw Error(where + ": the model has not been fitted");
    check_query(Xs, dims(), where);
    if (count < 1) throw Error(where + ": sample count must be at least 1");

    std::mt19937_64 engine(seed);
    FourierPrior prior = draw_fourier_prior(dims(), hyper_.signal_variance, count, engine);

    // Each prior draw at the training points gets noise of the factored
    // diagonal, jitter included, so that its values have the covariance
    // that the factor inverts.
    MatrixXd residual = prior_values(prior, points_);
    std::normal_distribution<double> normal(0.0, 1.0);
    const double noise_sd = std::sqrt(hyper_.noise_variance + jitter_);
    for (Index column = 0; column < count; ++column)
        for (Index row = 0; row < residual.rows(); ++row) residual(row, column) += noise_sd * normal(engine);

    // weights of the training kernel columns, the mean's included
    MatrixXd update = -factor_.solve(residual);
    update.colwise() += alpha_;

    // prior draw plus update, a block of query points at a time
    MatrixXd scaled = scaled_columns(Xs, hyper_.length_scales);
    MatrixXd samples = prior_values(prior, scaled);
    for (Index first = 0; first < scaled.cols(); first += predict_chunk) {
        Index width = std::min(predict_chunk, scaled.cols() - first);
        MatrixXd cross = cross_covariance(points_, scaled.middleCols(first, width), hyper_.signal_variance);
        samples.middleRows(first, width).noalias() += cross.transpose() * update;
    }
    return (offset_ + scale_ * samples.array()).matrix();
}

}  // namespace sds
