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

namespace {

void add(Layout& layout, Layer layer, Rect rect, const std::string& net, bool anchor) {
    layout.shapes.push_back(Shape{layer, rect, net, anchor});
}

void draw_rails_and_wells(Layout& layout) {
    Coord width = layout.width;
    add(layout, Layer::li, {0, -hd::rail_li_half, width, hd::rail_li_half}, "VGND", true);
    add(layout, Layer::li, {0, hd::cell_height - hd::rail_li_half, width, hd::cell_height + hd::rail_li_half}, "VPWR", true);
    add(layout, Layer::met1, {0, -hd::rail_met1_half, width, hd::rail_met1_half}, "VGND", true);
    add(layout, Layer::met1, {0, hd::cell_height - hd::rail_met1_half, width, hd::cell_height + hd::rail_met1_half}, "VPWR", true);
    for (Coord x = hd::rail_mcon_offset; x + hd::mcon_size <= width; x += hd::site_width) {
        add(layout, Layer::mcon, {x, -hd::rail_li_half, x + hd::mcon_size, hd::rail_li_half}, "VGND", false);
        add(layout, Layer::mcon, {x, hd::cell_height - hd::rail_li_half, x + hd::mcon_size, hd::cell_height + hd::rail_li_half}, "VPWR",
            false);
    }

    add(layout, Layer::nwell, {-hd::nwell_side_overhang, hd::nwell_bottom, width + hd::nwell_side_overhang, hd::nwell_top}, "VPB", true);
    add(layout, Layer::pwell, {0, -hd::rail_li_half, width, hd::pwell_top}, "VNB", true);
}

// a gate sits in the middle of its own sites, which is the left part of a wider gap slot
Coord gate_x(const std::vector<Slot>& slots, std::size_t s) {
    const auto& finger = slots[s].nfet ? slots[s].nfet : slots[s].pfet;
    Coord sites = finger ? column_sites(finger->length) : 1;
    return slots[s].left + sites * hd::site_width / 2;
}

// a run of diffusion on one net with the x of its contacts
struct Piece {
    Rect rect;
    Coord contact_x;
    Coord height;
    std::string net;
};

// Contacts as low as the li1 rail spacing lets them sit in the nfet row and as high in the pfet
// row, with li1 over them widened to whole router grid squares.
void draw_contacts(Layout& layout, const Piece& piece, bool n) {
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
        add(layout, n ? Layer::ndiffc : Layer::pdiffc, {x0, y0, x0 + hd::licon_size, y0 + hd::licon_size}, "", false);
    }
    Coord li_low = floor_to_row(first - hd::li_licon_enclosure_dir);
    Coord li_high = ceil_to_row(first + count * pitch - hd::licon_space + hd::li_licon_enclosure_dir);
    if (piece.net == (n ? "VGND" : "VPWR")) {
        if (n)
            li_low = 0;
        else
            li_high = hd::cell_height;
    }
    add(layout, Layer::li, {x0, li_low, x0 + hd::licon_size, li_high}, piece.net, false);
}

// Gates, diffusion and diffusion contacts of one row; every diffusion goes to diffusion too,
// for the gate contact rules.
void draw_row(Layout& layout, const std::vector<Slot>& slots, bool n, std::vector<Rect>& diffusion) {
    auto finger_of = [&](std::size_t s) -> const std::optional<Finger>& { return n ? slots[s].nfet : slots[s].pfet; };
    auto diff_rect = [&](Coord x0, Coord x1, Coord w) {
        return n ? Rect{x0, hd::nfet_diff_bottom, x1, hd::nfet_diff_bottom + w} : Rect{x0, hd::pfet_diff_top - w, x1, hd::pfet_diff_top};
    };
    auto contact_at = [&](std::size_t s) {  // between slot s and s + 1
        return (slots[s].right + slots[s + 1].left) / 2;
    };
    Layer diff_layer = n ? Layer::ndiff : Layer::pdiff;
    Layer fet_layer = n ? Layer::nfet : Layer::pfet;

    for (std::size_t s = 0; s < slots.size(); ++s) {
        const auto& finger = finger_of(s);
        if (!finger)
            continue;
        Coord half = finger->length / 2;
        Coord gx = gate_x(slots, s);
        Rect gate = diff_rect(gx - half, gx + half, finger->width);
        add(layout, fet_layer, gate, finger->gate, true);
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
        Coord gx = gate_x(slots, s);
        std::vector<Piece> pieces;
        if (starts) {
            Coord cx = slots[s].left;
            Rect rect = diff_rect(cx - hd::licon_size / 2 - hd::licon_diff_enclosure, gx - half, finger->width);
            pieces.push_back({rect, cx, finger->width, finger->left});
        }
        if (ends) {
            Coord cx = slots[s].right;
            Rect rect = diff_rect(gx + half, cx + hd::licon_size / 2 + hd::licon_diff_enclosure, finger->width);
            pieces.push_back({rect, cx, finger->width, finger->right});
        } else {
            const auto& next = *finger_of(s + 1);
            if (next.left != finger->right)
                throw std::logic_error("placement joins diffusion of two nets");
            Coord cx = contact_at(s);
            Coord next_left = gate_x(slots, s + 1) - next.length / 2;
            Coord low = std::min(finger->width, next.width), high = std::max(finger->width, next.width);
            pieces.push_back({diff_rect(gx + half, next_left, low), cx, low, finger->right});
            if (high > low) {
                // the wider side keeps poly.4 from the narrow gate's poly
                bool right_wider = next.width > finger->width;
                Rect tall = right_wider ? diff_rect(gx + half + hd::poly_diff_space, next_left, high)
                                        : diff_rect(gx + half, next_left - hd::poly_diff_space, high);
                add(layout, diff_layer, tall, finger->right, true);
                diffusion.push_back(tall);
            }
        }
        for (const auto& piece : pieces) {
            add(layout, diff_layer, piece.rect, piece.net, true);
            diffusion.push_back(piece.rect);
            draw_contacts(layout, piece, n);
        }
    }
}

// A pad may sit 10 nm off its gate line, so two adjacent pads at one height can keep poly.2.
struct Choice {
    Coord height;
    Coord shift;
};

// One gate contact. Part 0 is a whole column; a split column has two gates, part 1 the nfet's and
// part 2 the pfet's. A joined contact also serves the gate of the next column, whose line rises to
// a poly bar through the pad.
struct Column {
    std::size_t slot;
    int part;
    bool joined = false;
    std::vector<Choice> heights;  // in order of preference
};

struct GateContact {
    Rect contact, pad, li_pad;
    std::vector<Rect> lines;
};

class GateContacts {
public:
    GateContacts(Layout& layout, const std::vector<Slot>& slots, const std::vector<Rect>& diffusion, int pad_plan)
        : layout_(layout), slots_(slots), diffusion_(diffusion), pad_plan_(pad_plan) {}

    void draw(bool join_gates) {
        list_columns(join_gates);
        choose_heights();
        for (std::size_t c = 0; c < columns_.size(); ++c) {
            std::size_t s = columns_[c].slot;
            const auto& option = columns_[c].heights[choice_[c]];
            auto gate = geometry(columns_[c], option.height, option.shift);
            const std::string& net = columns_[c].part == 2 || !slots_[s].nfet ? slots_[s].pfet->gate : slots_[s].nfet->gate;
            add(layout_, Layer::poly, gate.lines.front(), net, true);
            add(layout_, Layer::poly, gate.pad, net, false);
            add(layout_, Layer::polycont, gate.contact, "", false);
            add(layout_, Layer::li, gate.li_pad, net, false);
            if (columns_[c].joined)
                add(layout_, Layer::poly, gate.lines.back(), net, true);
        }
    }

private:
    // Two neighbouring whole columns of one gate, length and widths can share a contact.
    bool joins(std::size_t s) const {
        if (s + 1 >= slots_.size() || split(s) || split(s + 1))
            return false;
        auto alike = [](const std::optional<Finger>& a, const std::optional<Finger>& b) {
            return bool(a) == bool(b) && (!a || (a->gate == b->gate && a->length == b->length && a->width == b->width));
        };
        const auto& here = slots_[s];
        const auto& next = slots_[s + 1];
        return (here.nfet || here.pfet) && alike(here.nfet, next.nfet) && alike(here.pfet, next.pfet);
    }

    bool split(std::size_t s) const { return slots_[s].nfet && slots_[s].pfet && slots_[s].nfet->gate != slots_[s].pfet->gate; }

    // The li1 pad covers whole router grid squares. The poly pad takes licon.8a across the gate,
    // so adjacent pads need only 0.48 um between their centres.
    // A pad moved 10 nm off its gate takes licon.8a along the gate instead, so two adjacent pads
    // moved apart can sit at one height; its li1 pad then covers the next grid square too.
    GateContact geometry(const Column& column, Coord cy, Coord shift) const {
        std::size_t s = column.slot;
        int part = column.part;
        Coord gx = gate_x(slots_, s) + shift;
        GateContact gate;
        gate.contact = {gx - hd::licon_size / 2, cy - hd::licon_size / 2, gx + hd::licon_size / 2, cy + hd::licon_size / 2};
        Coord across = shift ? hd::licon_poly_enclosure : hd::licon_poly_enclosure_dir;
        Coord along = shift ? hd::licon_poly_enclosure_dir : hd::licon_poly_enclosure;
        const Rect& contact = gate.contact;
        gate.pad = {contact.x0 - across, contact.y0 - along, contact.x1 + across, contact.y1 + along};
        Coord square = gate_x(slots_, s) - hd::li_wire_half;
        gate.li_pad = {square - (shift < 0 ? hd::grid_x : 0), floor_to_row(contact.y0 - hd::li_licon_enclosure_dir),
                       square + hd::li_width + (shift > 0 ? hd::grid_x : 0), ceil_to_row(contact.y1 + hd::li_licon_enclosure_dir)};
        for (std::size_t column_slot : column.joined ? std::vector<std::size_t>{s, s + 1} : std::vector<std::size_t>{s}) {
            bool has_n = slots_[column_slot].nfet && part != 2;
            bool has_p = slots_[column_slot].pfet && part != 1;
            Coord half = (has_n ? slots_[column_slot].nfet->length : slots_[column_slot].pfet->length) / 2;
            Coord bottom = std::min(has_n ? hd::nfet_diff_bottom - hd::poly_endcap : gate.pad.y0, gate.pad.y0);
            Coord top = std::max(has_p ? hd::pfet_diff_top + hd::poly_endcap : gate.pad.y1, gate.pad.y1);
            Coord x = gate_x(slots_, column_slot);
            gate.lines.push_back({x - half, bottom, x + half, top});
        }
        if (column.joined)
            gate.pad.x1 = std::max(gate.pad.x1, gate.lines.back().x1);
        return gate;
    }

    // every height each column allows on its own, in order of preference
    void list_columns(bool join_gates) {
        Coord nfet_li_top = 0;
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::li && shape.rect.y1 < hd::cell_height / 2 && shape.net != "VGND")
                nfet_li_top = std::max(nfet_li_top, shape.rect.y1);

        for (std::size_t s = 0; s < slots_.size(); ++s) {
            bool joined = join_gates && joins(s);
            for (int part : split(s) ? std::vector<int>{1, 2} : std::vector<int>{0}) {
                const std::optional<Finger> none;
                const auto& nf = part == 2 ? none : slots_[s].nfet;
                const auto& pf = part == 1 ? none : slots_[s].pfet;
                if (!nf && !pf)
                    continue;
                Column column{s, part, joined, {}};
                auto feasible = feasible_heights(column, nf, pf);
                if (feasible.empty())
                    throw std::runtime_error("no room for the gate contact of " + (nf ? nf->gate : pf->gate) + " in column " +
                                             std::to_string(s));

                // preference: PDN pads above a routing channel of pad_plan li1 tracks, pfet pads high, the rest low
                Coord first_row = (nfet_li_top + hd::li_space + hd::li_wire_half + hd::grid_y - 1) / hd::grid_y;
                Coord channel_top = (first_row + 2 * (pad_plan_ - 1)) * hd::grid_y + hd::li_wire_half;
                Coord floor = channel_top + hd::li_space + hd::licon_size / 2 + hd::li_licon_enclosure_dir;
                if (nf && !pf && pad_plan_ > 0) {
                    for (const auto& choice : feasible)
                        if (choice.height >= floor)
                            column.heights.push_back(choice);
                    for (auto it = feasible.rbegin(); it != feasible.rend(); ++it)
                        if (it->height < floor)
                            column.heights.push_back(*it);
                } else if (pf && !nf) {
                    column.heights.assign(feasible.rbegin(), feasible.rend());
                } else {
                    column.heights = feasible;
                }
                columns_.push_back(column);
            }
            if (joined)
                ++s;
        }
    }

    std::vector<Choice> feasible_heights(const Column& column, const std::optional<Finger>& nf, const std::optional<Finger>& pf) const {
        std::size_t s = column.slot;
        Coord lowest = slots_[s].nfet ? hd::nfet_diff_bottom + slots_[s].nfet->width : 0;
        Coord highest = slots_[s].pfet ? hd::pfet_diff_top - slots_[s].pfet->width : hd::cell_height;
        std::vector<Choice> feasible;
        for (Coord cy = lowest; cy <= highest; cy += hd::pad_search_step)
            for (Coord shift : {Coord{0}, -hd::pad_shift, hd::pad_shift}) {
                auto gate = geometry(column, cy, shift);
                if (gate.li_pad.y0 < hd::rail_li_half + hd::li_space ||
                    gate.li_pad.y1 > hd::cell_height - hd::rail_li_half - hd::li_space)
                    continue;
                bool clear = true;
                for (const auto& d : diffusion_)
                    if (near(gate.contact, d, d.y0 >= hd::nwell_bottom ? hd::polycont_pdiff_space : hd::polycont_diff_space))
                        clear = false;
                for (const auto& shape : layout_.shapes)
                    if (shape.layer == Layer::li && near(gate.li_pad, shape.rect, hd::li_space))
                        clear = false;
                if (clear && clear_of_diffusion(gate, nf, pf))
                    feasible.push_back({cy, shift});
            }
        return feasible;
    }

    // outside its own transistors each line keeps poly.4 from diffusion, corners aside
    bool clear_of_diffusion(const GateContact& gate, const std::optional<Finger>& nf, const std::optional<Finger>& pf) const {
        for (const auto& line : gate.lines) {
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
                for (const auto& d : diffusion_) {
                    bool own_gate = d.x0 == line.x0 && d.x1 == line.x1 &&
                                    ((nf && d.y0 == hd::nfet_diff_bottom) || (pf && d.y1 == hd::pfet_diff_top));
                    if (!own_gate && near(piece, d, hd::poly_diff_space) && !(gap_x(piece, d) == 0 && gap_y(piece, d) == 0))
                        return false;
                }
        }

        // a joined pad's bar runs over the contact between its two gates
        if (gate.lines.size() > 1)
            for (const auto& d : diffusion_)
                if (near(gate.pad, d, hd::poly_diff_space))
                    return false;
        return true;
    }

    // depth-first choice, each pad checked against every pad chosen before it
    void choose_heights() {
        choice_.assign(columns_.size(), 0);
        chosen_.assign(columns_.size(), GateContact{});
        budget_ = 200000;
        if (!assign(0))
            throw std::runtime_error("no height for the gate contacts keeps adjacent poly pads apart");
    }

    bool assign(std::size_t c) {
        if (c == columns_.size())
            return true;
        for (std::size_t i = 0; i < columns_[c].heights.size(); ++i) {
            if (--budget_ < 0)
                return false;
            const auto& option = columns_[c].heights[i];
            auto gate = geometry(columns_[c], option.height, option.shift);
            bool clear = true;
            // poly of a split column's two gates must not meet either
            for (std::size_t p = 0; p < c && clear; ++p) {
                const auto& other = chosen_[p];
                if (near(gate.pad, other.pad, hd::poly_space) || near(gate.li_pad, other.li_pad, hd::li_space))
                    clear = false;
                for (const auto& line : gate.lines)
                    for (const auto& other_line : other.lines)
                        if (near(line, other_line, hd::poly_space) || near(line, other.pad, hd::poly_space) ||
                            near(gate.pad, other_line, hd::poly_space))
                            clear = false;
            }
            if (!clear)
                continue;
            chosen_[c] = gate;
            choice_[c] = i;
            if (assign(c + 1))
                return true;
            if (budget_ < 0)
                return false;
        }
        return false;
    }

    Layout& layout_;
    const std::vector<Slot>& slots_;
    const std::vector<Rect>& diffusion_;
    int pad_plan_;
    std::vector<Column> columns_;
    std::vector<std::size_t> choice_;
    std::vector<GateContact> chosen_;
    long budget_ = 0;
};

}  // namespace

Layout draw_devices(const Netlist& netlist, const Placement& placement, int pad_plan) {
    Layout layout;
    layout.cell = netlist.cell;
    layout.width = placement.width;
    draw_rails_and_wells(layout);

    std::vector<Rect> diffusion;
    for (bool n : {true, false})
        draw_row(layout, placement.slots, n, diffusion);

    // gate contacts: first every height each column allows on its own, then a choice per column
    // so that adjacent poly pads keep poly.2 apart
    GateContacts(layout, placement.slots, diffusion, pad_plan).draw(placement.joined_gates);

    layout.pins = netlist.inputs;
    layout.pins.push_back("Z");
    return layout;
}

}  // namespace ibkeep
