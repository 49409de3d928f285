#include "layout.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <tuple>

namespace ibkeep {

const char* magic_type(Layer layer) {
    switch (layer) {
    case Layer::ndiff: return "ndiff";
    case Layer::pdiff: return "pdiff";
    case Layer::nfet: return "scnmos";
    case Layer::pfet: return "scpmoshvt";
    case Layer::ndiffc: return "ndiffc";
    case Layer::pdiffc: return "pdiffc";
    case Layer::poly: return "poly";
    case Layer::polycont: return "polycont";
    case Layer::li: return "locali";
    case Layer::mcon: return "viali";
    case Layer::met1: return "metal1";
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    }
    return "?";
}

Coord gap_x(const Rect& a, const Rect& b) { return std::max(a.x0, b.x0) - std::min(a.x1, b.x1); }
Coord gap_y(const Rect& a, const Rect& b) { return std::max(a.y0, b.y0) - std::min(a.y1, b.y1); }
bool overlaps(const Rect& a, const Rect& b) { return gap_x(a, b) < 0 && gap_y(a, b) < 0; }
bool connects(const Rect& a, const Rect& b) {
    Coord gx = gap_x(a, b), gy = gap_y(a, b);
    return (gx < 0 && gy <= 0) || (gx <= 0 && gy < 0);
}
Rect grow(const Rect& r, Coord amount) { return {r.x0 - amount, r.y0 - amount, r.x1 + amount, r.y1 + amount}; }

namespace {

// too close: closer than space in both x and y (square corners, as Magic checks them)
bool near(const Rect& a, const Rect& b, Coord space) { return gap_x(a, b) < space && gap_y(a, b) < space; }

// edges of router grid squares: rows at 170 j, squares 170 tall
Coord floor_to_row(Coord y) {
    Coord j = (y + hd::li_wire_half) / hd::grid_y;
    if (j * hd::grid_y - hd::li_wire_half > y)
        --j;
    return j * hd::grid_y - hd::li_wire_half;
}
Coord ceil_to_row(Coord y) {
    Coord j = (y - hd::li_wire_half + hd::grid_y - 1) / hd::grid_y;
    return j * hd::grid_y + hd::li_wire_half;
}

}  // namespace

Layout draw_devices(const Netlist& netlist, const Placement& placement, int pad_plan) {
    Layout layout;
    layout.cell = netlist.cell;
    layout.width = placement.width;
    Coord width = layout.width;
    auto add = [&](Layer layer, Rect rect, const std::string& net, bool anchor) {
        layout.shapes.push_back(Shape{layer, rect, net, anchor});
    };

    // rails
    add(Layer::li, {0, -hd::rail_li_half, width, hd::rail_li_half}, "VGND", true);
    add(Layer::li, {0, hd::cell_height - hd::rail_li_half, width, hd::cell_height + hd::rail_li_half}, "VPWR", true);
    add(Layer::met1, {0, -hd::rail_met1_half, width, hd::rail_met1_half}, "VGND", true);
    add(Layer::met1, {0, hd::cell_height - hd::rail_met1_half, width, hd::cell_height + hd::rail_met1_half}, "VPWR", true);
    for (Coord x = hd::rail_mcon_offset; x + hd::mcon_size <= width; x += hd::site_width) {
        add(Layer::mcon, {x, -hd::rail_li_half, x + hd::mcon_size, hd::rail_li_half}, "VGND", false);
        add(Layer::mcon, {x, hd::cell_height - hd::rail_li_half, x + hd::mcon_size, hd::cell_height + hd::rail_li_half}, "VPWR", false);
    }

    // wells
    add(Layer::nwell, {-hd::nwell_side_overhang, hd::nwell_bottom, width + hd::nwell_side_overhang, hd::nwell_top}, "VPB", true);
    add(Layer::pwell, {0, -hd::rail_li_half, width, hd::pwell_top}, "VNB", true);

    // transistors, gate by gate
    const auto& slots = placement.slots;
    // a gate sits in the middle of its own sites, which is the left part of a wider gap slot
    auto gate_x = [&](std::size_t s) {
        const auto& finger = slots[s].nfet ? slots[s].nfet : slots[s].pfet;
        Coord sites = finger ? column_sites(finger->length) : 1;
        return slots[s].left + sites * hd::site_width / 2;
    };
    auto contact_at = [&](std::size_t s) {  // between slot s and s + 1
        return (slots[s].right + slots[s + 1].left) / 2;
    };
    std::vector<Rect> diffusion;  // every diffusion, for the gate contact rules

    for (int row = 0; row < 2; ++row) {
        bool n = row == 0;
        auto finger_of = [&](std::size_t s) -> const std::optional<Finger>& { return n ? slots[s].nfet : slots[s].pfet; };
        auto diff_rect = [&](Coord x0, Coord x1, Coord w) {
            return n ? Rect{x0, hd::nfet_diff_bottom, x1, hd::nfet_diff_bottom + w}
                     : Rect{x0, hd::pfet_diff_top - w, x1, hd::pfet_diff_top};
        };
        Layer diff_layer = n ? Layer::ndiff : Layer::pdiff;
        Layer fet_layer = n ? Layer::nfet : Layer::pfet;
        Layer contact_layer = n ? Layer::ndiffc : Layer::pdiffc;
        std::string rail = n ? "VGND" : "VPWR";

        for (std::size_t s = 0; s < slots.size(); ++s) {
            const auto& finger = finger_of(s);
            if (!finger)
                continue;
            Coord half = finger->length / 2;
            Coord gx = gate_x(s);
            Rect gate = diff_rect(gx - half, gx + half, finger->width);
            add(fet_layer, gate, finger->gate, true);
            diffusion.push_back(gate);
        }

        // terminals: each strip end and each shared boundary
        for (std::size_t s = 0; s < slots.size(); ++s) {
            const auto& finger = finger_of(s);
            if (!finger)
                continue;
            bool starts = s == 0 || !finger_of(s - 1);
            bool ends = s + 1 == slots.size() || !finger_of(s + 1);
            Coord half = finger->length / 2;
            Coord gx = gate_x(s);
            struct Piece {
                Rect rect;
                Coord contact_x;
                Coord height;
                std::string net;
            };
            std::vector<Piece> pieces;
            if (starts) {
                Coord boundary = slots[s].left;
                Coord cx = boundary;
                Rect rect = diff_rect(cx - hd::licon_size / 2 - hd::licon_diff_enclosure, gx - half, finger->width);
                pieces.push_back({rect, cx, finger->width, finger->left});
            }
            if (ends) {
                Coord boundary = slots[s].right;
                Coord cx = boundary;
                Rect rect = diff_rect(gx + half, cx + hd::licon_size / 2 + hd::licon_diff_enclosure, finger->width);
                pieces.push_back({rect, cx, finger->width, finger->right});
            } else {
                const auto& next = *finger_of(s + 1);
                if (next.left != finger->right)
                    throw std::logic_error("placement joins diffusion of two nets");
                Coord cx = contact_at(s);
                Coord next_left = gate_x(s + 1) - next.length / 2;
                Coord low = std::min(finger->width, next.width), high = std::max(finger->width, next.width);
                pieces.push_back({diff_rect(gx + half, next_left, low), cx, low, finger->right});
                if (high > low) {
                    // the wider side keeps poly.4 from the narrow gate's poly
                    bool right_wider = next.width > finger->width;
                    Rect tall = right_wider ? diff_rect(gx + half + hd::poly_diff_space, next_left, high)
                                            : diff_rect(gx + half, next_left - hd::poly_diff_space, high);
                    add(diff_layer, tall, finger->right, true);
                    diffusion.push_back(tall);
                }
            }
            for (const auto& piece : pieces) {
                add(diff_layer, piece.rect, piece.net, true);
                diffusion.push_back(piece.rect);

                // contacts, as low as the li1 rail spacing lets them sit in the nfet row and as high in the pfet row
                Coord low, high;
                if (n) {
                    low = std::max(hd::nfet_diff_bottom + hd::licon_diff_enclosure_dir, hd::nfet_contact_lowest);
                    high = hd::nfet_diff_bottom + piece.height - hd::licon_diff_enclosure_dir;
                } else {
                    low = hd::pfet_diff_top - piece.height + hd::licon_diff_enclosure_dir;
                    high = std::min(hd::pfet_diff_top - hd::licon_diff_enclosure_dir, hd::pfet_contact_highest);
                }
                Coord pitch = hd::licon_size + hd::licon_space;
                Coord count = (high - low + hd::licon_space) / pitch;
                if (count < 1)
                    throw std::runtime_error("diffusion of " + piece.net + " is too narrow for a contact");
                Coord first = n ? low : high - count * pitch + hd::licon_space;
                Coord x0 = piece.contact_x - hd::licon_size / 2;
                for (Coord c = 0; c < count; ++c) {
                    Coord y0 = first + c * pitch;
                    add(contact_layer, {x0, y0, x0 + hd::licon_size, y0 + hd::licon_size}, "", false);
                }
                // li1 over the contacts, widened to whole router grid squares
                Coord li_low = first - hd::li_licon_enclosure_dir;
                Coord li_high = first + count * pitch - hd::licon_space + hd::li_licon_enclosure_dir;
                li_low = floor_to_row(li_low);
                li_high = ceil_to_row(li_high);
                if (piece.net == rail) {
                    if (n)
                        li_low = 0;
                    else
                        li_high = hd::cell_height;
                }
                add(Layer::li, {x0, li_low, x0 + hd::licon_size, li_high}, piece.net, false);
            }
        }
    }

    // gate contacts: first every height each column allows on its own, then a choice per column
    // so that adjacent poly pads keep poly.2 apart
    Coord nfet_li_top = 0;
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::li && shape.rect.y1 < hd::cell_height / 2 && shape.net != "VGND")
            nfet_li_top = std::max(nfet_li_top, shape.rect.y1);

    // A pad may sit 10 nm off its gate line, so two adjacent pads at one height can keep poly.2.
    struct Choice {
        Coord height;
        Coord shift;
    };
    struct Column {
        std::size_t slot;
        int part;
        std::vector<Choice> heights;  // in order of preference
    };
    std::vector<Column> columns;
    // The li1 pad covers whole router grid squares. The poly pad takes licon.8a across the gate,
    // so adjacent pads need only 0.48 um between their centres.
    // A pad moved 10 nm off its gate takes licon.8a along the gate instead, so two adjacent pads
    // moved apart can sit at one height; its li1 pad then covers the next grid square too.
    // part 0 is a whole column; a split column has two gates, part 1 the nfet's and part 2 the pfet's
    auto geometry = [&](std::size_t s, Coord cy, Coord shift, int part) {
        Coord gx = gate_x(s) + shift;
        Rect contact{gx - hd::licon_size / 2, cy - hd::licon_size / 2, gx + hd::licon_size / 2, cy + hd::licon_size / 2};
        Coord across = shift ? hd::licon_poly_enclosure : hd::licon_poly_enclosure_dir;
        Coord along = shift ? hd::licon_poly_enclosure_dir : hd::licon_poly_enclosure;
        Rect pad{contact.x0 - across, contact.y0 - along, contact.x1 + across, contact.y1 + along};
        Coord square = gate_x(s) - hd::li_wire_half;
        Rect li_pad{square - (shift < 0 ? hd::grid_x : 0), floor_to_row(contact.y0 - hd::li_licon_enclosure_dir),
                    square + hd::li_width + (shift > 0 ? hd::grid_x : 0), ceil_to_row(contact.y1 + hd::li_licon_enclosure_dir)};
        bool has_n = slots[s].nfet && part != 2;
        bool has_p = slots[s].pfet && part != 1;
        Coord half = (has_n ? slots[s].nfet->length : slots[s].pfet->length) / 2;
        Coord bottom = std::min(has_n ? hd::nfet_diff_bottom - hd::poly_endcap : pad.y0, pad.y0);
        Coord top = std::max(has_p ? hd::pfet_diff_top + hd::poly_endcap : pad.y1, pad.y1);
        Rect line{gate_x(s) - half, bottom, gate_x(s) + half, top};
        return std::make_tuple(contact, pad, li_pad, line);
    };

    for (std::size_t s = 0; s < slots.size(); ++s) {
      bool split = slots[s].nfet && slots[s].pfet && slots[s].nfet->gate != slots[s].pfet->gate;
      for (int part : split ? std::vector<int>{1, 2} : std::vector<int>{0}) {
        const std::optional<Finger> none;
        const auto& nf = part == 2 ? none : slots[s].nfet;
        const auto& pf = part == 1 ? none : slots[s].pfet;
        if (!nf && !pf)
            continue;
        Coord lowest = slots[s].nfet ? hd::nfet_diff_bottom + slots[s].nfet->width : 0;
        Coord highest = slots[s].pfet ? hd::pfet_diff_top - slots[s].pfet->width : hd::cell_height;
        std::vector<Choice> feasible;
        for (Coord cy = lowest; cy <= highest; cy += hd::pad_search_step)
          for (Coord shift : {Coord{0}, -hd::pad_shift, hd::pad_shift}) {
            auto [contact, pad, li_pad, line] = geometry(s, cy, shift, part);
            if (li_pad.y0 < hd::rail_li_half + hd::li_space || li_pad.y1 > hd::cell_height - hd::rail_li_half - hd::li_space)
                continue;
            bool clear = true;
            for (const auto& d : diffusion)
                if (near(contact, d, d.y0 >= hd::nwell_bottom ? hd::polycont_pdiff_space : hd::polycont_diff_space))
                    clear = false;
            for (const auto& shape : layout.shapes)
                if (shape.layer == Layer::li && near(li_pad, shape.rect, hd::li_space))
                    clear = false;
            if (!clear)
                continue;

            // outside its own transistors the line keeps poly.4 from diffusion, corners aside
            std::vector<Rect> parts{line};
            for (const auto* finger : {&nf, &pf}) {
                if (!*finger)
                    continue;
                Coord w = (*finger)->width;
                Coord y0 = finger == &nf ? hd::nfet_diff_bottom : hd::pfet_diff_top - w;
                std::vector<Rect> rest;
                for (const auto& part : parts) {
                    if (part.y0 < y0)
                        rest.push_back({part.x0, part.y0, part.x1, std::min(part.y1, y0)});
                    if (part.y1 > y0 + w)
                        rest.push_back({part.x0, std::max(part.y0, y0 + w), part.x1, part.y1});
                }
                parts = rest;
            }
            for (const auto& piece : parts)
                for (const auto& d : diffusion) {
                    bool own_gate = d.x0 == line.x0 && d.x1 == line.x1 &&
                                    ((nf && d.y0 == hd::nfet_diff_bottom) || (pf && d.y1 == hd::pfet_diff_top));
                    if (!own_gate && near(piece, d, hd::poly_diff_space) && !(gap_x(piece, d) == 0 && gap_y(piece, d) == 0))
                        clear = false;
                }
            if (clear)
                feasible.push_back({cy, shift});
          }
        if (feasible.empty())
            throw std::runtime_error("no room for the gate contact of " + (nf ? nf->gate : pf->gate) + " in column " +
                                     std::to_string(s));

        // preference: PDN pads above a routing channel of pad_plan li1 tracks, pfet pads high, the rest low
        Coord first_row = (nfet_li_top + hd::li_space + hd::li_wire_half + hd::grid_y - 1) / hd::grid_y;
        Coord channel_top = (first_row + 2 * (pad_plan - 1)) * hd::grid_y + hd::li_wire_half;
        Coord floor = channel_top + hd::li_space + hd::licon_size / 2 + hd::li_licon_enclosure_dir;
        std::vector<Choice> ordered;
        if (nf && !pf && pad_plan > 0) {
            for (const auto& choice : feasible)
                if (choice.height >= floor)
                    ordered.push_back(choice);
            for (auto it = feasible.rbegin(); it != feasible.rend(); ++it)
                if (it->height < floor)
                    ordered.push_back(*it);
        } else if (pf && !nf) {
            ordered.assign(feasible.rbegin(), feasible.rend());
        } else {
            ordered = feasible;
        }
        columns.push_back({s, part, ordered});
      }
    }

    // depth-first choice, each pad checked against every pad chosen before it
    std::vector<std::size_t> choice(columns.size(), 0);
    std::vector<Rect> chosen(columns.size()), chosen_li(columns.size()), chosen_line(columns.size());
    long budget = 200000;
    std::function<bool(std::size_t)> assign = [&](std::size_t c) {
        if (c == columns.size())
            return true;
        for (std::size_t i = 0; i < columns[c].heights.size(); ++i) {
            if (--budget < 0)
                return false;
            const auto& option = columns[c].heights[i];
            auto [contact, pad, li_pad, line] = geometry(columns[c].slot, option.height, option.shift, columns[c].part);
            bool clear = true;
            // poly of a split column's two gates must not meet either
            for (std::size_t p = 0; p < c && clear; ++p)
                if (near(pad, chosen[p], hd::poly_space) || near(li_pad, chosen_li[p], hd::li_space) ||
                    near(line, chosen_line[p], hd::poly_space) || near(line, chosen[p], hd::poly_space) ||
                    near(pad, chosen_line[p], hd::poly_space))
                    clear = false;
            if (!clear)
                continue;
            chosen[c] = pad;
            chosen_li[c] = li_pad;
            chosen_line[c] = line;
            choice[c] = i;
            if (assign(c + 1))
                return true;
            if (budget < 0)
                return false;
        }
        return false;
    };
    if (!assign(0))
        throw std::runtime_error("no height for the gate contacts keeps adjacent poly pads apart");
    for (std::size_t c = 0; c < columns.size(); ++c) {
        std::size_t s = columns[c].slot;
        const auto& option = columns[c].heights[choice[c]];
        auto [contact, pad, li_pad, line] = geometry(s, option.height, option.shift, columns[c].part);
        const std::string& gate = columns[c].part == 2 || !slots[s].nfet ? slots[s].pfet->gate : slots[s].nfet->gate;
        add(Layer::poly, line, gate, true);
        add(Layer::poly, pad, gate, false);
        add(Layer::polycont, contact, "", false);
        add(Layer::li, li_pad, gate, false);
    }

    layout.pins = netlist.inputs;
    layout.pins.push_back("Z");
    return layout;
}

}  // namespace ibkeep
