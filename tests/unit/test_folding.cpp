#include <map>
#include <string>

#include "check.hpp"
#include "checker.hpp"
#include "generate.hpp"
#include "layout.hpp"
#include "placement.hpp"
#include "spec.hpp"

using namespace ibkeep;

namespace {

std::string spec(const std::string& function, const std::string& keeper, const std::string& pdn, const std::string& foot,
                 const std::string& precharge, const std::string& inverter) {
    std::string keeper_sizes = keeper == "modified" ? "0.42/0.15 0.42/0.15" : "0.42/0.15";
    return "cell dom_unit\nfunction " + function + "\nkeeper " + keeper + "\nsize pdn " + pdn + "\nsize foot " + foot +
           "\nsize precharge " + precharge + "\nsize keeper " + keeper_sizes + "\nsize inverter " + inverter + "\n";
}

const std::string or8 = "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7";

Netlist netlist_of(const std::string& text) { return build_netlist(parse_spec(text, "unit.spec")); }

// drawn, within the budget, and clean in the check
void expect_clean(const std::string& text) {
    Generated generated = generate_layout(netlist_of(text));
    CHECK(generated.routed);
    CHECK(generated.search_steps <= hd::search_budget);
    CHECK(check_layout(generated.layout).empty());
}

}  // namespace

// The foot may still be broken at an inner VGND contact, which costs no wire.
TEST(folded_placements_keep_the_fingers_of_each_input_side_by_side) {
    Netlist netlist = netlist_of(spec("(A1 & A2) | B1", "modified", "1.30", "1.30", "0.42", "1.00 0.42"));
    auto placements = place_folded(netlist, 8);
    CHECK(!placements.empty());
    for (const auto& placement : placements) {
        std::map<int, std::vector<std::size_t>> columns;
        for (std::size_t s = 0; s < placement.slots.size(); ++s) {
            const auto& finger = placement.slots[s].nfet;
            if (finger && netlist.transistors[finger->transistor].role == "pdn")
                columns[finger->transistor].push_back(s);
        }
        for (const auto& [transistor, list] : columns)
            for (std::size_t i = 1; i < list.size(); ++i)
                CHECK(list[i] == list[i - 1] + 1);
    }
}

TEST(a_joined_gate_contact_serves_two_columns) {
    Netlist netlist = netlist_of(spec("A & B & C & D", "modified", "0.84", "0.84", "0.42", "1.00 0.42"));
    auto placements = place_folded(netlist, 1);
    CHECK(placements.size() == 1);
    Placement placement = placements.front();
    auto contacts = [&](const Placement& drawn) {
        int count = 0;
        for (const auto& shape : draw_devices(netlist, drawn, 1).shapes)
            count += shape.layer == Layer::polycont;
        return count;
    };
    int apart = contacts(placement);
    placement.joined_gates = true;
    int joined = contacts(placement);

    // each of the four inputs has two fingers side by side
    CHECK(apart - joined >= 4);
}

TEST(a_stack_of_split_devices_with_the_modified_keeper_draws) {
    expect_clean(spec("A & B & C & D", "modified", "0.84", "0.84", "0.42", "1.00 0.42"));
}

TEST(a_conventional_or8_with_split_pdn_fingers_draws) {
    expect_clean(spec(or8, "conventional", "0.84", "1.30", "0.42", "1.00 0.42"));
}

TEST(a_split_inverter_in_an_eight_input_cell_draws) {
    expect_clean(spec(or8, "modified", "0.65", "1.30", "0.42", "2.00 0.42"));
}

TEST(a_step_under_0_08_um_between_pdn_and_foot_draws) {
    expect_clean(spec(or8, "modified", "0.60", "0.65", "0.42", "1.00 0.42"));
}

UNIT_MAIN()
