#include "placement.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include <boost/graph/adjacency_list.hpp>

namespace ibkeep {

bool better_placement(const Placement& a, const Placement& b) {
    auto key = [](const Placement& p) {
        return std::make_tuple(p.off_track, p.pdn_enclosed, p.width + p.crossings * hd::site_width / 2, p.wire_length, -p.shared);
    };
    return key(a) < key(b);
}

int column_sites(Coord length) {
    return static_cast<int>((length + hd::contacted_pitch_extra + hd::site_width - 1) / hd::site_width);
}

std::vector<Finger> make_fingers(const Netlist& netlist) {
    std::vector<Finger> fingers;
    for (std::size_t t = 0; t < netlist.transistors.size(); ++t) {
        const auto& transistor = netlist.transistors[t];
        for (Coord width : transistor.fingers) {
            Finger finger;
            finger.transistor = static_cast<int>(t);
            finger.device = transistor.device;
            finger.gate = transistor.gate;
            finger.left = transistor.drain;
            finger.right = transistor.source;
            finger.width = width;
            finger.length = transistor.size.length;
            fingers.push_back(finger);
        }
    }
    return fingers;
}

// Euler trails
namespace {

struct EdgeData {
    int finger = -1;  // -1 for the pairing edges added between odd vertices
};

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, EdgeData>;

}  // namespace

std::vector<Trail> euler_trails(const std::vector<Finger>& fingers, const std::vector<int>& members, unsigned seed) {
    std::mt19937 random(seed);
    std::map<std::string, int> index;
    std::vector<std::string> names;
    auto vertex = [&](const std::string& net) {
        auto found = index.find(net);
        if (found != index.end())
            return found->second;
        index[net] = static_cast<int>(names.size());
        names.push_back(net);
        return static_cast<int>(names.size()) - 1;
    };

    std::vector<int> order = members;
    if (seed)
        std::shuffle(order.begin(), order.end(), random);
    for (int f : order) {
        vertex(fingers[f].left);
        vertex(fingers[f].right);
    }
    Graph graph(names.size());
    for (int f : order)
        boost::add_edge(vertex(fingers[f].left), vertex(fingers[f].right), EdgeData{f}, graph);

    // pair the odd vertices of each component with pairing edges, so one circuit covers it
    std::vector<int> component(names.size(), -1);
    int components = 0;
    for (std::size_t v = 0; v < names.size(); ++v) {
        if (component[v] >= 0)
            continue;
        std::vector<std::size_t> stack{v};
        component[v] = components;
        while (!stack.empty()) {
            auto u = stack.back();
            stack.pop_back();
            for (auto [e, end] = boost::out_edges(u, graph); e != end; ++e) {
                auto w = boost::target(*e, graph);
                if (component[w] < 0) {
                    component[w] = components;
                    stack.push_back(w);
                }
            }
        }
        ++components;
    }
    std::vector<std::vector<std::size_t>> odd(components);
    for (std::size_t v = 0; v < names.size(); ++v)
        if (boost::out_degree(v, graph) % 2)
            odd[component[v]].push_back(v);
    for (auto& vertices : odd) {
        if (seed)
            std::shuffle(vertices.begin(), vertices.end(), random);
        for (std::size_t i = 0; i + 1 < vertices.size(); i += 2)
            boost::add_edge(vertices[i], vertices[i + 1], EdgeData{-1}, graph);
    }

    // Hierholzer's walk on each component, then cut at the pairing edges
    std::vector<char> used(boost::num_edges(graph), 0);
    std::vector<std::tuple<std::size_t, std::size_t, int>> edges;
    std::vector<std::vector<std::pair<std::size_t, std::size_t>>> incident(names.size());  // (edge, other end)
    for (auto [e, end] = boost::edges(graph); e != end; ++e) {
        std::size_t a = boost::source(*e, graph), b = boost::target(*e, graph);
        std::size_t id = edges.size();
        edges.emplace_back(a, b, graph[*e].finger);
        incident[a].push_back({id, b});
        if (a != b)
            incident[b].push_back({id, a});
    }
    used.assign(edges.size(), 0);
    std::vector<std::size_t> next(names.size(), 0);
    std::vector<Trail> trails;
    std::vector<char> done(components, 0);
    for (std::size_t start = 0; start < names.size(); ++start) {
        if (done[component[start]] || incident[start].empty())
            continue;
        done[component[start]] = 1;

        // start at an odd vertex where the component has one, so a pairing edge sits at the circuit's end
        std::size_t first = start;
        if (!odd[component[start]].empty())
            first = odd[component[start]].front();
        std::vector<std::pair<std::size_t, long>> stack{{first, -1}};
        std::vector<std::pair<std::size_t, long>> circuit;
        while (!stack.empty()) {
            auto [u, via] = stack.back();
            while (next[u] < incident[u].size() && used[incident[u][next[u]].first])
                ++next[u];
            if (next[u] == incident[u].size()) {
                circuit.push_back({u, via});
                stack.pop_back();
            } else {
                auto [id, w] = incident[u][next[u]];
                used[id] = 1;
                stack.push_back({w, static_cast<long>(id)});
            }
        }
        std::reverse(circuit.begin(), circuit.end());

        // rotate so the circuit begins right after a pairing edge
        std::size_t steps = circuit.size() - 1;
        std::size_t cut = 0;
        for (std::size_t i = 1; i < circuit.size(); ++i)
            if (std::get<2>(edges[circuit[i].second]) < 0) {
                cut = i;
                break;
            }
        Trail current;
        for (std::size_t k = 0; k < steps; ++k) {
            std::size_t i = 1 + (cut + k) % steps;
            std::size_t from = circuit[i - 1].first;
            int finger = std::get<2>(edges[circuit[i].second]);
            if (finger < 0) {
                if (!current.fingers.empty())
                    trails.push_back(current);
                current = Trail{};
                continue;
            }
            if (current.nets.empty())
                current.nets.push_back(names[from]);
            current.fingers.push_back(finger);
            current.nets.push_back(names[circuit[i].first]);
        }
        if (!current.fingers.empty())
            trails.push_back(current);
    }
    return trails;
}

// slots
namespace {

void orient(std::vector<Finger>& fingers, const Trail& trail, bool reversed) {
    for (std::size_t i = 0; i < trail.fingers.size(); ++i) {
        std::size_t k = reversed ? trail.fingers.size() - 1 - i : i;
        auto& finger = fingers[trail.fingers[k]];
        finger.left = reversed ? trail.nets[k + 1] : trail.nets[k];
        finger.right = reversed ? trail.nets[k] : trail.nets[k + 1];
    }
}

// Trails cut after finger i wherever cut(trail, i) holds
template <typename Cut>
std::vector<Trail> split_at(const std::vector<Trail>& trails, Cut cut) {
    std::vector<Trail> pieces;
    for (const auto& trail : trails) {
        Trail piece;
        piece.nets.push_back(trail.nets.front());
        for (std::size_t i = 0; i < trail.fingers.size(); ++i) {
            piece.fingers.push_back(trail.fingers[i]);
            piece.nets.push_back(trail.nets[i + 1]);
            if (i + 1 < trail.fingers.size() && cut(trail, i)) {
                pieces.push_back(piece);
                piece = Trail{{}, {trail.nets[i + 1]}};
            }
        }
        pieces.push_back(piece);
    }
    return pieces;
}

Coord slot_width(const Slot& slot, bool gap, int spread) {
    Coord width = gap ? hd::site_width + hd::grid_x + spread * hd::site_width : hd::site_width;
    for (const auto* finger : {&slot.nfet, &slot.pfet})
        if (*finger)
            width = std::max<Coord>(width, column_sites((*finger)->length) * hd::site_width);
    return width;
}

bool is_input(const Netlist& netlist, const Finger& finger) {
    return finger.gate != "CLK" && std::find(netlist.inputs.begin(), netlist.inputs.end(), finger.gate) != netlist.inputs.end();
}

// a row of slots, each holding the index of a finger or nothing
using Row = std::vector<std::optional<int>>;

struct Rows {
    Row nfet, pfet;
};

// nfet row: strips in order, one empty slot between
Row chain_strips(const std::vector<Trail>& trails, const std::vector<bool>& reversed) {
    Row row;
    for (std::size_t t = 0; t < trails.size(); ++t) {
        if (t)
            row.push_back(std::nullopt);
        auto list = trails[t].fingers;
        if (reversed[t])
            std::reverse(list.begin(), list.end());
        for (int f : list)
            row.push_back(f);
    }
    return row;
}

// Offset of one pfet strip over the rows, or none. Every gate must sit over an empty slot, the
// same gate, or a narrow device it can share a split column with, and a gap slot must part it from
// other pfet strips. Nets are the strip's diffusion nets in the order of list.
std::optional<int> pfet_offset(const Netlist& netlist, const std::vector<Finger>& work, const Rows& rows,
                               const std::vector<int>& list, const std::vector<std::string>& nets) {
    const Row& nrow = rows.nfet;
    const Row& prow = rows.pfet;
    int length = static_cast<int>(list.size());
    int best = 1 << 30;
    int offset = 0;
    for (int start = -length - 1; start <= static_cast<int>(nrow.size()) + 1; ++start) {
        bool fits = true;
        int shared = 0;
        for (int i = 0; i < length && fits; ++i) {
            int s = start + i;
            const auto& p = work[list[i]];
            if (s >= 0 && s < static_cast<int>(nrow.size()) && nrow[s]) {
                const auto& n = work[*nrow[s]];
                // a column may hold two gates where both devices are narrow enough for two pads
                // and share a signal net at one side, as the modified keeper's pair does at K
                bool joint = (p.left == n.left && p.left != "VPWR") || (p.right == n.right && p.right != "VPWR");
                // but never over an input, whose pin needs the band between the rows
                bool split = joint && !is_input(netlist, n) && n.gate != p.gate && n.length == p.length &&
                             n.width + p.width <= hd::split_column_width;
                fits = (n.gate == p.gate && n.length == p.length) || split;
                shared += fits && !split;
            }
            if (s >= 0 && s < static_cast<int>(prow.size()) && prow[s])
                fits = false;
        }

        // a gap slot on both sides against other pfet strips
        for (int s : {start - 1, start + length})
            if (s >= 0 && s < static_cast<int>(prow.size()) && prow[s])
                fits = false;
        if (!fits)
            continue;

        // boundaries where this strip and the nfet row have the same signal net
        int joined = 0;
        for (int i = 0; i <= length; ++i) {
            int b = start + i;
            const std::string& net = nets[i];
            if (net == "VPWR" || b < 0 || b > static_cast<int>(nrow.size()))
                continue;
            bool left = b > 0 && b - 1 < static_cast<int>(nrow.size()) && nrow[b - 1] && work[*nrow[b - 1]].right == net;
            bool right = b < static_cast<int>(nrow.size()) && nrow[b] && work[*nrow[b]].left == net;
            joined += left || right;
        }
        int grow = std::max(0, -start) + std::max(0, start + length - static_cast<int>(std::max(nrow.size(), prow.size())));
        int score = grow * 4 - shared * 5 - joined * 6;
        if (score < best)
            best = score, offset = start;
    }
    if (best == 1 << 30)
        return std::nullopt;
    return offset;
}

// pfet strips, each at its best offset; false when one fits nowhere
bool add_pfet_strips(const Netlist& netlist, const std::vector<Finger>& work, Rows& rows, const std::vector<Trail>& trails,
                     const std::vector<bool>& reversed) {
    Row& nrow = rows.nfet;
    Row& prow = rows.pfet;
    for (std::size_t t = 0; t < trails.size(); ++t) {
        auto list = trails[t].fingers;
        auto nets = trails[t].nets;
        if (reversed[t]) {
            std::reverse(list.begin(), list.end());
            std::reverse(nets.begin(), nets.end());
        }
        auto offset = pfet_offset(netlist, work, rows, list, nets);
        if (!offset)
            return false;
        int start = *offset;
        int length = static_cast<int>(list.size());
        if (start < 0) {
            nrow.insert(nrow.begin(), -start, std::nullopt);
            prow.insert(prow.begin(), -start, std::nullopt);
            start = 0;
        }
        if (prow.size() < nrow.size())
            prow.resize(nrow.size());
        if (static_cast<int>(prow.size()) < start + length)
            prow.resize(start + length);
        if (nrow.size() < prow.size())
            nrow.resize(prow.size());
        for (int i = 0; i < length; ++i)
            prow[start + i] = list[i];
    }
    nrow.resize(std::max(nrow.size(), prow.size()));
    prow.resize(nrow.size());

    // trim empty slots at both ends
    while (!nrow.empty() && !nrow.back() && !prow.back())
        nrow.pop_back(), prow.pop_back();
    while (!nrow.empty() && !nrow.front() && !prow.front())
        nrow.erase(nrow.begin()), prow.erase(prow.begin());
    return true;
}

// Slots on the site grid, the cell width, and a signature under which placements that only swap
// alike inputs are the same.
Placement lay_out_slots(const Netlist& netlist, const std::vector<Finger>& work, const Rows& rows, int spread,
                        std::vector<std::string>& signature) {
    const Row& nrow = rows.nfet;
    const Row& prow = rows.pfet;
    Placement placement;
    placement.fingers = work;
    Coord x = hd::strip_margin;
    auto input_gate = [&](const std::optional<int>& f) { return f && is_input(netlist, work[*f]); };
    for (std::size_t s = 0; s < nrow.size(); ++s) {
        Slot slot;
        if (nrow[s])
            slot.nfet = work[*nrow[s]];
        if (prow[s])
            slot.pfet = work[*prow[s]];

        // a step in diffusion width at a shared contact needs room for poly.4 and poly.7 both; half a
        // site keeps the contacts on the router grid
        if (s > 0) {
            const auto& before = placement.slots.back();
            bool step = (before.nfet && slot.nfet && before.nfet->width != slot.nfet->width) ||
                        (before.pfet && slot.pfet && before.pfet->width != slot.pfet->width);
            if (step)
                x += hd::grid_x;
        }

        // an empty slot between two strips is 1.5 sites, so the diffusions keep difftap.3 and
        // contacts stay on the router grid
        auto opens_gap = [&](const Row& row) {
            if (row[s] || s == 0 || !row[s - 1])
                return false;
            return std::any_of(row.begin() + static_cast<long>(s) + 1, row.end(), [](const auto& f) { return f.has_value(); });
        };
        bool gap = opens_gap(nrow) || opens_gap(prow);
        slot.left = x;
        x += slot_width(slot, gap, spread);

        // A gap that would leave the PDN after it half a site off takes half a site more, so the
        // inputs' gates stay on the li1 tracks where their pins can be reached.
        if (gap && x % hd::site_width && std::any_of(nrow.begin() + static_cast<long>(s) + 1, nrow.end(), input_gate))
            x += hd::grid_x;
        slot.right = x;
        placement.slots.push_back(slot);
        // Inputs between the same two diffusion nets and of one size are alike, so a placement
        // that only swaps such inputs (those of an OR) is not drawn twice. Inputs of a stack
        // differ by their nets and stay apart.
        auto name = [&](const std::optional<int>& f) {
            const auto& finger = work[*f];
            std::string gate = input_gate(f) ? std::string("input") : finger.gate;
            return gate + ' ' + finger.left + ' ' + finger.right + ' ' + std::to_string(finger.width);
        };
        signature.push_back((nrow[s] ? name(nrow[s]) : "-") + "/" + (prow[s] ? name(prow[s]) : "-"));
    }
    Coord right = placement.slots.empty() ? 0 : placement.slots.back().right + hd::strip_margin;
    placement.width = (right + hd::site_width - 1) / hd::site_width * hd::site_width;
    return placement;
}

// inputs whose gates miss the li1 tracks, and other devices among or around the inputs
void rank_inputs(const Netlist& netlist, const Rows& rows, Placement& placement) {
    const Row& nrow = rows.nfet;
    const Row& prow = rows.pfet;
    auto input_gate = [&](const std::optional<int>& f) { return f && is_input(netlist, placement.fingers[*f]); };
    std::vector<std::size_t> inputs;
    for (std::size_t s = 0; s < placement.slots.size(); ++s) {
        Coord gate = (placement.slots[s].left + placement.slots[s].right) / 2;
        if (input_gate(nrow[s])) {
            inputs.push_back(s);
            if ((gate - hd::track_x_offset) % hd::track_x_pitch)
                ++placement.off_track;
        }
    }
    if (inputs.empty())
        return;
    auto others = [&](std::size_t from, std::size_t to) {
        return static_cast<int>(std::count_if(nrow.begin() + static_cast<long>(from), nrow.begin() + static_cast<long>(to),
                                              [&](const auto& f) { return f && !input_gate(f); }));
    };
    int before = others(0, inputs.front()), after = others(inputs.back() + 1, nrow.size());
    int among = static_cast<int>(inputs.back() - inputs.front() + 1 - inputs.size());

    // a pfet beside an input's column holds its gate contact down, into the li1 channel of X
    int crowded = 0;
    for (std::size_t s : inputs)
        for (std::size_t t = s > 0 ? s - 1 : 0; t <= s + 1 && t < prow.size(); ++t)
            if (prow[t]) {
                ++crowded;
                break;
            }
    placement.pdn_enclosed = among + crowded + (before && after ? 1 : 0);
}

// A net with diffusion in both rows needs a wire between the rows. It is cheapest where the two
// terminals share a boundary, and where that boundary is a cell end no other net has to cross the
// wire.
int count_crossings(const Placement& placement) {
    std::map<std::string, std::set<std::size_t>> nfet_ends, pfet_ends;
    for (std::size_t b = 0; b <= placement.slots.size(); ++b)
        for (int row = 0; row < 2; ++row) {
            auto finger_at = [&](std::size_t s) -> const std::optional<Finger>& {
                return row ? placement.slots[s].pfet : placement.slots[s].nfet;
            };
            std::string net;
            if (b < placement.slots.size() && finger_at(b))
                net = finger_at(b)->left;
            else if (b > 0 && finger_at(b - 1))
                net = finger_at(b - 1)->right;
            if (!net.empty() && net != "VGND" && net != "VPWR")
                (row ? pfet_ends : nfet_ends)[net].insert(b);
        }
    int crossing = 0;
    for (const auto& [net, ends] : pfet_ends) {
        auto found_n = nfet_ends.find(net);
        if (found_n == nfet_ends.end())
            continue;
        bool aligned = false, at_end = false;
        for (std::size_t b : ends)
            if (found_n->second.count(b)) {
                aligned = true;
                at_end = at_end || b == 0 || b == placement.slots.size();
            }
        crossing += aligned ? (at_end ? 0 : 1) : 2;
    }
    return crossing;
}

// wire length estimate: the span of every signal net's terminals and gates, in half slots
int estimate_wire_length(const Placement& placement) {
    std::map<std::string, std::pair<int, int>> spans;
    auto extend = [&](const std::string& net, int at) {
        if (net == "VGND" || net == "VPWR")
            return;
        auto found_span = spans.find(net);
        if (found_span == spans.end())
            spans[net] = {at, at};
        else
            found_span->second = {std::min(found_span->second.first, at), std::max(found_span->second.second, at)};
    };
    for (std::size_t slot = 0; slot < placement.slots.size(); ++slot)
        for (const auto* finger : {&placement.slots[slot].nfet, &placement.slots[slot].pfet})
            if (*finger) {
                extend((*finger)->gate, 2 * static_cast<int>(slot) + 1);
                extend((*finger)->left, 2 * static_cast<int>(slot));
                extend((*finger)->right, 2 * static_cast<int>(slot) + 2);
            }
    int length = 0;
    for (const auto& [net, span] : spans)
        length += span.second - span.first;
    return length;
}

void score_placement(const Netlist& netlist, const Rows& rows, Placement& placement) {
    rank_inputs(netlist, rows, placement);
    int shared = 0;
    for (const auto& slot : placement.slots)
        shared += slot.nfet && slot.pfet;
    placement.crossings = count_crossings(placement);
    placement.wire_length = estimate_wire_length(placement);
    placement.shared = shared;
}

// The most diffusion nets whose spans along the nfet row cover one point. Each span over another
// net's contact needs a wire over or under it, and the nfet row has room for about two.
int channel_density(const Placement& placement) {
    std::map<std::string, std::pair<int, int>> spans;
    for (std::size_t slot = 0; slot < placement.slots.size(); ++slot) {
        const auto& finger = placement.slots[slot].nfet;
        if (!finger)
            continue;
        for (auto [net, at] : {std::make_pair(finger->left, 2 * static_cast<int>(slot)), std::make_pair(finger->right, 2 * static_cast<int>(slot) + 2)}) {
            if (net == "VGND")
                continue;
            auto found = spans.find(net);
            if (found == spans.end())
                spans[net] = {at, at};
            else
                found->second = {std::min(found->second.first, at), std::max(found->second.second, at)};
        }
    }
    int most = 0;
    for (int at = 0; at <= 2 * static_cast<int>(placement.slots.size()); ++at) {
        int covering = 0;
        for (const auto& [net, span] : spans)
            covering += span.first < at && at < span.second;
        most = std::max(most, covering);
    }
    return most;
}

// contacts of X with a finger on both sides, which X has to leave past other nets' wires
int enclosed_x(const Placement& placement) {
    int count = 0;
    for (std::size_t s = 0; s + 1 < placement.slots.size(); ++s)
        count += placement.slots[s].nfet && placement.slots[s + 1].nfet && placement.slots[s].nfet->right == "X";
    return count;
}

std::vector<Placement> best_of(std::vector<Placement> found, int wanted) {
    std::stable_sort(found.begin(), found.end(), better_placement);
    if (static_cast<int>(found.size()) > wanted)
        found.resize(wanted);
    return found;
}

// Breaks the trails at their inner supply contacts, which costs a gap but no wire, and with
// inputs_apart also where the PDN's inputs meet other devices, so the PDN stands apart with free
// columns for the router on both sides. False when nothing was broken.
bool break_trails(const Netlist& netlist, const std::vector<Finger>& fingers, std::vector<Trail>& ntrails,
                  std::vector<Trail>& ptrails, bool inputs_apart) {
    auto size = ntrails.size() + ptrails.size();
    ntrails = split_at(ntrails, [&](const Trail& trail, std::size_t i) { return trail.nets[i + 1] == "VGND"; });
    ptrails = split_at(ptrails, [&](const Trail& trail, std::size_t i) { return trail.nets[i + 1] == "VPWR"; });
    if (inputs_apart)
        ntrails = split_at(ntrails, [&](const Trail& trail, std::size_t i) {
            return is_input(netlist, fingers[trail.fingers[i]]) != is_input(netlist, fingers[trail.fingers[i + 1]]);
        });
    return ntrails.size() + ptrails.size() != size;
}

// the placement of the rows, unless an earlier one had the same signature
void keep(const Netlist& netlist, const std::vector<Finger>& work, const Rows& rows, int spread,
          std::set<std::vector<std::string>>& signatures, std::vector<Placement>& found) {
    std::vector<std::string> signature;
    Placement placement = lay_out_slots(netlist, work, rows, spread, signature);
    if (!signatures.insert(signature).second)
        return;
    score_placement(netlist, rows, placement);
    found.push_back(placement);
}

// Orders and orients the trails at random and stacks the pfet strips over the nfet row.
void consider(const Netlist& netlist, const std::vector<Finger>& fingers, std::vector<Trail> ntrails,
              const std::vector<Trail>& ptrails, int spread, std::mt19937& random, std::set<std::vector<std::string>>& signatures,
              std::vector<Placement>& found) {
    std::shuffle(ntrails.begin(), ntrails.end(), random);
    std::vector<Finger> work = fingers;
    std::vector<bool> nreverse, preverse;
    for (auto& trail : ntrails) {
        nreverse.push_back(random() % 2);
        orient(work, trail, nreverse.back());
    }
    for (auto& trail : ptrails) {
        preverse.push_back(random() % 2);
        orient(work, trail, preverse.back());
    }

    Rows rows{chain_strips(ntrails, nreverse), {}};
    if (!add_pfet_strips(netlist, work, rows, ptrails, preverse))
        return;
    keep(netlist, work, rows, spread, signatures, found);
}

// One device's fingers side by side, alternating so that neighbours share a contact:
// outer, inner, outer, and so on. Two fingers of one gate then sit in adjacent columns.
Trail fold(const std::vector<Finger>& fingers, const std::vector<int>& members, bool drain_outside) {
    const auto& first = fingers[members.front()];
    std::string outer = drain_outside ? first.left : first.right;
    std::string inner = drain_outside ? first.right : first.left;
    Trail unit{{}, {outer}};
    for (int f : members) {
        unit.fingers.push_back(f);
        unit.nets.push_back(unit.nets.size() % 2 ? inner : outer);
    }
    return unit;
}

Trail reversed(Trail trail) {
    std::reverse(trail.fingers.begin(), trail.fingers.end());
    std::reverse(trail.nets.begin(), trail.nets.end());
    return trail;
}

// Which terminal of each device faces outwards. A net between exactly two devices of an even
// number of fingers is outer in both, so the two join in one strip, or inner in both, so one short
// wire joins their middle contacts. In a stack the levels then alternate and pair up.
std::map<int, bool> drain_outside(const std::vector<Finger>& fingers, const std::map<int, std::vector<int>>& devices,
                                  std::mt19937& random) {
    std::map<std::string, std::vector<int>> at;
    for (const auto& [transistor, list] : devices) {
        const auto& finger = fingers[list.front()];
        at[finger.left].push_back(transistor);
        at[finger.right].push_back(transistor);
    }
    auto folds = [&](int transistor) { return devices.at(transistor).size() % 2 == 0; };

    std::vector<int> order;
    for (const auto& entry : devices)
        order.push_back(entry.first);
    std::shuffle(order.begin(), order.end(), random);
    std::map<int, bool> outside;
    for (int first : order) {
        if (outside.count(first))
            continue;
        outside[first] = random() % 2;
        std::vector<int> pending{first};
        while (!pending.empty()) {
            int device = pending.back();
            pending.pop_back();
            if (!folds(device))
                continue;
            const auto& finger = fingers[devices.at(device).front()];
            for (const auto* net : {&finger.left, &finger.right}) {
                const auto& pair = at[*net];
                if (pair.size() != 2 || *net == "VGND")
                    continue;
                int other = pair[0] == device ? pair[1] : pair[0];
                if (other == device || outside.count(other) || !folds(other))
                    continue;
                bool outer = (*net == finger.left) == outside[device];
                outside[other] = (fingers[devices.at(other).front()].left == *net) == outer;
                pending.push_back(other);
            }
        }
    }
    return outside;
}

// Strips of whole devices, each folded, joined end to end where their end nets meet. The order
// and the side each device turns outwards come from random.
std::vector<Trail> folded_strips(const std::vector<Finger>& fingers, const std::vector<int>& members, std::mt19937& random) {
    std::map<int, std::vector<int>> devices;
    for (int f : members)
        devices[fingers[f].transistor].push_back(f);
    auto outside = drain_outside(fingers, devices, random);
    std::vector<Trail> units;
    for (const auto& [transistor, list] : devices)
        units.push_back(fold(fingers, list, outside[transistor]));
    std::shuffle(units.begin(), units.end(), random);

    // each unit goes on the end of the first strip it fits, turned if need be
    std::vector<Trail> strips;
    for (auto& unit : units) {
        bool joined = false;
        for (auto& strip : strips) {
            for (const Trail& piece : {unit, reversed(unit)}) {
                if (strip.nets.back() == piece.nets.front()) {
                    strip.fingers.insert(strip.fingers.end(), piece.fingers.begin(), piece.fingers.end());
                    strip.nets.insert(strip.nets.end(), piece.nets.begin() + 1, piece.nets.end());
                    joined = true;
                } else if (strip.nets.front() == piece.nets.back()) {
                    strip.fingers.insert(strip.fingers.begin(), piece.fingers.begin(), piece.fingers.end());
                    strip.nets.insert(strip.nets.begin(), piece.nets.begin(), piece.nets.end() - 1);
                    joined = true;
                }
                if (joined)
                    break;
            }
            if (joined)
                break;
        }
        if (!joined)
            strips.push_back(unit);
    }
    return strips;
}

}  // namespace

std::vector<Placement> place(const Netlist& netlist, int wanted, int spread) {
    auto fingers = make_fingers(netlist);
    std::vector<int> nfets, pfets;
    for (std::size_t f = 0; f < fingers.size(); ++f)
        (fingers[f].device == Device::nfet_01v8 ? nfets : pfets).push_back(static_cast<int>(f));

    std::vector<Placement> found;
    std::set<std::vector<std::string>> signatures;
    std::mt19937 random(1);
    for (unsigned attempt = 0; attempt < 3 * 400; ++attempt) {
        auto ntrails = euler_trails(fingers, nfets, attempt / 3);
        auto ptrails = euler_trails(fingers, pfets, attempt / 3 * 7919u + 1);

        // two in three attempts break the trails
        if (attempt % 3 && !break_trails(netlist, fingers, ntrails, ptrails, attempt % 3 == 2))
            continue;
        consider(netlist, fingers, ntrails, ptrails, spread, random, signatures, found);
    }

    return best_of(std::move(found), wanted);
}

bool stacks_split_devices(const Netlist& netlist) {
    return std::any_of(netlist.transistors.begin(), netlist.transistors.end(), [](const Transistor& transistor) {
        bool inner = transistor.drain.rfind("SER", 0) == 0 || transistor.source.rfind("SER", 0) == 0;
        return transistor.role == "pdn" && transistor.fingers.size() > 1 && inner;
    });
}

std::vector<Placement> place_folded(const Netlist& netlist, int wanted, int spread) {
    auto fingers = make_fingers(netlist);
    std::vector<int> nfets, pfets;
    for (std::size_t f = 0; f < fingers.size(); ++f)
        (fingers[f].device == Device::nfet_01v8 ? nfets : pfets).push_back(static_cast<int>(f));

    std::vector<Placement> found;
    std::set<std::vector<std::string>> signatures;
    std::mt19937 random(1);
    for (unsigned attempt = 0; attempt < 3 * 400; ++attempt) {
        auto ntrails = folded_strips(fingers, nfets, random);
        auto ptrails = euler_trails(fingers, pfets, attempt / 3 * 7919u + 1);

        // two in three attempts break the strips, as for the trails
        if (attempt % 3 && !break_trails(netlist, fingers, ntrails, ptrails, attempt % 3 == 2))
            continue;
        consider(netlist, fingers, ntrails, ptrails, spread, random, signatures, found);
    }

    // pins on the tracks first, then the fewest wires stacked over the nfet row, then for stacks X
    // where its wire can leave
    bool stacks = stacks_split_devices(netlist);
    std::vector<std::pair<std::pair<int, int>, Placement>> ranked;
    for (auto& placement : found) {
        std::pair<int, int> key{channel_density(placement), stacks ? enclosed_x(placement) : 0};
        ranked.emplace_back(key, std::move(placement));
    }
    std::stable_sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) {
        if (a.second.off_track != b.second.off_track)
            return a.second.off_track < b.second.off_track;
        if (a.first != b.first)
            return a.first < b.first;
        return better_placement(a.second, b.second);
    });
    std::vector<Placement> result;
    for (auto& entry : ranked) {
        if (static_cast<int>(result.size()) >= wanted)
            break;
        result.push_back(std::move(entry.second));
    }
    return result;
}

}  // namespace ibkeep
