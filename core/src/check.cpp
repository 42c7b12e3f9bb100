// Geometry guarantee: the core checks the rectangles it is about to emit against its own rule table and refuses a
// cell that breaks one, naming the kit's rule and the place. The checks are widths and necks, cut sizes, contact
// and via enclosures, poly contact cuts, implant and well enclosures, Metal areas and the spacings that the router
// keeps. Rectangles are bucketed by x, so each one is compared only with its neighbours, and every search has a
// count limit.
#include <algorithm>
#include <functional>
#include <cmath>
#include <cstdio>
#include <cstdint>
#include <cstring>
#include <map>
#include <numeric>
#include <string>
#include <tuple>
#include <vector>

#include "bosk/bosk.h"
#include "geometry.hpp"
#include "rules.hpp"
#include "symbolic.hpp"

namespace bosk {

std::vector<bosk_shape> emit(const Cell &cell);

namespace {

using namespace rules;

constexpr long shape_limit = 1000000;
// Squared gaps between rectangles inside 1 m stay below the int64 range
constexpr int64_t coordinate_limit = 1000000000;
constexpr int64_t bucket_limit = 4096;
constexpr long entry_limit = 20000000;
constexpr long work_limit = 20000000;
constexpr size_t piece_limit = 4096;
constexpr size_t finding_limit = 1000;

enum Plane { activ, gatpoly, cont, metal1, via1, metal2, psd, nwell, planes };

int plane_of(int layer) {
    switch (layer) {
    case BOSK_LAYER_ACTIV: return activ;
    case BOSK_LAYER_GATPOLY: return gatpoly;
    case BOSK_LAYER_CONT: return cont;
    case BOSK_LAYER_METAL1: return metal1;
    case BOSK_LAYER_VIA1: return via1;
    case BOSK_LAYER_METAL2: return metal2;
    case BOSK_LAYER_PSD: return psd;
    case BOSK_LAYER_NWELL: return nwell;
    default: return -1;
    }
}

const char *const plane_name[planes] = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell"};

struct Item {
    Rect rect;
    int net;
};

bool contains(const Rect &outer, const Rect &inner) {
    return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

Rect grown(const Rect &r, int64_t dx, int64_t dy) { return {r.x0 - dx, r.y0 - dy, r.x1 + dx, r.y1 + dy}; }

std::string um(double nm) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.3f", nm / 1000.0);
    return buf;
}

std::string um_gap(int64_t squared) { return um(std::sqrt(static_cast<double>(squared))); }

// The piece of p outside c, as up to four rectangles
void subtract(const Rect &p, const Rect &c, std::vector<Rect> &out) {
    if (!overlaps(p, c)) {
        out.push_back(p);
        return;
    }
    if (p.x0 < c.x0) out.push_back({p.x0, p.y0, c.x0, p.y1});
    if (c.x1 < p.x1) out.push_back({c.x1, p.y0, p.x1, p.y1});
    int64_t x0 = std::max(p.x0, c.x0), x1 = std::min(p.x1, c.x1);
    if (p.y0 < c.y0) out.push_back({x0, p.y0, x1, c.y0});
    if (c.y1 < p.y1) out.push_back({x0, c.y1, x1, p.y1});
}

class Findings {
public:
    void add(const std::string &rule, const std::string &what, double x, double y) {
        if (list.size() >= finding_limit) return;
        list.push_back(rule + " " + what + " at (" + um(x) + ", " + um(y) + ") um");
    }
    bool full() const { return list.size() >= finding_limit; }
    std::vector<std::string> list;
};

// The shapes of the checked layers, with an index of x buckets per layer
class Geometry {
public:
    Geometry(const bosk_shape *shapes, long count) {
        if (!shapes) throw Error(BOSK_ERR_ARGUMENT, "shape list is null");
        if (count < 0) throw Error(BOSK_ERR_ARGUMENT, "shape count " + std::to_string(count) + " is negative");
        if (count == 0) throw Error(BOSK_ERR_ARGUMENT, "shape list is empty, so there is nothing to check");
        if (count > shape_limit)
            throw Error(BOSK_ERR_ARGUMENT, "shape count " + std::to_string(count) + " is above " + std::to_string(shape_limit));

        // read and validate
        std::map<std::string, int> nets;
        int64_t lo = 0, hi = 0;
        bool any = false;
        for (long i = 0; i < count; ++i) {
            const bosk_shape &s = shapes[i];
            std::string where = "shape " + std::to_string(i);
            if (s.layer < BOSK_LAYER_ACTIV || s.layer > BOSK_LAYER_BOUNDARY)
                throw Error(BOSK_ERR_ARGUMENT, where + " has unknown layer " + std::to_string(s.layer));
            if (s.x1 < s.x0 || s.y1 < s.y0)
                throw Error(BOSK_ERR_ARGUMENT, where + " is inverted: (" + std::to_string(s.x0) + ", " + std::to_string(s.y0) +
                                                   ") to (" + std::to_string(s.x1) + ", " + std::to_string(s.y1) + ") nm");
            for (int64_t v : {s.x0, s.y0, s.x1, s.y1})
                if (v < -coordinate_limit || v > coordinate_limit)
                    throw Error(BOSK_ERR_ARGUMENT, where + " has a coordinate beyond " + std::to_string(coordinate_limit) + " nm");
            if (s.layer == BOSK_LAYER_BOUNDARY) boundaries.push_back({s.x0, s.y0, s.x1, s.y1});
            std::string net(s.net, strnlen(s.net, sizeof s.net));
            if (s.layer == BOSK_LAYER_METAL1_PIN) pins.push_back({{s.x0, s.y0, s.x1, s.y1}, net});
            int plane = plane_of(s.layer);
            if (plane < 0) continue;
            auto it = nets.emplace(net, static_cast<int>(names.size()));
            if (it.second) names.push_back(net);
            items[plane].push_back({{s.x0, s.y0, s.x1, s.y1}, it.first->second});
            lo = any ? std::min(lo, s.x0) : s.x0;
            hi = any ? std::max(hi, s.x1) : s.x1;
            any = true;
        }

        std::sort(boundaries.begin(), boundaries.end(), [](const Rect &a, const Rect &b) { return a.x0 < b.x0; });

        // exact repeats add nothing to a layer, and the router's fills lay many
        for (auto &v : items) {
            auto key = [](const Item &i) { return std::tie(i.rect.x0, i.rect.y0, i.rect.x1, i.rect.y1, i.net); };
            std::sort(v.begin(), v.end(), [&](const Item &a, const Item &b) { return key(a) < key(b); });
            v.erase(std::unique(v.begin(), v.end(), [&](const Item &a, const Item &b) { return key(a) == key(b); }), v.end());
        }

        // buckets of one column pitch, wider when the shapes spread far
        origin_ = lo;
        width_ = std::max<int64_t>(column_pitch, (hi - lo) / bucket_limit + 1);
        count_ = static_cast<int>((hi - lo) / width_ + 1);
        long entries = 0;
        for (int p = 0; p < planes; ++p) {
            index_[p].assign(count_, {});
            first_[p].resize(items[p].size());
            for (size_t k = 0; k < items[p].size(); ++k) {
                const Rect &r = items[p][k].rect;
                int b0 = bucket(r.x0), b1 = bucket(r.x1);
                first_[p][k] = b0;
                entries += b1 - b0 + 1;
                if (entries > entry_limit)
                    throw Error(BOSK_ERR_INTERNAL, "geometry guarantee: more than " + std::to_string(entry_limit) + " bucket entries");
                for (int b = b0; b <= b1; ++b) index_[p][b].push_back(static_cast<int>(k));
            }
        }
    }

    std::vector<Item> items[planes];
    std::vector<std::string> names;
    std::vector<Rect> boundaries;  // sorted by x0 once read
    std::vector<std::pair<Rect, std::string>> pins;

    // The boundary that holds a point, or null
    const Rect *boundary_at(double x, double y) const {
        auto after = std::upper_bound(boundaries.begin(), boundaries.end(), x, [](double v, const Rect &b) { return v < b.x0; });
        for (auto it = after; it != boundaries.begin();) {
            --it;
            if (x <= it->x1 && y >= it->y0 && y <= it->y1) return &*it;
            if (after - it > 64) break;
        }
        return nullptr;
    }

    const Rect &rect(int plane, int k) const { return items[plane][k].rect; }

    // Each rectangle of a plane whose buckets meet the area widened by distance, once; the caller measures
    template <class F>
    void near(int plane, const Rect &area, int64_t distance, F f) const {
        int b0 = bucket(area.x0 - distance), b1 = bucket(area.x1 + distance);
        for (int b = b0; b <= b1; ++b)
            for (int k : index_[plane][b]) {
                if (first_[plane][k] != b && b != b0) continue;
                if (++work_ > work_limit)
                    throw Error(BOSK_ERR_INTERNAL, "geometry guarantee: more than " + std::to_string(work_limit) + " rectangle comparisons");
                f(k);
            }
    }

    // Whether the union of a plane covers the area; else a rectangle of the area left uncovered
    bool covered(int plane, const Rect &area, Rect *missing = nullptr) const {
        std::vector<Rect> left{area}, next;
        near(plane, area, 0, [&](int k) {
            const Rect &c = rect(plane, k);
            if (left.empty() || !overlaps(c, area)) return;
            next.clear();
            for (const Rect &p : left) subtract(p, c, next);
            left.swap(next);
            if (left.size() > piece_limit)
                throw Error(BOSK_ERR_INTERNAL, "geometry guarantee: a coverage test split into more than " + std::to_string(piece_limit) + " pieces");
        });
        if (!left.empty() && missing) *missing = left.front();
        return left.empty() && area.x1 > area.x0 && area.y1 > area.y0;
    }

    // Touching or overlapping rectangles of a plane joined into pieces
    std::vector<int> pieces(int plane) const {
        const auto &v = items[plane];
        std::vector<int> parent(v.size());
        for (size_t k = 0; k < v.size(); ++k) parent[k] = static_cast<int>(k);
        auto root = [&](int k) {
            for (size_t step = 0; parent[k] != k && step <= v.size(); ++step) k = parent[k] = parent[parent[k]];
            return k;
        };
        for (size_t i = 0; i < v.size(); ++i)
            near(plane, v[i].rect, 0, [&](int j) {
                if (j > static_cast<int>(i) && gap_squared(v[i].rect, v[j].rect) == 0) parent[root(j)] = root(static_cast<int>(i));
            });
        for (size_t k = 0; k < v.size(); ++k) parent[k] = root(static_cast<int>(k));
        return parent;
    }

    void count_work(long n) const {
        work_ += n;
        if (work_ > work_limit)
            throw Error(BOSK_ERR_INTERNAL, "geometry guarantee: more than " + std::to_string(work_limit) + " rectangle comparisons");
    }

private:
    int bucket(int64_t x) const {
        int64_t b = (x - origin_) / width_;
        if (x < origin_) return 0;
        return static_cast<int>(std::min<int64_t>(b, count_ - 1));
    }

    int64_t origin_ = 0, width_ = column_pitch;
    int count_ = 1;
    std::vector<std::vector<int>> index_[planes];
    std::vector<int> first_[planes];
    mutable long work_ = 0;
};

class Checker {
public:
    Checker(const bosk_template &t, const Geometry &g, Findings &f) : t_(t), g_(g), f_(f) {
        const auto &m = g_.items[metal1];
        for (size_t k = 0; k < m.size(); ++k) {
            metal1_x0_ = k ? std::min(metal1_x0_, m[k].rect.x0) : m[k].rect.x0;
            metal1_x1_ = k ? std::max(metal1_x1_, m[k].rect.x1) : m[k].rect.x1;
        }
    }

    void run() {
        widths(activ, Act_a, "Act.a");
        widths(gatpoly, Gat_a, "Gat.a");
        widths(metal1, M1_a, "M1.a");
        widths(metal2, Mn_a, "M2.a");
        cut_sizes(cont, Cnt_a, "Cnt.a");
        cut_sizes(via1, V1_a, "V1.a");
        contacts();
        enclosures(cont, metal1, M1_c, M1_c1, "M1.c", "M1.c1");
        enclosures(via1, metal1, V1_c, V1_c1, "V1.c", "V1.c1");
        enclosures(via1, metal2, Mn_c, Mn_c1, "M2.c", "M2.c1");
        implants();
        areas(metal1, M1_d, "M1.d");
        areas(metal2, Mn_d, "M2.d");
        spacings(activ);
        spacings(gatpoly);
        spacings(metal1);
        spacings(metal2);
        cuts_apart(cont, Cnt_b, "Cnt.b", "Cnt.a", Cnt_a);
        cuts_apart(via1, V1_b, "V1.b", "V1.a", V1_a);
        poly_to_activ();
        poly_contacts();
        extensions();
        edges();
        pin_rooms();
    }

private:
    const bosk_template &t_;
    const Geometry &g_;
    Findings &f_;
    int64_t metal1_x0_ = 0, metal1_x1_ = 0;

    static double cx(const Rect &r) { return (r.x0 + r.x1) / 2.0; }
    static double cy(const Rect &r) { return (r.y0 + r.y1) / 2.0; }

    // A rectangle narrower than the width passes when the layer's union covers it widened to the width, placed
    // flush with either side or centred: a notch fill or an overlap strip is then part of a wider body.
    bool wide_enough(int plane, const Rect &r, int64_t width) const {
        auto spans = [&](int64_t a0, int64_t a1) {
            std::vector<std::pair<int64_t, int64_t>> out;
            if (a1 - a0 >= width) {
                out.push_back({a0, a1});
                return out;
            }
            int64_t mid = a0 + (a1 - a0) / 2 - width / 2;
            for (int64_t s : {a0, mid, a1 - width}) out.push_back({s, s + width});
            return out;
        };
        for (auto &[x0, x1] : spans(r.x0, r.x1))
            for (auto &[y0, y1] : spans(r.y0, r.y1))
                if (g_.covered(plane, {x0, y0, x1, y1})) return true;
        return false;
    }

    void widths(int plane, int64_t width, const char *rule) {
        const auto &v = g_.items[plane];
        for (size_t i = 0; i < v.size() && !f_.full(); ++i) {
            const Rect &r = v[i].rect;
            if (r.width() >= width && r.height() >= width) continue;
            if (wide_enough(plane, r, width)) continue;
            f_.add(rule, std::string(plane_name[plane]) + " " + um(r.width()) + " x " + um(r.height()) + " um is narrower than " + um(width) + " um",
                   cx(r), cy(r));
        }

        // necks where two rectangles meet
        for (size_t i = 0; i < v.size() && !f_.full(); ++i)
            g_.near(plane, v[i].rect, 0, [&](int j) {
                if (j <= static_cast<int>(i)) return;
                const Rect &a = v[i].rect, &b = v[j].rect;
                if (gap_squared(a, b) != 0 || contains(a, b) || contains(b, a)) return;
                int64_t neck2 = 0;
                double mx = 0, my = 0;
                if (!neck(plane, a, b, neck2, mx, my) || neck2 >= width * width) return;
                Rect square = Rect::centred(static_cast<int64_t>(mx), static_cast<int64_t>(my), width, width);
                if (g_.covered(plane, square)) return;
                f_.add(rule, std::string(plane_name[plane]) + " neck of " + um_gap(neck2) + " um where two rectangles meet, needs " + um(width) + " um", mx, my);
            });
    }

    // Concave corners of the union of two touching rectangles lie on corners of their intersection, where a side
    // of one meets a side of the other and both run on past it. The corner opens into the quadrant outside both,
    // and when other rectangles fill that quadrant it is no corner of the layer. The neck is the least distance
    // between two corners that remain.
    bool neck(int plane, const Rect &a, const Rect &b, int64_t &neck2, double &mx, double &my) const {
        int64_t ix0 = std::max(a.x0, b.x0), ix1 = std::min(a.x1, b.x1);
        int64_t iy0 = std::max(a.y0, b.y0), iy1 = std::min(a.y1, b.y1);
        std::vector<std::pair<int64_t, int64_t>> corners;
        auto add = [&](int64_t x, int64_t y, int sx, int sy) {
            if (open(plane, x, y, sx, sy)) corners.push_back({x, y});
        };
        for (int order = 0; order < 2; ++order) {
            const Rect &p = order ? b : a, &q = order ? a : b;
            if (p.x0 == ix0 && q.x0 < ix0 && q.y1 == iy1 && p.y1 > iy1) add(ix0, iy1, -1, 1);
            if (p.x0 == ix0 && q.x0 < ix0 && q.y0 == iy0 && p.y0 < iy0) add(ix0, iy0, -1, -1);
            if (p.x1 == ix1 && q.x1 > ix1 && q.y1 == iy1 && p.y1 > iy1) add(ix1, iy1, 1, 1);
            if (p.x1 == ix1 && q.x1 > ix1 && q.y0 == iy0 && p.y0 < iy0) add(ix1, iy0, 1, -1);
        }
        bool found = false;
        for (size_t i = 0; i < corners.size(); ++i)
            for (size_t j = i + 1; j < corners.size(); ++j) {
                int64_t dx = corners[i].first - corners[j].first, dy = corners[i].second - corners[j].second;
                int64_t d2 = dx * dx + dy * dy;
                if (!found || d2 < neck2) {
                    neck2 = d2;
                    mx = (corners[i].first + corners[j].first) / 2.0;
                    my = (corners[i].second + corners[j].second) / 2.0;
                    found = true;
                }
            }
        return found;
    }

    void cut_sizes(int plane, int64_t size, const char *rule) {
        for (const Item &c : g_.items[plane]) {
            if (f_.full()) return;
            if (c.rect.width() == size && c.rect.height() == size) continue;
            f_.add(rule, std::string(plane_name[plane]) + " " + um(c.rect.width()) + " x " + um(c.rect.height()) + " um is not " + um(size) + " um square",
                   cx(c.rect), cy(c.rect));
        }
    }

    // Cont on Activ: Activ enclosure and space to GatPoly. Cont off Activ: GatPoly enclosure and space to Activ.
    void contacts() {
        for (const Item &c : g_.items[cont]) {
            if (f_.full()) return;
            const Rect &r = c.rect;
            bool on_activ = false;
            g_.near(activ, r, 0, [&](int k) { on_activ = on_activ || overlaps(g_.rect(activ, k), r); });
            Rect missing;
            if (on_activ) {
                if (!g_.covered(activ, grown(r, Cnt_c, Cnt_c), &missing))
                    f_.add("Cnt.c", "Cont enclosed by Activ by less than " + um(Cnt_c) + " um", cx(missing), cy(missing));
                nearest(r, gatpoly, Cnt_f, "Cnt.f", "Cont on Activ");
            } else {
                if (!g_.covered(gatpoly, grown(r, Cnt_d, Cnt_d), &missing))
                    f_.add("Cnt.d", "Cont off Activ enclosed by GatPoly by less than " + um(Cnt_d) + " um", cx(missing), cy(missing));
                nearest(r, activ, Cnt_e, "Cnt.e", "Cont off Activ");
            }
        }
    }

    // The closest rectangle of a plane nearer than the space, as one finding; skip leaves some rectangles out
    void nearest(const Rect &r, int plane, int64_t space, const char *rule, const std::string &what,
                 const std::function<bool(int)> &skip = {}) {
        int64_t least = -1;
        Rect other;
        g_.near(plane, r, space, [&](int k) {
            if (skip && skip(k)) return;
            int64_t g2 = gap_squared(r, g_.rect(plane, k));
            if (g2 < space * space && (least < 0 || g2 < least)) {
                least = g2;
                other = g_.rect(plane, k);
            }
        });
        if (least < 0) return;
        Rect between = gap_region(r, other);
        f_.add(rule, what + " is " + um_gap(least) + " um from " + plane_name[plane] + ", needs " + um(space) + " um", cx(between), cy(between));
    }

    // A cut covered by the metal, with the endcap on two opposite sides
    void enclosures(int cut, int metal, int64_t side, int64_t endcap, const char *rule, const char *endcap_rule) {
        for (const Item &c : g_.items[cut]) {
            if (f_.full()) return;
            const Rect &r = c.rect;
            Rect missing;
            std::string what = std::string(plane_name[cut]) + " enclosed by " + plane_name[metal];
            if (!g_.covered(metal, grown(r, side, side), &missing)) {
                f_.add(rule, side > 0 ? what + " by less than " + um(side) + " um" : std::string(plane_name[cut]) + " not covered by " + plane_name[metal],
                       cx(missing), cy(missing));
                continue;
            }
            if (g_.covered(metal, grown(r, endcap, side)) || g_.covered(metal, grown(r, side, endcap))) continue;
            f_.add(endcap_rule, what + " without " + um(endcap) + " um on two opposite sides", cx(r), cy(r));
        }
    }

    // P+ Activ overlaps pSD; Activ in NWell overlaps NWell
    void implants() {
        for (const Item &a : g_.items[activ]) {
            if (f_.full()) return;
            const Rect &r = a.rect;
            bool p_plus = false, in_well = false;
            g_.near(psd, r, 0, [&](int k) { p_plus = p_plus || overlaps(g_.rect(psd, k), r); });
            g_.near(nwell, r, 0, [&](int k) { in_well = in_well || overlaps(g_.rect(nwell, k), r); });
            if (p_plus && in_well) {
                enclosed(r, psd, pSD_c, "pSD.c", "P+ Activ in NWell");
                enclosed(r, nwell, NW_c, "NW.c", "P+ Activ");
            } else if (p_plus) {
                enclosed(r, psd, pSD_c1, "pSD.c1", "P+ Activ outside NWell");
                nearest(r, nwell, NW_f, "NW.f", "P+ Activ outside NWell");
            } else if (in_well) {
                enclosed(r, nwell, NW_e, "NW.e", "N+ Activ (well tie)");
                nearest(r, psd, pSD_d1, "pSD.d1", "N+ Activ in NWell");
            } else {
                nearest(r, nwell, NW_d, "NW.d", "N+ Activ");
                nearest(r, psd, pSD_d, "pSD.d", "N+ Activ");
            }
        }
    }

    void enclosed(const Rect &r, int plane, int64_t by, const char *rule, const std::string &what) {
        Rect missing;
        if (g_.covered(plane, grown(r, by, by), &missing)) return;
        f_.add(rule, what + " enclosed by " + plane_name[plane] + " by less than " + um(by) + " um", cx(missing), cy(missing));
    }

    int64_t union_area(const std::vector<Rect> &rects) const {
        g_.count_work(static_cast<long>(2 * rects.size() * rects.size()));
        return bosk::union_area(rects);
    }

    void areas(int plane, int64_t least, const char *rule) {
        const auto &v = g_.items[plane];
        std::vector<int> piece = g_.pieces(plane);
        std::map<int, std::vector<Rect>> by_piece;
        for (size_t k = 0; k < v.size(); ++k) by_piece[piece[k]].push_back(v[k].rect);
        for (auto &[id, rects] : by_piece) {
            (void)id;
            if (f_.full()) return;
            bool big = false;
            Rect box = rects.front();
            for (auto &r : rects) {
                big = big || r.width() * r.height() >= least;
                box = box.joined(r);
            }
            if (big) continue;
            int64_t area = union_area(rects);
            if (area >= least) continue;
            char buf[64];
            std::snprintf(buf, sizeof buf, "%.4f um2 is below %.4f um2", area / 1e6, least / 1e6);
            f_.add(rule, std::string(plane_name[plane]) + " piece of " + buf, cx(box), cy(box));
        }
    }

    // The space between two rectangles of a layer, with the rule that asks for it. As in the router, nets keep
    // the wide-line space M1.e from a rail, which is a Metal1 rectangle wider than M1_e_w that runs the whole
    // width of the Metal1. A wide contact pad is no rail: the kit asks M1.e only along a parallel run longer than
    // any pad, and within one net the notch space M1.b holds.
    std::pair<int64_t, const char *> space_of(int plane, const Rect &a, const Rect &b, bool same_net) const {
        switch (plane) {
        case activ: return {Act_b, "Act.b"};
        case gatpoly: return {Gat_b, "Gat.b"};
        case metal2: return {Mn_b, "M2.b"};
        case metal1: {
            auto rail = [&](const Rect &r) {
                return std::min(r.width(), r.height()) > M1_e_w && r.x0 <= metal1_x0_ && r.x1 >= metal1_x1_;
            };
            if (!same_net && (rail(a) || rail(b))) return {M1_e, "M1.e"};
            return {M1_b, "M1.b"};
        }
        default: return {0, ""};
        }
    }

    // The region between two rectangles, or their overlap, as the place of a finding
    static Rect gap_region(const Rect &a, const Rect &b) {
        int64_t x0 = std::max(a.x0, b.x0), x1 = std::min(a.x1, b.x1);
        int64_t y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
        return {std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};
    }

    // Whether the layer leaves the 1 nm square beside a point, in the quadrant along (sx, sy), empty
    bool open(int plane, int64_t x, int64_t y, int sx, int sy) const {
        return !g_.covered(plane, {sx > 0 ? x : x - 1, sy > 0 ? y : y - 1, sx > 0 ? x + 1 : x, sy > 0 ? y + 1 : y});
    }

    // Whether a corner of a rectangle, pointing along (sx, sy), is a convex corner of the layer's union: the
    // layer does not go on past it along either side, nor beyond it.
    bool exposed(int plane, int64_t x, int64_t y, int sx, int sy) const {
        return open(plane, x, y, sx, -sy) && open(plane, x, y, -sx, sy) && open(plane, x, y, sx, sy);
    }

    // Whether the space between two rectangles of one net is no notch. Rectangles that line up corner to corner
    // leave only a line between them, which is none when the layer runs along either side of it. Rectangles that
    // face each other across a corner leave one only when both corners are corners of the layer. Rectangles
    // that face each other along a side leave one unless other rectangles fill the space between.
    bool filled(int plane, const Rect &a, const Rect &b) const {
        int64_t x0 = std::max(a.x0, b.x0), x1 = std::min(a.x1, b.x1);
        int64_t y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
        Rect r{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};
        if (r.x0 == r.x1) return g_.covered(plane, {r.x0 - 1, r.y0, r.x0, r.y1}) || g_.covered(plane, {r.x0, r.y0, r.x0 + 1, r.y1});
        if (r.y0 == r.y1) return g_.covered(plane, {r.x0, r.y0 - 1, r.x1, r.y0}) || g_.covered(plane, {r.x0, r.y0, r.x1, r.y0 + 1});
        if (x1 < x0 && y1 < y0) {
            int sx = a.x1 <= b.x0 ? 1 : -1, sy = a.y1 <= b.y0 ? 1 : -1;
            if (!exposed(plane, sx > 0 ? a.x1 : a.x0, sy > 0 ? a.y1 : a.y0, sx, sy)) return true;
            if (!exposed(plane, sx > 0 ? b.x0 : b.x1, sy > 0 ? b.y0 : b.y1, -sx, -sy)) return true;
        }
        return g_.covered(plane, r);
    }

    // Different nets keep the layer's space; rectangles of one net (any two on Activ) closer than it leave a notch
    // or gap, unless other rectangles of the layer fill it.
    void spacings(int plane) {
        const auto &v = g_.items[plane];
        const int64_t widest = plane == metal1 ? std::max(M1_b, M1_e) : space_of(plane, {}, {}, true).first;
        const bool nets = plane != activ;
        for (size_t i = 0; i < v.size() && !f_.full(); ++i)
            g_.near(plane, v[i].rect, widest, [&](int j) {
                if (j <= static_cast<int>(i)) return;
                const Rect &a = v[i].rect, &b = v[j].rect;
                int64_t g2 = gap_squared(a, b);
                bool same_net = !nets || v[i].net == v[j].net;
                auto [need, rule] = space_of(plane, a, b, same_net);
                if (g2 >= need * need) return;
                Rect between = gap_region(a, b);
                if (!same_net) {
                    f_.add(rule, std::string(plane_name[plane]) + " of nets " + label(g_.names[v[i].net]) + " and " + label(g_.names[v[j].net]) +
                                     (g2 == 0 ? " touch" : " are " + um_gap(g2) + " um apart") + ", needs " + um(need) + " um",
                           cx(between), cy(between));
                    return;
                }
                if (g2 == 0 || filled(plane, a, b)) return;
                f_.add(rule, std::string(plane_name[plane]) + " gap of " + um_gap(g2) + " um" + (nets ? " within net " + label(g_.names[v[i].net]) : "") +
                                 ", needs " + um(need) + " um", cx(between), cy(between));
            });
    }

    static std::string label(const std::string &net) { return net.empty() ? "(none)" : net; }

    // Cuts of any nets keep their space; two cuts that touch merge into one that is not square
    void cuts_apart(int plane, int64_t space, const char *rule, const char *size_rule, int64_t size) {
        const auto &v = g_.items[plane];
        for (size_t i = 0; i < v.size() && !f_.full(); ++i)
            g_.near(plane, v[i].rect, space, [&](int j) {
                if (j <= static_cast<int>(i)) return;
                const Rect &a = v[i].rect, &b = v[j].rect;
                int64_t g2 = gap_squared(a, b);
                if (g2 >= space * space) return;
                Rect between = gap_region(a, b);
                bool same = a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
                if (same && v[i].net == v[j].net) return;
                if (same) {
                    f_.add(rule, std::string(plane_name[plane]) + " of nets " + label(g_.names[v[i].net]) + " and " + label(g_.names[v[j].net]) + " coincide",
                           cx(a), cy(a));
                } else if (g2 == 0) {
                    f_.add(size_rule, "two " + std::string(plane_name[plane]) + " touch, so the cut is not " + um(size) + " um square", cx(between), cy(between));
                } else {
                    f_.add(rule, std::string(plane_name[plane]) + " cuts are " + um_gap(g2) + " um apart, needs " + um(space) + " um", cx(between), cy(between));
                }
            });
    }

    // Shapes short of their cell's width keep half their layer's spacing from its left and right edges, and Via1
    // and Metal2 from its top and bottom edges too. A shape belongs to the boundary that holds its centre; with no
    // boundary in the list there is no edge to keep.
    void edges() {
        const auto &cells = g_.boundaries;
        if (cells.empty()) return;
        const std::pair<int, int> kinds[] = {{activ, BOSK_LAYER_ACTIV}, {gatpoly, BOSK_LAYER_GATPOLY}, {cont, BOSK_LAYER_CONT},
                                             {metal1, BOSK_LAYER_METAL1}, {via1, BOSK_LAYER_VIA1}, {metal2, BOSK_LAYER_METAL2}};
        for (auto [plane, layer] : kinds) {
            int64_t keep = edge_keep(layer);
            for (const Item &item : g_.items[plane]) {
                if (f_.full()) return;
                const Rect &r = item.rect;
                double x = cx(r), y = cy(r);
                const Rect *b = g_.boundary_at(x, y);
                if (!b) {
                    f_.add("abutment", std::string(plane_name[plane]) + " lies outside every cell boundary", x, y);
                    continue;
                }
                int64_t room = INT64_MAX;
                // a tie centred on a rail may run to either side, where it meets the neighbour's tie
                bool tie = plane == activ && (r.y0 + r.y1) % 2 == 0 && on_rail(*b, (r.y0 + r.y1) / 2);
                if (r.x0 > b->x0 || r.x1 < b->x1) {
                    int64_t left = tie && r.x0 == b->x0 ? INT64_MAX : r.x0 - b->x0;
                    int64_t right = tie && r.x1 == b->x1 ? INT64_MAX : b->x1 - r.x1;
                    room = std::min(left, right);
                }
                if (above_rails(layer)) room = std::min({room, r.y0 - b->y0, b->y1 - r.y1});
                if (room < keep)
                    f_.add("abutment", std::string(plane_name[plane]) + " is " + um(static_cast<double>(room)) + " um from the cell edge, needs " +
                                           um(static_cast<double>(keep)) + " um so that abutted cells keep the spacing",
                           x, y);
                if (above_rails(layer) && in_rail_band(t_, r, b->y0, rails(*b)))
                    f_.add("rail via band", std::string(plane_name[plane]) + " is within " + um(rail_band(t_)) +
                                                " um of a rail centre, where the block's rail via stack and its Metal2 space lie",
                           x, y);
            }
        }
    }

    // Rails of a cell: its bottom edge and every row height above it
    static int rails(const Rect &b) { return static_cast<int>(b.height() / (row_pitch * (rows - 1))) + 1; }

    static bool on_rail(const Rect &b, int64_t y) {
        const int64_t row_height = row_pitch * (rows - 1);
        return y >= b.y0 && (y - b.y0) % row_height == 0 && (y - b.y0) / row_height < rails(b);
    }

    // Activ extends Act.c past each side of every gate, over the gate's whole width
    void extensions() {
        for (const Item &p : g_.items[gatpoly]) {
            if (f_.full()) return;
            g_.near(activ, p.rect, 0, [&](int k) {
                const Rect &a = g_.rect(activ, k);
                if (!overlaps(p.rect, a)) return;
                Rect gate{std::max(p.rect.x0, a.x0), std::max(p.rect.y0, a.y0), std::min(p.rect.x1, a.x1), std::min(p.rect.y1, a.y1)};
                for (Rect side : {Rect{gate.x0 - Act_c, gate.y0, gate.x0, gate.y1}, Rect{gate.x1, gate.y0, gate.x1 + Act_c, gate.y1}}) {
                    Rect missing;
                    if (g_.covered(activ, side, &missing)) continue;
                    f_.add("Act.c", "Activ extends less than " + um(Act_c) + " um past a gate", cx(missing), cy(missing));
                    return;
                }
            });
        }
    }

    // A signal pin holds a Via1 pad at every x over one Metal2 track pitch, and the Metal2 that such a via lays,
    // its room, keeps the Metal2 space from other nets, the rail via band and the cell's sides. A pin that runs the
    // cell's whole width is a rail.
    void pin_rooms() {
        for (const auto &[r, net] : g_.pins) {
            if (f_.full()) return;
            const Rect *b = g_.boundary_at(cx(r), cy(r));
            if (b && r.x0 <= b->x0 && r.x1 >= b->x1) continue;
            std::string what = "pin " + label(net);
            if (r.width() < t_.metal2_track_pitch + via1_metal1_pad || r.height() < via1_metal1_pad) {
                f_.add("pin access", what + " Metal1 " + um(r.width()) + " x " + um(r.height()) + " um does not take a Via1 pad at every x over a " +
                                         um(t_.metal2_track_pitch) + " um Metal2 track pitch, needs " + um(t_.metal2_track_pitch + via1_metal1_pad) +
                                         " x " + um(via1_metal1_pad) + " um",
                       cx(r), cy(r));
                continue;
            }
            Rect room = pin_room(t_, r);
            int64_t least = -1;
            Rect other;
            std::string other_net;
            g_.near(metal2, room, Mn_b, [&](int k) {
                const Item &m = g_.items[metal2][k];
                if (g_.names[m.net] == net) return;
                int64_t g2 = gap_squared(room, m.rect);
                if (g2 < Mn_b * Mn_b && (least < 0 || g2 < least)) {
                    least = g2;
                    other = m.rect;
                    other_net = g_.names[m.net];
                }
            });
            if (least >= 0) {
                Rect between = gap_region(room, other);
                f_.add("pin access", what + " has Metal2 of net " + label(other_net) + " " + um_gap(least) + " um from its Via1 room, needs " + um(Mn_b) + " um",
                       cx(between), cy(between));
            }
            if (!b) continue;
            if (in_rail_band(t_, room, b->y0, rails(*b)))
                f_.add("pin access", what + " has its Via1 room within " + um(rail_band(t_)) + " um of a rail centre", cx(room), cy(room));
            if (std::min(room.x0 - b->x0, b->x1 - room.x1) < edge_keep(BOSK_LAYER_METAL2))
                f_.add("pin access", what + " has its Via1 room within " + um(edge_keep(BOSK_LAYER_METAL2)) + " um of the cell edge", cx(room), cy(room));
        }
    }

    // A poly contact pad is a GatPoly rectangle off Activ, at least the pad's size, under Metal1 of its own net
    // over the place of the cut. Such a pad must hold a Cont, else the net's Metal1 and its gates are not joined.
    void poly_contacts() {
        const auto &v = g_.items[gatpoly];
        for (const Item &p : v) {
            if (f_.full()) return;
            const Rect &r = p.rect;
            if (r.width() < poly_pad || r.height() < poly_pad) continue;
            bool cut = false, on_activ = false, metal = false;
            g_.near(cont, r, 0, [&](int c) { cut = cut || contains(r, g_.rect(cont, c)); });
            if (cut) continue;
            g_.near(activ, r, 0, [&](int a) { on_activ = on_activ || overlaps(g_.rect(activ, a), r); });
            if (on_activ) continue;
            Rect place = Rect::centred((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2, Cnt_a, Cnt_a);
            g_.near(metal1, place, 0, [&](int m) {
                metal = metal || (g_.items[metal1][m].net == p.net && contains(g_.rect(metal1, m), place));
            });
            if (metal)
                f_.add("poly contact", "GatPoly pad of net " + label(g_.names[p.net]) + " under its Metal1 holds no Cont", cx(r), cy(r));
        }
    }

    // GatPoly keeps Gat.d from every Activ piece that it does not cross
    void poly_to_activ() {
        std::vector<int> piece = g_.pieces(activ);
        for (const Item &p : g_.items[gatpoly]) {
            if (f_.full()) return;
            const Rect &r = p.rect;
            std::vector<int> crossed;
            g_.near(activ, r, 0, [&](int k) {
                if (overlaps(r, g_.rect(activ, k))) crossed.push_back(piece[k]);
            });
            nearest(r, activ, Gat_d, "Gat.d", "GatPoly beside Activ that it does not cross", [&](int k) {
                return std::find(crossed.begin(), crossed.end(), piece[k]) != crossed.end();
            });
        }
    }
};

}  // namespace

std::vector<std::string> geometry_findings(const bosk_template &tmpl, const bosk_shape *shapes, long count) {
    Geometry geometry(shapes, count);
    Findings findings;
    Checker(tmpl, geometry, findings).run();
    return findings.list;
}

std::vector<std::string> geometry_findings(const bosk_template &tmpl, const std::vector<bosk_shape> &shapes) {
    static const bosk_shape none{};
    return geometry_findings(tmpl, shapes.empty() ? &none : shapes.data(), static_cast<long>(shapes.size()));
}

std::string geometry_report(const std::vector<std::string> &findings) {
    std::string out = "geometry guarantee: " + findings.front();
    if (findings.size() > 1) {
        out += findings.size() >= finding_limit ? " and at least " : " and ";
        out += std::to_string(findings.size() - 1) + " more";
        for (const std::string &f : findings) out += "\n  " + f;
    }
    return out;
}

// The cell's shapes, checked; on a finding the cell keeps no layout and nothing is emitted
std::vector<bosk_shape> emit_guaranteed(Cell &cell) {
    try {
        std::vector<bosk_shape> shapes = emit(cell);
        std::vector<std::string> findings = geometry_findings(cell.tmpl, shapes);
        if (!findings.empty()) throw Error(BOSK_ERR_RULE, "cell " + cell.name + ": " + geometry_report(findings));
        return shapes;
    } catch (...) {
        cell.drop_route();
        throw;
    }
}

// Metal2 tracks of the block router that cross the cell and those that no Metal2 of the cell blocks, over every
// placement of the cell: the tracks meet a cell on the raster of the greatest common divisor of the site width
// and the track pitch. A track is free where a Metal2 wire of the least width keeps M2.b from every Metal2 shape.
std::pair<int, int> metal2_tracks(const bosk_template &tmpl, int64_t width, const std::vector<bosk_shape> &shapes) {
    int64_t step = std::gcd(rules::column_pitch, tmpl.metal2_track_pitch);
    std::vector<std::pair<int64_t, int64_t>> blocked;
    for (auto &s : shapes)
        if (s.layer == BOSK_LAYER_METAL2) blocked.push_back({s.x0 - Mn_b - Mn_a / 2, s.x1 + Mn_b + Mn_a / 2});
    int total = 0, free = 0;
    for (int64_t x = 0; x < width; x += step) {
        ++total;
        bool clear = std::none_of(blocked.begin(), blocked.end(), [&](auto &b) { return x > b.first && x < b.second; });
        free += clear;
    }
    return {free, total};
}

// The placements of a cell with free columns put in at each column in turn, for a cell that no placement of its
// own width routes. Every gate from that column on moves right, so no pitch or separation shrinks.
static std::vector<Placement> widened(const std::vector<Placement> &placements, size_t count, int extra) {
    std::vector<Placement> out;
    for (size_t k = 0; k < std::min(count, placements.size()); ++k)
        for (int at = 1; at < placements[k].columns; ++at) {
            Placement wide = placements[k];
            for (auto &strip : wide.runs)
                for (auto &run : strip)
                    for (int &c : run.columns)
                        if (c >= at) c += extra;
            wide.columns += extra;
            wide.listed = false;
            out.push_back(std::move(wide));
        }
    return out;
}

// Place, route and check each placement of the least width in turn under each pin plan, and keep the one whose
// Metal2 leaves the most of the block router's tracks free, then the one with the fewest Metal2 wires, the first
// of them on a tie. A wider placement is tried only where every narrower one fails to route or is refused by the
// geometry guarantee, and where all of them fail, the best ones are tried again with one free column put in. The
// first failure is the one reported.
std::vector<bosk_shape> generate(Cell &cell) {
    constexpr size_t widened_from = 2;
    constexpr int most_extra_columns = 2;
    constexpr int pin_plans = 2;
    cell.place();
    std::string first;
    bosk_status first_status = BOSK_OK;
    size_t best = SIZE_MAX;
    int best_plan = 0, best_columns = 0, best_wires = 0, best_free = 0;
    std::vector<bosk_shape> best_shapes;

    // the widened placements come last, after every placement of any width has failed, one free column before two
    std::vector<Placement> wide;
    for (int extra = 1; extra <= most_extra_columns; ++extra) {
        auto more = widened(cell.placements, widened_from, extra);
        wide.insert(wide.end(), more.begin(), more.end());
    }
    cell.placements.insert(cell.placements.end(), wide.begin(), wide.end());
    std::vector<size_t> order(cell.placements.size());
    std::iota(order.begin(), order.end(), 0);
    const size_t original = cell.placements.size() - wide.size();
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        return std::make_pair(a >= original, cell.placements[a].columns) < std::make_pair(b >= original, cell.placements[b].columns);
    });
    for (size_t k : order) {
        if (best != SIZE_MAX && cell.placements[k].columns > best_columns) break;
        for (int plan = 0; plan < pin_plans; ++plan) {
            if (k != cell.placement || cell.routed_ok || !cell.pins_laid.empty()) cell.take_placement(k);
            cell.pin_plan = plan;
            try {
                cell.route();
                std::vector<bosk_shape> shapes = emit_guaranteed(cell);
                int free = metal2_tracks(cell.tmpl, column_pitch * cell.columns, shapes).first;
                if (best == SIZE_MAX || std::tie(free, best_wires) > std::tie(best_free, cell.metal2_wires)) {
                    best = k;
                    best_plan = plan;
                    best_columns = cell.placements[k].columns;
                    best_wires = cell.metal2_wires;
                    best_free = free;
                    best_shapes = std::move(shapes);
                }
            } catch (const Error &e) {
                if (e.status != BOSK_ERR_ROUTE && e.status != BOSK_ERR_RULE) throw;
                if (first.empty()) {
                    first = e.what();
                    first_status = e.status;
                }
            }
        }
    }
    if (best == SIZE_MAX) {
        size_t others = cell.placements.size() - 1;
        throw Error(first_status, first + (others ? "\n  and the next " + std::to_string(others) + " placements fail as well" : ""));
    }
    // the cell still holds the best route when nothing was tried after it
    if (cell.placement == best && cell.pin_plan == best_plan && cell.routed_ok) return best_shapes;
    cell.take_placement(best);
    cell.pin_plan = best_plan;
    cell.route();
    return emit_guaranteed(cell);
}

}  // namespace bosk
