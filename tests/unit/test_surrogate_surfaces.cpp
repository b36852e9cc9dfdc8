// ------------------------------------------------------------------------------
// test_surrogate_surfaces.cpp    channel surfaces and fits split there
// ------------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "../cases/expect_error.hpp"
#include "../cases/flow/flow_case.hpp"
#include "flow/stage.hpp"
#include "surrogate/split.hpp"
#include "surrogate/surfaces.hpp"

namespace {

using Names = std::vector<std::string>;

constexpr double vdd = 1.8;

// ==== boxes ===================================================================
sds::Axis input_axis() { return sds::Axis{-0.36, 2.16, 41}; }
sds::Axis output_axis() { return sds::rail_axis(-0.6007198, 2.396879, vdd, 41); }
sds::Axis stack_axis() { return sds::rail_axis(-0.48, 1.98, vdd, 41); }

sds::CellContext nand(const std::string& library) {
    return sds::load_cell(sds::find_library(library), flow_case::typical(), "nand2_4", flow_case::fixtures());
}

std::vector<sds::ChannelSurface> inverter_surfaces(const std::string& library, const std::vector<sds::Axis>& box) {
    auto context = flow_case::inverter(library);
    return sds::channel_surfaces(context.netlist, context.structure, 0, {"A", "Y"}, box, vdd, {});
}

void expect_surface(const sds::ChannelSurface& surface, const std::string& name, std::vector<double> weights,
                    double offset) {
    SCOPED_TRACE(name);
    EXPECT_EQ(surface.name, name);
    ASSERT_EQ(surface.weights.size(), static_cast<long>(weights.size()));
    for (size_t i = 0; i < weights.size(); ++i) EXPECT_EQ(surface.weights(i), weights[i]);
    EXPECT_EQ(surface.offset, offset);
}

// ==== synthetic stage =========================================================
// Two inverter legs and a pass device from the output to the side input S.
struct Synthetic {
    sds::Netlist netlist;
    sds::CellStructure structure;
};

sds::Transistor device(const std::string& name, const std::string& drain, const std::string& gate,
                       const std::string& source, bool p_type) {
    sds::Transistor fet;
    fet.name = name;
    fet.drain = drain;
    fet.gate = gate;
    fet.source = source;
    fet.body = p_type ? "VPB" : "VNB";
    fet.p_type = p_type;
    return fet;
}

Synthetic synthetic(const std::vector<sds::Transistor>& devices) {
    Synthetic cell;
    cell.netlist.cell = "synthetic";
    cell.netlist.transistors = devices;
    cell.structure.power = "VPWR";
    cell.structure.ground = "VGND";
    sds::Stage stage;
    for (size_t i = 0; i < devices.size(); ++i) stage.transistors.push_back(static_cast<int>(i));
    cell.structure.stages = {stage};
    return cell;
}

// ==== fit points ==============================================================
Eigen::RowVectorXd normalised(const std::vector<sds::Axis>& box, const std::vector<double>& volts) {
    Eigen::RowVectorXd unit(volts.size());
    for (size_t i = 0; i < volts.size(); ++i) unit(i) = (volts[i] - box[i].min) / (box[i].max - box[i].min);
    return unit;
}

// Stepped like C_oo of an inverter, at both rails.
double railed(double vi, double vo) {
    return 2.0 + 0.3 * vi + 0.4 * vo + (vo > vdd + 1e-12 ? -0.8 : 0.0) + (vo < -1e-12 ? 0.5 : 0.0);
}

// A step of 0.25 down across the plane u1 = u2, the output below the stack node.
constexpr double diagonal_step = 0.25;
double diagonal(const Eigen::RowVectorXd& u) {
    return 1.0 + 0.3 * u(0) + 0.5 * u(1) + 0.2 * u(2) + (u(1) - u(2) < 0.0 ? -diagonal_step : 0.0);
}

std::vector<sds::SplitPlane> diagonal_plane() {
    sds::SplitPlane plane;
    plane.weights = Eigen::Vector3d(0.0, 1.0, -1.0);
    plane.name = "Y = s";
    return {plane};
}

void cube_points(int per_axis, Eigen::MatrixXd& points, Eigen::VectorXd& values) {
    points.resize(per_axis * per_axis * per_axis, 3);
    values.resize(points.rows());
    int r = 0;
    for (int i = 0; i < per_axis; ++i)
        for (int j = 0; j < per_axis; ++j)
            for (int k = 0; k < per_axis; ++k, ++r) {
                points.row(r) << double(i) / (per_axis - 1), double(j) / (per_axis - 1), double(k) / (per_axis - 1);
                values(r) = diagonal(points.row(r));
            }
}

}  // namespace

// ==== surfaces of the cells ===================================================
TEST(SurrogateSurfaces, InverterHasTheTwoOutputRails) {
    for (const char* library : {"hdll", "hd"}) {
        SCOPED_TRACE(library);
        auto surfaces = inverter_surfaces(library, {input_axis(), output_axis()});
        ASSERT_EQ(surfaces.size(), 2u);
        expect_surface(surfaces[0], "Y = VPWR", {0.0, -1.0}, vdd);
        expect_surface(surfaces[1], "Y = VGND", {0.0, 1.0}, 0.0);
        EXPECT_EQ(surfaces[0].devices.size(), 2u);
        EXPECT_EQ(surfaces[1].devices.size(), 2u);
    }
}

TEST(SurrogateSurfaces, NandTwoHasSupplyOutputAndStackPlanes) {
    for (const char* library : {"hdll", "hd"}) {
        auto context = nand(library);
        ASSERT_EQ(context.structure.stages.size(), 1u);
        const sds::Stage& stage = context.structure.stages[0];
        ASSERT_EQ(stage.stack_nodes.size(), 1u);
        const std::string stack = stage.stack_nodes[0];

        // the n-channel device of A sits on the output, that of B on ground
        for (int index : stage.transistors) {
            const auto& fet = context.netlist.transistors[index];
            if (fet.p_type) continue;
            Names ends = {fet.drain, fet.source};
            std::sort(ends.begin(), ends.end());
            Names expected = fet.gate == "A" ? Names{"Y", stack} : Names{"VGND", stack};
            std::sort(expected.begin(), expected.end());
            EXPECT_EQ(ends, expected) << library << " " << fet.name;
        }

        for (const char* pin : {"A", "B"}) {
            SCOPED_TRACE(std::string(library) + " arc " + pin);
            std::string held = pin == std::string("A") ? "B" : "A";
            auto surfaces = sds::channel_surfaces(context.netlist, context.structure, 0, {pin, "Y", stack},
                                                  {input_axis(), output_axis(), stack_axis()}, vdd, {{held, 1}});
            ASSERT_EQ(surfaces.size(), 3u);
            expect_surface(surfaces[0], "Y = VPWR", {0.0, -1.0, 0.0}, vdd);
            expect_surface(surfaces[1], stack + " = VGND", {0.0, 0.0, 1.0}, 0.0);
            expect_surface(surfaces[2], "Y = " + stack, {0.0, 1.0, -1.0}, 0.0);
            std::cout << context.cell << " arc " << pin << ":";
            for (const auto& surface : surfaces) std::cout << " " << surface.name << " (" << surface.devices.size() << ")";
            std::cout << "\n";
        }
    }
}

// ==== duplicates ==============================================================
TEST(SurrogateSurfaces, DuplicatesGoInEitherOrder) {
    // the same channel written both ways, in both device orders
    std::vector<sds::Transistor> forward = {device("M1", "Y", "A", "VPWR", true), device("M2", "VPWR", "A", "Y", true),
                                            device("M3", "Y", "A", "s", false), device("M4", "s", "A", "Y", false)};
    std::vector<sds::Transistor> backward(forward.rbegin(), forward.rend());
    std::vector<sds::Axis> box = {input_axis(), output_axis(), stack_axis()};
    auto one = synthetic(forward), other = synthetic(backward);
    auto first = sds::channel_surfaces(one.netlist, one.structure, 0, {"A", "Y", "s"}, box, vdd, {});
    auto second = sds::channel_surfaces(other.netlist, other.structure, 0, {"A", "Y", "s"}, box, vdd, {});
    ASSERT_EQ(first.size(), 2u);
    ASSERT_EQ(second.size(), 2u);
    for (size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].name, second[i].name);
        EXPECT_EQ(first[i].weights, second[i].weights);
        EXPECT_EQ(first[i].offset, second[i].offset);
    }
    expect_surface(first[0], "Y = VPWR", {0.0, -1.0, 0.0}, vdd);
    expect_surface(first[1], "Y = s", {0.0, 1.0, -1.0}, 0.0);
    EXPECT_EQ(first[0].devices, (Names{"M1", "M2"}));
    EXPECT_EQ(second[0].devices, (Names{"M2", "M1"}));
    EXPECT_EQ(first[1].devices, (Names{"M3", "M4"}));
}

TEST(SurrogateSurfaces, PlaneThroughTheMiddleKeepsItsAxisOrder) {
    // the output before the stack node, whichever way the axes are listed
    auto cell = synthetic({device("M1", "s", "A", "Y", false), device("M2", "s", "A", "VGND", false)});
    std::vector<sds::Axis> box = {input_axis(), output_axis(), stack_axis()};
    auto output_first = sds::channel_surfaces(cell.netlist, cell.structure, 0, {"A", "Y", "s"}, box, vdd, {});
    ASSERT_EQ(output_first.size(), 2u);
    expect_surface(output_first[1], "Y = s", {0.0, 1.0, -1.0}, 0.0);
    auto stack_first = sds::channel_surfaces(cell.netlist, cell.structure, 0, {"A", "s", "Y"}, box, vdd, {});
    ASSERT_EQ(stack_first.size(), 2u);
    expect_surface(stack_first[0], "s = Y", {0.0, 1.0, -1.0}, 0.0);
}

TEST(SurrogateSurfaces, SideInputOnAChannelIsHeldAtItsLevel) {
    auto cell = synthetic({device("M1", "Y", "A", "VPWR", true), device("M2", "Y", "A", "S", false)});
    std::vector<sds::Axis> box = {input_axis(), output_axis()};
    auto high = sds::channel_surfaces(cell.netlist, cell.structure, 0, {"A", "Y"}, box, vdd, {{"S", 1}});
    ASSERT_EQ(high.size(), 1u);
    expect_surface(high[0], "Y = VPWR", {0.0, -1.0}, vdd);
    EXPECT_EQ(high[0].devices, (Names{"M1", "M2"}));
    auto low = sds::channel_surfaces(cell.netlist, cell.structure, 0, {"A", "Y"}, box, vdd, {{"S", 0}});
    ASSERT_EQ(low.size(), 2u);
    expect_surface(low[0], "Y = VPWR", {0.0, -1.0}, vdd);
    expect_surface(low[1], "Y = S", {0.0, 1.0}, 0.0);
}

// ==== box =====================================================================
TEST(SurrogateSurfaces, PlaneThatMissesTheBoxIsLeftOut) {
    // a rail on the edge of the output axis is kept, one just outside is not
    sds::Axis touching{0.0, vdd, 41}, inside{1e-9, vdd - 1e-9, 41}, below{-0.5, vdd - 1e-9, 41};
    auto kept = inverter_surfaces("hdll", {input_axis(), touching});
    ASSERT_EQ(kept.size(), 2u);
    EXPECT_TRUE(inverter_surfaces("hdll", {input_axis(), inside}).empty());
    auto lower_only = inverter_surfaces("hdll", {input_axis(), below});
    ASSERT_EQ(lower_only.size(), 1u);
    EXPECT_EQ(lower_only[0].name, "Y = VGND");
    auto upper_only = inverter_surfaces("hdll", {input_axis(), sds::Axis{1e-9, 2.0, 41}});
    ASSERT_EQ(upper_only.size(), 1u);
    EXPECT_EQ(upper_only[0].name, "Y = VPWR");
}

// ==== garbled input ===========================================================
TEST(SurrogateSurfaces, GarbledStageThrows) {
    auto context = nand("hdll");
    const std::string stack = context.structure.stages[0].stack_nodes.at(0);
    const std::vector<sds::Axis> box = {input_axis(), output_axis(), stack_axis()};
    const Names axes = {"A", "Y", stack};
    const std::map<std::string, int> side = {{"B", 1}};
    auto call = [&](const sds::Netlist& netlist, const sds::CellStructure& structure, int stage, const Names& names,
                    const std::vector<sds::Axis>& ranges, double supply, const std::map<std::string, int>& held) {
        return [=] { sds::channel_surfaces(netlist, structure, stage, names, ranges, supply, held); };
    };
    EXPECT_NO_THROW(call(context.netlist, context.structure, 0, axes, box, vdd, side)());

    // axes the stage lacks or repeats
    expect_error(call(context.netlist, context.structure, 0, {"A", "Y", stack, "Z"},
                      {input_axis(), output_axis(), stack_axis(), stack_axis()}, vdd, side),
                 "no device of the stage uses the axis net Z");
    expect_error(call(context.netlist, context.structure, 0, {"A", "Y"}, {input_axis(), output_axis()}, vdd, side),
                 "neither an axis, a rail nor a side input");
    expect_error(call(context.netlist, context.structure, 0, {"A", "Y", "Y"}, box, vdd, side), "given twice");
    expect_error(call(context.netlist, context.structure, 0, {"A", "Y", "VGND"}, box, vdd, side), "is a rail");
    expect_error(call(context.netlist, context.structure, 0, axes, box, vdd, {}), "uses B");
    expect_error(call(context.netlist, context.structure, 0, axes, box, vdd, {{"B", 2}}), "at level 2");
    expect_error(call(context.netlist, context.structure, 0, axes, box, vdd, {{"B", 1}, {"VPWR", 1}}), "is a rail");
    expect_error(call(context.netlist, context.structure, 1, axes, box, vdd, side), "no such stage");

    // ranges and supply
    expect_error(call(context.netlist, context.structure, 0, axes, {input_axis(), output_axis()}, vdd, side),
                 "2 axis ranges for 3 axes");
    expect_error(call(context.netlist, context.structure, 0, axes,
                      {input_axis(), sds::Axis{1.0, 1.0, 41}, stack_axis()}, vdd, side),
                 "no range");
    expect_error(call(context.netlist, context.structure, 0, axes,
                      {input_axis(), sds::Axis{std::nan(""), 1.0, 41}, stack_axis()}, vdd, side),
                 "no range");
    expect_error(call(context.netlist, context.structure, 0, axes, box, 0.0, side), "positive voltage");
    expect_error(call(context.netlist, context.structure, 0, axes, box, std::nan(""), side), "positive voltage");

    // netlist and structure that disagree
    auto short_structure = context.structure;
    short_structure.stages[0].transistors.push_back(static_cast<int>(context.netlist.transistors.size()));
    expect_error(call(context.netlist, short_structure, 0, axes, box, vdd, side), "is not in the netlist");
    auto empty_net = context.netlist;
    empty_net.transistors[3].source.clear();
    expect_error(call(empty_net, context.structure, 0, axes, box, vdd, side), "has an empty net");
    auto renamed = context.netlist;
    renamed.transistors[0].drain = "VGNDX";
    expect_error(call(renamed, context.structure, 0, axes, box, vdd, side), "uses VGNDX");
    auto no_rails = context.structure;
    no_rails.ground.clear();
    expect_error(call(context.netlist, no_rails, 0, axes, box, vdd, side), "no power or ground");
    auto no_devices = context.structure;
    no_devices.stages[0].transistors.clear();
    expect_error(call(context.netlist, no_devices, 0, axes, box, vdd, side), "no transistors");
}

TEST(SurrogateSurfaces, GarbledNetlistTextThrows) {
    const std::string cell = "sky130_fd_sc_hdll__nand2_4";
    std::string text = sds::read_text_file(flow_case::fixtures() + "/extracted/" + cell + ".spice");
    EXPECT_NO_THROW(sds::read_netlist(text, cell));
    std::string cut = text.substr(0, text.find("X7 "));
    EXPECT_THROW(sds::read_netlist(cut, cell), sds::Error);
    std::string stray = text;
    stray.replace(stray.find("X7 "), 3, "R7 ");
    EXPECT_THROW(sds::read_netlist(stray, cell), sds::Error);
}

TEST(SurrogateSurfaces, GarbledPlanesThrow) {
    sds::SplitPlane flat;
    flat.weights = Eigen::Vector2d(0.0, 0.0);
    expect_error([&] { sds::SurfaceSplitFit({flat}, 2); }, "no direction");
    sds::SplitPlane short_plane;
    short_plane.weights = Eigen::Vector3d(0.0, 1.0, 0.0);
    expect_error([&] { sds::SurfaceSplitFit({short_plane}, 2); }, "does not fit 2 axes");
    sds::SplitPlane broken;
    broken.weights = Eigen::Vector2d(0.0, 1.0);
    broken.offset = std::nan("");
    expect_error([&] { sds::SurfaceSplitFit({broken}, 2); }, "does not fit");
    expect_error([] { sds::SurfaceSplitFit({}, 0); }, "no axes");

    // twelve planes pass, thirteen fail
    std::vector<sds::SplitPlane> many;
    for (int k = 0; k < 13; ++k) {
        sds::SplitPlane plane;
        plane.weights = Eigen::Vector2d(std::cos(0.2 * k), std::sin(0.2 * k));
        plane.offset = -0.5;
        many.push_back(plane);
    }
    EXPECT_NO_THROW(sds::SurfaceSplitFit(std::vector<sds::SplitPlane>(many.begin(), many.begin() + 12), 2));
    expect_error([&] { sds::SurfaceSplitFit(many, 2); }, "at most 12");
}

// ==== pieces ==================================================================
TEST(SurrogateSurfaces, PiecesOfTheCells) {
    // The inverter has three pieces. nand2_4 has seven of the eight sign
    // patterns, because no stack node lies below 0 V and above an output that
    // is above vdd.
    std::vector<sds::Axis> two = {input_axis(), output_axis()};
    sds::SurfaceSplitFit inverter(sds::normalised_planes(inverter_surfaces("hdll", two), two), 2);
    EXPECT_EQ(inverter.pieces(), 3);
    EXPECT_EQ(inverter.pattern_of(0), 0u);

    auto context = nand("hdll");
    const std::string stack = context.structure.stages[0].stack_nodes.at(0);
    std::vector<sds::Axis> three = {input_axis(), output_axis(), stack_axis()};
    auto surfaces = sds::channel_surfaces(context.netlist, context.structure, 0, {"A", "Y", stack}, three, vdd,
                                          {{"B", 1}});
    sds::SurfaceSplitFit split(sds::normalised_planes(surfaces, three), 3);
    ASSERT_EQ(split.pieces(), 7);
    // output above vdd, stack node above the output and below 0 V
    for (int piece = 0; piece < split.pieces(); ++piece) EXPECT_NE(split.pattern_of(piece), 7u);

    // a point of every piece, in volts
    auto piece_at = [&](double vo, double vs) { return split.piece(normalised(three, {0.9, vo, vs})); };
    EXPECT_EQ(piece_at(0.9, 0.3), 0);
    EXPECT_EQ(split.pattern_of(piece_at(2.0, 1.0)), 1u);
    EXPECT_EQ(split.pattern_of(piece_at(0.9, -0.2)), 2u);
    EXPECT_EQ(split.pattern_of(piece_at(2.0, -0.2)), 3u);
    EXPECT_EQ(split.pattern_of(piece_at(0.3, 0.6)), 4u);
    EXPECT_EQ(split.pattern_of(piece_at(1.85, 1.95)), 5u);
    EXPECT_EQ(split.pattern_of(piece_at(-0.4, -0.2)), 6u);
}

TEST(SurrogateSurfaces, PlaneOnTheBoxEdgeLeavesAnEmptyPiece) {
    // u1 = 0 touches the box, so nothing lies on its negative side; 1e-6 inside it splits
    sds::SplitPlane edge;
    edge.weights = Eigen::Vector2d(0.0, 1.0);
    EXPECT_EQ(sds::SurfaceSplitFit({edge}, 2).pieces(), 1);
    edge.offset = -1e-6;
    EXPECT_EQ(sds::SurfaceSplitFit({edge}, 2).pieces(), 2);
    edge.offset = 1e-6;
    EXPECT_EQ(sds::SurfaceSplitFit({edge}, 2).pieces(), 1);
}

TEST(SurrogateSurfaces, PointOnAPlaneTakesThePositiveSide) {
    sds::SurfaceSplitFit split(diagonal_plane(), 3);
    ASSERT_EQ(split.pieces(), 2);
    Eigen::RowVector3d on(0.4, 0.5, 0.5);
    const Eigen::RowVector3d normal = Eigen::RowVector3d(0.0, 1.0, -1.0) / std::sqrt(2.0);
    EXPECT_EQ(split.piece(on), 0);
    EXPECT_EQ(split.piece(on - 0.5e-9 * normal), 0);
    EXPECT_EQ(split.piece(on - 2e-9 * normal), 1);
    EXPECT_EQ(split.piece(on + 2e-9 * normal), 0);
    EXPECT_THROW(split.piece(Eigen::RowVector3d(0.4, std::nan(""), 0.5)), sds::Error);

    // the slack is a distance, whatever the length of the weights
    auto long_plane = diagonal_plane();
    long_plane[0].weights *= 1000.0;
    sds::SurfaceSplitFit scaled(long_plane, 3);
    EXPECT_EQ(scaled.piece(on - 0.5e-9 * normal), 0);
    EXPECT_EQ(scaled.piece(on - 2e-9 * normal), 1);
    EXPECT_THROW(split.piece(Eigen::RowVector2d(0.4, 0.5)), sds::Error);

    // the fitted value on the plane is that of the positive piece
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    cube_points(6, points, values);
    split.fit(points, values);
    Eigen::MatrixXd at(1, 3);
    at.row(0) = on;
    Eigen::VectorXd mean, positive, negative;
    split.predict(at, mean);
    split.fit_of(0).predict(at, positive);
    split.fit_of(1).predict(at, negative);
    EXPECT_EQ(mean(0), positive(0));
    EXPECT_GT(std::abs(mean(0) - negative(0)), 0.5 * diagonal_step);
}

// ==== fits ====================================================================
TEST(SurrogateSurfaces, RailPlanesMatchSplitFit) {
    // inverter points on a grid whose nodes hold both rails
    std::vector<sds::Axis> box = {input_axis(), output_axis()};
    std::vector<sds::Axis> grid = {sds::Axis{box[0].min, box[0].max, 5}, box[1]};
    std::vector<Eigen::RowVectorXd> rows;
    std::vector<double> truth;
    for (int i = 0; i < grid[0].count; ++i)
        for (int j = 0; j < grid[1].count; ++j) {
            rows.push_back(normalised(box, {grid[0].at(i), grid[1].at(j)}));
            truth.push_back(railed(grid[0].at(i), grid[1].at(j)));
        }
    Eigen::MatrixXd points(rows.size(), 2);
    Eigen::VectorXd values(rows.size());
    for (size_t r = 0; r < rows.size(); ++r) {
        points.row(r) = rows[r];
        values(r) = truth[r];
    }

    double lower = normalised(box, {0.0, 0.0})(1), upper = normalised(box, {0.0, vdd})(1);
    sds::SplitFit reference(1, lower, upper);
    sds::SurfaceSplitFit split(sds::normalised_planes(inverter_surfaces("hdll", box), box), 2);
    ASSERT_EQ(split.pieces(), 3);

    // the same points in the same pieces: middle, above vdd, below 0 V
    const int matching[3] = {1, 2, 0};
    for (int r = 0; r < points.rows(); ++r)
        ASSERT_EQ(reference.piece(points(r, 1)), matching[split.piece(points.row(r))]) << "row " << r;

    reference.fit(points, values);
    std::vector<sds::ParallelJob> jobs = split.fit_jobs(points, values);
    ASSERT_EQ(jobs.size(), 3u);
    EXPECT_FALSE(split.fitted());
    sds::run_together(jobs);
    ASSERT_TRUE(split.fitted());

    // rails, points beside them and points between grid nodes
    std::vector<std::vector<double>> volts = {{0.9, 0.0}, {0.9, vdd}, {0.3, -1e-3}, {0.3, vdd + 1e-3},
                                              {1.7, 0.45}, {0.1, 2.2}, {2.0, -0.5}, {-0.3, 1.1}};
    Eigen::MatrixXd at(volts.size(), 2);
    for (size_t r = 0; r < volts.size(); ++r) at.row(r) = normalised(box, volts[r]);
    Eigen::VectorXd reference_mean, reference_sd, mean, sd;
    reference.predict(at, reference_mean, &reference_sd);
    split.predict(at, mean, &sd);
    for (int r = 0; r < at.rows(); ++r) {
        EXPECT_EQ(mean(r), reference_mean(r)) << "point " << r;
        EXPECT_EQ(sd(r), reference_sd(r)) << "point " << r;
    }
}

TEST(SurrogateSurfaces, PiecesFittedTogetherMatchOneAfterTheOther) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    cube_points(6, points, values);
    sds::SurfaceSplitFit sequential(diagonal_plane(), 3), together(diagonal_plane(), 3);
    sequential.fit(points, values);
    auto jobs = together.fit_jobs(points, values);
    ASSERT_EQ(jobs.size(), 2u);
    sds::run_together(jobs);
    Eigen::MatrixXd at(2, 3);
    at << 0.3, 0.6, 0.2, 0.7, 0.2, 0.6;
    Eigen::VectorXd sequential_mean, together_mean;
    sequential.predict(at, sequential_mean);
    together.predict(at, together_mean);
    EXPECT_EQ(sequential_mean, together_mean);
}

TEST(SurrogateSurfaces, DiagonalStepIsKept) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    cube_points(7, points, values);
    sds::SurfaceSplitFit split(diagonal_plane(), 3);
    split.fit(points, values);
    sds::GaussianProcess single;
    single.fit(points, values);

    // unseen points 0.03 from the plane on both sides
    const Eigen::RowVector3d normal = Eigen::RowVector3d(0.0, 1.0, -1.0) / std::sqrt(2.0);
    std::vector<Eigen::RowVector3d> feet = {{0.35, 0.25, 0.25}, {0.65, 0.55, 0.55}, {0.15, 0.8, 0.8}, {0.9, 0.4, 0.4}};
    Eigen::MatrixXd at(2 * feet.size(), 3);
    for (size_t i = 0; i < feet.size(); ++i) {
        at.row(2 * i) = feet[i] + 0.03 * normal;
        at.row(2 * i + 1) = feet[i] - 0.03 * normal;
    }
    Eigen::VectorXd split_mean, single_mean;
    split.predict(at, split_mean);
    single.predict(at, single_mean);
    double split_worst[2] = {0.0, 0.0}, single_worst[2] = {0.0, 0.0};
    for (int r = 0; r < at.rows(); ++r) {
        double truth = diagonal(at.row(r));
        split_worst[r % 2] = std::max(split_worst[r % 2], std::abs(split_mean(r) - truth));
        single_worst[r % 2] = std::max(single_worst[r % 2], std::abs(single_mean(r) - truth));
    }
    std::cout << "step " << diagonal_step << " across u1 = u2, worst error over the step: split fit "
              << split_worst[0] / diagonal_step << " above, " << split_worst[1] / diagonal_step
              << " below; single fit " << single_worst[0] / diagonal_step << " above, "
              << single_worst[1] / diagonal_step << " below\n";
    for (int side = 0; side < 2; ++side) {
        EXPECT_LT(split_worst[side], 0.01 * diagonal_step);
        EXPECT_GT(single_worst[side], 0.01 * diagonal_step);
    }
}

TEST(SurrogateSurfaces, MirroredPointsInEitherOrder) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    cube_points(6, points, values);
    sds::SurfaceSplitFit split(diagonal_plane(), 3);
    split.fit(points, values);

    Eigen::MatrixXd forward(2, 3), backward(2, 3);
    forward << 0.5, 0.45, 0.35, 0.5, 0.35, 0.45;
    backward << forward.row(1), forward.row(0);
    Eigen::VectorXd forward_mean, backward_mean;
    split.predict(forward, forward_mean);
    split.predict(backward, backward_mean);
    EXPECT_EQ(forward_mean(0), backward_mean(1));
    EXPECT_EQ(forward_mean(1), backward_mean(0));
    for (int r = 0; r < 2; ++r) EXPECT_NEAR(forward_mean(r), diagonal(forward.row(r)), 0.01 * diagonal_step);
    EXPECT_GT(forward_mean(0) - forward_mean(1), 0.5 * diagonal_step);

    Eigen::MatrixXd forward_draws = split.sample(forward, 50, 3), backward_draws = split.sample(backward, 50, 3);
    EXPECT_EQ(forward_draws.row(0), backward_draws.row(1));
    EXPECT_EQ(forward_draws.row(1), backward_draws.row(0));
}

TEST(SurrogateSurfaces, TooFewPointsInAPieceThrow) {
    // four points below the plane pass, three fail
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    cube_points(4, points, values);
    std::vector<int> keep;
    int below = 0;
    for (int r = 0; r < points.rows(); ++r) {
        if (points(r, 1) < points(r, 2) && ++below > 4) continue;
        keep.push_back(r);
    }
    Eigen::MatrixXd few(keep.size(), 3);
    Eigen::VectorXd few_values(keep.size());
    for (size_t i = 0; i < keep.size(); ++i) {
        few.row(i) = points.row(keep[i]);
        few_values(i) = values(keep[i]);
    }
    sds::SurfaceSplitFit split(diagonal_plane(), 3);
    EXPECT_NO_THROW(split.fit(few, few_values));

    int last_below = -1;
    for (int r = 0; r < few.rows(); ++r)
        if (few(r, 1) < few(r, 2)) last_below = r;
    Eigen::MatrixXd fewer(few.rows() - 1, 3);
    Eigen::VectorXd fewer_values(few.rows() - 1);
    for (int r = 0, out = 0; r < few.rows(); ++r)
        if (r != last_below) {
            fewer.row(out) = few.row(r);
            fewer_values(out++) = few_values(r);
        }
    sds::SurfaceSplitFit short_fit(diagonal_plane(), 3);
    expect_error([&] { short_fit.fit(fewer, fewer_values); }, "piece 1 holds 3 points, fewer than 4");
    expect_error([&] { short_fit.fit(few, few_values.head(few.rows() - 1)); }, "counts differ");
    expect_error([&] { short_fit.fit(few.leftCols(2), few_values); }, "have 2 axes, expected 3");
}

TEST(SurrogateSurfaces, PredictBeforeFitThrows) {
    sds::SurfaceSplitFit split(diagonal_plane(), 3);
    Eigen::MatrixXd at(1, 3);
    at << 0.5, 0.5, 0.5;
    Eigen::VectorXd mean;
    EXPECT_FALSE(split.fitted());
    EXPECT_THROW(split.predict(at, mean), sds::Error);
    EXPECT_THROW(split.sample(at, 2, 1), sds::Error);
    EXPECT_FALSE(sds::SurfaceSplitFit().fitted());
}

TEST(SurrogateSurfaces, DrawsFollowTheirPiece) {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    cube_points(6, points, values);
    sds::SurfaceSplitFit split(diagonal_plane(), 3);
    split.fit(points, values);
    Eigen::MatrixXd at(2, 3);
    at << 0.5, 0.6, 0.3, 0.5, 0.3, 0.6;
    Eigen::MatrixXd draws = split.sample(at, 200, 7);
    ASSERT_EQ(draws.rows(), 2);
    ASSERT_EQ(draws.cols(), 200);
    Eigen::VectorXd mean;
    split.predict(at, mean);
    for (int r = 0; r < 2; ++r) EXPECT_NEAR(draws.row(r).mean(), mean(r), 0.01);
}
