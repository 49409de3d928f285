// shapes of a cell: devices, contacts, wells, rails, and the routed wires
#pragma once

#include <map>
#include <string>
#include <vector>

#include "placement.hpp"

namespace ibkeep {

enum class Layer { ndiff, pdiff, nfet, pfet, ndiffc, pdiffc, poly, polycont, li, mcon, met1, nwell, pwell };

const char* magic_type(Layer layer);

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// Gap between two rectangles in x and in y; negative where they overlap.
Coord gap_x(const Rect& a, const Rect& b);
Coord gap_y(const Rect& a, const Rect& b);
bool overlaps(const Rect& a, const Rect& b);   // share area
bool connects(const Rect& a, const Rect& b);   // share area or an edge of some length
Rect grow(const Rect& r, Coord amount);

// What a shape stands for in the check. A device terminal, a gate, a rail or a pin label names
// its net; wires and contacts name none, so the check cannot take the router's word for it.
struct Shape {
    Layer layer;
    Rect rect;
    std::string net;    // the net the generator meant, for routing and the writers
    bool anchor = false;  // net is a device terminal, gate or rail
};

struct Label {
    std::string net;
    Layer layer;
    Rect rect;
    std::string use;  // signal, power, ground
    std::string direction;  // input, output, inout
};

struct Layout {
    std::string cell;
    Coord width = 0;
    Coord height = hd::cell_height;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<std::string> pins;  // signal pins in port order
    std::vector<Rect> psdm;         // the .mag's PSDM and NPC mask hints
    std::vector<Rect> npc;
};

// Devices, contacts, wells, rails and gate contacts, before routing.
// The pad level plan picks how high the gate contacts of PDN columns sit.
Layout draw_devices(const Netlist& netlist, const Placement& placement, int pad_plan);

}  // namespace ibkeep
