// grid maze router on li1 and met1: Lee expansion in A* order, with rip-up
#pragma once

#include <string>
#include <vector>

#include "layout.hpp"

namespace ibkeep {

struct RouteCosts {
    int li_step = 1;
    int met1_step = 2;
    int mcon = 4;
};

// Node expansions left for a whole cell. A survey of the grid for one net counts one step a node.
struct SearchBudget {
    long left = hd::search_budget;
    long used = 0;
    bool take(long steps) {
        left -= steps;
        used += steps;
        return left >= 0;
    }
    bool spent() const { return left < 0; }
};

struct RouteResult {
    bool routed = false;
    int rounds = 0;
    std::vector<std::string> unroutable;  // nets that failed in the last round
};

// Routes every signal net of the layout in place and labels the pins on li1 track points.
RouteResult route(Layout& layout, int max_rounds, SearchBudget& budget, const RouteCosts& costs = {});
RouteResult route(Layout& layout, int max_rounds);

}  // namespace ibkeep
