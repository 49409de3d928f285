#include <cctype>
#include <set>

#include "check.hpp"
#include "or2_spec.hpp"
#include "netlist.hpp"
#include "spec.hpp"

using namespace ibkeep;

namespace {

const Expression& term(const Expression& e, std::size_t i) { return *e.terms.at(i); }

// the reason of a refused expression, or empty when it is accepted
std::string expression_fault(const std::string& text) {
    std::vector<std::string> pins;
    try {
        parse_expression(text, pins);
    } catch (const std::invalid_argument& error) {
        return error.what();
    }
    return "";
}

std::string spec_fault(const std::string& text, int* line = nullptr) {
    try {
        parse_spec(text, "unit.spec");
    } catch (const SpecError& error) {
        if (line)
            *line = error.line;
        return error.reason;
    }
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    return text.replace(text.find(from), from.size(), to);
}

std::string nested(int depth) { return std::string(depth, '(') + "A" + std::string(depth, ')'); }

std::string or_of(int inputs) {
    std::string text = "A0";
    for (int i = 1; i < inputs; ++i)
        text += " | A" + std::to_string(i);
    return text;
}

std::string upper(std::string text) {
    for (auto& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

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
    CHECK(cdl.find("XMN_FOOT FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15") != std::string::npos);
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
                CHECK(t.gate == "CLK" && t.drain == "X" && t.source == "KEEP");
            else
                CHECK(t.gate == "Z" && t.drain == "KEEP" && t.source == "VPWR");
        }
    CHECK(keepers == 2);
}

TEST(nesting_is_refused_past_the_limit) {
    CHECK(expression_fault(nested(hd::deepest_nesting)).empty());
    CHECK(contains(expression_fault(nested(hd::deepest_nesting + 1)), "nested deeper than 16 at column 17"));

    // deep enough to overflow the stack if the parser went down before checking
    CHECK(contains(expression_fault(nested(40000)), "nested deeper"));
}

TEST(inputs_are_refused_past_the_limit) {
    std::vector<std::string> pins;
    CHECK(parse_expression(or_of(hd::most_inputs), pins));
    CHECK(pins.size() == 16);
    CHECK(contains(expression_fault(or_of(hd::most_inputs + 1)), "more than 16 inputs"));
    CHECK(contains(expression_fault(or_of(64)), "more than 16 inputs"));
}

TEST(columns_count_from_the_start_of_the_line) {
    std::vector<std::string> pins;
    bool counted = false;
    try {
        parse_expression("function A0 | A1)", pins, 8);
    } catch (const std::invalid_argument& error) {
        counted = contains(error.what(), "at column 17");
    }
    CHECK(counted);

    int line = 0;
    CHECK(contains(spec_fault(replaced(or2_spec, "function A0 | A1", "function\tA0 | $"), &line), "at column 15"));
    CHECK(line == 2);
}

TEST(the_name_rule) {
    std::string longest(hd::longest_name, 'a');
    CHECK(name_fault("A0").empty());
    CHECK(name_fault("S").empty());
    CHECK(name_fault("CLK_N").empty());
    CHECK(name_fault("SER").empty());
    CHECK(name_fault("KEEPERS").empty());
    CHECK(name_fault("PDN1").empty());
    CHECK(name_fault(longest).empty());
    CHECK(contains(name_fault(longest + "a"), "longer than 40"));
    CHECK(contains(name_fault("_"), "letter"));
    CHECK(contains(name_fault("_A"), "letter"));
    CHECK(contains(name_fault("0A"), "letter"));
    CHECK(contains(name_fault(""), "letter"));
    CHECK(contains(name_fault("A-B"), "only letters"));
    for (const char* name : {"VPWR", "vgnd", "Vpb", "VNB", "VDD", "VSS", "GND", "clk", "SLEEP", "z", "X", "FOOT",
                             "keep", "Stack", "SER1", "ser12", "SER0", "KEEPER", "pdn", "Precharge", "INVERTER"})
        CHECK(reserved_name(name) && contains(name_fault(name), "named like"));
    for (const char* name : {"F", "K", "S", "N1", "SER", "SERA", "SER1A", "XA", "Z0", "CLKB", "SLEEP_B"})
        CHECK(!reserved_name(name));
}

TEST(pins_are_checked_with_the_name_rule) {
    for (const char* text : {"A0 | _", "A0 | _A", "A0 | 1A", "A0 | FOOT", "A0 | ser1", "A0 | a0"})
        CHECK(contains(expression_fault(text), "at column 6"));
    CHECK(expression_fault("S | S0 | S1 | D1 | C1 | CLK_N | SLEEP_B | F | K | N1").empty());
}

TEST(cells_are_checked_with_the_name_rule) {
    int line = 0;
    CHECK(contains(spec_fault(replaced(or2_spec, "cell dom_or2_unit", "cell VPWR"), &line), "named like"));
    CHECK(line == 1);
    CHECK(contains(spec_fault(replaced(or2_spec, "cell dom_or2_unit", "cell _or2")), "letter"));
    CHECK(contains(spec_fault(replaced(or2_spec, "cell dom_or2_unit", "cell " + std::string(41, 'a'))), "longer"));
    CHECK(spec_fault(replaced(or2_spec, "cell dom_or2_unit", "cell " + std::string(40, 'a'))).empty());

    // a cell named like its own pin, refused on the second of the two lines
    CHECK(contains(spec_fault(replaced(or2_spec, "cell dom_or2_unit", "cell a1"), &line), "pin A1"));
    CHECK(line == 2);
    std::string function_first = replaced(replaced(or2_spec, "cell dom_or2_unit\n", ""), "size pdn", "cell A0\nsize pdn");
    CHECK(contains(spec_fault(function_first, &line), "pin A0"));
    CHECK(line == 3);
    CHECK(spec_fault(replaced(or2_spec, "cell dom_or2_unit", "cell A2")).empty());
}

TEST(inner_nodes_never_meet_a_pin) {
    const char* keepers[] = {"keeper conventional\nsize keeper 0.42", "keeper modified\nsize keeper 0.42 0.42",
                             "keeper stacked\nsize keeper 0.42 0.42", "keeper sleep\nsize keeper 0.42\nsize sleep 0.42"};
    for (const char* keeper : keepers) {
        std::string text = replaced(or2_spec, "function A0 | A1", "function (S & K & S0) | (F & N1) | SER");
        text = replaced(text, "keeper conventional", "");
        text = replaced(text, "size keeper 0.42", keeper);
        Netlist netlist = build_netlist(parse_spec(text, "unit.spec"));
        std::set<std::string> pins;
        for (const auto& pin : netlist.inputs)
            pins.insert(upper(pin));
        std::set<std::string> inner;
        for (const auto& t : netlist.transistors)
            for (const auto& net : {t.drain, t.source})
                if (!pins.count(upper(net)) && net != "VPWR" && net != "VGND")
                    inner.insert(net);
        for (const auto& net : inner)
            CHECK(reserved_name(net));
        CHECK(inner.count("SER1") && inner.count("SER2") && inner.count("SER3") && inner.count("FOOT"));

        // each pin is the gate of exactly one PDN device and of nothing else
        for (const char* pin : {"S", "K", "S0", "F", "N1", "SER"}) {
            int gates = 0;
            for (const auto& t : netlist.transistors) {
                CHECK(t.drain != pin && t.source != pin);
                gates += t.gate == pin;
            }
            CHECK(gates == 1);
        }
    }
}

TEST(finger_count_matches_the_split) {
    for (Device device : {Device::nfet_01v8, Device::pfet_01v8_hvt})
        for (Coord length : {150, 200, 650, 4000})
            for (Coord width = 0; width <= 5000; width += hd::manufacturing_grid)
                CHECK(finger_count(device, width, length) ==
                      static_cast<Coord>(split_fingers(device, width, length).size()));

    // the widest size a spec can hold is counted without a list
    CHECK(finger_count(Device::nfet_01v8, 9999995, 150) == 15385);
}

TEST(a_cell_wider_than_the_widest_cell_is_refused) {
    // or2: the pfet row is precharge, keeper and inverter, one site each at 0.42 and 1.00 um
    int line = 0;
    CHECK(spec_fault(replaced(or2_spec, "size precharge 0.42", "size precharge 36")).empty());
    CHECK(contains(spec_fault(replaced(or2_spec, "size precharge 0.42", "size precharge 36.005"), &line),
                   "pfet row needs at least 41 sites"));
    CHECK(line == 6);

    // the nfet row: two PDN devices, the inverter nfet and 35 foot fingers of 0.65 um
    CHECK(spec_fault(replaced(or2_spec, "size foot 0.84", "size foot 22.75")).empty());
    CHECK(contains(spec_fault(replaced(or2_spec, "size foot 0.84", "size foot 22.755"), &line),
                   "nfet row needs at least 41 sites"));
    CHECK(line == 5);

    // a long keeper takes wider columns: 10 sites at L = 4 um
    CHECK(contains(spec_fault(replaced(or2_spec, "size keeper 0.42", "size keeper 4/4")), "pfet row needs at least 44"));
    CHECK(spec_fault(replaced(or2_spec, "size keeper 0.42", "size keeper 3/4")).empty());

    // the line that adds the most sites is named, the first of them on a tie
    CHECK(contains(spec_fault(replaced(or2_spec, "size pdn 0.42", "size pdn 9999.995"), &line),
                   "nfet row needs at least 30775 sites"));
    CHECK(line == 4);
    std::string tie = replaced(replaced(or2_spec, "size pdn 0.42", "size pdn 6.5"), "size foot 0.84", "size foot 13");
    CHECK(contains(spec_fault(tie, &line), "nfet row needs at least 43 sites"));
    CHECK(line == 4);
}

TEST(line_ends_of_every_kind) {
    std::string text = or2_spec;
    for (const char* end : {"\r\n", "\r"}) {
        std::string converted;
        for (char c : text)
            converted += c == '\n' ? std::string(end) : std::string(1, c);
        CHECK(spec_fault(converted).empty());
        int line = 0;
        CHECK(contains(spec_fault(replaced(converted, "size pdn 0.42", "size pdn 0.415"), &line), "least W"));
        CHECK(line == 4);
    }
    CHECK((split_lines("a\rb\r\nc\n\nd") == std::vector<std::string>{"a", "b", "c", "", "d"}));
    CHECK((split_lines("a\n\r") == std::vector<std::string>{"a", ""}));
    CHECK(split_lines("").empty());
}

UNIT_MAIN()
