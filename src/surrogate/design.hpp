// ------------------------------------------------------------------------------
// design.hpp    sample designs and batch selection
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

#include <Eigen/Core>

namespace sds {

// ==== grids ===================================================================
// Both grids list points row by row with the last axis varying fastest.
Eigen::MatrixXd chebyshev_design(int dims, int per_axis);
Eigen::MatrixXd uniform_grid(int dims, int per_axis);

// Maximin Latin hypercube, the best of a fixed number of tries.
Eigen::MatrixXd space_filling(int dims, int count, unsigned seed);

// ==== batches =================================================================
// Greedy pick by descending score (ties to the lower index). A candidate is
// skipped when its max-norm distance to an existing or chosen point is below
// min_spacing. Returns fewer than batch_size rows when candidates run out.
std::vector<int> select_batch(const Eigen::MatrixXd& candidates, const Eigen::VectorXd& score,
                              const Eigen::MatrixXd& existing, int batch_size,
                              double min_spacing);

// A batch shared equally among several scores, taken in turn: each score
// picks its share with the points already chosen counted as existing. The
// first batch_size % scores get one point more.
std::vector<int> select_shared_batch(const Eigen::MatrixXd& candidates, const std::vector<Eigen::VectorXd>& scores,
                                     const Eigen::MatrixXd& existing, int batch_size, double min_spacing);

}  // namespace sds
