#include <algorithm>

#include "check.hpp"
#include "or2_spec.hpp"
#include "checker.hpp"
#include "generate.hpp"
#include "router.hpp"
#include "spec.hpp"

using namespace ibkeep;

namespace {

Rect square(int k, int j) {
    Coord x = k * hd::grid_x, y = j * hd::grid_y;
    return {x - hd::li_wire_half, y - hd::li_wire_half, x + hd::li_wire_half, y + hd::li_wire_half};
}

Layout bare(Coord width) {
    Layout layout;
    layout.cell = "bare";
    layout.width = width;
    return layout;
}

Rect bounds(const Layout& layout, const std::string& net, Layer layer) {
    Rect box{1 << 30, 1 << 30, -(1 << 30), -(1 << 30)};
    for (const auto& shape : layout.shapes)
        if (shape.net == net && shape.layer == layer) {
            box.x0 = std::min(box.x0, shape.rect.x0), box.y0 = std::min(box.y0, shape.rect.y0);
            box.x1 = std::max(box.x1, shape.rect.x1), box.y1 = std::max(box.y1, shape.rect.y1);
        }
    return box;
}

int count(const Layout& layout, const std::string& net, Layer layer) {
    return static_cast<int>(std::count_if(layout.shapes.begin(), layout.shapes.end(),
                                          [&](const Shape& s) { return s.net == net && s.layer == layer; }));
}

Layout routed_or2() {
    Generated generated = generate_layout(build_netlist(parse_spec(or2_spec, "unit.spec")));
    CHECK(generated.routed);
    return generated.layout;
}

}  // namespace

TEST(two_pads_in_a_row_join_by_the_shortest_li1_wire) {
    Layout layout = bare(10 * hd::site_width);
    layout.shapes.push_back({Layer::li, square(2, 8), "N", true});
    layout.shapes.push_back({Layer::li, square(8, 8), "N", true});
    auto result = route(layout, router_rounds);
    CHECK(result.routed);
    // six grid steps, on the pads' row or on one that touches both pads
    Rect box = bounds(layout, "N", Layer::li);
    CHECK(box.x0 == square(2, 8).x0 && box.x1 == square(8, 8).x1);
    CHECK(box.y1 - box.y0 <= 2 * hd::grid_y + 2 * hd::li_wire_half);
    CHECK(count(layout, "N", Layer::li) == 2 + 6);
    CHECK(count(layout, "N", Layer::met1) == 0);
    CHECK(count(layout, "N", Layer::mcon) == 0);
}

TEST(a_wall_on_li1_is_crossed_on_met1) {
    Layout layout = bare(10 * hd::site_width);
    layout.shapes.push_back({Layer::li, square(2, 8), "N", true});
    layout.shapes.push_back({Layer::li, square(10, 8), "N", true});
    layout.shapes.push_back({Layer::li, {square(6, 0).x0, -hd::rail_li_half, square(6, 0).x1, hd::cell_height + hd::rail_li_half}, "W", true});
    auto result = route(layout, router_rounds);
    CHECK(result.routed);
    CHECK(count(layout, "N", Layer::mcon) == 2);
}

TEST(a_net_walled_off_on_both_layers_is_refused_by_name) {
    Layout layout = bare(10 * hd::site_width);
    layout.shapes.push_back({Layer::li, square(2, 8), "N", true});
    layout.shapes.push_back({Layer::li, square(10, 8), "N", true});
    Rect wall{square(6, 0).x0, -hd::rail_li_half, square(6, 0).x1, hd::cell_height + hd::rail_li_half};
    layout.shapes.push_back({Layer::li, wall, "W", true});
    layout.shapes.push_back({Layer::met1, wall, "W", true});
    auto result = route(layout, router_rounds);
    CHECK(!result.routed);
    CHECK(std::find(result.unroutable.begin(), result.unroutable.end(), "N") != result.unroutable.end());
    CHECK(result.rounds <= router_rounds);
}

TEST(a_routed_cell_checks_clean) {
    Layout layout = routed_or2();
    auto findings = check_layout(layout);
    for (const auto& finding : findings)
        std::cerr << "  " << finding.kind << ": " << finding.text << "\n";
    CHECK(findings.empty());
}

TEST(the_search_stops_at_its_budget) {
    auto pads = [] {
        Layout layout = bare(10 * hd::site_width);
        layout.shapes.push_back({Layer::li, square(2, 8), "N", true});
        layout.shapes.push_back({Layer::li, square(8, 8), "N", true});
        return layout;
    };

    // the steps one routing takes, then exactly that many, then one fewer
    Layout first = pads();
    SearchBudget plenty;
    CHECK(route(first, router_rounds, plenty).routed);
    long needed = plenty.used;
    CHECK(needed > 0);

    Layout enough = pads();
    SearchBudget exact;
    exact.left = needed;
    CHECK(route(enough, router_rounds, exact).routed);
    CHECK(!exact.spent());

    Layout short_of = pads();
    SearchBudget one_less;
    one_less.left = needed - 1;
    auto result = route(short_of, router_rounds, one_less);
    CHECK(!result.routed);
    CHECK(one_less.spent());
    CHECK(result.unroutable.size() == 1 && result.unroutable.front() == "(search budget spent)");
}

TEST(the_check_finds_a_planted_open) {
    Layout layout = routed_or2();
    auto before = layout.shapes.size();
    layout.shapes.erase(std::remove_if(layout.shapes.begin(), layout.shapes.end(),
                                       [](const Shape& s) { return s.net == "FOOT" && !s.anchor && s.layer != Layer::ndiff; }),
                        layout.shapes.end());
    CHECK(layout.shapes.size() < before);
    auto findings = check_layout(layout);
    bool open = std::any_of(findings.begin(), findings.end(), [](const Finding& f) {
        return f.kind == "open" && f.text.rfind("FOOT ", 0) == 0;
    });
    CHECK(open);
}

TEST(the_check_finds_a_planted_short) {
    Layout layout = routed_or2();
    Rect a = bounds(layout, "A0", Layer::li), b = bounds(layout, "A1", Layer::li);
    layout.shapes.push_back({Layer::li, {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)}, "", false});
    auto findings = check_layout(layout);
    bool shorted = std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "short"; });
    CHECK(shorted);
}

TEST(the_check_finds_a_shape_off_the_grid) {
    Layout layout = routed_or2();
    for (auto& shape : layout.shapes)
        if (shape.layer == Layer::met1 && !shape.anchor) {
            shape.rect.x0 += 2;
            break;
        }
    auto findings = check_layout(layout);
    CHECK(std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "off-grid"; }));
}

TEST(the_check_finds_a_pin_off_the_tracks_and_a_width_off_the_sites) {
    Layout layout = routed_or2();
    for (auto& label : layout.labels)
        if (label.net == "A0") {
            label.rect.x0 += hd::grid_x / 2, label.rect.x1 += hd::grid_x / 2;
            label.rect.x0 -= label.rect.x0 % hd::manufacturing_grid;
            label.rect.x1 -= label.rect.x1 % hd::manufacturing_grid;
        }
    layout.width += hd::site_width / 2;
    auto findings = check_layout(layout);
    CHECK(std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "pin"; }));
    CHECK(std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "width"; }));
}

TEST(poly_contacts_keep_licon9_from_the_psdm_written) {
    Layout layout = routed_or2();
    CHECK(!layout.psdm.empty());
    CHECK(check_layout(layout).empty());

    // the full stripe without its notches, as the writer drew it before
    layout.psdm = {{0, hd::psdm_bottom, layout.width, hd::psdm_top}};
    auto findings = check_layout(layout);
    CHECK(std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "licon.9"; }));

    layout.psdm.clear();
    findings = check_layout(layout);
    CHECK(std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "psdm"; }));
}

UNIT_MAIN()
