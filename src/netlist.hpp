// transistor netlist of a cell, written from the spec alone
#pragma once

#include <string>
#include <vector>

#include "spec.hpp"

namespace ibkeep {

struct Transistor {
    std::string name;
    std::string role;  // pdn, foot, precharge, keeper, inverter, sleep
    Device device;
    std::string drain, gate, source;
    Size size;
    std::vector<Coord> fingers;
};

struct Netlist {
    std::string cell;
    std::vector<std::string> inputs;  // PDN pins, then CLK, then SLEEP where present
    std::vector<std::string> ports;   // CDL order
    std::vector<Transistor> transistors;
    std::vector<std::string> signal_nets() const;
};

Netlist build_netlist(const Spec& spec);
std::string write_cdl(const Netlist& netlist, const std::string& made_by);
const char* model_name(Device device);
const char* body_net(Device device);

}  // namespace ibkeep
