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

struct RouteResult {
    bool routed = false;
    int rounds = 0;
    std::vector<std::string> unroutable;  // nets that failed in the last round
};

// Routes every signal net of the layout in place and labels the pins on li1 track points.
RouteResult route(Layout& layout, int max_rounds, const RouteCosts& costs = {});


}  // namespace ibkeep
