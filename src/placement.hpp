// device columns on the site grid, with diffusion shared along Euler trails
#pragma once

#include <optional>
#include <random>
#include <string>
#include <vector>

#include "netlist.hpp"

namespace ibkeep {

struct Finger {
    int transistor = -1;
    Device device = Device::nfet_01v8;
    std::string gate;
    std::string left, right;  // diffusion nets on each side, once placed
    Coord width = 0;
    Coord length = hd::gate_length;
};

// A trail is a run of fingers that share diffusion, as the diffusion nets met along it.
struct Trail {
    std::vector<int> fingers;
    std::vector<std::string> nets;  // fingers.size() + 1
};

// Trails covering every edge of a multigraph of diffusion nets, with the fewest trails.
// The seed varies the order in which edges are taken.
std::vector<Trail> euler_trails(const std::vector<Finger>& fingers, const std::vector<int>& members, unsigned seed);

struct Slot {
    Coord left = 0, right = 0;  // x of the boundaries, where contacts sit
    std::optional<Finger> nfet, pfet;
};

struct Placement {
    std::vector<Finger> fingers;
    std::vector<Slot> slots;
    Coord width = 0;  // whole sites
    int crossings = 0;    // nets between the rows whose terminals share no boundary at a cell end
    int wire_length = 0;  // span of every signal net's terminals, in half slots
    int shared = 0;       // columns with one gate over both rows
    int off_track = 0;    // inputs whose gate misses the li1 tracks, so their pins are hard to reach
    int pdn_enclosed = 0;  // other nfets, gaps and pfets among or beside the inputs, and one more where the inputs reach no row end
    bool joined_gates = false;  // neighbouring columns of one gate share one gate contact
};

// The ranking of placements: inputs on the li1 tracks first, then the inputs together at one end of
// the row, then the narrowest, counting half a site for each crossing, then the shortest wiring,
// then the most shared columns.
bool better_placement(const Placement& a, const Placement& b);

int column_sites(Coord length);
std::vector<Finger> make_fingers(const Netlist& netlist);

// Placements in order of preference, the narrowest first. Spread widens every gap between
// strips by that many sites, which leaves free columns for the router.
std::vector<Placement> place(const Netlist& netlist, int wanted, int spread = 0);

// A PDN device split into fingers with an inner node of a series stack (SER1, ...) on one side.
bool stacks_split_devices(const Netlist& netlist);

// Placements whose nfet devices are each folded, fingers side by side, before strips are joined.
// Where a stack's devices are split, the fewer contacts of X between two fingers the better.
std::vector<Placement> place_folded(const Netlist& netlist, int wanted, int spread = 0);

}  // namespace ibkeep
