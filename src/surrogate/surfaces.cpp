// ------------------------------------------------------------------------------
// surfaces.cpp    capacitance fits split where channels swap
// ------------------------------------------------------------------------------
#include "surrogate/surfaces.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <set>

#include <Eigen/LU>

#include "common/error.hpp"

namespace sds {

namespace {

constexpr int fewest_points = 4;
constexpr double plane_slack = 1e-9;
constexpr int most_planes = 12;
constexpr double vertex_tolerance = 1e-12;

Eigen::MatrixXd take_rows(const Eigen::MatrixXd& X, const std::vector<int>& rows) {
    Eigen::MatrixXd out(rows.size(), X.cols());
    for (size_t i = 0; i < rows.size(); ++i) out.row(i) = X.row(rows[i]);
    return out;
}

void check_box(const std::vector<Axis>& box, size_t axes, const std::string& what) {
    if (box.size() != axes)
        throw Error(what + ": " + std::to_string(box.size()) + " axis ranges for " + std::to_string(axes) + " axes");
    for (size_t i = 0; i < box.size(); ++i)
        if (!std::isfinite(box[i].min) || !std::isfinite(box[i].max) || !(box[i].min < box[i].max))
            throw Error(what + ": axis " + std::to_string(i) + " has no range from a lower to a higher voltage");
}

// Largest t with t <= u_i <= 1 - t and sign_k (w_k . u + b_k) >= t for the
// first `planes` planes, which is the radius of the widest ball inside the
// piece. The optimum lies on a vertex of d + 1 active constraints, and the
// few vertices of a stage are enumerated rather than pivoted.
double inner_radius(const std::vector<SplitPlane>& all, int planes, int dims, unsigned pattern) {
    const int unknowns = dims + 1;
    const int rows = 2 * dims + planes;
    Eigen::MatrixXd bound = Eigen::MatrixXd::Zero(rows, unknowns);
    Eigen::VectorXd limit = Eigen::VectorXd::Zero(rows);
    for (int i = 0; i < dims; ++i) {
        bound(i, i) = 1.0;
        bound(i, dims) = -1.0;
        bound(dims + i, i) = -1.0;
        bound(dims + i, dims) = -1.0;
        limit(dims + i) = -1.0;
    }
    for (int k = 0; k < planes; ++k) {
        double sign = (pattern >> k) & 1u ? -1.0 : 1.0;
        bound.row(2 * dims + k).head(dims) = sign * all[k].weights.transpose();
        bound(2 * dims + k, dims) = -1.0;
        limit(2 * dims + k) = -sign * all[k].offset;
    }

    double best = -std::numeric_limits<double>::infinity();
    std::vector<int> chosen(unknowns);
    std::iota(chosen.begin(), chosen.end(), 0);
    Eigen::MatrixXd active(unknowns, unknowns);
    Eigen::VectorXd target(unknowns);
    while (true) {
        for (int r = 0; r < unknowns; ++r) {
            active.row(r) = bound.row(chosen[r]);
            target(r) = limit(chosen[r]);
        }
        Eigen::FullPivLU<Eigen::MatrixXd> lu(active);
        if (lu.rank() == unknowns) {
            Eigen::VectorXd vertex = lu.solve(target);
            if ((bound * vertex - limit).minCoeff() >= -vertex_tolerance) best = std::max(best, vertex(dims));
        }

        // next set of active constraints
        int i = unknowns - 1;
        while (i >= 0 && chosen[i] == rows - unknowns + i) --i;
        if (i < 0) break;
        ++chosen[i];
        for (int j = i + 1; j < unknowns; ++j) chosen[j] = chosen[j - 1] + 1;
    }
    if (!std::isfinite(best)) throw Error("surface split: no vertex found for a piece of the unit box");
    return best;
}

}  // namespace

// ==== channel surfaces ========================================================
std::vector<ChannelSurface> channel_surfaces(const Netlist& netlist, const CellStructure& structure, int stage,
                                             const std::vector<std::string>& axes, const std::vector<Axis>& box,
                                             double vdd, const std::map<std::string, int>& side) {
    const std::string label = netlist.cell + " stage " + std::to_string(stage);
    if (stage < 0 || stage >= static_cast<int>(structure.stages.size()))
        throw Error(label + ": no such stage, the cell has " + std::to_string(structure.stages.size()));
    if (!std::isfinite(vdd) || !(vdd > 0.0)) throw Error(label + ": supply must be a positive voltage");
    if (structure.power.empty() || structure.ground.empty()) throw Error(label + ": no power or ground net");
    if (axes.empty()) throw Error(label + ": no axes");
    check_box(box, axes.size(), label);

    // fixed nets and axes
    std::map<std::string, double> fixed = {{structure.power, vdd}, {structure.ground, 0.0}};
    for (const auto& [net, level] : side) {
        if (level != 0 && level != 1) throw Error(label + ": side input " + net + " at level " + std::to_string(level));
        if (fixed.count(net)) throw Error(label + ": side input " + net + " is a rail");
        fixed[net] = level * vdd;
    }
    std::map<std::string, int> axis_of;
    for (size_t i = 0; i < axes.size(); ++i) {
        if (fixed.count(axes[i])) throw Error(label + ": axis " + axes[i] + " is a rail or a side input");
        if (!axis_of.emplace(axes[i], static_cast<int>(i)).second)
            throw Error(label + ": axis " + axes[i] + " is given twice");
    }

    // every net of the stage must be known
    const Stage& devices = structure.stages[stage];
    if (devices.transistors.empty()) throw Error(label + ": no transistors");
    std::set<std::string> used;
    for (int index : devices.transistors) {
        if (index < 0 || index >= static_cast<int>(netlist.transistors.size()))
            throw Error(label + ": transistor " + std::to_string(index) + " is not in the netlist");
        const Transistor& device = netlist.transistors[index];
        for (const std::string* net : {&device.drain, &device.gate, &device.source}) {
            if (net->empty()) throw Error(label + ": device " + device.name + " has an empty net");
            if (!axis_of.count(*net) && !fixed.count(*net))
                throw Error(label + ": device " + device.name + " uses " + *net +
                            ", which is neither an axis, a rail nor a side input");
            used.insert(*net);
        }
    }
    for (const auto& axis : axes)
        if (!used.count(axis)) throw Error(label + ": no device of the stage uses the axis net " + axis);

    // one plane per device whose channel reaches an axis
    const int dims = static_cast<int>(axes.size());
    const Eigen::VectorXd middle = Eigen::VectorXd::Constant(dims, 0.5 * vdd);
    std::vector<ChannelSurface> surfaces;
    for (int index : devices.transistors) {
        const Transistor& device = netlist.transistors[index];
        if (device.drain == device.source) continue;
        if (!axis_of.count(device.drain) && !axis_of.count(device.source)) continue;

        // first net an axis, and the earlier axis where both are
        std::string first = device.drain, second = device.source;
        bool swap = !axis_of.count(first) || (axis_of.count(second) && axis_of[second] < axis_of[first]);
        if (swap) std::swap(first, second);

        ChannelSurface surface;
        surface.weights = Eigen::VectorXd::Zero(dims);
        surface.weights(axis_of[first]) = 1.0;
        if (axis_of.count(second)) surface.weights(axis_of[second]) = -1.0;
        else surface.offset = -fixed[second];
        surface.name = first + " = " + second;
        surface.devices = {device.name};

        // the middle of the supply on the positive side
        double centre = surface.value(middle);
        if (centre < -vertex_tolerance * vdd) {
            surface.weights = -surface.weights;
            surface.offset = -surface.offset;
        }

        auto same = std::find_if(surfaces.begin(), surfaces.end(), [&](const ChannelSurface& other) {
            return other.weights == surface.weights && other.offset == surface.offset;
        });
        if (same != surfaces.end()) same->devices.push_back(device.name);
        else surfaces.push_back(surface);
    }

    // planes that miss the box
    std::vector<ChannelSurface> kept;
    for (const auto& surface : surfaces) {
        double lowest = surface.offset, highest = surface.offset;
        for (int i = 0; i < dims; ++i) {
            double a = surface.weights(i) * box[i].min, b = surface.weights(i) * box[i].max;
            lowest += std::min(a, b);
            highest += std::max(a, b);
        }
        if (lowest <= 0.0 && highest >= 0.0) kept.push_back(surface);
    }

    std::sort(kept.begin(), kept.end(), [](const ChannelSurface& a, const ChannelSurface& b) {
        for (int i = 0; i < a.weights.size(); ++i)
            if (a.weights(i) != b.weights(i)) return a.weights(i) < b.weights(i);
        return a.offset < b.offset;
    });
    return kept;
}

// ==== planes in normalised coordinates ========================================
std::vector<SplitPlane> normalised_planes(const std::vector<ChannelSurface>& surfaces, const std::vector<Axis>& box) {
    std::vector<SplitPlane> planes;
    for (const auto& surface : surfaces) {
        check_box(box, surface.weights.size(), "plane " + surface.name);
        SplitPlane plane;
        plane.weights.resize(box.size());
        plane.offset = surface.offset;
        for (size_t i = 0; i < box.size(); ++i) {
            plane.weights(i) = surface.weights(i) * (box[i].max - box[i].min);
            plane.offset += surface.weights(i) * box[i].min;
        }
        double norm = plane.weights.norm();
        if (!(norm > 0.0) || !std::isfinite(plane.offset)) throw Error("plane " + surface.name + " has no direction");
        plane.weights /= norm;
        plane.offset /= norm;
        plane.name = surface.name;
        planes.push_back(plane);
    }
    return planes;
}

// ==== split fit ===============================================================
SurfaceSplitFit::SurfaceSplitFit(std::vector<SplitPlane> planes, int dims) : planes_(std::move(planes)), dims_(dims) {
    if (dims < 1) throw Error("surface split: no axes");
    if (static_cast<int>(planes_.size()) > most_planes)
        throw Error("surface split: " + std::to_string(planes_.size()) + " planes, at most " +
                    std::to_string(most_planes));
    for (auto& plane : planes_) {
        if (plane.weights.size() != dims || !plane.weights.allFinite() || !std::isfinite(plane.offset))
            throw Error("surface split: plane " + plane.name + " does not fit " + std::to_string(dims) + " axes");
        double norm = plane.weights.norm();
        if (!(norm > 0.0)) throw Error("surface split: plane " + plane.name + " has no direction");
        plane.weights /= norm;
        plane.offset /= norm;
    }

    // pieces, one plane at a time
    patterns_ = {0u};
    for (int k = 0; k < static_cast<int>(planes_.size()); ++k) {
        std::vector<unsigned> next;
        for (unsigned pattern : patterns_)
            for (unsigned side : {0u, 1u << k})
                if (inner_radius(planes_, k + 1, dims_, pattern | side) > plane_slack) next.push_back(pattern | side);
        patterns_ = next;
    }
    std::sort(patterns_.begin(), patterns_.end());
    fits_.assign(patterns_.size(), GaussianProcess());
}

unsigned SurfaceSplitFit::pattern(const Eigen::RowVectorXd& point) const {
    if (point.size() != dims_) throw Error("surface split: point without " + std::to_string(dims_) + " axes");
    if (!point.allFinite()) throw Error("surface split: coordinate that is not a number");
    unsigned bits = 0;
    for (size_t k = 0; k < planes_.size(); ++k)
        if ((point * planes_[k].weights).value() + planes_[k].offset < -plane_slack) bits |= 1u << k;
    return bits;
}

int SurfaceSplitFit::piece(const Eigen::RowVectorXd& point) const {
    unsigned bits = pattern(point);
    auto found = std::lower_bound(patterns_.begin(), patterns_.end(), bits);
    return found != patterns_.end() && *found == bits ? static_cast<int>(found - patterns_.begin()) : -1;
}

std::vector<std::vector<int>> SurfaceSplitFit::rows_by_piece(const Eigen::MatrixXd& X, const char* use) const {
    if (X.cols() != dims_)
        throw Error("surface split: " + std::string(use) + " points have " + std::to_string(X.cols()) +
                    " axes, expected " + std::to_string(dims_));
    std::vector<std::vector<int>> rows(patterns_.size());
    for (int r = 0; r < X.rows(); ++r) {
        int which = piece(X.row(r));
        if (which < 0)
            throw Error("surface split: " + std::string(use) + " point " + std::to_string(r) +
                        " lies in a piece too thin to fit");
        rows[which].push_back(r);
    }
    return rows;
}

bool SurfaceSplitFit::fitted() const {
    if (fits_.empty()) return false;
    return std::all_of(fits_.begin(), fits_.end(), [](const GaussianProcess& fit) { return fit.fitted(); });
}

void SurfaceSplitFit::fit(const Eigen::MatrixXd& X, const Eigen::VectorXd& y) {
    for (const auto& job : fit_jobs(X, y)) job();
}

std::vector<ParallelJob> SurfaceSplitFit::fit_jobs(const Eigen::MatrixXd& X, const Eigen::VectorXd& y) {
    if (X.rows() != y.size()) throw Error("surface split: point and value counts differ");
    auto rows = rows_by_piece(X, "training");
    std::vector<ParallelJob> jobs;
    for (size_t which = 0; which < rows.size(); ++which) {
        if (static_cast<int>(rows[which].size()) < fewest_points)
            throw Error("surface split: piece " + std::to_string(which) + " holds " +
                        std::to_string(rows[which].size()) + " points, fewer than " + std::to_string(fewest_points));
        Eigen::VectorXd values(rows[which].size());
        for (size_t i = 0; i < rows[which].size(); ++i) values(i) = y(rows[which][i]);
        GaussianProcess* piece = &fits_[which];
        jobs.push_back([piece, points = take_rows(X, rows[which]), values] { piece->fit(points, values); });
    }
    return jobs;
}

void SurfaceSplitFit::predict(const Eigen::MatrixXd& Xs, Eigen::VectorXd& mean, Eigen::VectorXd* sd) const {
    if (!fitted()) throw Error("surface split: predict before fit");
    auto rows = rows_by_piece(Xs, "query");
    mean.resize(Xs.rows());
    if (sd) sd->resize(Xs.rows());
    for (size_t which = 0; which < rows.size(); ++which) {
        if (rows[which].empty()) continue;
        Eigen::VectorXd piece_mean, piece_sd;
        fits_[which].predict(take_rows(Xs, rows[which]), piece_mean, sd ? &piece_sd : nullptr);
        for (size_t i = 0; i < rows[which].size(); ++i) {
            mean(rows[which][i]) = piece_mean(i);
            if (sd) (*sd)(rows[which][i]) = piece_sd(i);
        }
    }
}

Eigen::MatrixXd SurfaceSplitFit::sample(const Eigen::MatrixXd& Xs, int count, unsigned seed) const {
    if (!fitted()) throw Error("surface split: sample before fit");
    auto rows = rows_by_piece(Xs, "query");
    Eigen::MatrixXd draws(Xs.rows(), count);
    for (size_t which = 0; which < rows.size(); ++which) {
        if (rows[which].empty()) continue;
        Eigen::MatrixXd piece = fits_[which].sample(take_rows(Xs, rows[which]), count, seed + 101u * which);
        for (size_t i = 0; i < rows[which].size(); ++i) draws.row(rows[which][i]) = piece.row(i);
    }
    return draws;
}

}  // namespace sds
