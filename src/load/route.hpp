// ------------------------------------------------------------------------------
// route.hpp    route R and C from the technology LEF
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/kit.hpp"

namespace sds {

// ==== routing layer ===========================================================
// Wire model: R per um = RPERSQ / WIDTH, C per um = CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE.
struct RoutingLayer {
    std::string name;
    double width = 0.0;              // um
    double sheet_resistance = 0.0;   // ohm/sq
    double area_capacitance = 0.0;   // pF/um^2
    double edge_capacitance = 0.0;   // pF/um, each edge

    double resistance_per_length() const;   // ohm/um
    double capacitance_per_length() const;  // F/um
};

// Layers met1 to met5 in that order. The text is a whole technology LEF, and
// source names it in messages. Anything missing, garbled or non-positive
// throws sds::Error naming the layer and attribute.
std::vector<RoutingLayer> parse_routing_layers(const std::string& text, const std::string& source);
std::vector<RoutingLayer> read_routing_layers(const std::string& path);
std::vector<RoutingLayer> read_routing_layers(const Library& library);

const RoutingLayer& find_routing_layer(const std::vector<RoutingLayer>& layers, const std::string& name);

// ==== route ===================================================================
struct Route {
    std::string layer;
    double length = 0.0;           // um
    double pin_capacitance = 0.0;  // F, receiver pin at the far end
};

struct RouteLoad {
    double resistance = 0.0;       // ohm
    double capacitance = 0.0;      // F, wire only
    double pin_capacitance = 0.0;  // F
};

RouteLoad route_load(const std::vector<RoutingLayer>& layers, const Route& route);

}  // namespace sds
