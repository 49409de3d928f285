#include "generate.hpp"

#include <stdexcept>

#include "placement.hpp"

namespace ibkeep {

namespace {

constexpr int placements_tried = 16;
constexpr int widest_spread = 2;
constexpr int pad_plans[] = {1, 2, 0};

}  // namespace

Generated generate_layout(const Netlist& netlist) {
    Generated result;

    // narrow placements first, then ones with wider gaps between strips
    auto placements = place(netlist, placements_tried);
    for (int spread = 1; spread <= widest_spread; ++spread) {
        auto wider = place(netlist, placements_tried, spread);
        placements.insert(placements.end(), wider.begin(), wider.end());
    }
    if (placements.empty()) {
        result.trouble = "no placement keeps every column to one gate net";
        return result;
    }

    for (const auto& placement : placements)
        for (int plan : pad_plans) {
            ++result.attempts;
            Layout layout;
            try {
                layout = draw_devices(netlist, placement, plan);
            } catch (const std::runtime_error& error) {
                result.trouble = error.what();
                continue;
            }
            auto routed = route(layout, router_rounds);
            if (routed.routed) {
                layout.psdm = psdm_stripes(layout);
                result.routed = true;
                result.layout = layout;
                result.rounds = routed.rounds;
                result.unroutable.clear();
                return result;
            }
            result.unroutable = routed.unroutable;
        }
    return result;
}

}  // namespace ibkeep
