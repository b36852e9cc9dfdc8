// ------------------------------------------------------------------------------
// test_surrogate_pathwise.cpp    pathwise posterior draws from random features
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <random>
#include <vector>

#include <Eigen/Dense>

#include "common/error.hpp"
#include "surrogate/design.hpp"
#include "surrogate/gp.hpp"

namespace {

using Eigen::Index;
using Eigen::MatrixXd;
using Eigen::VectorXd;
using Route = sds::GaussianProcess::SampleRoute;

// ==== helpers =================================================================
double matern(double distance) {
    double r = std::sqrt(5.0) * distance;
    return (1.0 + r + r * r / 3.0) * std::exp(-r);
}

double kernel(const MatrixXd& left, Index i, const MatrixXd& right, Index j, const sds::GpHyper& hyper) {
    VectorXd step = (left.row(i) - right.row(j)).transpose().cwiseQuotient(hyper.length_scales);
    return hyper.signal_variance * matern(step.norm());
}

MatrixXd kernel_matrix(const MatrixXd& left, const MatrixXd& right, const sds::GpHyper& hyper) {
    MatrixXd result(left.rows(), right.rows());
    for (Index i = 0; i < left.rows(); ++i)
        for (Index j = 0; j < right.rows(); ++j) result(i, j) = kernel(left, i, right, j, hyper);
    return result;
}

VectorXd smooth_values(const MatrixXd& points) {
    VectorXd values(points.rows());
    for (Index i = 0; i < points.rows(); ++i)
        values(i) = std::sin(3.0 * points(i, 0)) + points(i, 1) * points(i, 2) - std::cos(2.0 * points(i, 2));
    return values;
}

// Independent uniform points, for query sets too large for a maximin design.
MatrixXd uniform_points(Index count, Index dims, unsigned seed) {
    std::mt19937_64 engine(seed);
    std::uniform_real_distribution<double> uniform(0.0, 1.0);
    MatrixXd points(count, dims);
    for (Index row = 0; row < count; ++row)
        for (Index axis = 0; axis < dims; ++axis) points(row, axis) = uniform(engine);
    return points;
}

sds::GpHyper three_axis_hyper(double x, double y, double z, double signal, double noise) {
    sds::GpHyper hyper;
    hyper.length_scales = Eigen::Vector3d(x, y, z);
    hyper.signal_variance = signal;
    hyper.noise_variance = noise;
    return hyper;
}

// Model of 200 training points in three axes.
struct ThreeAxisCase {
    MatrixXd training = sds::space_filling(3, 200, 31);
    VectorXd values = smooth_values(training);
    sds::GpHyper hyper = three_axis_hyper(0.25, 0.35, 0.45, 1.3, 1e-4);
    sds::GaussianProcess model;

    ThreeAxisCase() { model.fit_fixed(training, values, hyper); }

    // exact posterior covariance in output units
    MatrixXd posterior(const MatrixXd& queries) const {
        double offset = values.mean();
        double scale = std::sqrt((values.array() - offset).square().mean());
        MatrixXd train = kernel_matrix(training, training, hyper);
        train.diagonal().array() += hyper.noise_variance + model.jitter();
        MatrixXd cross = kernel_matrix(training, queries, hyper);
        MatrixXd prior = kernel_matrix(queries, queries, hyper);
        return scale * scale * (prior - cross.transpose() * train.llt().solve(cross));
    }
};

}  // namespace

// ==== prior ===================================================================
// Pairs spread over the unit cube at five distances in length-scale units,
// along random directions, with unequal length scales. The mean product over
// 60 pairs and 2000 draws estimates the covariance with a standard error of
// about 0.008 of the signal variance, so the band of 0.03 is near four of
// them. Matern 3/2 and the squared exponential differ from Matern 5/2 by
// more than 0.04 at distances 0.5 and 1.
TEST(SurrogatePathwise, PriorHasMaternCovariance) {
    const sds::GpHyper hyper = three_axis_hyper(0.2, 0.3, 0.5, 2.0, 1e-6);
    const std::vector<double> distances = {0.0, 0.25, 0.5, 1.0, 2.0};
    const int pairs = 60;
    const int count = 2000;

    MatrixXd points(2 * pairs * static_cast<Index>(distances.size()), 3);
    std::mt19937_64 engine(11);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::uniform_real_distribution<double> uniform(0.0, 1.0);
    for (size_t k = 0; k < distances.size(); ++k) {
        for (int p = 0; p < pairs; ++p) {
            Eigen::Vector3d direction(normal(engine), normal(engine), normal(engine));
            Eigen::Vector3d step = distances[k] * direction.normalized().cwiseAbs().cwiseProduct(hyper.length_scales);
            Eigen::Vector3d start;
            for (int axis = 0; axis < 3; ++axis) start(axis) = uniform(engine) * (1.0 - step(axis));
            Index row = 2 * (static_cast<Index>(k) * pairs + p);
            points.row(row) = start.transpose();
            points.row(row + 1) = (start + step).transpose();
        }
    }

    MatrixXd draws = sds::gp_prior_sample(points, hyper, count, 1);
    ASSERT_EQ(draws.rows(), points.rows());
    ASSERT_EQ(draws.cols(), count);
    for (size_t k = 0; k < distances.size(); ++k) {
        double product = 0.0;
        for (int p = 0; p < pairs; ++p) {
            Index row = 2 * (static_cast<Index>(k) * pairs + p);
            product += draws.row(row).dot(draws.row(row + 1)) / count;
        }
        double covariance = product / pairs / hyper.signal_variance;
        EXPECT_NEAR(covariance, matern(distances[k]), 0.03) << "distance " << distances[k];
    }
}

// ==== posterior ===============================================================
// 300 query points and 2000 draws of one seed. The sample mean must lie
// within five standard errors of the exact mean at every point. Covariance
// errors are taken over the product of the two exact posterior standard
// deviations. Sampling alone gives them an rms of 0.023 here and the feature
// kernel about 0.03, against a band of 0.05. Radii drawn without
// stratification gave 0.09 to 0.19. The mean ratio of sample to exact
// variance must be within 0.02 of one.
TEST(SurrogatePathwise, DrawsMatchExactPosterior) {
    ThreeAxisCase fit;
    MatrixXd queries = sds::space_filling(3, 300, 37);
    const int count = 2000;
    MatrixXd draws = fit.model.sample_pathwise(queries, count, 5);
    ASSERT_EQ(draws.rows(), 300);
    ASSERT_EQ(draws.cols(), count);

    MatrixXd posterior = fit.posterior(queries);
    VectorXd deviation = posterior.diagonal().cwiseSqrt();
    VectorXd mean;
    fit.model.predict(queries, mean);

    VectorXd sample_mean = draws.rowwise().mean();
    MatrixXd centred = draws.colwise() - sample_mean;
    MatrixXd sample_covariance = centred * centred.transpose() / (count - 1);
    for (Index i = 0; i < queries.rows(); ++i)
        EXPECT_NEAR(sample_mean(i), mean(i), 5.0 * deviation(i) / std::sqrt(count)) << "point " << i;

    MatrixXd error = (sample_covariance - posterior).cwiseQuotient(deviation * deviation.transpose());
    double rms = std::sqrt(error.squaredNorm() / static_cast<double>(error.size()));
    EXPECT_LT(rms, 0.05);
    EXPECT_LT(error.cwiseAbs().maxCoeff(), 0.3);
    double ratio = sample_covariance.diagonal().cwiseQuotient(posterior.diagonal()).mean();
    EXPECT_NEAR(ratio, 1.0, 0.02);
}

// 8000 query points on 1000 training points, more than one block of each
// kind. At the training points the draws keep to the data within a few
// posterior standard deviations.
TEST(SurrogatePathwise, DrawsEightThousandPoints) {
    MatrixXd training = sds::space_filling(3, 1000, 3);
    VectorXd values = smooth_values(training);
    sds::GaussianProcess model;
    model.fit_fixed(training, values, three_axis_hyper(0.3, 0.4, 0.5, 1.0, 1e-6));

    MatrixXd queries(8000, 3);
    queries.topRows(1000) = training;
    queries.bottomRows(7000) = uniform_points(7000, 3, 5);
    ASSERT_EQ(sds::GaussianProcess::sample_route(queries.rows()), Route::pathwise);
    MatrixXd draws = model.sample(queries, 32, 9);
    ASSERT_EQ(draws.rows(), 8000);
    ASSERT_EQ(draws.cols(), 32);
    EXPECT_TRUE(draws.allFinite());

    VectorXd mean;
    VectorXd sd;
    model.predict(queries, mean, &sd);
    for (Index row = 0; row < queries.rows(); ++row)
        for (int column = 0; column < 32; ++column)
            ASSERT_LT(std::abs(draws(row, column) - mean(row)), 6.0 * sd(row) + 1e-6) << "point " << row;
    for (Index row = 0; row < 1000; ++row)
        ASSERT_NEAR(mean(row), values(row), 1e-3) << "training point " << row;
}

// ==== seeds ===================================================================
TEST(SurrogatePathwise, SameSeedRepeatsOtherSeedsDiffer) {
    ThreeAxisCase fit;
    MatrixXd queries = sds::space_filling(3, 50, 41);
    MatrixXd first = fit.model.sample_pathwise(queries, 4, 7);
    MatrixXd second = fit.model.sample_pathwise(queries, 4, 7);
    MatrixXd other = fit.model.sample_pathwise(queries, 4, 8);
    EXPECT_TRUE((first.array() == second.array()).all());
    EXPECT_TRUE((first.array() != other.array()).all());

    MatrixXd prior_first = sds::gp_prior_sample(queries, fit.hyper, 4, 7);
    MatrixXd prior_second = sds::gp_prior_sample(queries, fit.hyper, 4, 7);
    MatrixXd prior_other = sds::gp_prior_sample(queries, fit.hyper, 4, 8);
    EXPECT_TRUE((prior_first.array() == prior_second.array()).all());
    EXPECT_TRUE((prior_first.array() != prior_other.array()).all());
}

// ==== route ===================================================================
// At the limit of 6000 points the draws stay joint, one point more takes the
// pathwise route. A pathwise draw at a point does not depend on the rest of
// the query, so the first rows of a 6001-point draw repeat those of a draw
// at the first rows alone, while joint draws of the same rows differ.
TEST(SurrogatePathwise, RouteChangesJustPastTheLimit) {
    EXPECT_EQ(sds::GaussianProcess::sample_route(1), Route::joint);
    EXPECT_EQ(sds::GaussianProcess::sample_route(6000), Route::joint);
    EXPECT_EQ(sds::GaussianProcess::sample_route(6001), Route::pathwise);

    MatrixXd training = sds::space_filling(2, 30, 1);
    VectorXd values = training.col(0).array().sin() + training.col(1).array();
    sds::GaussianProcess model;
    model.fit_fixed(training, values, []() {
        sds::GpHyper hyper;
        hyper.length_scales = Eigen::Vector2d(0.3, 0.3);
        hyper.signal_variance = 1.0;
        hyper.noise_variance = 1e-6;
        return hyper;
    }());

    MatrixXd queries = uniform_points(6001, 2, 2);
    const Index head = 40;
    MatrixXd long_draws = model.sample(queries, 2, 3);
    MatrixXd head_pathwise = model.sample_pathwise(queries.topRows(head), 2, 3);
    MatrixXd head_joint = model.sample(queries.topRows(head), 2, 3);
    ASSERT_EQ(long_draws.rows(), 6001);
    double size = long_draws.cwiseAbs().maxCoeff();
    EXPECT_LT((long_draws.topRows(head) - head_pathwise).cwiseAbs().maxCoeff(), 1e-12 * size);
    EXPECT_GT((long_draws.topRows(head) - head_joint).cwiseAbs().maxCoeff(), 1e-3 * size);
}

// ==== bad input ===============================================================
TEST(SurrogatePathwise, RejectsQueryOffRangeOrNotANumber) {
    ThreeAxisCase fit;
    MatrixXd good = sds::space_filling(3, 20, 43);
    MatrixXd above = good;
    above(3, 1) = 1.0 + 2e-9;
    MatrixXd below = good;
    below(5, 2) = -2e-9;
    MatrixXd missing = good;
    missing(7, 0) = std::numeric_limits<double>::quiet_NaN();
    MatrixXd infinite = good;
    infinite(9, 2) = std::numeric_limits<double>::infinity();
    MatrixXd two_axes = good.leftCols(2);

    EXPECT_NO_THROW(fit.model.sample_pathwise(good, 2, 1));
    for (const MatrixXd* query : {&above, &below, &missing, &infinite, &two_axes}) {
        EXPECT_THROW(fit.model.sample_pathwise(*query, 2, 1), sds::Error);
        EXPECT_THROW(sds::gp_prior_sample(*query, fit.hyper, 2, 1), sds::Error);
    }
    EXPECT_THROW(fit.model.sample_pathwise(good, 0, 1), sds::Error);
    EXPECT_THROW(sds::gp_prior_sample(good, fit.hyper, 0, 1), sds::Error);
    EXPECT_THROW(sds::gp_prior_sample(MatrixXd(0, 3), fit.hyper, 2, 1), sds::Error);
    EXPECT_THROW(sds::gp_prior_sample(good, three_axis_hyper(0.3, 0.0, 0.3, 1.0, 1e-6), 2, 1), sds::Error);

    // the same checks on the pathwise route of sample()
    MatrixXd long_query = uniform_points(6001, 3, 47);
    long_query(6000, 0) = 1.5;
    EXPECT_THROW(fit.model.sample(long_query, 2, 1), sds::Error);
    long_query(6000, 0) = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(fit.model.sample(long_query, 2, 1), sds::Error);

    sds::GaussianProcess unfitted;
    EXPECT_THROW(unfitted.sample_pathwise(good, 2, 1), sds::Error);
}
