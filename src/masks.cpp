#include "masks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <tuple>

namespace ibkeep {

namespace {

constexpr Coord pixel = hd::manufacturing_grid;

std::string um(Coord nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", nm / 1000.0);
    return text;
}

std::string where(const Rect& r) { return "(" + um(r.x0) + ", " + um(r.y0) + ") to (" + um(r.x1) + ", " + um(r.y1) + ")"; }

}  // namespace

// raster
Raster::Raster(Coord x0, Coord y0, Coord x1, Coord y1)
    : x0_(x0 / pixel * pixel), y0_(y0 / pixel * pixel), columns_(static_cast<int>((x1 - x0_) / pixel) + 1),
      rows_(static_cast<int>((y1 - y0_) / pixel) + 1), bits_(static_cast<std::size_t>(columns_) * rows_, 0) {}

void Raster::paint(const Rect& rect) {
    int i0 = static_cast<int>(std::max<Coord>(0, (rect.x0 - x0_) / pixel));
    int i1 = static_cast<int>(std::min<Coord>(columns_, (rect.x1 - x0_) / pixel));
    int j0 = static_cast<int>(std::max<Coord>(0, (rect.y0 - y0_) / pixel));
    int j1 = static_cast<int>(std::min<Coord>(rows_, (rect.y1 - y0_) / pixel));
    for (int j = j0; j < j1; ++j)
        std::fill(bits_.begin() + static_cast<long>(j) * columns_ + i0, bits_.begin() + static_cast<long>(j) * columns_ + i1, 1);
}

void Raster::paint_all(const Raster& other) {
    for (std::size_t k = 0; k < bits_.size(); ++k)
        bits_[k] |= other.bits_[k];
}

bool Raster::any_inside(const Rect& rect) const {
    int i0 = static_cast<int>(std::max<Coord>(0, (rect.x0 - x0_) / pixel));
    int i1 = static_cast<int>(std::min<Coord>(columns_, (rect.x1 - x0_ + pixel - 1) / pixel));
    int j0 = static_cast<int>(std::max<Coord>(0, (rect.y0 - y0_) / pixel));
    int j1 = static_cast<int>(std::min<Coord>(rows_, (rect.y1 - y0_ + pixel - 1) / pixel));
    for (int j = j0; j < j1; ++j)
        for (int i = i0; i < i1; ++i)
            if (at(i, j))
                return true;
    return false;
}

namespace {

// one pass along rows or columns: a pixel is set where any (grow) or every (shrink) pixel within
// reach of it along the pass is set; pixels outside the frame count as clear
void pass(std::vector<char>& bits, int columns, int rows, bool along_rows, int reach, bool every) {
    int length = along_rows ? columns : rows;
    int lines = along_rows ? rows : columns;
    std::vector<int> sum(length + 1);
    std::vector<char> line(length);
    for (int l = 0; l < lines; ++l) {
        auto index = [&](int k) {
            return along_rows ? static_cast<std::size_t>(l) * columns + k : static_cast<std::size_t>(k) * columns + l;
        };
        for (int k = 0; k < length; ++k)
            sum[k + 1] = sum[k] + bits[index(k)];
        for (int k = 0; k < length; ++k) {
            int lo = k - reach, hi = k + reach + 1;
            int count = sum[std::min(hi, length)] - sum[std::max(lo, 0)];
            line[k] = every ? (lo >= 0 && hi <= length && count == hi - lo) : count > 0;
        }
        for (int k = 0; k < length; ++k)
            bits[index(k)] = line[k];
    }
}

}  // namespace

void Raster::grow(Coord amount) {
    int reach = static_cast<int>(amount / pixel);
    pass(bits_, columns_, rows_, true, reach, false);
    pass(bits_, columns_, rows_, false, reach, false);
}

void Raster::shrink(Coord amount) {
    int reach = static_cast<int>(amount / pixel);
    pass(bits_, columns_, rows_, true, reach, true);
    pass(bits_, columns_, rows_, false, reach, true);
}

std::vector<Rect> Raster::rectangles() const {
    std::vector<Rect> done, open;
    for (int j = 0; j <= rows_; ++j) {
        std::vector<std::pair<int, int>> runs;
        for (int i = 0; j < rows_ && i < columns_;) {
            if (!at(i, j)) {
                ++i;
                continue;
            }
            int start = i;
            while (i < columns_ && at(i, j))
                ++i;
            runs.push_back({start, i});
        }
        std::vector<Rect> next;
        for (auto& rect : open) {
            auto same = std::find_if(runs.begin(), runs.end(), [&](const auto& run) {
                return x(run.first) == rect.x0 && x(run.second) == rect.x1;
            });
            if (same != runs.end()) {
                rect.y1 = y(j + 1);
                next.push_back(rect);
                runs.erase(same);
            } else {
                done.push_back(rect);
            }
        }
        for (const auto& run : runs)
            next.push_back({x(run.first), y(j), x(run.second), y(j + 1)});
        open = next;
    }
    std::sort(done.begin(), done.end(), [](const Rect& a, const Rect& b) {
        return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
    });
    return done;
}

// width and spacing
namespace {

struct Edge {
    Coord at;         // y of a horizontal edge, x of a vertical one
    Coord from, to;   // extent along the edge
};

// Edges where the set side lies below (or left) and where it lies above (or right).
void edges(const Raster& r, bool horizontal, std::vector<Edge>& set_before, std::vector<Edge>& set_after) {
    int lines = horizontal ? r.rows() : r.columns();
    int length = horizontal ? r.columns() : r.rows();
    auto value = [&](int line, int k) {
        if (line < 0 || line >= lines)
            return false;
        return horizontal ? r.at(k, line) : r.at(line, k);
    };
    auto position = [&](int k) { return horizontal ? r.x(k) : r.y(k); };
    for (int line = 0; line <= lines; ++line) {
        Coord at = horizontal ? r.y(line) : r.x(line);
        for (int kind = 0; kind < 2; ++kind) {
            for (int k = 0; k < length;) {
                bool before = value(line - 1, k), after = value(line, k);
                bool edge = kind == 0 ? (before && !after) : (!before && after);
                if (!edge) {
                    ++k;
                    continue;
                }
                int start = k;
                while (k < length) {
                    bool b = value(line - 1, k), a = value(line, k);
                    if (!(kind == 0 ? (b && !a) : (!b && a)))
                        break;
                    ++k;
                }
                (kind == 0 ? set_before : set_after).push_back({at, position(start), position(k)});
            }
        }
    }
}

double distance(const Edge& a, const Edge& b) {
    Coord along = std::max<Coord>(0, std::max(a.from, b.from) - std::min(a.to, b.to));
    Coord across = b.at - a.at;
    return std::hypot(static_cast<double>(along), static_cast<double>(across));
}

Rect edge_rect(const Edge& e, bool horizontal) { return horizontal ? Rect{e.from, e.at, e.to, e.at} : Rect{e.at, e.from, e.at, e.to}; }

}  // namespace

std::vector<Violation> width_and_space(const Raster& region, Coord width, const std::string& width_rule, Coord space,
                                       const std::string& space_rule) {
    std::vector<Violation> found;
    for (bool horizontal : {true, false}) {
        // set_before: the region lies below (left of) the edge; set_after: above (right of) it
        std::vector<Edge> before, after;
        edges(region, horizontal, before, after);

        // space: an edge with the region below, then one with the region above, outside between
        for (const auto& low : before)
            for (const auto& high : after)
                if (high.at >= low.at && distance(low, high) < space)
                    found.push_back({space_rule, edge_rect(low, horizontal), edge_rect(high, horizontal)});

        // width: an edge with the region above, then one with the region below, inside between
        for (const auto& low : after)
            for (const auto& high : before)
                if (high.at > low.at && distance(low, high) < width)
                    found.push_back({width_rule, edge_rect(low, horizontal), edge_rect(high, horizontal)});
    }
    return found;
}

// Magic's derivations
namespace {

// frames reach past the cell, so the outlines never meet a frame's side
constexpr Coord frame_margin = 1000;

Raster cell_frame(const Layout& layout) {
    return Raster(-frame_margin, -frame_margin, layout.width + frame_margin, hd::cell_height + frame_margin);
}

Raster derived_psdm(const Layout& layout) {
    Raster region = cell_frame(layout);
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::pdiff || shape.layer == Layer::pfet || shape.layer == Layer::pdiffc)
            region.paint(grow(shape.rect, hd::psdm_diff_enclosure));
    region.grow(hd::psdm_close);
    region.shrink(hd::psdm_close);
    return region;
}

// zones NPC must stay out of: licon.4 around diffusion contacts, npc.4 around gates
std::vector<Violation> npc_keep_outs(const Layout& layout) {
    std::vector<Violation> zones;
    for (const auto& shape : layout.shapes) {
        if (shape.layer == Layer::ndiffc || shape.layer == Layer::pdiffc)
            zones.push_back({"licon.4", grow(shape.rect, hd::npc_diffcont_space), shape.rect});
        if (shape.layer == Layer::nfet || shape.layer == Layer::pfet)
            zones.push_back({"npc.4", grow(shape.rect, hd::npc_gate_space), shape.rect});
    }
    return zones;
}

}  // namespace

Raster psdm_region(const Layout& layout, const std::vector<Rect>& hints) {
    Raster region = derived_psdm(layout);
    for (const auto& hint : hints)
        region.paint(hint);
    return region;
}

Raster npc_region(const Layout& layout, const std::vector<Rect>& hints) {
    Raster region = cell_frame(layout);
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::polycont)
            region.paint(grow(shape.rect, hd::npc_polycont_enclosure));
    for (const auto& hint : hints)
        region.paint(hint);
    return region;
}

std::vector<Violation> implant_violations(const Layout& layout) {
    std::vector<Violation> found;

    // PSDM and the poly contacts under it
    Raster psdm = psdm_region(layout, layout.psdm);
    for (auto& v : width_and_space(psdm, hd::psdm_width, "psdm.2", hd::psdm_space, "psdm.1"))
        found.push_back(v);
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::polycont && psdm.any_inside(grow(shape.rect, hd::polycont_psdm_space)))
            found.push_back({"licon.9", shape.rect, shape.rect});

    // NPC, the diffusion contacts and the gates around it
    Raster npc = npc_region(layout, layout.npc);
    for (auto& v : width_and_space(npc, hd::npc_width, "npc.1", hd::npc_space, "npc.2"))
        found.push_back(v);
    for (const auto& zone : npc_keep_outs(layout))
        if (npc.any_inside(zone.first))
            found.push_back({zone.rule, zone.second, zone.second});
    return found;
}

// PSDM hints
//
// The pfet row hangs from the top, so PSDM is the region above a bottom profile: the stripe's
// bottom, raised over every poly contact to keep licon.9. The profile may never rise above the
// PSDM that Magic derives from the pfet diffusion, or that PSDM pokes into a notch and leaves a
// slot. Between those bounds, every plateau that is a local high (a notch) or low (a finger of
// PSDM) must be at least 0.38 um wide, and so must a plateau at a cell side, whatever its
// neighbour across the side holds.
std::vector<Rect> psdm_hints(const Layout& layout) {
    int samples = static_cast<int>(layout.width / pixel);
    constexpr Coord open = 1 << 30;
    std::vector<Coord> lowest(samples, hd::psdm_bottom), highest(samples, hd::psdm_top - hd::psdm_width);

    // notches over poly contacts
    for (const auto& shape : layout.shapes) {
        if (shape.layer != Layer::polycont || shape.rect.y1 + hd::polycont_psdm_space <= hd::psdm_bottom)
            continue;
        Coord from = shape.rect.x0 - hd::polycont_psdm_space, to = shape.rect.x1 + hd::polycont_psdm_space;
        for (int i = std::max<Coord>(0, from / pixel); i < samples && i * pixel < to; ++i)
            lowest[i] = std::max(lowest[i], shape.rect.y1 + hd::polycont_psdm_space);
    }

    // ceiling from Magic's own PSDM
    Raster derived = derived_psdm(layout);
    for (int i = 0; i < derived.columns(); ++i) {
        Coord x = derived.x(i);
        if (x < 0 || x >= layout.width)
            continue;
        for (int j = 0; j < derived.rows(); ++j)
            if (derived.at(i, j)) {
                highest[x / pixel] = std::min(highest[x / pixel], derived.y(j));
                break;
            }
    }
    for (int i = 0; i < samples; ++i)
        if (lowest[i] > highest[i])
            throw std::runtime_error("licon.9: a poly contact at x = " + um(i * pixel) +
                                     " um sits too close under pfet diffusion for a PSDM notch");

    std::vector<Coord> bottom = lowest;
    int least = static_cast<int>(hd::psdm_width / pixel);
    auto raise = [&](int from, int to, Coord level) {
        for (int i = std::max(from, 0); i < std::min(to, samples); ++i)
            if (bottom[i] < level) {
                if (highest[i] < level)
                    return false;
            }
        for (int i = std::max(from, 0); i < std::min(to, samples); ++i)
            bottom[i] = std::max(bottom[i], level);
        return true;
    };

    for (int round = 0; round < 4 * samples; ++round) {
        // plateaus of the profile
        std::vector<std::pair<int, int>> plateaus;
        for (int i = 0; i < samples;) {
            int start = i;
            while (i < samples && bottom[i] == bottom[start])
                ++i;
            plateaus.push_back({start, i});
        }

        bool changed = false;
        for (std::size_t p = 0; p < plateaus.size() && !changed; ++p) {
            auto [from, to] = plateaus[p];
            if (to - from >= least || plateaus.size() == 1)
                continue;
            Coord level = bottom[from];
            Coord left = p > 0 ? bottom[plateaus[p - 1].first] : open;
            Coord right = p + 1 < plateaus.size() ? bottom[plateaus[p + 1].first] : open;
            bool at_side = p == 0 || p + 1 == plateaus.size();
            bool low = level < left && level < right;
            if (low) {
                // a finger of PSDM: lift it to the lower side, or to the inner one at a cell side
                Coord target = std::min(left, right);
                if (!raise(from, to, target))
                    throw std::runtime_error("psdm.2: a PSDM finger " + um((to - from) * pixel) + " um wide at x = " +
                                             um(from * pixel) + " um lies between pfet diffusion and a notch");
                changed = true;
                continue;
            }
            bool high = level > left && level > right;
            if (!high && !at_side)
                continue;

            // a notch, or a plateau at a cell side: widen it
            int missing = least - (to - from);
            bool done = false;
            for (int share = 0; share <= missing && !done; ++share) {
                int before = p == 0 ? 0 : share;
                int after = p + 1 == plateaus.size() ? 0 : missing - share;
                if (before + after < missing && !(p == 0 && p + 1 == plateaus.size()))
                    continue;
                std::vector<Coord> saved = bottom;
                if (raise(from - before, from, level) && raise(to, to + after, level))
                    done = true;
                else
                    bottom = saved;
            }
            if (!done)
                throw std::runtime_error("psdm.1: a PSDM notch " + um((to - from) * pixel) + " um wide at x = " +
                                         um(from * pixel) + " um cannot be widened past pfet diffusion");
            changed = true;
        }
        if (!changed) {
            std::vector<Rect> hints;
            for (auto [from, to] : plateaus)
                hints.push_back({from * pixel, bottom[from], to == samples ? layout.width : to * pixel, hd::psdm_top});
            return hints;
        }
    }
    throw std::runtime_error("psdm: the PSDM outline did not settle");
}

// NPC hints
//
// Magic grows each poly contact into an NPC square and merges squares only where grow and shrink
// close the gap, so squares of neighbouring columns at staggered heights keep corners closer
// than npc.2. We fill every gap under the rule between the two edges that face across it.
std::vector<Rect> npc_hints(const Layout& layout) {
    std::vector<Rect> squares;
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::polycont)
            squares.push_back(grow(shape.rect, hd::npc_polycont_enclosure));

    // fills are kept clear of diffusion contacts and gates where a side allows it
    auto keep_outs = npc_keep_outs(layout);
    auto clear_of_devices = [&](const Rect& box) {
        return std::none_of(keep_outs.begin(), keep_outs.end(), [&](const Violation& zone) { return overlaps(box, zone.first); });
    };
    std::vector<Rect> hints;

    constexpr int rounds = 64;
    for (int round = 0;; ++round) {
        Raster region = npc_region(layout, hints);
        auto found = width_and_space(region, hd::npc_width, "npc.1", hd::npc_space, "npc.2");
        if (found.empty())
            break;
        if (round == rounds)
            throw std::runtime_error("npc.2: NPC gaps stay under the rule after filling");
        // A diagonal gap also shows as a width pair, so gaps are filled first and a narrow part
        // refuses the drawing only when no gap is left.
        bool gaps = std::any_of(found.begin(), found.end(), [](const Violation& v) { return v.rule == "npc.2"; });
        if (!gaps)
            throw std::runtime_error("npc.1: NPC narrower than the rule near " + where(found.front().first));
        bool filled = false;
        for (const auto& v : found) {
            if (v.rule != "npc.2")
                continue;
            bool horizontal = v.first.y0 == v.first.y1;
            Rect gap{std::min(v.first.x0, v.second.x0), std::min(v.first.y0, v.second.y0),
                     std::max(v.first.x1, v.second.x1), std::max(v.first.y1, v.second.y1)};

            // A gap is filled at least one rule wide, so the fill is no sliver. It is centred on
            // the gap, or pushed to one side where the centred fill would reach a device.
            Coord across = horizontal ? gap.height() : gap.width();
            Coord pad = std::max<Coord>(0, (hd::npc_width - across + pixel - 1) / pixel * pixel);
            Coord half = pad / 2 / pixel * pixel;
            Rect chosen = gap;
            for (Coord before : {half, Coord{0}, pad}) {
                Rect fill = gap;
                if (horizontal)
                    fill.y0 -= before, fill.y1 += pad - before;
                else
                    fill.x0 -= before, fill.x1 += pad - before;
                chosen = fill;
                if (clear_of_devices(fill))
                    break;
            }
            if (std::find(hints.begin(), hints.end(), chosen) == hints.end()) {
                hints.push_back(chosen);
                filled = true;
            }
        }
        if (!filled)
            throw std::runtime_error("npc.2: NPC gaps stay under the rule after filling");
    }

    // the filled NPC must keep clear of diffusion contacts and gates
    Raster region = npc_region(layout, hints);
    for (const auto& zone : keep_outs)
        if (region.any_inside(zone.first))
            throw std::runtime_error(zone.rule + ": NPC reaches a " + (zone.rule == "npc.4" ? "gate" : "diffusion contact") +
                                     " at " + where(zone.second));

    // the union, written as rectangles in a fixed order, leaving out what the squares give already
    Raster only_hints = cell_frame(layout);
    for (const auto& hint : hints)
        only_hints.paint(hint);
    return only_hints.rectangles();
}

}  // namespace ibkeep
