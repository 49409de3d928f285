#include "router.hpp"

#include "access.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <numeric>
#include <optional>
#include <queue>
#include <random>
#include <set>
#include <sstream>
#include <tuple>

namespace ibkeep {

namespace {

constexpr int li = 0;
constexpr int met1 = 1;

bool near(const Rect& a, const Rect& b, Coord space) { return gap_x(a, b) < space && gap_y(a, b) < space; }

// Touching shapes of one net join only along a length of at least the width rule; a corner
// overlap would leave a neck.
bool joined(const Rect& a, const Rect& b, Coord width) {
    Coord gx = gap_x(a, b), gy = gap_y(a, b);
    if (gx > 0 || gy > 0 || (gx == 0 && gy == 0))
        return false;
    Coord shared = gx == 0 ? -gy : gy == 0 ? -gx : std::max(-gx, -gy);
    return shared >= width;
}

Coord width_of(Layer layer) { return layer == Layer::met1 ? hd::met1_width : hd::li_width; }

class Grid {
public:
    explicit Grid(const Layout& layout) : layout_(layout) {
        columns_ = static_cast<int>(layout.width / hd::grid_x) + 1;
        rows_ = static_cast<int>(hd::cell_height / hd::grid_y) + 1;
    }

    int columns() const { return columns_; }
    int rows() const { return rows_; }
    int index(int k, int j, int layer) const { return (layer * rows_ + j) * columns_ + k; }
    int size() const { return 2 * rows_ * columns_; }
    Coord x(int k) const { return k * hd::grid_x; }
    Coord y(int j) const { return j * hd::grid_y; }

    Rect node_rect(int k, int j, int layer) const {
        Coord cx = x(k), cy = y(j);
        if (layer == li)
            return {cx - hd::li_wire_half, cy - hd::li_wire_half, cx + hd::li_wire_half, cy + hd::li_wire_half};
        return {cx - hd::met1_end_extension, cy - hd::met1_wire_half, cx + hd::met1_end_extension, cy + hd::met1_wire_half};
    }

    Rect span(int k0, int j0, int k1, int j1, int layer) const {
        Rect a = node_rect(k0, j0, layer), b = node_rect(k1, j1, layer);
        return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
    }

    bool inside(const Rect& r, int layer) const {
        Coord margin = layer == li ? hd::li_side_margin : hd::met1_side_margin;
        if (r.x0 < margin || r.x1 > layout_.width - margin)
            return false;
        if (layer == met1)
            return r.y0 >= hd::rail_met1_half + hd::met1_space && r.y1 <= hd::cell_height - hd::rail_met1_half - hd::met1_space;
        return r.y0 >= -hd::rail_li_half && r.y1 <= hd::cell_height + hd::rail_li_half;
    }

private:
    const Layout& layout_;
    int columns_ = 0, rows_ = 0;
};

Layer layer_of(int layer) { return layer == li ? Layer::li : Layer::met1; }
Coord space_of(int layer) { return layer == li ? hd::li_space : hd::met1_space; }

// union-find over the routing shapes of one net
struct Groups {
    std::vector<int> parent;
    int find(int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); }
    void join(int a, int b) { parent[find(a)] = find(b); }
};

class Router {
public:
    Router(Layout& layout, const RouteCosts& costs, SearchBudget& budget, const std::vector<Rect>& kept_pads)
        : layout_(layout), grid_(layout), costs_(costs), budget_(budget), kept_pads_(kept_pads) {}

    // shapes of a net on li1, met1 and mcon, grouped by what touches
    std::vector<std::vector<int>> groups(const std::string& net) {
        std::vector<int> members;
        for (std::size_t i = 0; i < layout_.shapes.size(); ++i) {
            const auto& shape = layout_.shapes[i];
            if (shape.net == net && (shape.layer == Layer::li || shape.layer == Layer::met1 || shape.layer == Layer::mcon))
                members.push_back(static_cast<int>(i));
        }
        Groups g{std::vector<int>(members.size())};
        std::iota(g.parent.begin(), g.parent.end(), 0);
        for (std::size_t a = 0; a < members.size(); ++a)
            for (std::size_t b = a + 1; b < members.size(); ++b) {
                const auto& sa = layout_.shapes[members[a]];
                const auto& sb = layout_.shapes[members[b]];
                bool same = sa.layer == sb.layer && connects(sa.rect, sb.rect);
                bool via = (sa.layer == Layer::mcon || sb.layer == Layer::mcon) && sa.layer != sb.layer &&
                           overlaps(sa.rect, sb.rect);
                if (same || via)
                    g.join(static_cast<int>(a), static_cast<int>(b));
            }
        std::map<int, std::vector<int>> found;
        for (std::size_t a = 0; a < members.size(); ++a)
            found[g.find(static_cast<int>(a))].push_back(members[a]);
        std::vector<std::vector<int>> result;
        for (auto& [root, list] : found) {
            bool wiring = std::any_of(list.begin(), list.end(), [&](int i) {
                return layout_.shapes[i].layer == Layer::li || layout_.shapes[i].layer == Layer::met1;
            });
            if (wiring)
                result.push_back(list);
        }
        return result;
    }

    // For one net: -1 blocked, or the group a node touches (-2 free).
    void survey(const std::string& net, const std::vector<std::vector<int>>& net_groups) {
        budget_.take(grid_.size());
        status_.assign(grid_.size(), -2);
        landing_ok_.assign(grid_.size(), 1);
        edge_cache_.clear();
        std::map<int, int> group_of;
        for (std::size_t g = 0; g < net_groups.size(); ++g)
            for (int i : net_groups[g])
                group_of[i] = static_cast<int>(g);

        // Shapes within spacing of each column, in the order of the layout. A shape left out of a
        // column's list can neither block, join nor crowd a node there, so the survey finds what a
        // scan of every shape would.
        column_shapes_.assign(2 * grid_.columns(), {});
        for (std::size_t i = 0; i < layout_.shapes.size(); ++i)
            for (int layer : {li, met1}) {
                const auto& shape = layout_.shapes[i];
                if (shape.layer != layer_of(layer))
                    continue;
                Coord reach = space_of(layer) + hd::met1_end_extension + hd::grid_x;
                int first = std::max<Coord>(0, (shape.rect.x0 - reach) / hd::grid_x);
                int last = std::min<Coord>(grid_.columns() - 1, (shape.rect.x1 + reach) / hd::grid_x);
                for (int k = first; k <= last; ++k)
                    if (gap_x(grid_.node_rect(k, 0, layer), shape.rect) < space_of(layer))
                        column_shapes_[layer * grid_.columns() + k].push_back(static_cast<int>(i));
            }

        for (int layer : {li, met1})
            for (int j = 0; j < grid_.rows(); ++j)
                for (int k = 0; k < grid_.columns(); ++k) {
                    Rect r = grid_.node_rect(k, j, layer);
                    int& status = status_[grid_.index(k, j, layer)];
                    if (!grid_.inside(r, layer)) {
                        status = -1;
                        continue;
                    }
                    int touched = -2;
                    bool landing = true;
                    const auto& nearby = column_shapes_[layer * grid_.columns() + k];
                    for (std::size_t n = 0; n < nearby.size() && status != -1; ++n) {
                        int i = nearby[n];
                        const auto& shape = layout_.shapes[i];
                        if (shape.net != net) {
                            if (near(r, shape.rect, space_of(layer)))
                                status = -1;
                        } else if (joined(r, shape.rect, width_of(shape.layer))) {
                            auto found = group_of.find(i);
                            touched = found == group_of.end() ? -2 : found->second;
                        } else if (near(r, shape.rect, space_of(layer))) {
                            landing = false;
                        }
                    }
                    if (status != -1 && layer == met1)
                        for (const auto& pad : kept_pads_)
                            if (near(r, pad, hd::met1_space))
                                status = -1;
                    if (status != -1)
                        status = touched;
                    landing_ok_[grid_.index(k, j, layer)] = landing;
                }
        net_ = net;

        // an mcon keeps ct.2 from the net's own mcons
        mcon_ok_.assign(grid_.rows() * grid_.columns(), 1);
        Coord cut_reach = hd::mcon_space + hd::mcon_size;
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::mcon)
                for (int j = std::max<Coord>(0, (shape.rect.y0 - cut_reach) / hd::grid_y);
                     j <= std::min<Coord>(grid_.rows() - 1, (shape.rect.y1 + cut_reach) / hd::grid_y); ++j)
                    for (int k = std::max<Coord>(0, (shape.rect.x0 - cut_reach) / hd::grid_x);
                         k <= std::min<Coord>(grid_.columns() - 1, (shape.rect.x1 + cut_reach) / hd::grid_x); ++k) {
                        Rect cut{grid_.x(k) - hd::mcon_size / 2, grid_.y(j) - hd::mcon_size / 2,
                                 grid_.x(k) + hd::mcon_size / 2, grid_.y(j) + hd::mcon_size / 2};
                        if (near(cut, shape.rect, hd::mcon_space))
                            mcon_ok_[j * grid_.columns() + k] = 0;
                    }
    }

    bool edge_clear(int k0, int j0, int k1, int j1, int layer) {
        auto key = std::make_tuple(std::min(k0, k1), std::min(j0, j1), std::max(k0, k1), std::max(j0, j1), layer);
        auto found = edge_cache_.find(key);
        if (found != edge_cache_.end())
            return found->second;
        Rect r = grid_.span(k0, j0, k1, j1, layer);
        bool clear = grid_.inside(r, layer);

        // A shape of its own net may come close, because the path on either side usually fills the
        // gap; spacing_clean refuses the result where it does not. A corner overlap is a neck.
        // Every shape near the span lies within spacing of one of its two columns.
        for (int k : {std::min(k0, k1), std::max(k0, k1)})
            for (int i : column_shapes_[layer * grid_.columns() + k]) {
                if (!clear)
                    break;
                const auto& shape = layout_.shapes[i];
                if (!near(r, shape.rect, space_of(layer)))
                    continue;
                if (shape.net != net_ || (connects(r, shape.rect) && !joined(r, shape.rect, width_of(shape.layer))))
                    clear = false;
            }
        edge_cache_[key] = clear;
        return clear;
    }

    // A* from every node of the source group to any node of another group (or any target node).
    std::vector<int> search(const std::vector<char>& source, const std::vector<char>& target) {
        std::vector<int> cost(grid_.size(), 1 << 29), from(grid_.size(), -1);
        using Entry = std::tuple<int, int, int>;  // estimate, cost, node
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
        std::vector<std::pair<int, int>> goals;
        for (int n = 0; n < grid_.size(); ++n)
            if (target[n])
                goals.push_back({n % grid_.columns(), (n / grid_.columns()) % grid_.rows()});
        if (goals.empty())
            return {};
        auto estimate = [&](int n) {
            int k = n % grid_.columns(), j = (n / grid_.columns()) % grid_.rows();
            int best = 1 << 29;
            for (auto [gk, gj] : goals)
                best = std::min(best, (std::abs(gk - k) + std::abs(gj - j)) * costs_.li_step);
            return best;
        };
        for (int n = 0; n < grid_.size(); ++n)
            if (source[n]) {
                cost[n] = 0;
                open.push({estimate(n), 0, n});
            }
        while (!open.empty()) {
            if (!budget_.take(1))
                return {};
            auto [guess, spent, n] = open.top();
            open.pop();
            if (spent > cost[n])
                continue;
            if (target[n]) {
                std::vector<int> path;
                for (int m = n; m != -1; m = from[m])
                    path.push_back(m);
                std::reverse(path.begin(), path.end());
                return path;
            }
            int layer = n / (grid_.rows() * grid_.columns());
            int k = n % grid_.columns(), j = (n / grid_.columns()) % grid_.rows();
            auto relax = [&](int m, int step) {
                if (status_[m] == -1)
                    return;
                if (!penalty_.empty())
                    step += penalty_[m];
                if (spent + step >= cost[m])
                    return;
                cost[m] = spent + step;
                from[m] = n;
                open.push({cost[m] + estimate(m), cost[m], m});
            };
            static const int dk[] = {1, -1, 0, 0}, dj[] = {0, 0, 1, -1};
            for (int d = 0; d < 4; ++d) {
                int nk = k + dk[d], nj = j + dj[d];
                if (nk < 0 || nj < 0 || nk >= grid_.columns() || nj >= grid_.rows())
                    continue;
                int m = grid_.index(nk, nj, layer);
                if (status_[m] == -1 || !edge_clear(k, j, nk, nj, layer))
                    continue;
                relax(m, layer == li ? costs_.li_step : costs_.met1_step);
            }
            int other = grid_.index(k, j, 1 - layer);
            if (status_[other] != -1 && mcon_ok_[j * grid_.columns() + k] && landing_ok_[n] && landing_ok_[other])
                relax(other, costs_.mcon);
        }
        return {};
    }

    void commit(const std::vector<int>& path) {
        used_.insert(used_.end(), path.begin(), path.end());
        auto decode = [&](int n) {
            int layer = n / (grid_.rows() * grid_.columns());
            return std::make_tuple(n % grid_.columns(), (n / grid_.columns()) % grid_.rows(), layer);
        };
        for (std::size_t i = 0; i < path.size(); ++i) {
            auto [k, j, layer] = decode(path[i]);
            if (i + 1 < path.size()) {
                auto [k1, j1, layer1] = decode(path[i + 1]);
                if (layer1 == layer) {
                    layout_.shapes.push_back({layer_of(layer), grid_.span(k, j, k1, j1, layer), net_, false});
                } else {
                    Rect cut{grid_.x(k) - hd::mcon_size / 2, grid_.y(j) - hd::mcon_size / 2, grid_.x(k) + hd::mcon_size / 2,
                             grid_.y(j) + hd::mcon_size / 2};
                    layout_.shapes.push_back({Layer::mcon, cut, net_, false});
                    layout_.shapes.push_back({Layer::li, grid_.node_rect(k, j, li), net_, false});
                }
            }
            if (path.size() == 1)
                layout_.shapes.push_back({layer_of(layer), grid_.node_rect(k, j, layer), net_, false});
        }
    }

    // Connects every group of the net; false when some group can't be reached.
    bool route_net(const std::string& net) {
        for (int pass = 0; pass < 64; ++pass) {
            auto net_groups = groups(net);
            if (net_groups.size() <= 1)
                return true;
            survey(net, net_groups);
            std::vector<char> source(grid_.size(), 0), target(grid_.size(), 0);
            for (int n = 0; n < grid_.size(); ++n) {
                if (status_[n] == 0)
                    source[n] = 1;
                else if (status_[n] >= 1)
                    target[n] = 1;
            }
            auto path = search(source, target);
            if (path.empty()) {
                return false;
            }
            commit(path);
        }
        return false;
    }

    // An li1 stub from the pin to the nearest free track point where an access pad fits and
    // that is not taken yet; the point reached, or none.
    std::optional<AccessPoint> access_stub(const std::string& pin, const std::vector<AccessPoint>& taken, const std::vector<Coord>& rows,
                                           const std::vector<AccessPoint>& others) {
        auto net_groups = groups(pin);
        if (net_groups.empty())
            return std::nullopt;
        survey(pin, net_groups);
        std::vector<char> source(grid_.size(), 0), target(grid_.size(), 0);
        for (int j = 0; j < grid_.rows(); ++j)
            for (int k = 0; k < grid_.columns(); ++k) {
                status_[grid_.index(k, j, met1)] = -1;
                int n = grid_.index(k, j, li);
                AccessPoint point{grid_.x(k), grid_.y(j)};
                if (status_[n] >= 0)
                    source[n] = 1;
                else if (status_[n] == -2 && k % 2 == 1 && j % 2 == 1 && std::find(rows.begin(), rows.end(), point.y) != rows.end() &&
                         pad_fits(layout_, point.x, point.y) &&
                         std::find(taken.begin(), taken.end(), point) == taken.end() &&
                         std::none_of(others.begin(), others.end(), [&](const AccessPoint& other) {
                             return pads_conflict(layout_, point, other);
                         }))
                    target[n] = 1;
            }

        // a long stub would wall off other nets, so the point must be near
        auto path = search(source, target);
        if (path.empty() || static_cast<int>(path.size()) - 1 > hd::access_stub_steps)
            return std::nullopt;
        commit(path);
        int last = path.back();
        return AccessPoint{grid_.x(last % grid_.columns()), grid_.y((last / grid_.columns()) % grid_.rows())};
    }

    // A pin must cover an hd li1 track point; route a stub to the nearest free one when it doesn't.
    bool label_pin(const std::string& net, const std::string& direction) {
        auto covering = [&]() -> std::optional<Rect> {
            for (Coord ty = hd::track_y_offset; ty < hd::cell_height; ty += hd::track_y_pitch)
                for (Coord tx = hd::track_x_offset; tx < layout_.width; tx += hd::track_x_pitch) {
                    Rect square{tx - hd::li_wire_half, ty - hd::li_wire_half, tx + hd::li_wire_half, ty + hd::li_wire_half};
                    for (const auto& shape : layout_.shapes)
                        if (shape.layer == Layer::li && shape.net == net && square.x0 >= shape.rect.x0 &&
                            square.x1 <= shape.rect.x1 && square.y0 >= shape.rect.y0 && square.y1 <= shape.rect.y1)
                            return square;
                }
            return std::nullopt;
        };
        auto square = covering();
        if (!square) {
            auto net_groups = groups(net);
            survey(net, net_groups);
            std::vector<char> source(grid_.size(), 0), target(grid_.size(), 0);
            for (int j = 0; j < grid_.rows(); ++j)
                for (int k = 0; k < grid_.columns(); ++k) {
                    int n = grid_.index(k, j, li);
                    if (status_[n] >= 0)
                        source[n] = 1;
                    else if (status_[n] == -2 && k % 2 == 1 && j % 2 == 1)
                        target[n] = 1;
                }
            auto path = search(source, target);
            if (path.empty())
                return false;
            commit(path);
            int last = path.back();
            int k = last % grid_.columns(), j = (last / grid_.columns()) % grid_.rows();
            layout_.shapes.push_back({Layer::li, grid_.node_rect(k, j, li), net, false});
            square = covering();
            if (!square)
                return false;
        }
        layout_.labels.push_back({net, Layer::li, *square, "signal", direction});
        return true;
    }

    // Negotiated congestion: other nets' wires are no hard obstacle while routing, only a cost
    // that grows each round where they crowd a node, until no two nets come too close.
    std::vector<int> used_;                  // nodes of the net being routed
    std::vector<int> penalty_;               // extra cost of entering each node

private:
    Layout& layout_;
    Grid grid_;
    RouteCosts costs_;
    SearchBudget& budget_;
    const std::vector<Rect>& kept_pads_;  // met1 pads of pin access that no wire may crowd
    std::string net_;
    std::vector<int> status_;
    std::vector<char> mcon_ok_;
    std::vector<char> landing_ok_;  // an mcon may land here without a notch against its own net
    std::map<std::tuple<int, int, int, int, int>, bool> edge_cache_;
    std::vector<std::vector<int>> column_shapes_;  // by layer and column, from the last survey
};

Coord spread(const Layout& layout, const std::string& net) {
    Coord x0 = 1 << 30, x1 = -(1 << 30), y0 = 1 << 30, y1 = -(1 << 30);
    for (const auto& shape : layout.shapes)
        if (shape.net == net && shape.layer == Layer::li) {
            x0 = std::min(x0, shape.rect.x0), x1 = std::max(x1, shape.rect.x1);
            y0 = std::min(y0, shape.rect.y0), y1 = std::max(y1, shape.rect.y1);
        }
    return (x1 - x0) + (y1 - y0);
}

// Two access points for each of the pins before any net is routed, on the bare drawing: track
// points that the pin's li1 covers, then li1 stubs to the nearest free ones, first on the middle
// rows and then on any. Their pads stay clear of met1 in every round. A pin that finds too few is
// named in short_pin.
struct AccessPlan {
    std::vector<AccessPoint> points;
    std::vector<Rect> pads;
    std::string short_pin;
};

AccessPlan plan_access(Layout& layout, const std::vector<std::string>& pins, const RouteCosts& costs, SearchBudget& budget) {
    AccessPlan plan;
    const std::size_t least = hd::least_access_points;
    // every track row, the highest first
    std::vector<Coord> all_rows;
    for (Coord y = hd::track_y_offset; y < hd::cell_height; y += hd::track_y_pitch)
        all_rows.insert(all_rows.begin(), y);
    const std::vector<Coord> band(hd::access_rows.begin(), hd::access_rows.end());

    for (const auto& pin : pins) {
        std::vector<AccessPoint> taken;
        std::vector<Rect> pads;

        // points on the band, then anywhere: first those the pin covers, then li1 stubs
        for (const std::vector<Coord>* rows : std::array<const std::vector<Coord>*, 2>{&band, &all_rows}) {
            for (Coord y : *rows)
                for (Coord x = hd::track_x_offset; x < layout.width && taken.size() < least; x += hd::track_x_pitch) {
                    AccessPoint point{x, y};
                    if (std::find(taken.begin(), taken.end(), point) != taken.end() || !li_covers(layout, pin, x, y) ||
                        std::any_of(plan.points.begin(), plan.points.end(),
                                    [&](const AccessPoint& other) { return pads_conflict(layout, point, other); }))
                        continue;
                    if (auto pad = fitting_pad(layout, x, y)) {
                        taken.push_back(point);
                        pads.push_back(*pad);
                    }
                }
            while (taken.size() < least) {
                Router router(layout, costs, budget, plan.pads);
                auto point = router.access_stub(pin, taken, *rows, plan.points);
                if (budget.spent())
                    return plan;
                if (!point)
                    break;
                taken.push_back(*point);
                pads.push_back(*fitting_pad(layout, point->x, point->y));
            }
            if (taken.size() >= least)
                break;
        }
        if (taken.size() < least) {
            plan.short_pin = pin;
            return plan;
        }
        plan.points.insert(plan.points.end(), taken.begin(), taken.end());
        plan.pads.insert(plan.pads.end(), pads.begin(), pads.end());
    }
    return plan;
}

// pins that the finished cell offers too few access points
std::vector<std::string> short_of_access(const Layout& layout) {
    std::vector<std::string> pins;
    for (const auto& shortfall : access_shortfalls(layout))
        pins.push_back(shortfall.first);
    return pins;
}

}  // namespace

// Two shapes on one routing layer that neither touch nor keep the spacing rule, whatever their nets.
bool spacing_clean(const Layout& layout) {
    for (std::size_t a = 0; a < layout.shapes.size(); ++a)
        for (std::size_t b = a + 1; b < layout.shapes.size(); ++b) {
            const auto& sa = layout.shapes[a];
            const auto& sb = layout.shapes[b];
            if (sa.layer != sb.layer)
                continue;
            Coord space = sa.layer == Layer::li ? hd::li_space
                        : sa.layer == Layer::met1 ? hd::met1_space
                        : sa.layer == Layer::mcon ? hd::mcon_space : 0;
            if (!space)
                continue;
            bool touching = sa.layer == Layer::mcon ? overlaps(sa.rect, sb.rect) || (sa.rect.x0 == sb.rect.x0 && sa.rect.y0 == sb.rect.y0)
                                                    : joined(sa.rect, sb.rect, width_of(sa.layer));
            if (sa.layer != Layer::mcon && !touching && connects(sa.rect, sb.rect)) {
                // a neck is fine only where a third shape of the net covers the joint
                Rect joint{std::max(sa.rect.x0, sb.rect.x0), std::max(sa.rect.y0, sb.rect.y0), std::min(sa.rect.x1, sb.rect.x1),
                           std::min(sa.rect.y1, sb.rect.y1)};
                Coord w = width_of(sa.layer);
                bool covered = std::any_of(layout.shapes.begin(), layout.shapes.end(), [&](const Shape& c) {
                    return &c != &sa && &c != &sb && c.layer == sa.layer && c.net == sa.net && joined(c.rect, sa.rect, w) &&
                           joined(c.rect, sb.rect, w) && c.rect.x0 <= joint.x0 && c.rect.x1 >= joint.x1 &&
                           c.rect.y0 <= joint.y0 && c.rect.y1 >= joint.y1;
                });
                if (!covered)
                    return false;
                continue;
            }
            if (!touching && near(sa.rect, sb.rect, space) && sa.net == sb.net && sa.layer != Layer::mcon) {
                // a gap between two shapes of one net is fine where a third covers it
                const Rect &p = sa.rect, &q = sb.rect;
                Rect gap{std::min(p.x1, q.x1), std::min(p.y1, q.y1), std::max(p.x0, q.x0), std::max(p.y0, q.y0)};
                if (gap_x(p, q) < 0)
                    gap.x0 = std::max(p.x0, q.x0), gap.x1 = std::min(p.x1, q.x1);
                if (gap_y(p, q) < 0)
                    gap.y0 = std::max(p.y0, q.y0), gap.y1 = std::min(p.y1, q.y1);
                bool covered = std::any_of(layout.shapes.begin(), layout.shapes.end(), [&](const Shape& c) {
                    return c.layer == sa.layer && c.net == sa.net && c.rect.x0 <= gap.x0 && c.rect.x1 >= gap.x1 &&
                           c.rect.y0 <= gap.y0 && c.rect.y1 >= gap.y1;
                });
                if (covered)
                    continue;
            }
            if (!touching && near(sa.rect, sb.rect, space))
                return false;
        }
    return true;
}

// Nodes of other nets on the same layer that would break spacing with a node of this one.
bool crowds(int layer, int dk, int dj) {
    dk = std::abs(dk), dj = std::abs(dj);
    return layer == li ? (dk <= 1 && dj <= 1) : (dk <= 1 && dj <= 2);
}

RouteResult route(Layout& layout, int max_rounds) {
    SearchBudget budget;
    return route(layout, max_rounds, budget);
}

// Routing of every net of one drawing with the given access pads kept clear, and pin labels.
// A pin that ends with too few access points is named in short_pins, and the result is not routed.
class NetRouting {
public:
    NetRouting(Layout& layout, int max_rounds, SearchBudget& budget, const RouteCosts& costs, const AccessPlan& access,
               std::vector<std::string>& short_pins)
        : layout_(layout), max_rounds_(max_rounds), budget_(budget), costs_(costs), access_(access), short_pins_(short_pins),
          drawn_(layout.shapes) {
        std::set<std::string> seen;
        for (const auto& shape : layout.shapes)
            if (shape.layer == Layer::li && shape.net != "VGND" && shape.net != "VPWR" && seen.insert(shape.net).second)
                nets_.push_back(shape.net);

        // X first to keep its wiring short, then the shortest nets
        std::stable_sort(nets_.begin(), nets_.end(), [&](const std::string& a, const std::string& b) {
            if ((a == "X") != (b == "X"))
                return a == "X";
            return spread(layout, a) < spread(layout, b);
        });
    }

    RouteResult run() {
        if (auto walled = walled_off())
            return *walled;
        if (auto result = rip_up_rounds())
            return *result;
        return negotiated_rounds();
    }

private:
    RouteResult spent(int round) {
        layout_.shapes = drawn_;
        return {false, round, {"(search budget spent)"}};
    }

    // a net that the drawing alone walls off fails every round, so we stop before the first
    std::optional<RouteResult> walled_off() {
        for (const auto& net : nets_) {
            layout_.shapes = drawn_;
            Router router(layout_, costs_, budget_, access_.pads);
            bool alone = router.route_net(net);
            layout_.shapes = drawn_;
            if (budget_.spent())
                return RouteResult{false, 0, {"(search budget spent)"}};
            if (!alone)
                return RouteResult{false, 0, {net}};
        }
        return std::nullopt;
    }

    // Labels every pin and checks access; the pins that failed.
    std::vector<std::string> label_pins(Router& router, int round, std::optional<RouteResult>& stop) {
        std::vector<std::string> failed;
        for (const auto& pin : layout_.pins) {
            if (!router.label_pin(pin, pin == "Z" ? "output" : "input"))
                failed.push_back(pin);
            if (budget_.spent()) {
                stop = spent(round);
                return failed;
            }
        }
        return failed;
    }

    // First, plain rip-up and retry: nets in turn, each blocked by the wires already down, in a
    // new order each round. Negotiation below takes over where no order works.
    std::optional<RouteResult> rip_up_rounds() {
        std::mt19937 shuffle(1);
        std::vector<std::string> order = nets_;
        for (int round = 1; round <= max_rounds_ / 2; ++round) {
            layout_.shapes = drawn_;
            layout_.labels.clear();
            Router router(layout_, costs_, budget_, access_.pads);
            std::vector<std::string> failed;
            for (const auto& net : order)
                if (!router.route_net(net)) {
                    failed.push_back(net);
                    break;
                }
            if (budget_.spent())
                return spent(round);
            if (failed.empty() && spacing_clean(layout_)) {
                std::optional<RouteResult> stop;
                failed = label_pins(router, round, stop);
                if (stop)
                    return stop;
                if (failed.empty()) {
                    short_pins_ = short_of_access(layout_);
                    if (!short_pins_.empty())
                        return RouteResult{false, round, short_pins_};
                    RouteResult result;
                    result.routed = true;
                    result.rounds = round;
                    return result;
                }
            }

            // the net that failed goes first next time
            std::vector<std::string> rest;
            for (const auto& net : order)
                if (std::find(failed.begin(), failed.end(), net) == failed.end())
                    rest.push_back(net);
            std::shuffle(rest.begin(), rest.end(), shuffle);
            order = failed;
            order.insert(order.end(), rest.begin(), rest.end());
        }
        layout_.shapes = drawn_;
        return std::nullopt;
    }

    // crowding by the other nets' present wires
    std::vector<int> crowding(const Grid& grid, const std::map<std::string, std::vector<int>>& routed_nodes) const {
        std::vector<int> crowd(grid.size(), 0);
        for (const auto& [other, list] : routed_nodes)
            for (int n : std::set<int>(list.begin(), list.end())) {
                auto [k, j, layer] = decode(grid, n);
                int reach = layer == li ? 1 : 2;
                for (int dj = -reach; dj <= reach; ++dj)
                    for (int dk = -1; dk <= 1; ++dk) {
                        int nk = k + dk, nj = j + dj;
                        if (nk >= 0 && nj >= 0 && nk < grid.columns() && nj < grid.rows() && crowds(layer, dk, dj))
                            ++crowd[grid.index(nk, nj, layer)];
                    }
            }
        return crowd;
    }

    // nodes where two nets come too close
    std::vector<int> clashes(const Grid& grid, const std::vector<std::set<std::string>>& owners) const {
        std::vector<int> clash;
        for (int n = 0; n < grid.size(); ++n) {
            if (owners[n].empty())
                continue;
            auto [k, j, layer] = decode(grid, n);
            for (int dj = -2; dj <= 2; ++dj)
                for (int dk = -1; dk <= 1; ++dk) {
                    int nk = k + dk, nj = j + dj;
                    if (nk < 0 || nj < 0 || nk >= grid.columns() || nj >= grid.rows() || !crowds(layer, dk, dj))
                        continue;
                    int m = grid.index(nk, nj, layer);
                    for (const auto& a : owners[n])
                        for (const auto& b : owners[m])
                            if (a != b)
                                clash.push_back(n);
                }
        }
        return clash;
    }

    static std::tuple<int, int, int> decode(const Grid& grid, int n) {
        int layer = n / (grid.rows() * grid.columns());
        return std::make_tuple(n % grid.columns(), (n / grid.columns()) % grid.rows(), layer);
    }

    // The last rounds negotiate: other nets' wires are a cost that rises where they crowd a node.
    RouteResult negotiated_rounds() {
        Grid grid(layout_);
        int nodes = grid.size();
        std::vector<int> history(nodes, 0);
        std::map<std::string, std::vector<int>> routed_nodes;
        std::map<std::string, std::vector<Shape>> routed_shapes;
        RouteResult result;
        int pressure = 2;

        for (int round = max_rounds_ / 2 + 1; round <= max_rounds_; ++round) {
            result.rounds = round;
            std::vector<std::string> failed;
            for (const auto& net : nets_) {
                routed_nodes.erase(net);
                routed_shapes.erase(net);
                std::vector<int> crowd = crowding(grid, routed_nodes);

                layout_.shapes = drawn_;
                Router router(layout_, costs_, budget_, access_.pads);
                router.penalty_.assign(nodes, 0);
                for (int n = 0; n < nodes; ++n)
                    router.penalty_[n] =
                        static_cast<int>(std::min<long>((history[n] + static_cast<long>(pressure) * crowd[n]) * costs_.li_step, 1 << 20));
                std::size_t before = layout_.shapes.size();
                bool ok = router.route_net(net);
                routed_nodes[net] = router.used_;
                routed_shapes[net].assign(layout_.shapes.begin() + static_cast<long>(before), layout_.shapes.end());
                if (budget_.spent())
                    return spent(round);

                // Here the other nets are only a cost, so a net that finds no path is walled off by the
                // drawing itself and no later round can route it.
                if (!ok) {
                    layout_.shapes = drawn_;
                    return {false, round, {net}};
                }
            }

            std::vector<std::set<std::string>> owners(nodes);
            for (const auto& [net, list] : routed_nodes)
                for (int n : list)
                    owners[n].insert(net);
            std::vector<int> clash = clashes(grid, owners);

            layout_.shapes = drawn_;
            for (const auto& net : nets_)
                for (const auto& shape : routed_shapes[net])
                    layout_.shapes.push_back(shape);
            if (failed.empty() && clash.empty()) {
                if (!spacing_clean(layout_)) {
                    result.unroutable = {"(spacing within a net)"};
                    pressure += 2;
                    continue;
                }
                layout_.labels.clear();
                Router router(layout_, costs_, budget_, access_.pads);
                std::optional<RouteResult> stop;
                failed = label_pins(router, round, stop);
                if (stop)
                    return *stop;
                if (failed.empty()) {
                    short_pins_ = short_of_access(layout_);
                    failed = short_pins_;
                }
                if (failed.empty()) {
                    result.routed = true;
                    result.unroutable.clear();
                    return result;
                }
                result.unroutable = failed;
                return result;
            }
            std::set<std::string> crowded;
            for (int n : clash) {
                ++history[n];
                for (const auto& net : owners[n])
                    crowded.insert(net);
            }
            result.unroutable = failed;
            for (const auto& net : crowded)
                if (std::find(result.unroutable.begin(), result.unroutable.end(), net) == result.unroutable.end())
                    result.unroutable.push_back(net);
            pressure = std::min(pressure * 2, 1 << 16);
        }
        return result;
    }

    Layout& layout_;
    int max_rounds_;
    SearchBudget& budget_;
    const RouteCosts& costs_;
    const AccessPlan& access_;
    std::vector<std::string>& short_pins_;
    const std::vector<Shape> drawn_;
    std::vector<std::string> nets_;
};

RouteResult route_nets(Layout& layout, int max_rounds, SearchBudget& budget, const RouteCosts& costs,
                       const AccessPlan& access, std::vector<std::string>& short_pins) {
    return NetRouting(layout, max_rounds, budget, costs, access, short_pins).run();
}

RouteResult route(Layout& layout, int max_rounds, SearchBudget& budget, const RouteCosts& costs) {
    // The PDN's inputs get their access points before anything is routed, and CLK and Z take
    // theirs from the wiring. A pin that ends short of access points gets its points chosen on the
    // bare cell too, and the cell is routed again.
    const std::vector<Shape> bare = layout.shapes;
    std::vector<std::string> kept;
    for (const auto& pin : layout.pins)
        if (pin != "CLK" && pin != "Z")
            kept.push_back(pin);
    RouteResult result;
    for (int pass = 0; pass <= hd::access_passes; ++pass) {
        layout.shapes = bare;
        AccessPlan access = plan_access(layout, kept, costs, budget);
        if (budget.spent())
            return {false, result.rounds, {"(search budget spent)"}};
        if (!access.short_pin.empty())
            return {false, result.rounds, {access.short_pin + " (pin access)"}};

        std::vector<std::string> short_pins;
        result = route_nets(layout, max_rounds, budget, costs, access, short_pins);
        if (result.routed || short_pins.empty() || budget.spent())
            return result;
        bool added = false;
        for (const auto& pin : short_pins)
            if (std::find(kept.begin(), kept.end(), pin) == kept.end()) {
                kept.push_back(pin);
                added = true;
            }
        if (!added)
            break;
    }
    for (auto& pin : result.unroutable)
        pin += " (pin access)";
    return result;
}

}  // namespace ibkeep
