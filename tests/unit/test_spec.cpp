#include "check.hpp"
#include "or2_spec.hpp"
#include "netlist.hpp"
#include "spec.hpp"

using namespace ibkeep;

namespace {

const Expression& term(const Expression& e, std::size_t i) { return *e.terms.at(i); }

}  // namespace

TEST(nested_groups_keep_their_structure) {
    std::vector<std::string> pins;
    auto e = parse_expression("(A & (B | C)) | D", pins);
    CHECK(e->kind == Expression::Kind::parallel);
    CHECK(e->terms.size() == 2);
    CHECK(term(*e, 0).kind == Expression::Kind::series);
    CHECK(term(term(*e, 0), 1).kind == Expression::Kind::parallel);
    CHECK(term(term(term(*e, 0), 1), 1).pin == "C");
    CHECK(term(*e, 1).pin == "D");
    CHECK((pins == std::vector<std::string>{"A", "B", "C", "D"}));
    CHECK(expression_text(*e) == "(A & (B | C)) | D");
}

TEST(a_group_of_the_same_kind_is_one_stack) {
    std::vector<std::string> pins;
    auto e = parse_expression("A & (B & C)", pins);
    CHECK(e->kind == Expression::Kind::series);
    CHECK(e->terms.size() == 3);
}

TEST(bad_expressions_are_refused_with_a_column) {
    for (const char* text : {"(A | B", "A | B)", "A | A", "A & ()", "", "A | | B", "A $ B"}) {
        std::vector<std::string> pins;
        bool refused = false;
        try {
            parse_expression(text, pins);
        } catch (const std::invalid_argument& error) {
            refused = std::string(error.what()).find("column") != std::string::npos;
        }
        CHECK(refused);
    }
}

TEST(lengths_are_read_exactly_on_the_grid) {
    CHECK(parse_um("0.42") == 420);
    CHECK(parse_um("0.425") == 425);
    CHECK(parse_um("1") == 1000);
    CHECK(parse_um("0.4200") == 420);
    CHECK_THROWS(parse_um("0.423"));
    CHECK_THROWS(parse_um("0.4225"));
    CHECK_THROWS(parse_um("-0.42"));
    CHECK_THROWS(parse_um("0.42u"));
    CHECK_THROWS(parse_um("."));
}

TEST(a_084_um_foot_splits_into_two_fingers_and_keeps_its_width_in_the_cdl) {
    CHECK((split_fingers(Device::nfet_01v8, 840, 150) == std::vector<Coord>{420, 420}));
    Spec spec = parse_spec(or2_spec, "unit.spec");
    Netlist netlist = build_netlist(spec);
    std::string cdl = write_cdl(netlist, "unit test");
    CHECK(cdl.find("XMN_FOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15") != std::string::npos);
}

TEST(fingers_split_only_into_legal_widths) {
    CHECK((split_fingers(Device::nfet_01v8, 650, 150) == std::vector<Coord>{650}));
    CHECK(split_fingers(Device::nfet_01v8, 655, 150).empty());  // two fingers under 0.42 um
    CHECK(split_fingers(Device::nfet_01v8, 700, 150).empty());
    CHECK(split_fingers(Device::nfet_01v8, 415, 150).empty());
    CHECK((split_fingers(Device::nfet_01v8, 1300, 150) == std::vector<Coord>{650, 650}));
    CHECK((split_fingers(Device::nfet_01v8, 1305, 150) == std::vector<Coord>{435, 435, 435}));
    CHECK((split_fingers(Device::pfet_01v8_hvt, 1000, 150) == std::vector<Coord>{1000}));
    CHECK((split_fingers(Device::pfet_01v8_hvt, 1005, 150) == std::vector<Coord>{505, 500}));
}

TEST(the_reader_names_file_and_line) {
    std::string text = or2_spec;
    text.replace(text.find("size pdn 0.42"), 13, "size pdn 0.415");
    bool named = false;
    try {
        parse_spec(text, "unit.spec");
    } catch (const SpecError& error) {
        named = error.file == "unit.spec" && error.line == 4 && error.reason.find("least W") != std::string::npos;
    }
    CHECK(named);
}

TEST(the_modified_keeper_adds_its_clocked_nfet) {
    std::string text = or2_spec;
    text.replace(text.find("keeper conventional"), 19, "keeper modified");
    text.replace(text.find("size keeper 0.42"), 16, "size keeper 0.42 0.42/0.15");
    Netlist netlist = build_netlist(parse_spec(text, "unit.spec"));
    int keepers = 0;
    for (const auto& t : netlist.transistors)
        if (t.role == "keeper") {
            ++keepers;
            if (t.device == Device::nfet_01v8)
                CHECK(t.gate == "CLK" && t.drain == "X" && t.source == "K");
            else
                CHECK(t.gate == "Z" && t.drain == "K" && t.source == "VPWR");
        }
    CHECK(keepers == 2);
}

UNIT_MAIN()
