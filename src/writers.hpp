// .mag, LEF and JSON views of a cell
#pragma once

#include <string>

#include "layout.hpp"
#include "netlist.hpp"

namespace ibkeep {

std::string write_mag(const Layout& layout, const Netlist& netlist, const std::string& made_by);
std::string write_lef(const Layout& layout, const Netlist& netlist, const std::string& made_by);
std::string write_json(const Layout& layout, const Netlist& netlist, const Spec& spec, const std::string& made_by);

// The shapes, labels and pins back from NAME.json, for `ibkeep check`. Throws std::runtime_error.
Layout read_json_layout(const std::string& path);

}  // namespace ibkeep
