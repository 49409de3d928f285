#include "generate.hpp"

#include <stdexcept>

#include "masks.hpp"
#include "placement.hpp"

namespace ibkeep {

namespace {

constexpr int placements_tried = 16;
constexpr int widest_spread = 2;
constexpr int pad_plans[] = {1, 2, 0};
constexpr int folded_pad_plans[] = {1};
constexpr int folded_block = 4;

// Euler placements that folded ones follow stop here. The costliest library or family cell that
// draws from Euler placements takes 25.8 million steps, under two thirds of the budget, so it keeps
// its drawing.
constexpr long euler_share = hd::search_budget / 3 * 2;

// Narrow placements first, then ones with wider gaps between strips, taken a block at a time from
// each spread in turn. A block of all the placements of a spread takes every narrow one first.
template <typename Place>
std::vector<Placement> candidates(const Netlist& netlist, Place place_with, int block = placements_tried) {
    std::vector<std::vector<Placement>> spreads;
    for (int spread = 0; spread <= widest_spread; ++spread)
        spreads.push_back(place_with(netlist, placements_tried, spread));
    std::vector<Placement> placements;
    for (int first = 0; first < placements_tried; first += block)
        for (auto& list : spreads)
            for (int i = first; i < first + block && i < static_cast<int>(list.size()); ++i)
                if (list[i].width <= hd::widest_cell_sites * hd::site_width)
                    placements.push_back(std::move(list[i]));
    return placements;
}

// One drawing routed; true when it is the result.
bool attempt(const Netlist& netlist, const Placement& placement, int plan, SearchBudget& budget, Generated& result) {
    ++result.attempts;
    Layout layout;
    try {
        layout = draw_devices(netlist, placement, plan);
    } catch (const std::runtime_error& error) {
        result.trouble = error.what();
        return false;
    }

    // Deriving the PSDM and NPC hints takes about as long as routing a drawing, and the
    // router does not read them, so we derive them only for a drawing that routes.
    Layout drawn = layout;
    auto routed = route(layout, router_rounds, budget);
    result.search_steps = budget.used;
    if (routed.routed) {
        try {
            drawn.psdm = psdm_hints(drawn);
            drawn.npc = npc_hints(drawn);
        } catch (const std::runtime_error& error) {
            result.trouble = error.what();
            return false;
        }
        layout.psdm = drawn.psdm;
        layout.npc = drawn.npc;
        result.routed = true;
        result.layout = layout;
        result.rounds = routed.rounds;
        result.unroutable.clear();
        return true;
    }
    if (!budget.spent())
        result.unroutable = routed.unroutable;
    return false;
}

// Draws the placements in turn until one routes, the budget is spent or more than limit steps are used.
template <typename Plans>
bool search(const Netlist& netlist, const std::vector<Placement>& placements, const Plans& plans, long limit,
            SearchBudget& budget, Generated& result) {
    for (const auto& placement : placements)
        for (int plan : plans) {
            if (attempt(netlist, placement, plan, budget, result))
                return true;
            if (budget.spent() || budget.used >= limit)
                return false;
        }
    return false;
}

std::vector<Placement> with_joined_gates(std::vector<Placement> placements) {
    for (auto& placement : placements)
        placement.joined_gates = true;
    return placements;
}

}  // namespace

Generated generate_layout(const Netlist& netlist) {
    Generated result;
    SearchBudget budget;

    auto euler = candidates(netlist, place);
    if (euler.empty()) {
        result.trouble = "no placement fits in " + std::to_string(hd::widest_cell_sites) + " sites";
        return result;
    }

    // A stack of split devices routes only when each device's fingers sit side by side, so the
    // folded placements go first. Elsewhere the Euler placements keep the drawings they have
    // always had, and the folded ones take what budget they leave.
    if (stacks_split_devices(netlist)) {
        if (!search(netlist, candidates(netlist, place_folded), folded_pad_plans, hd::search_budget, budget, result))
            search(netlist, euler, pad_plans, hd::search_budget, budget, result);
    } else if (!search(netlist, euler, pad_plans, euler_share, budget, result) && !budget.spent()) {
        // With a third of the budget left, wider folded placements come in early.
        auto folded = candidates(netlist, place_folded, folded_block);
        if (!search(netlist, with_joined_gates(folded), folded_pad_plans, hd::search_budget, budget, result))
            search(netlist, folded, folded_pad_plans, hd::search_budget, budget, result);
    }
    if (!result.routed && budget.spent())
        result.trouble = "the search budget of " + std::to_string(hd::search_budget) + " steps is spent";
    return result;
}

}  // namespace ibkeep
