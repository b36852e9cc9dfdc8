// ------------------------------------------------------------------------------
// stack.hpp    stage nodes with every stack node forced
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "flow/context.hpp"
#include "flow/logic.hpp"
#include "flow/stage.hpp"
#include "model/grid.hpp"
#include "spice/pool.hpp"

namespace sds {

// ==== nodes of a stage ========================================================
// Nets of the stage read by the arc's pin, in axis order: the pin, the
// output, then the stage's stack nodes. A chain of two, and a pin that the
// stage does not read, throw.
std::vector<std::string> stage_nets(const CellContext& context, const ArcSpec& arc);

// ==== probe ===================================================================
struct NetExtremes {
    std::string net;
    double low = 0.0, high = 0.0;  // V over both edges, the output's with the rails
    Axis axis;
};

struct StageProbe {
    std::vector<NetExtremes> nets;  // the output first, then the stack nodes
};

// Transient of both edges of the arc's pin over `ramp` into `load` on the
// output, side inputs at their levels. Every net of `watched` must be a port
// of the context (with_ports), and watched net m of edge k is measured as
// wM_highK and wM_lowK.
Job stage_probe_job(const CellContext& context, const ArcSpec& arc, const std::vector<std::string>& watched,
                    double ramp, double load);

// Extremes of every watched net and its axis, with the options' margin and
// grid nodes: the output's from probed_axis, each stack node's from
// stack_axis over its own extremes. A missing measurement or one that is not
// a number throws.
StageProbe read_stage_probe(const std::map<std::string, double>& values, const std::vector<std::string>& watched,
                            double vdd, const SamplingOptions& options);

// Probe of the arc's stage at the fastest ramp and the smallest load,
// watching the output and every stack node through with_ports.
StageProbe probe_stage(const CellContext& context, const ArcSpec& arc, double fastest_ramp, double smallest_load,
                       const SamplingOptions& options, JobPool& pool, int& runs);

// ==== channel groups ==========================================================
// Groups of every stack net in order, each by the far ends of its channels
// in name order. A stack net that no channel ends on, and a device with
// both ends on it, throw.
std::vector<ChannelGroup> channel_groups(const CellContext& context, const std::vector<std::string>& stack_nets);

// The cell with every group's channel ends moved onto the group's port,
// read from a copy written beside the context's netlist as
// STEM.channels.spice. The stack nets must be ports already (with_ports)
// and keep the capacitors.
CellContext with_channel_ports(const CellContext& context, const std::vector<ChannelGroup>& groups);

// ==== operating points ========================================================
// One operating point of a stage of D nodes with every node forced.
struct NodePoint {
    std::vector<double> volts;     // V, in node order
    bool ok = false;
    std::string error;
    std::vector<double> currents;  // A, cell into each state node (node 1 on)
    std::vector<double> channel_currents;  // A, each channel group into its stack node
    Eigen::MatrixXd capacitance;   // F, D by D, C(j, k) = dQj/dVk at the high frequency
    double frequency_spread = 0.0; // low against high, of the largest entry
};

// Largest difference of any entry at the two frequencies, over the largest
// high-frequency entry. Matrices of other shapes, a value that is not a
// number and a high matrix of zeros throw.
double matrix_spread(const Eigen::MatrixXd& low, const Eigen::MatrixXd& high);

// Operating points with every node forced. Each row of `volts` is one copy
// with nets[k] at volts[k]. The deck prints the DC current of every state
// node and excites each node alone at both frequencies. The context must
// carry the stack nets as ports (with_ports), and with `channels` also the
// groups' ports (with_channel_ports), each forced by a source of its own at
// its stack node's voltage. Fewer than two nets, a net that is no port or
// is a side pin, a row of the wrong length, a value that is not a number
// and a group on no stack node throw.
Job node_points_job(const CellContext& context, const ArcSpec& arc, const std::vector<std::string>& nets,
                    const std::vector<std::vector<double>>& volts, const std::string& label,
                    const SamplingOptions& options, const std::vector<ChannelGroup>& channels = {});

// Points of one node_points_job run. A failed run gives every point
// ok = false with its reason, and so does a point whose frequency spread is
// past options.frequency_limit. A lost run, a missing or garbled table and a
// missing current throw.
// A node's current and matrix row are summed over its own source and its
// groups'; `nets` and `channels` must be those of the job.
std::vector<NodePoint> read_node_points(const Job& job, const JobResult& result,
                                        const std::vector<std::vector<double>>& volts, size_t nodes,
                                        const SamplingOptions& options, const std::vector<std::string>& nets = {},
                                        const std::vector<ChannelGroup>& channels = {});

// The points in decks of at most options.points_per_deck copies, submitted
// together.
std::vector<NodePoint> measure_node_points(const CellContext& context, const ArcSpec& arc,
                                           const std::vector<std::string>& nets,
                                           const std::vector<std::vector<double>>& volts, const std::string& label,
                                           const SamplingOptions& options, JobPool& pool, int& runs,
                                           const std::vector<ChannelGroup>& channels = {});

// ==== dense sweep =============================================================
// DC sweep of the input (inner) and the output (outer) over the dense nodes
// of their axes, each stack net nets[2 + s] forced to stack_volts[s]. The
// table dense.txt holds the output current and every stack node's current.
Job stacked_dense_job(const CellContext& context, const ArcSpec& arc, const std::vector<std::string>& nets,
                      const std::vector<double>& stack_volts, const Axis& input, const Axis& output, int nodes,
                      const std::string& label);

// Currents of one stacked_dense_job table in its row order, input innermost:
// the output current, then each stack node's. A table of the wrong length, a
// garbled row and a row off its input voltage throw.
std::vector<std::vector<double>> stacked_dense_currents(const std::vector<std::vector<double>>& rows,
                                                        const Axis& input, int nodes, size_t stack_count);

}  // namespace sds
