// ------------------------------------------------------------------------------
// test_surrogate_gp.cpp    Gaussian-process fit, prediction and sampling
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include <Eigen/Dense>

#include "common/error.hpp"
#include "surrogate/design.hpp"
#include "surrogate/gp.hpp"

namespace {

using Eigen::MatrixXd;
using Eigen::VectorXd;

// ==== test surfaces ===========================================================
// Smooth step in x with a knee along a slanted line in y, 0.02 wide.
double knee_surface(double x, double y) {
    const double width = 0.02;
    return std::tanh(8.0 * (x - 0.4)) * (1.0 + y) +
           2.0 * width * std::log1p(std::exp((y - 0.3 - 0.4 * x) / width));
}

VectorXd knee_values(const MatrixXd& points) {
    VectorXd values(points.rows());
    for (Eigen::Index i = 0; i < points.rows(); ++i)
        values(i) = knee_surface(points(i, 0), points(i, 1));
    return values;
}

double matern(double distance, double length_scale, double signal) {
    double r = std::sqrt(5.0) * distance / length_scale;
    return signal * (1.0 + r + r * r / 3.0) * std::exp(-r);
}

double population_sd(const VectorXd& values) {
    return std::sqrt((values.array() - values.mean()).square().mean());
}

sds::GpHyper make_hyper(std::initializer_list<double> length_scales, double signal,
                        double noise) {
    sds::GpHyper hyper;
    hyper.length_scales.resize(static_cast<Eigen::Index>(length_scales.size()));
    Eigen::Index axis = 0;
    for (double value : length_scales) hyper.length_scales(axis++) = value;
    hyper.signal_variance = signal;
    hyper.noise_variance = noise;
    return hyper;
}

// Three training points on one axis with the model of the 1-D tests.
struct LineCase {
    MatrixXd points = (MatrixXd(3, 1) << 0.1, 0.5, 0.8).finished();
    VectorXd values = (VectorXd(3) << 1.0, -0.5, 2.0).finished();
    sds::GpHyper hyper = make_hyper({0.4}, 1.2, 1e-3);
};

}  // namespace

// ==== accuracy ================================================================
// Measured on this build: worst error 0.018 and RMS 0.0018 on a surface that
// spans 4.06, with 97.6 % of the 500 unseen errors within 2 sd.
TEST(SurrogateGp, FitsKneeSurface) {
    MatrixXd training = sds::space_filling(2, 300, 11);
    MatrixXd unseen = sds::space_filling(2, 500, 23);
    sds::GaussianProcess model;
    model.fit(training, knee_values(training));

    VectorXd mean;
    VectorXd sd;
    model.predict(unseen, mean, &sd);
    VectorXd error = (mean - knee_values(unseen)).cwiseAbs();
    double covered = (error.array() <= 2.0 * sd.array()).cast<double>().mean();
    double rms = std::sqrt(error.squaredNorm() / error.size());

    EXPECT_LT(error.maxCoeff(), 0.03);
    EXPECT_LT(rms, 0.003);
    EXPECT_GE(covered, 0.90);
}

TEST(SurrogateGp, RepeatsExactly) {
    MatrixXd training = sds::space_filling(2, 120, 5);
    VectorXd values = knee_values(training);
    MatrixXd unseen = sds::space_filling(2, 50, 9);

    sds::GaussianProcess first;
    sds::GaussianProcess second;
    first.fit(training, values);
    second.fit(training, values);

    ASSERT_EQ(first.hyper().length_scales.size(), 2);
    for (int axis = 0; axis < 2; ++axis)
        EXPECT_EQ(first.hyper().length_scales(axis), second.hyper().length_scales(axis));
    EXPECT_EQ(first.hyper().signal_variance, second.hyper().signal_variance);
    EXPECT_EQ(first.hyper().noise_variance, second.hyper().noise_variance);
    EXPECT_EQ(first.hyper().log_likelihood, second.hyper().log_likelihood);

    VectorXd mean_first;
    VectorXd mean_second;
    VectorXd sd_first;
    VectorXd sd_second;
    first.predict(unseen, mean_first, &sd_first);
    second.predict(unseen, mean_second, &sd_second);
    for (Eigen::Index i = 0; i < unseen.rows(); ++i) {
        EXPECT_EQ(mean_first(i), mean_second(i));
        EXPECT_EQ(sd_first(i), sd_second(i));
    }
}

TEST(SurrogateGp, FittedHyperparametersStayInBounds) {
    MatrixXd training = sds::space_filling(2, 80, 3);
    VectorXd values = training.col(0).array().sin();  // flat along the second axis
    sds::GaussianProcess model;
    model.fit(training, values);

    const sds::GpHyper& hyper = model.hyper();
    for (int axis = 0; axis < 2; ++axis) {
        EXPECT_GE(hyper.length_scales(axis), 0.01);
        EXPECT_LE(hyper.length_scales(axis), 10.0);
    }
    EXPECT_GT(hyper.length_scales(1), hyper.length_scales(0));
    EXPECT_GE(hyper.noise_variance, 1e-10);
    EXPECT_LE(hyper.noise_variance, 1e-2);
    EXPECT_TRUE(std::isfinite(hyper.log_likelihood));
}

// One point past the 400-point limit, so the hyperparameters come from a
// subset while every point enters the final factorisation.
TEST(SurrogateGp, FitsBeyondSubsetLimit) {
    MatrixXd training = sds::space_filling(2, 401, 13);
    VectorXd values = knee_values(training);
    sds::GaussianProcess model;
    model.fit(training, values);
    ASSERT_EQ(model.size(), 401);

    VectorXd mean;
    model.predict(training, mean);
    EXPECT_LT((mean - values).cwiseAbs().maxCoeff(), 1e-3);

    MatrixXd unseen = sds::space_filling(2, 500, 23);
    model.predict(unseen, mean);
    EXPECT_LT((mean - knee_values(unseen)).cwiseAbs().maxCoeff(), 0.03);
}

TEST(SurrogateGp, HandlesConstantOutputs) {
    MatrixXd training = sds::space_filling(2, 30, 2);
    VectorXd values = VectorXd::Constant(30, 0.75);
    sds::GaussianProcess model;
    model.fit(training, values);

    VectorXd mean;
    model.predict(sds::space_filling(2, 10, 3), mean);
    for (Eigen::Index i = 0; i < mean.size(); ++i) EXPECT_DOUBLE_EQ(mean(i), 0.75);
}

TEST(SurrogateGp, JitterRescuesDuplicatePoints) {
    MatrixXd training(4, 1);
    training << 0.2, 0.2, 0.6, 0.9;
    VectorXd values = (VectorXd(4) << 1.0, 1.0, 0.0, 2.0).finished();
    sds::GaussianProcess model;
    model.fit_fixed(training, values, make_hyper({0.3}, 1.0, 0.0));
    EXPECT_GT(model.jitter(), 0.0);
    EXPECT_LE(model.jitter(), 1e-4);

    VectorXd mean;
    model.predict(training, mean);
    EXPECT_NEAR(mean(0), 1.0, 1e-4);
    EXPECT_NEAR(mean(3), 2.0, 1e-4);
}

// ==== interpolation ===========================================================
TEST(SurrogateGp, InterpolatesWithTinyNugget) {
    MatrixXd training = 0.3 * sds::space_filling(2, 40, 17).array();
    VectorXd values = knee_values(training);
    sds::GaussianProcess model;
    model.fit_fixed(training, values, make_hyper({0.3, 0.3}, 1.0, 1e-10));
    double prior_sd = population_sd(values);

    VectorXd mean;
    VectorXd sd;
    model.predict(training, mean, &sd);
    double largest = values.cwiseAbs().maxCoeff();
    for (Eigen::Index i = 0; i < training.rows(); ++i) {
        EXPECT_NEAR(mean(i), values(i), 1e-6 * largest) << "point " << i;
        EXPECT_LT(sd(i), 1e-3 * prior_sd) << "point " << i;
    }

    // far corner, away from the data in [0, 0.3]^2
    MatrixXd far = (MatrixXd(1, 2) << 1.0, 1.0).finished();
    model.predict(far, mean, &sd);
    EXPECT_GT(sd(0), 0.99 * prior_sd);
    EXPECT_LE(sd(0), prior_sd * (1.0 + 1e-12));
}

TEST(SurrogateGp, SpreadRisesWithDistance) {
    MatrixXd training = 0.3 * sds::space_filling(2, 40, 17).array();
    sds::GaussianProcess model;
    model.fit_fixed(training, knee_values(training), make_hyper({0.3, 0.3}, 1.0, 1e-8));

    MatrixXd line(5, 2);
    line << 0.35, 0.35, 0.5, 0.5, 0.65, 0.65, 0.8, 0.8, 1.0, 1.0;
    VectorXd mean;
    VectorXd sd;
    model.predict(line, mean, &sd);
    for (int i = 1; i < 5; ++i) EXPECT_GT(sd(i), sd(i - 1)) << "step " << i;
}

// ==== likelihood gradient =====================================================
// 70 points, so the inverse of the factor is taken by halves and its Gram
// product in more than one block.
TEST(SurrogateGp, LikelihoodGradientMatchesDifferences) {
    MatrixXd points = sds::space_filling(2, 70, 7);
    VectorXd values = knee_values(points);
    values = (values.array() - values.mean()) / population_sd(values);
    sds::GpHyper hyper = make_hyper({0.3, 0.6}, 1.3, 1e-3);

    VectorXd gradient;
    sds::gp_log_likelihood(points, values, hyper, &gradient);
    ASSERT_EQ(gradient.size(), 4);

    const double step = 1e-4;
    for (int k = 0; k < 4; ++k) {
        auto shifted = [&](double sign) {
            sds::GpHyper moved = hyper;
            double factor = std::exp(sign * step);
            if (k < 2) moved.length_scales(k) *= factor;
            if (k == 2) moved.signal_variance *= factor;
            if (k == 3) moved.noise_variance *= factor;
            return sds::gp_log_likelihood(points, values, moved);
        };
        double difference = (shifted(1.0) - shifted(-1.0)) / (2.0 * step);
        EXPECT_NEAR(gradient(k), difference, 1e-7 * std::max(1.0, std::abs(difference)))
            << "parameter " << k;
    }
}

namespace {

// The gradient as the dense formula gives it, 0.5 trace((alpha alpha' -
// inverse(K)) dK), with the inverse from an LU decomposition. In long double
// it is the reference for ill-conditioned cases.
template <typename Scalar>
Eigen::Matrix<Scalar, Eigen::Dynamic, 1> plain_gradient(const MatrixXd& points, const VectorXd& values,
                                                       const sds::GpHyper& hyper) {
    using Matrix = Eigen::Matrix<Scalar, Eigen::Dynamic, Eigen::Dynamic>;
    using Vector = Eigen::Matrix<Scalar, Eigen::Dynamic, 1>;
    const Eigen::Index count = points.rows();
    const Eigen::Index dims = points.cols();
    const Scalar signal = hyper.signal_variance;
    const Scalar noise = hyper.noise_variance;
    Matrix covariance(count, count);
    std::vector<Matrix> derivatives(dims + 2, Matrix::Zero(count, count));
    Vector scaled(dims);
    for (Eigen::Index i = 0; i < count; ++i) {
        for (Eigen::Index j = 0; j < count; ++j) {
            for (Eigen::Index axis = 0; axis < dims; ++axis)
                scaled(axis) = (Scalar(points(i, axis)) - Scalar(points(j, axis))) / Scalar(hyper.length_scales(axis));
            Scalar r = std::sqrt(Scalar(5)) * scaled.norm();
            Scalar decay = std::exp(-r);
            covariance(i, j) = signal * (1 + r + r * r / 3) * decay;
            for (Eigen::Index axis = 0; axis < dims; ++axis)
                derivatives[axis](i, j) = signal * 5 / 3 * (1 + r) * decay * scaled(axis) * scaled(axis);
            derivatives[dims](i, j) = covariance(i, j);
        }
    }
    derivatives[dims + 1] = noise * Matrix::Identity(count, count);
    covariance += noise * Matrix::Identity(count, count);

    Matrix inverse = covariance.inverse();
    Vector alpha = inverse * values.cast<Scalar>();
    Matrix weight = alpha * alpha.transpose() - inverse;
    Vector gradient(dims + 2);
    for (Eigen::Index k = 0; k < dims + 2; ++k) gradient(k) = (weight * derivatives[k]).trace() / 2;
    return gradient;
}

}  // namespace

// Small cases below and above the block sizes of the inverse (32) and in two
// and three axes.
TEST(SurrogateGp, LikelihoodGradientEqualsPlainFormula) {
    struct Case {
        int dims;
        int count;
        unsigned seed;
        std::vector<double> length_scales;
    };
    const std::vector<Case> cases = {{2, 12, 3, {0.25, 0.5}}, {2, 33, 5, {0.2, 0.7}}, {3, 81, 11, {0.4, 0.3, 0.9}}};
    for (const Case& entry : cases) {
        MatrixXd points = sds::space_filling(entry.dims, entry.count, entry.seed);
        VectorXd values(entry.count);
        for (int i = 0; i < entry.count; ++i)
            values(i) = std::sin(4.0 * points(i, 0)) + points.row(i).sum() - 0.5 * entry.dims;
        sds::GpHyper hyper;
        hyper.length_scales = Eigen::Map<const VectorXd>(entry.length_scales.data(), entry.dims);
        hyper.signal_variance = 0.8;
        hyper.noise_variance = 1e-4;

        VectorXd gradient;
        sds::gp_log_likelihood(points, values, hyper, &gradient);
        VectorXd expected = plain_gradient<double>(points, values, hyper);
        ASSERT_EQ(gradient.size(), expected.size());
        for (Eigen::Index k = 0; k < expected.size(); ++k)
            EXPECT_NEAR(gradient(k), expected(k), 1e-11 * std::max(1.0, std::abs(expected(k))))
                << entry.count << " points, parameter " << k;
    }
}

// At the noise floor the covariance is close to singular, 1e-10 of the
// signal on the diagonal.
TEST(SurrogateGp, LikelihoodGradientHoldsAtTheNoiseFloor) {
    MatrixXd points = sds::space_filling(2, 120, 7);
    VectorXd values = knee_values(points);
    values = (values.array() - values.mean()) / population_sd(values);
    sds::GpHyper hyper = make_hyper({0.5, 0.9}, 2.0, 2e-10);

    VectorXd gradient;
    sds::gp_log_likelihood(points, values, hyper, &gradient);
    auto reference = plain_gradient<long double>(points, values, hyper);
    ASSERT_EQ(gradient.size(), reference.size());
    for (Eigen::Index k = 0; k < reference.size(); ++k) {
        double expected = static_cast<double>(reference(k));
        EXPECT_NEAR(gradient(k), expected, 1e-9 * std::max(1.0, std::abs(expected))) << "parameter " << k;
    }
}

// ==== known answer ============================================================
TEST(SurrogateGp, MatchesClosedFormOnThreePoints) {
    LineCase line;
    sds::GaussianProcess model;
    model.fit_fixed(line.points, line.values, line.hyper);

    // posterior from the plain formulas, on standardised outputs
    double offset = line.values.mean();
    double scale = population_sd(line.values);
    VectorXd standard = (line.values.array() - offset) / scale;
    MatrixXd covariance(3, 3);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            covariance(i, j) = matern(std::abs(line.points(i, 0) - line.points(j, 0)), 0.4, 1.2);
    covariance += 1e-3 * MatrixXd::Identity(3, 3);
    MatrixXd inverse = covariance.inverse();

    MatrixXd queries = (MatrixXd(3, 1) << 0.3, 0.65, 0.95).finished();
    VectorXd mean;
    VectorXd sd;
    model.predict(queries, mean, &sd);
    for (int q = 0; q < 3; ++q) {
        VectorXd cross(3);
        for (int i = 0; i < 3; ++i)
            cross(i) = matern(std::abs(queries(q, 0) - line.points(i, 0)), 0.4, 1.2);
        double expected_mean = offset + scale * cross.dot(inverse * standard);
        double expected_variance = scale * scale * (1.2 - cross.dot(inverse * cross));
        EXPECT_NEAR(mean(q), expected_mean, 1e-10 * std::abs(expected_mean)) << "query " << q;
        EXPECT_NEAR(sd(q) * sd(q), expected_variance, 1e-9 * expected_variance) << "query " << q;
    }

    // likelihood of the standardised outputs
    double expected_likelihood = -0.5 * standard.dot(inverse * standard) -
                                 0.5 * std::log(covariance.determinant()) -
                                 1.5 * std::log(2.0 * M_PI);
    EXPECT_NEAR(model.hyper().log_likelihood, expected_likelihood, 1e-10);
}

// ==== sampling ================================================================
TEST(SurrogateGp, SamplesMatchPosterior) {
    LineCase line;
    sds::GaussianProcess model;
    model.fit_fixed(line.points, line.values, line.hyper);

    MatrixXd queries = (MatrixXd(3, 1) << 0.3, 0.35, 0.95).finished();
    const int count = 2000;
    MatrixXd draws = model.sample(queries, count, 42);
    ASSERT_EQ(draws.rows(), 3);
    ASSERT_EQ(draws.cols(), count);

    // posterior covariance in output units
    double scale = population_sd(line.values);
    MatrixXd train(3, 3);
    MatrixXd cross(3, 3);
    MatrixXd prior(3, 3);
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j) {
            train(i, j) = matern(std::abs(line.points(i, 0) - line.points(j, 0)), 0.4, 1.2);
            cross(i, j) = matern(std::abs(line.points(i, 0) - queries(j, 0)), 0.4, 1.2);
            prior(i, j) = matern(std::abs(queries(i, 0) - queries(j, 0)), 0.4, 1.2);
        }
    }
    train += 1e-3 * MatrixXd::Identity(3, 3);
    MatrixXd posterior = scale * scale * (prior - cross.transpose() * train.inverse() * cross);

    VectorXd mean;
    model.predict(queries, mean);
    VectorXd sample_mean = draws.rowwise().mean();
    MatrixXd centred = draws.colwise() - sample_mean;
    MatrixXd sample_covariance = centred * centred.transpose() / (count - 1);

    // about five standard errors of the estimates
    for (int i = 0; i < 3; ++i) {
        double sd_i = std::sqrt(posterior(i, i));
        EXPECT_NEAR(sample_mean(i), mean(i), 5.0 * sd_i / std::sqrt(count)) << "point " << i;
        for (int j = 0; j < 3; ++j) {
            double sd_j = std::sqrt(posterior(j, j));
            EXPECT_NEAR(sample_covariance(i, j), posterior(i, j), 0.15 * sd_i * sd_j)
                << "entry " << i << "," << j;
        }
    }

    // the two close points move together
    double correlation = posterior(0, 1) / std::sqrt(posterior(0, 0) * posterior(1, 1));
    EXPECT_GT(correlation, 0.9);
}

TEST(SurrogateGp, SamplesFullGridRepeatably) {
    MatrixXd training = sds::space_filling(2, 150, 19);
    VectorXd values = knee_values(training);
    sds::GaussianProcess model;
    model.fit_fixed(training, values, make_hyper({0.5, 0.8}, 4.0, 1e-10));

    MatrixXd grid = sds::uniform_grid(2, 41);
    MatrixXd first = model.sample(grid, 4, 7);
    MatrixXd second = model.sample(grid, 4, 7);
    MatrixXd other = model.sample(grid, 4, 8);
    ASSERT_EQ(first.rows(), 1681);
    ASSERT_EQ(first.cols(), 4);
    EXPECT_TRUE(first.allFinite());
    EXPECT_TRUE((first.array() == second.array()).all());
    EXPECT_FALSE((first.array() == other.array()).all());

    // draws stay near the mean where the posterior is tight
    VectorXd mean;
    VectorXd sd;
    model.predict(grid, mean, &sd);
    for (Eigen::Index row = 0; row < grid.rows(); ++row)
        for (int column = 0; column < 4; ++column)
            EXPECT_LT(std::abs(first(row, column) - mean(row)), 6.0 * sd(row) + 1e-4)
                << "grid point " << row;
}

// ==== bad input ===============================================================
TEST(SurrogateGp, RejectsGarbledInput) {
    MatrixXd points = sds::space_filling(2, 20, 1);
    VectorXd values = knee_values(points);
    sds::GaussianProcess model;

    EXPECT_THROW(model.fit(MatrixXd(0, 2), VectorXd(0)), sds::Error);
    EXPECT_THROW(model.fit(points, values.head(19)), sds::Error);

    MatrixXd nan_points = points;
    nan_points(4, 1) = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(model.fit(nan_points, values), sds::Error);
    VectorXd nan_values = values;
    nan_values(7) = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(model.fit(points, nan_values), sds::Error);
    VectorXd infinite_values = values;
    infinite_values(2) = std::numeric_limits<double>::infinity();
    EXPECT_THROW(model.fit(points, infinite_values), sds::Error);

    EXPECT_THROW(model.fit_fixed(points, values, make_hyper({0.3}, 1.0, 1e-6)), sds::Error);
    EXPECT_THROW(model.fit_fixed(points, values, make_hyper({0.3, 0.0}, 1.0, 1e-6)), sds::Error);
    EXPECT_THROW(model.fit_fixed(points, values, make_hyper({0.3, 0.3}, -1.0, 1e-6)), sds::Error);
    EXPECT_THROW(model.fit_fixed(points, values, make_hyper({0.3, 0.3}, 1.0, -1e-6)), sds::Error);
}

TEST(SurrogateGp, RangeLimitIsOneNano) {
    MatrixXd points = sds::space_filling(2, 20, 1);
    VectorXd values = knee_values(points);
    sds::GpHyper hyper = make_hyper({0.3, 0.3}, 1.0, 1e-6);
    sds::GaussianProcess model;

    MatrixXd inside = points;
    inside(0, 0) = 1.0 + 0.5e-9;
    inside(1, 1) = -0.5e-9;
    EXPECT_NO_THROW(model.fit_fixed(inside, values, hyper));

    MatrixXd above = points;
    above(0, 0) = 1.0 + 2e-9;
    EXPECT_THROW(model.fit_fixed(above, values, hyper), sds::Error);
    MatrixXd below = points;
    below(1, 1) = -2e-9;
    EXPECT_THROW(model.fit_fixed(below, values, hyper), sds::Error);
}

TEST(SurrogateGp, RejectsPredictionBeforeFitAndWrongAxes) {
    sds::GaussianProcess model;
    VectorXd mean;
    MatrixXd query = (MatrixXd(1, 2) << 0.5, 0.5).finished();
    EXPECT_THROW(model.predict(query, mean), sds::Error);
    EXPECT_THROW(model.sample(query, 2, 1), sds::Error);

    MatrixXd points = sds::space_filling(2, 20, 1);
    model.fit_fixed(points, knee_values(points), make_hyper({0.3, 0.3}, 1.0, 1e-6));
    MatrixXd three_axes = (MatrixXd(1, 3) << 0.5, 0.5, 0.5).finished();
    EXPECT_THROW(model.predict(three_axes, mean), sds::Error);
    EXPECT_THROW(model.sample(three_axes, 2, 1), sds::Error);
    EXPECT_THROW(model.sample(query, 0, 1), sds::Error);

    MatrixXd outside = (MatrixXd(1, 2) << 0.5, 1.5).finished();
    EXPECT_THROW(model.predict(outside, mean), sds::Error);
    MatrixXd nan_query = (MatrixXd(1, 2) << 0.5, std::nan("")).finished();
    EXPECT_THROW(model.predict(nan_query, mean), sds::Error);
}

TEST(SurrogateGp, ErrorMessagesNameTheProblem) {
    MatrixXd points = sds::space_filling(2, 20, 1);
    sds::GaussianProcess model;
    try {
        model.fit(points, VectorXd::Zero(12));
        FAIL() << "no exception";
    } catch (const sds::Error& error) {
        EXPECT_NE(std::string(error.what()).find("20 rows but y has 12 values"), std::string::npos)
            << error.what();
    }
    try {
        VectorXd mean;
        model.predict(points, mean);
        FAIL() << "no exception";
    } catch (const sds::Error& error) {
        EXPECT_NE(std::string(error.what()).find("not been fitted"), std::string::npos)
            << error.what();
    }
}
