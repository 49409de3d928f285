#include <algorithm>

#include "check.hpp"
#include "checker.hpp"
#include "masks.hpp"

using namespace ibkeep;

namespace {

Raster frame() { return Raster(-1000, -1000, 6000, 4000); }

bool has(const std::vector<Violation>& found, const std::string& rule) {
    return std::any_of(found.begin(), found.end(), [&](const Violation& v) { return v.rule == rule; });
}

std::vector<Violation> rules(const Raster& region) { return width_and_space(region, 380, "width", 380, "space"); }

Layout bare(Coord width) {
    Layout layout;
    layout.cell = "bare";
    layout.width = width;
    return layout;
}

}  // namespace

TEST(space_just_under_the_rule_is_found_and_just_over_is_not) {
    Raster close = frame(), apart = frame();
    close.paint({0, 0, 1000, 1000});
    close.paint({1375, 0, 2000, 1000});
    apart.paint({0, 0, 1000, 1000});
    apart.paint({1380, 0, 2000, 1000});
    CHECK(has(rules(close), "space"));
    CHECK(rules(apart).empty());

    // the same across y, with the shapes given the other way round
    Raster above = frame();
    above.paint({0, 1375, 1000, 2000});
    above.paint({0, 0, 1000, 1000});
    CHECK(has(rules(above), "space"));
}

TEST(corners_are_measured_euclidean) {
    // 0.26 um in x and y is 0.368 um corner to corner, 0.27 um is 0.382 um
    Raster near = frame(), far = frame();
    near.paint({0, 0, 1000, 1000});
    near.paint({1260, 1260, 2000, 2000});
    far.paint({0, 0, 1000, 1000});
    far.paint({1270, 1270, 2000, 2000});
    CHECK(has(rules(near), "space"));
    CHECK(rules(far).empty());
}

TEST(width_just_under_the_rule_is_found_and_a_touching_corner_is_a_neck) {
    Raster thin = frame(), wide = frame(), neck = frame();
    thin.paint({0, 0, 375, 1000});
    wide.paint({0, 0, 380, 1000});
    CHECK(has(rules(thin), "width"));
    CHECK(rules(wide).empty());

    // two squares overlapping by 0.1 um at a corner leave a neck 0.1 um wide
    neck.paint({0, 0, 1000, 1000});
    neck.paint({900, 900, 1900, 1900});
    CHECK(has(rules(neck), "width"));
}

TEST(grow_and_shrink_close_gaps_up_to_twice_the_amount) {
    Raster merged = frame(), apart = frame();
    merged.paint({0, 0, 1000, 1000});
    merged.paint({1370, 0, 2000, 1000});
    apart.paint({0, 0, 1000, 1000});
    apart.paint({1375, 0, 2000, 1000});
    for (Raster* r : {&merged, &apart}) {
        r->grow(185);
        r->shrink(185);
    }
    CHECK(merged.rectangles().size() == 1);
    CHECK(apart.rectangles().size() == 2);
    CHECK(apart.rectangles()[0].x1 == 1000 && apart.rectangles()[1].x0 == 1375);
}

// A deep notch beside wide pfet diffusion: the merged notch of the first writer took its depth
// across the diffusion, and Magic's own PSDM around the pfet left a 0.175 um slot.
TEST(a_notch_never_rises_over_the_psdm_of_the_pfet_beside_it) {
    Layout layout = bare(16 * hd::site_width);
    layout.shapes.push_back({Layer::pdiff, {3200, 2065, 5200, 2485}, "X", true});
    layout.shapes.push_back({Layer::polycont, {2610, 1730, 2780, 1900}, "", false});   // under no pfet
    layout.shapes.push_back({Layer::polycont, {3070, 1550, 3240, 1720}, "", false});   // 0.29 um right of it
    layout.psdm = psdm_hints(layout);
    layout.npc = npc_hints(layout);
    CHECK(implant_violations(layout).empty());

    // one level, the deepest, across the pfet and 0.175 um past Magic's PSDM around it
    layout.psdm = {{0, hd::psdm_bottom, 2500, hd::psdm_top},
                   {2500, 1900 + hd::polycont_psdm_space, 5500, hd::psdm_top},
                   {5500, hd::psdm_bottom, layout.width, hd::psdm_top}};
    CHECK(has(implant_violations(layout), "psdm.1"));
}

TEST(a_finger_of_psdm_between_two_notches_is_lifted) {
    Layout layout = bare(10 * hd::site_width);
    Coord y = hd::psdm_bottom;
    layout.shapes.push_back({Layer::polycont, {1065, y, 1235, y + 170}, "", false});
    layout.shapes.push_back({Layer::polycont, {1525, y + 100, 1695, y + 270}, "", false});  // 0.29 um away
    layout.shapes.push_back({Layer::polycont, {3365, y - 400, 3535, y - 230}, "", false});  // far below: no notch
    auto hints = psdm_hints(layout);
    layout.psdm = hints;
    layout.npc = npc_hints(layout);
    CHECK(implant_violations(layout).empty());
    for (const auto& hint : hints)
        CHECK(hint.width() >= hd::psdm_width);
    CHECK(std::count_if(hints.begin(), hints.end(), [&](const Rect& r) { return r.y0 > y; }) == 2);
}

TEST(a_poly_contact_inside_psdm_breaks_licon_9) {
    Layout layout = bare(10 * hd::site_width);
    layout.shapes.push_back({Layer::polycont, {1065, 1500, 1235, 1670}, "", false});
    layout.psdm = {{0, hd::psdm_bottom, layout.width, hd::psdm_top}};
    CHECK(has(implant_violations(layout), "licon.9"));
    layout.psdm = psdm_hints(layout);
    CHECK(!has(implant_violations(layout), "licon.9"));
}

// Gate contacts of neighbouring columns at staggered heights, as the AND4 with a 0.42/0.21
// keeper had them: Magic's NPC squares kept corners 0.21 um apart.
TEST(staggered_gate_contacts_get_one_npc_outline) {
    Layout layout = bare(12 * hd::site_width);
    layout.shapes.push_back({Layer::polycont, {1525, 1190, 1695, 1360}, "", false});
    layout.shapes.push_back({Layer::polycont, {1985, 1670, 2155, 1840}, "", false});
    layout.shapes.push_back({Layer::polycont, {2435, 1020, 2605, 1190}, "", false});
    layout.shapes.push_back({Layer::polycont, {2915, 1660, 3085, 1830}, "", false});
    layout.psdm = psdm_hints(layout);
    CHECK(has(implant_violations(layout), "npc.2"));
    layout.npc = npc_hints(layout);
    CHECK(implant_violations(layout).empty());
}

TEST(npc_that_reaches_a_diffusion_contact_or_a_gate_is_found) {
    Layout layout = bare(12 * hd::site_width);
    layout.shapes.push_back({Layer::polycont, {1525, 1190, 1695, 1360}, "", false});
    layout.shapes.push_back({Layer::ndiffc, {1525, 600, 1695, 770}, "", false});
    layout.shapes.push_back({Layer::nfet, {2700, 1000, 2850, 1300}, "A", true});
    layout.psdm = psdm_hints(layout);
    CHECK(implant_violations(layout).empty());

    layout.npc = {{1425, 855, 1795, 1460}};  // down to 0.085 um from the contact
    CHECK(has(implant_violations(layout), "licon.4"));
    layout.npc = {{1425, 1090, 2615, 1460}};  // sideways to 0.085 um from the gate
    CHECK(has(implant_violations(layout), "npc.4"));
    layout.npc = {{1425, 1090, 2610, 1460}};  // 0.09 um from the gate
    CHECK(!has(implant_violations(layout), "npc.4"));
}

TEST(the_check_reports_implant_rules) {
    Layout layout = bare(12 * hd::site_width);
    layout.shapes.push_back({Layer::polycont, {1525, 1190, 1695, 1360}, "", false});
    layout.shapes.push_back({Layer::polycont, {1985, 1670, 2155, 1840}, "", false});
    layout.psdm = psdm_hints(layout);
    auto findings = check_layout(layout);
    CHECK(std::any_of(findings.begin(), findings.end(), [](const Finding& f) { return f.kind == "npc.2"; }));
}

UNIT_MAIN()
