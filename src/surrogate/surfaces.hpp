// ------------------------------------------------------------------------------
// surfaces.hpp    capacitance fits split where channels swap
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <Eigen/Core>

#include "common/parallel.hpp"
#include "model/grid.hpp"
#include "netlist/cell.hpp"
#include "surrogate/gp.hpp"

namespace sds {

// ==== channel surfaces ========================================================
// A plane weights . v + offset = 0 over the stage's axis voltages, where the
// drain and source of at least one device meet. The weights are +1 and -1 on
// axes and the offset holds a rail or side input (v_a - v_b, v_a - vdd, v_a).
// The sign is chosen so that every node at vdd/2 gives a positive value, and
// a plane through that point has +1 on its first axis in axis order.
struct ChannelSurface {
    Eigen::VectorXd weights;           // per axis, in axis order
    double offset = 0.0;               // V
    std::string name;                  // "Y = snda", axis nets first
    std::vector<std::string> devices;  // every device that gives the plane

    double value(const Eigen::VectorXd& volts) const { return weights.dot(volts) + offset; }
};

// Every drain-source plane of one stage, each once, sorted by weights and then
// offset. `axes` are the input pin, the output and the stack nets, and `box`
// holds their ranges in the same order. Power is at vdd, ground at 0 V and a
// side input at its level times vdd. A device with a net that is neither an
// axis, a rail nor a side input throws, as does an axis that no device of the
// stage uses. A plane that misses the box entirely is left out.
std::vector<ChannelSurface> channel_surfaces(const Netlist& netlist, const CellStructure& structure, int stage,
                                             const std::vector<std::string>& axes, const std::vector<Axis>& box,
                                             double vdd, const std::map<std::string, int>& side);

// ==== planes in normalised coordinates ========================================
// weights . u + offset over axes mapped to [0, 1], with unit weights, so the
// value is the distance from the plane.
struct SplitPlane {
    Eigen::VectorXd weights;
    double offset = 0.0;
    std::string name;
};

std::vector<SplitPlane> normalised_planes(const std::vector<ChannelSurface>& surfaces, const std::vector<Axis>& box);

// ==== split fit ===============================================================
// One Gaussian process per piece, a piece being the points on one side of
// every plane. A point within 1e-9 of a plane counts on its positive side, so
// a grid node on a rail takes the inner value as in SplitFit. Pieces that hold
// no ball wider than that slack inside the unit box are empty and get no fit.
// Every other piece must hold at least 4 training points, else the fit throws,
// as SplitFit does. At most 12 planes.
class SurfaceSplitFit {
public:
    SurfaceSplitFit() = default;
    SurfaceSplitFit(std::vector<SplitPlane> planes, int dims);

    void fit(const Eigen::MatrixXd& X, const Eigen::VectorXd& y);
    // One job per piece. The jobs are independent and can run at the same
    // time (run_together); the fit is complete once every job has returned.
    std::vector<ParallelJob> fit_jobs(const Eigen::MatrixXd& X, const Eigen::VectorXd& y);
    void predict(const Eigen::MatrixXd& Xs, Eigen::VectorXd& mean, Eigen::VectorXd* sd = nullptr) const;
    // Draws of different pieces are independent.
    Eigen::MatrixXd sample(const Eigen::MatrixXd& Xs, int count, unsigned seed) const;

    // Bit k is set on the negative side of plane k.
    unsigned pattern(const Eigen::RowVectorXd& point) const;
    // Index of the point's piece, -1 where the pattern is an empty piece.
    int piece(const Eigen::RowVectorXd& point) const;
    int pieces() const { return static_cast<int>(patterns_.size()); }
    unsigned pattern_of(int piece) const { return patterns_.at(piece); }
    bool fitted() const;
    const GaussianProcess& fit_of(int piece) const { return fits_.at(piece); }
    const std::vector<SplitPlane>& planes() const { return planes_; }
    int dims() const { return dims_; }

private:
    std::vector<std::vector<int>> rows_by_piece(const Eigen::MatrixXd& X, const char* use) const;
    std::vector<SplitPlane> planes_;
    int dims_ = 0;
    std::vector<unsigned> patterns_;  // non-empty pieces, ascending
    std::vector<GaussianProcess> fits_;
};

}  // namespace sds
