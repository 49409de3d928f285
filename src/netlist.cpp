#include "netlist.hpp"

#include <algorithm>
#include <set>
#include <sstream>

namespace ibkeep {

const char* model_name(Device device) {
    return device == Device::nfet_01v8 ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt";
}

const char* body_net(Device device) { return device == Device::nfet_01v8 ? "VNB" : "VPB"; }

std::vector<std::string> Netlist::signal_nets() const {
    std::vector<std::string> nets;
    std::set<std::string> seen;
    for (const auto& transistor : transistors)
        for (const auto* net : {&transistor.drain, &transistor.gate, &transistor.source})
            if (*net != "VPWR" && *net != "VGND" && seen.insert(*net).second)
                nets.push_back(*net);
    return nets;
}

namespace {

struct Builder {
    const Spec& spec;
    Netlist& netlist;
    int inner = 0;

    void add(const std::string& name, const std::string& role, Device device, const std::string& drain,
             const std::string& gate, const std::string& source, Size size) {
        Transistor transistor{name, role, device, drain, gate, source, size,
                              split_fingers(device, size.width, size.length)};
        netlist.transistors.push_back(transistor);
    }

    void pdn(const Expression& expression, const std::string& top, const std::string& bottom) {
        switch (expression.kind) {
        case Expression::Kind::pin: {
            auto found = spec.pin_sizes.find(expression.pin);
            Size size = found == spec.pin_sizes.end() ? spec.pdn_size : found->second;
            add("MN_PDN_" + expression.pin, "pdn", Device::nfet_01v8, top, expression.pin, bottom, size);
            break;
        }
        case Expression::Kind::parallel:
            for (const auto& term : expression.terms)
                pdn(*term, top, bottom);
            break;
        case Expression::Kind::series: {
            std::string upper = top;
            for (std::size_t i = 0; i < expression.terms.size(); ++i) {
                std::string lower = i + 1 == expression.terms.size() ? bottom : "SER" + std::to_string(++inner);
                pdn(*expression.terms[i], upper, lower);
                upper = lower;
            }
            break;
        }
        }
    }
};

}  // namespace

Netlist build_netlist(const Spec& spec) {
    Netlist netlist;
    netlist.cell = spec.cell;
    netlist.inputs = spec.pins;
    netlist.inputs.push_back("CLK");
    if (spec.keeper == Keeper::sleep)
        netlist.inputs.push_back("SLEEP");
    netlist.ports = netlist.inputs;
    for (const char* port : {"VGND", "VNB", "VPB", "VPWR", "Z"})
        netlist.ports.push_back(port);

    Builder builder{spec, netlist};
    builder.pdn(*spec.pdn, "X", "FOOT");
    builder.add("MN_FOOT", "foot", Device::nfet_01v8, "FOOT", "CLK", "VGND", spec.foot);
    builder.add("MP_PRE", "precharge", Device::pfet_01v8_hvt, "X", "CLK", "VPWR", spec.precharge);
    switch (spec.keeper) {
    case Keeper::conventional:
        builder.add("MP_KEEP", "keeper", Device::pfet_01v8_hvt, "X", "Z", "VPWR", spec.keeper_sizes[0]);
        break;
    case Keeper::modified:
        builder.add("MP_KEEP", "keeper", Device::pfet_01v8_hvt, "KEEP", "Z", "VPWR", spec.keeper_sizes[0]);
        builder.add("MN_KEEP", "keeper", Device::nfet_01v8, "X", "CLK", "KEEP", spec.keeper_sizes[1]);
        break;
    case Keeper::stacked:
        builder.add("MP_KEEP", "keeper", Device::pfet_01v8_hvt, "STACK", "Z", "VPWR", spec.keeper_sizes[0]);
        builder.add("MP_KEEP2", "keeper", Device::pfet_01v8_hvt, "X", "Z", "STACK", spec.keeper_sizes[1]);
        break;
    case Keeper::sleep:
        builder.add("MP_KEEP", "keeper", Device::pfet_01v8_hvt, "X", "Z", "VPWR", spec.keeper_sizes[0]);
        builder.add("MN_SLEEP", "sleep", Device::nfet_01v8, "X", "SLEEP", "FOOT", spec.sleep);
        break;
    }
    builder.add("MP_INV", "inverter", Device::pfet_01v8_hvt, "Z", "X", "VPWR", spec.inverter_pfet);
    builder.add("MN_INV", "inverter", Device::nfet_01v8, "Z", "X", "VGND", spec.inverter_nfet);
    return netlist;
}

std::string write_cdl(const Netlist& netlist, const std::string& made_by) {
    std::ostringstream out;
    out << "* " << netlist.cell << " written by " << made_by << "\n";
    out << ".SUBCKT " << netlist.cell;
    for (const auto& port : netlist.ports)
        out << ' ' << port;
    out << "\n";
    for (const auto& transistor : netlist.transistors)
        out << 'X' << transistor.name << ' ' << transistor.drain << ' ' << transistor.gate << ' ' << transistor.source
            << ' ' << body_net(transistor.device) << ' ' << model_name(transistor.device)
            << " w=" << format_um(transistor.size.width) << " l=" << format_um(transistor.size.length) << "\n";
    out << ".ENDS " << netlist.cell << "\n";
    return out.str();
}

}  // namespace ibkeep
