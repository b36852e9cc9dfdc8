// ------------------------------------------------------------------------------
// design.cpp    sample designs and batch selection
// ------------------------------------------------------------------------------
#include "surrogate/design.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>
#include <numeric>
#include <random>
#include <string>

#include "common/error.hpp"

namespace sds {
namespace {

using Eigen::Index;
using Eigen::MatrixXd;
using Eigen::VectorXd;

constexpr Index grid_point_limit = 2000000;
constexpr int maximin_tries = 16;

// ==== tensor grids ============================================================
Index grid_size(int dims, int per_axis, const std::string& where) {
    if (dims < 1) throw Error(where + ": dims must be at least 1, got " + std::to_string(dims));
    if (per_axis < 2)
        throw Error(where + ": per_axis must be at least 2, got " + std::to_string(per_axis));
    Index total = 1;
    for (int axis = 0; axis < dims; ++axis) {
        total *= per_axis;
        if (total > grid_point_limit)
            throw Error(where + ": " + std::to_string(per_axis) + "^" + std::to_string(dims) +
                        " points exceed the limit of " + std::to_string(grid_point_limit));
    }
    return total;
}

// Last axis varies fastest.
MatrixXd tensor_grid(int dims, const VectorXd& nodes, Index total) {
    Index per_axis = nodes.size();
    MatrixXd grid(total, dims);
    for (Index row = 0; row < total; ++row) {
        Index rest = row;
        for (int axis = dims - 1; axis >= 0; --axis) {
            grid(row, axis) = nodes(rest % per_axis);
            rest /= per_axis;
        }
    }
    return grid;
}

// ==== random numbers ==========================================================
// Raw engine output only, so a seed gives the same design with any standard
// library.
double unit_draw(std::mt19937_64& engine) {
    return static_cast<double>(engine() >> 11) * 0x1.0p-53;
}

std::uint64_t index_draw(std::mt19937_64& engine, std::uint64_t bound) {
    return engine() % bound;
}

}  // namespace

// ==== grids ===================================================================
MatrixXd chebyshev_design(int dims, int per_axis) {
    Index total = grid_size(dims, per_axis, "chebyshev_design");

    // Lobatto nodes, mirrored so the set is exactly symmetric about 0.5
    VectorXd nodes(per_axis);
    int last = per_axis - 1;
    for (int j = 0; j <= last; ++j) {
        if (2 * j < last)
            nodes(j) = 0.5 * (1.0 - std::cos(M_PI * j / last));
        else if (2 * j == last)
            nodes(j) = 0.5;
        else
            nodes(j) = 1.0 - nodes(last - j);
    }
    nodes(0) = 0.0;
    nodes(last) = 1.0;
    return tensor_grid(dims, nodes, total);
}

MatrixXd uniform_grid(int dims, int per_axis) {
    Index total = grid_size(dims, per_axis, "uniform_grid");
    VectorXd nodes(per_axis);
    for (int j = 0; j < per_axis; ++j) nodes(j) = static_cast<double>(j) / (per_axis - 1);
    return tensor_grid(dims, nodes, total);
}

MatrixXd space_filling(int dims, int count, unsigned seed) {
    const std::string where = "space_filling";
    if (dims < 1) throw Error(where + ": dims must be at least 1, got " + std::to_string(dims));
    if (count < 1) throw Error(where + ": count must be at least 1, got " + std::to_string(count));

    std::mt19937_64 engine(seed);
    MatrixXd best;
    double best_spacing = -1.0;
    std::vector<Index> order(count);
    for (int attempt = 0; attempt < maximin_tries; ++attempt) {

        // one Latin hypercube
        MatrixXd design(count, dims);
        for (int axis = 0; axis < dims; ++axis) {
            std::iota(order.begin(), order.end(), Index(0));
            for (Index i = count - 1; i > 0; --i)
                std::swap(order[i], order[index_draw(engine, static_cast<std::uint64_t>(i + 1))]);
            for (Index i = 0; i < count; ++i)
                design(i, axis) = (static_cast<double>(order[i]) + unit_draw(engine)) / count;
        }

        // smallest pairwise distance
        double spacing = std::numeric_limits<double>::infinity();
        for (Index i = 0; i < count; ++i)
            for (Index j = i + 1; j < count; ++j)
                spacing = std::min(spacing, (design.row(i) - design.row(j)).squaredNorm());
        if (spacing > best_spacing) {
            best_spacing = spacing;
            best = design;
        }
    }
    return best;
}

// ==== batches =================================================================
std::vector<int> select_batch(const MatrixXd& candidates, const VectorXd& score,
                              const MatrixXd& existing, int batch_size, double min_spacing) {
    const std::string where = "select_batch";
    if (candidates.rows() != score.size())
        throw Error(where + ": " + std::to_string(candidates.rows()) + " candidates but " +
                    std::to_string(score.size()) + " scores");
    if (existing.rows() > 0 && existing.cols() != candidates.cols())
        throw Error(where + ": existing points have " + std::to_string(existing.cols()) +
                    " axes, candidates have " + std::to_string(candidates.cols()));
    if (batch_size < 0)
        throw Error(where + ": batch size must not be negative, got " + std::to_string(batch_size));
    if (!std::isfinite(min_spacing) || min_spacing < 0.0)
        throw Error(where + ": min_spacing must be a finite value of at least 0");
    if (!candidates.allFinite())
        throw Error(where + ": candidates contain a value that is not a finite number");
    if (existing.rows() > 0 && !existing.allFinite())
        throw Error(where + ": existing points contain a value that is not a finite number");
    for (Index i = 0; i < score.size(); ++i)
        if (std::isnan(score(i)))
            throw Error(where + ": score " + std::to_string(i) + " is not a number");

    // descending score, ties to the lower index
    std::vector<int> order(static_cast<std::size_t>(candidates.rows()));
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(),
                     [&](int a, int b) { return score(a) > score(b); });

    auto too_close = [&](const MatrixXd& points, Index row, int candidate) {
        return (points.row(row) - candidates.row(candidate)).cwiseAbs().maxCoeff() < min_spacing;
    };

    std::vector<int> chosen;
    for (int candidate : order) {
        if (static_cast<int>(chosen.size()) >= batch_size) break;
        bool blocked = false;
        for (Index row = 0; row < existing.rows() && !blocked; ++row)
            blocked = too_close(existing, row, candidate);
        for (std::size_t k = 0; k < chosen.size() && !blocked; ++k)
            blocked = too_close(candidates, chosen[k], candidate);
        if (!blocked) chosen.push_back(candidate);
    }
    return chosen;
}

std::vector<int> select_shared_batch(const MatrixXd& candidates, const std::vector<VectorXd>& scores,
                                     const MatrixXd& existing, int batch_size, double min_spacing) {
    if (scores.empty()) throw Error("select_shared_batch: no score");
    if (batch_size < 0) throw Error("select_shared_batch: batch size must not be negative");
    const int count = static_cast<int>(scores.size());
    std::vector<int> chosen;
    for (int s = 0; s < count; ++s) {
        int share = batch_size / count + (s < batch_size % count ? 1 : 0);
        MatrixXd taken(existing.rows() + static_cast<Index>(chosen.size()), candidates.cols());
        if (existing.rows() > 0) {
            if (existing.cols() != candidates.cols())
                throw Error("select_shared_batch: existing points and candidates differ in axes");
            taken.topRows(existing.rows()) = existing;
        }
        for (size_t k = 0; k < chosen.size(); ++k) taken.row(existing.rows() + k) = candidates.row(chosen[k]);
        for (int pick : select_batch(candidates, scores[s], taken, share, min_spacing)) chosen.push_back(pick);
    }
    return chosen;
}

}  // namespace sds
