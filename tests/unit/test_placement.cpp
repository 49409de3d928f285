#include <algorithm>
#include <map>
#include <set>

#include "check.hpp"
#include "layout.hpp"
#include "placement.hpp"
#include "spec.hpp"

using namespace ibkeep;

namespace {

std::vector<Finger> edges(const std::vector<std::pair<std::string, std::string>>& list) {
    std::vector<Finger> fingers;
    for (const auto& [a, b] : list) {
        Finger finger;
        finger.left = a;
        finger.right = b;
        finger.gate = "G" + std::to_string(fingers.size());
        fingers.push_back(finger);
    }
    return fingers;
}

// every edge once, and each trail walks from net to net along its fingers
bool valid(const std::vector<Finger>& fingers, const std::vector<Trail>& trails) {
    std::multiset<int> used;
    for (const auto& trail : trails) {
        if (trail.nets.size() != trail.fingers.size() + 1)
            return false;
        for (std::size_t i = 0; i < trail.fingers.size(); ++i) {
            const auto& f = fingers[trail.fingers[i]];
            bool forward = f.left == trail.nets[i] && f.right == trail.nets[i + 1];
            bool backward = f.right == trail.nets[i] && f.left == trail.nets[i + 1];
            if (!forward && !backward)
                return false;
            used.insert(trail.fingers[i]);
        }
    }
    if (used.size() != fingers.size())
        return false;
    for (std::size_t f = 0; f < fingers.size(); ++f)
        if (used.count(static_cast<int>(f)) != 1)
            return false;
    return true;
}

std::vector<int> all(std::size_t n, bool reversed) {
    std::vector<int> members(n);
    for (std::size_t i = 0; i < n; ++i)
        members[i] = static_cast<int>(reversed ? n - 1 - i : i);
    return members;
}

// fewest trails, whatever order the edges come in
void expect_trails(const std::vector<std::pair<std::string, std::string>>& list, std::size_t count) {
    auto fingers = edges(list);
    for (bool reversed : {false, true})
        for (unsigned seed : {0u, 1u, 7u}) {
            auto trails = euler_trails(fingers, all(fingers.size(), reversed), seed);
            CHECK(valid(fingers, trails));
            CHECK(trails.size() == count);
        }
}

const char* keeper_spec = R"(cell dom_or2_long
function A0 | A1
keeper conventional
size pdn 0.42
size foot 0.84
size precharge 0.42
size keeper 0.42/0.21
size inverter 1.00 0.42
)";

}  // namespace

TEST(a_path_is_one_trail) { expect_trails({{"a", "b"}, {"b", "c"}, {"c", "d"}}, 1); }

TEST(a_circuit_is_one_trail) { expect_trails({{"a", "b"}, {"b", "c"}, {"c", "a"}}, 1); }

TEST(a_star_of_four_needs_two_trails) { expect_trails({{"c", "1"}, {"c", "2"}, {"c", "3"}, {"c", "4"}}, 2); }

TEST(parallel_devices_share_both_ends) {
    // eight PDN devices from X to F and a foot of two fingers: X and F are even, so one trail
    expect_trails({{"X", "F"}, {"X", "F"}, {"X", "F"}, {"X", "F"}, {"X", "F"}, {"X", "F"}, {"X", "F"}, {"X", "F"},
                   {"F", "VGND"}, {"F", "VGND"}},
                  1);
}

TEST(separate_components_are_separate_trails) { expect_trails({{"a", "b"}, {"c", "d"}, {"d", "e"}}, 2); }

TEST(column_sites_follow_the_contacted_pitch) {
    CHECK(column_sites(150) == 1);
    CHECK(column_sites(190) == 1);
    CHECK(column_sites(195) == 2);
    CHECK(column_sites(210) == 2);
    CHECK(column_sites(650) == 2);
    CHECK(column_sites(655) == 3);
}

TEST(a_keeper_at_l_021_takes_a_two_site_column) {
    Netlist netlist = build_netlist(parse_spec(keeper_spec, "unit.spec"));
    auto placements = place(netlist, 4);
    CHECK(!placements.empty());
    for (const auto& placement : placements) {
        int long_columns = 0;
        for (const auto& slot : placement.slots) {
            const auto& finger = slot.pfet;
            if (finger && finger->length == 210) {
                ++long_columns;
                CHECK(slot.right - slot.left == 2 * hd::site_width);
            }
            if (slot.nfet && slot.nfet->length == 150 && !(slot.pfet && slot.pfet->length != 150))
                CHECK(slot.right - slot.left == hd::site_width || slot.right - slot.left > hd::site_width);
        }
        CHECK(long_columns == 1);
        CHECK(placement.width % hd::site_width == 0);

        // the long gate sits in the middle of its two sites
        Layout layout = draw_devices(netlist, placement, 1);
        bool found = false;
        for (const auto& shape : layout.shapes)
            if (shape.layer == Layer::pfet && shape.rect.width() == 210)
                for (const auto& slot : placement.slots)
                    if (slot.pfet && slot.pfet->length == 210)
                        found = found || (shape.rect.x0 + shape.rect.x1) / 2 == slot.left + hd::site_width;
        CHECK(found);
    }
}

TEST(the_foot_is_drawn_as_two_fingers) {
    Netlist netlist = build_netlist(parse_spec(keeper_spec, "unit.spec"));
    auto placements = place(netlist, 1);
    CHECK(placements.size() == 1);
    int foot = 0;
    for (const auto& slot : placements.front().slots)
        if (slot.nfet && slot.nfet->gate == "CLK") {
            ++foot;
            CHECK(slot.nfet->width == 420);
        }
    CHECK(foot == 2);
}

TEST(the_narrowest_placement_ranks_first_in_either_order) {
    Placement narrow, wide;
    narrow.width = 14 * hd::site_width;
    wide.width = 15 * hd::site_width;
    narrow.wire_length = 90;
    wide.wire_length = 40;
    CHECK(better_placement(narrow, wide));
    CHECK(!better_placement(wide, narrow));

    // a crossing costs half a site, so it loses to a placement one site wider by less than that
    Placement crossed = narrow;
    crossed.crossings = 3;
    CHECK(better_placement(wide, crossed));
    CHECK(!better_placement(crossed, wide));

    // at one width, the shorter wiring wins, then the most shared columns
    Placement short_wires = wide, long_wires = wide;
    short_wires.wire_length = 30;
    CHECK(better_placement(short_wires, long_wires));
    CHECK(!better_placement(long_wires, short_wires));
    Placement more_shared = wide, fewer_shared = wide;
    more_shared.shared = 3;
    fewer_shared.shared = 1;
    CHECK(better_placement(more_shared, fewer_shared));
    CHECK(!better_placement(fewer_shared, more_shared));
}

UNIT_MAIN()
