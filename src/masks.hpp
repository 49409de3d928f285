// implant and NPC outlines as Magic derives them, and their width and spacing rules
#pragma once

#include <string>
#include <vector>

#include "layout.hpp"

namespace ibkeep {

// A bitmap on the 5 nm manufacturing grid. Pixel (i, j) covers [x0 + 5 i, x0 + 5 i + 5) in x,
// and the same in y.
class Raster {
public:
    Raster(Coord x0, Coord y0, Coord x1, Coord y1);

    void paint(const Rect& rect);
    void paint_all(const Raster& other);  // same frame
    bool any_inside(const Rect& rect) const;
    bool at(int i, int j) const { return bits_[static_cast<std::size_t>(j) * columns_ + i] != 0; }

    // Magic's grow and shrink: square growth by amount in every direction
    void grow(Coord amount);
    void shrink(Coord amount);

    int columns() const { return columns_; }
    int rows() const { return rows_; }
    Coord x(int i) const { return x0_ + i * hd::manufacturing_grid; }
    Coord y(int j) const { return y0_ + j * hd::manufacturing_grid; }

    // maximal rectangles in rows, merged upwards, covering exactly the set pixels
    std::vector<Rect> rectangles() const;

private:
    Coord x0_, y0_;
    int columns_, rows_;
    std::vector<char> bits_;
};

// One edge pair closer than a rule, as the kit's KLayout deck measures it (Euclidean, parallel
// edges only, touching perpendicular edges never).
struct Violation {
    std::string rule;
    Rect first, second;
};

std::vector<Violation> width_and_space(const Raster& region, Coord width, const std::string& width_rule,
                                       Coord space, const std::string& space_rule);

// PSDM as Magic writes it: the pfet diffusion bloated by psdm.5a and closed by grow and shrink,
// with the mask hints added on top.
Raster psdm_region(const Layout& layout, const std::vector<Rect>& hints);

// NPC as Magic writes it where the hints cover its own bridges: every poly contact grown by
// licon.15, with the hints added.
Raster npc_region(const Layout& layout, const std::vector<Rect>& hints);

// Every rule of the two layers that Magic's own rules leave to the KLayout deck: psdm.1, psdm.2,
// licon.9, npc.1, npc.2, npc.4 and licon.4.
std::vector<Violation> implant_violations(const Layout& layout);

// Hints that make PSDM and NPC clean, or an exception naming the rule that no hint can keep.
std::vector<Rect> psdm_hints(const Layout& layout);
std::vector<Rect> npc_hints(const Layout& layout);

}  // namespace ibkeep
