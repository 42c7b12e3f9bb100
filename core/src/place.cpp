// Placement: devices of each type are ordered into diffusion runs along Euler trails, then the N and P gates are
// given columns together so that no column carries gates of two different nets. Every contact, gate and pad of
// the placement is then laid as a fixed shape, and each net gets its terminals with the grid nodes that reach them.
#include <algorithm>
#include <cstdlib>
#include <climits>
#include <functional>
#include <set>
#include <tuple>

#include "rules.hpp"
#include "symbolic.hpp"

namespace bosk {

namespace {

using namespace rules;

constexpr long search_limit = 20000;
constexpr size_t orderings_kept = 48;
// placements that place_and_route tries in turn while routing fails
constexpr size_t placements_kept = 8;

bool pure_series(const Cell &cell, int net) {
    if (net <= 1) return false;
    for (int p : cell.pins)
        if (p == net) return false;
    int count = 0;
    for (auto &s : cell.segments) {
        if (s.gate == net) return false;
        count += (s.drain == net) + (s.source == net);
    }
    return count == 2;
}

struct Ordering {
    std::vector<Run> runs;
};

class Trails {
public:
    Trails(const Cell &cell, std::vector<int> segs) : cell_(cell), segs_(std::move(segs)), used_(segs_.size(), false) {}

    std::vector<Ordering> find() {
        if (segs_.empty()) return {Ordering{}};
        std::vector<Run> runs;
        dfs(runs);
        std::vector<Ordering> out;
        for (auto &o : found_)
            if (static_cast<int>(o.runs.size()) == best_) out.push_back(o);
        return out;
    }

private:
    const Cell &cell_;
    std::vector<int> segs_;
    std::vector<bool> used_;
    std::vector<Ordering> found_;
    std::vector<std::string> signatures_;
    int best_ = INT_MAX;
    long steps_ = 0;

    void record(const std::vector<Run> &runs) {
        std::string sig;
        for (auto &r : runs) {
            for (size_t k = 0; k < r.segments.size(); ++k)
                sig += std::to_string(cell_.segments[r.segments[k]].gate) + ":" + std::to_string(r.nodes[k]) + ",";
            sig += std::to_string(r.nodes.back()) + "|";
        }
        for (auto &s : signatures_)
            if (s == sig) return;
        int n = static_cast<int>(runs.size());
        if (n < best_) {
            best_ = n;
            found_.clear();
            signatures_.clear();
        }
        if (found_.size() < orderings_kept) {
            found_.push_back({runs});
            signatures_.push_back(sig);
        }
    }

    void extend(std::vector<Run> &runs, size_t i, bool flip) {
        const Segment &s = cell_.segments[segs_[i]];
        runs.back().segments.push_back(segs_[i]);
        runs.back().flipped.push_back(flip);
        runs.back().nodes.push_back(flip ? s.source : s.drain);
        used_[i] = true;
        // dfs may grow runs and move its elements, so no reference into it is held across the call
        dfs(runs);
        used_[i] = false;
        runs.back().nodes.pop_back();
        runs.back().flipped.pop_back();
        runs.back().segments.pop_back();
    }

    void dfs(std::vector<Run> &runs) {
        if (++steps_ > search_limit) return;
        if (static_cast<int>(runs.size()) > best_) return;
        bool all = std::all_of(used_.begin(), used_.end(), [](bool u) { return u; });
        if (all) {
            record(runs);
            return;
        }
        if (!runs.empty()) {
            int end = runs.back().nodes.back();
            bool any = false;
            for (size_t i = 0; i < segs_.size(); ++i) {
                if (used_[i]) continue;
                const Segment &s = cell_.segments[segs_[i]];
                if (s.drain == end) { any = true; extend(runs, i, true); }
                else if (s.source == end) { any = true; extend(runs, i, false); }
            }
            if (any) return;
        }
        if (static_cast<int>(runs.size()) + 1 > best_) return;
        // A run never starts on the inner node of a series stack, which would then need a contact at each end.
        for (size_t i = 0; i < segs_.size(); ++i) {
            if (used_[i]) continue;
            const Segment &s = cell_.segments[segs_[i]];
            for (int flip = 0; flip < 2; ++flip) {
                if (pure_series(cell_, flip ? s.drain : s.source)) continue;
                Run r;
                r.nodes.push_back(flip ? s.drain : s.source);
                runs.push_back(r);
                extend(runs, i, flip == 0 ? false : true);
                runs.pop_back();
            }
        }
    }
};

// The strip's devices in the order the cell lists them, each joined to the run before it where they share a
// node and a new run begun where they do not. This is the designer's order, which keeps the stages of the two
// strips in step where the trail search would scramble them.
static Ordering listed_order(const Cell &cell, const std::vector<int> &segs) {
    Ordering o;
    for (size_t k = 0; k < segs.size(); ++k) {
        const Segment &s = cell.segments[segs[k]];
        if (!o.runs.empty()) {
            Run &r = o.runs.back();
            // a run of one device turns round where that lets the next one join
            if (r.segments.size() == 1 && r.nodes.back() != s.drain && r.nodes.back() != s.source &&
                (r.nodes.front() == s.drain || r.nodes.front() == s.source)) {
                std::swap(r.nodes.front(), r.nodes.back());
                r.flipped[0] = !r.flipped[0];
            }
            int end = r.nodes.back();
            if (end == s.drain || end == s.source) {
                bool flip = end == s.drain;
                r.segments.push_back(segs[k]);
                r.flipped.push_back(flip);
                r.nodes.push_back(flip ? s.source : s.drain);
                continue;
            }
        }
        // a new run starts on the node that the next device does not share, so that it can join
        bool flip = false;
        if (k + 1 < segs.size()) {
            const Segment &next = cell.segments[segs[k + 1]];
            flip = s.source == next.drain || s.source == next.source;
        }
        if (pure_series(cell, flip ? s.drain : s.source)) flip = !flip;
        Run r;
        r.nodes.push_back(flip ? s.drain : s.source);
        r.segments.push_back(segs[k]);
        r.flipped.push_back(flip);
        r.nodes.push_back(flip ? s.source : s.drain);
        o.runs.push_back(std::move(r));
    }
    return o;
}

struct Slot {
    int run, index, net, gap;
    int64_t l;
};

// A poly contact on the pin row beside a gate keeps Gat.b from the gates of other nets in the other strip, whose
// end caps reach past the pin row's edges. Short gates may sit on adjacent columns; long ones need more.
int gate_separation(int64_t l_a, int64_t l_b) {
    return std::max(1, columns_for(Gat_b + poly_pad / 2 + (std::max(l_a, l_b) + 1) / 2));
}

// Room between a strip's Activ and the cell edge: half of Act.b for abutment, and for PMOS the pSD and NWell
// enclosures less the template's overhang past the edge
int64_t edge_margin(const bosk_template &tmpl, int type) {
    int64_t margin = snap_up((Act_b + 1) / 2);
    if (type == BOSK_PMOS) margin = std::max({margin, pSD_c - tmpl.psd_overhang, NW_c - tmpl.nwell_overhang});
    return margin;
}

// Activ of a strip end reaches this far past its gate centre
int64_t end_reach(int64_t l) { return end_contact_offset(l) + Cnt_a / 2 + Cnt_c; }

int first_column(const bosk_template &tmpl, int type, int64_t l) {
    return columns_for(end_reach(l) + edge_margin(tmpl, type) - column_offset);
}

}  // namespace

// The Metal1 column that a strip-end contact at x reaches: the nearest column beyond its gate, outward
static int end_access_column(int gate_column, int64_t x, int side) {
    if (side < 0) {
        int nearest = x % column_pitch == 0 ? static_cast<int>(x / column_pitch) - 1 : static_cast<int>(x / column_pitch);
        return std::max(0, std::min(gate_column - 1, nearest));
    }
    return std::max(gate_column + 1, static_cast<int>(x / column_pitch));
}

// Span in x of a strip-end contact's Metal1 pad, which joins the contact to its access column
static std::pair<int64_t, int64_t> end_pad_span(int gate_column, int64_t l, int side) {
    int64_t x = column_x(gate_column) + side * end_contact_offset(l);
    int64_t column = column_x(end_access_column(gate_column, x, side));
    return {std::min(x - Cnt_a / 2, column - metal1_wire / 2), std::max(x + Cnt_a / 2, column + metal1_wire / 2)};
}

// Columns between the end gates of two runs of one strip: Act.b between their Activ and M1.b between their end pads
static int break_pitch(const std::string &cell, int64_t l_left, int64_t l_right) {
    constexpr int most = 64;
    for (int k = 2; k <= most; ++k) {
        int64_t activ_gap = column_pitch * k - end_reach(l_left) - end_reach(l_right);
        int64_t pad_gap = end_pad_span(k, l_right, -1).first - end_pad_span(0, l_left, 1).second;
        if (activ_gap >= Act_b && pad_gap >= M1_b) return k;
    }
    throw Error(BOSK_ERR_INTERNAL, "cell " + cell + ": no strip break of up to " + std::to_string(most) + " columns fits");
}

static std::vector<Slot> slots_of(const Cell &cell, const Ordering &o) {
    std::vector<Slot> out;
    for (size_t r = 0; r < o.runs.size(); ++r) {
        const Run &run = o.runs[r];
        for (size_t k = 0; k < run.segments.size(); ++k) {
            const Segment &s = cell.segments[run.segments[k]];
            int gap;
            if (r == 0 && k == 0) {
                gap = first_column(cell.tmpl, s.type, s.l);
            } else if (k == 0) {
                const Run &prev = o.runs[r - 1];
                gap = break_pitch(cell.name, cell.segments[prev.segments.back()].l, s.l);
            } else {
                int64_t lp = cell.segments[run.segments[k - 1]].l;
                gap = pure_series(cell, run.nodes[k]) ? series_pitch(std::max(lp, s.l)) : contacted_pitch(lp, s.l);
            }
            out.push_back({static_cast<int>(r), static_cast<int>(k), s.gate, gap, s.l});
        }
    }
    return out;
}

struct Assignment {
    std::vector<int> n_columns, p_columns;
    int width = INT_MAX;
    int gate_columns = INT_MAX;
};

// Pairs of N and P slots whose gates may share a column: a longest common subsequence of the two strips' gate
// nets, so that inverters and other shared gates line up instead of crossing. Each step of the walk takes a slot
// of one strip or both, so more steps than slots is an internal fault, reported rather than looped on.
static std::vector<int> anchors_of(const Cell &cell, const std::vector<Slot> &sn, const std::vector<Slot> &sp) {
    const size_t n = sn.size(), p = sp.size();
    std::vector<std::vector<int>> common(n + 1, std::vector<int>(p + 1, 0));
    for (size_t i = n; i-- > 0;)
        for (size_t j = p; j-- > 0;)
            common[i][j] = sn[i].net == sp[j].net ? common[i + 1][j + 1] + 1 : std::max(common[i + 1][j], common[i][j + 1]);
    std::vector<int> partner(n, -1);
    size_t i = 0, j = 0;
    for (size_t step = 0; i < n && j < p; ++step) {
        if (step == n + p)
            throw Error(BOSK_ERR_INTERNAL, "cell " + cell.name + ": the gate anchor walk does not end within " + std::to_string(step) + " steps");
        if (sn[i].net == sp[j].net) {
            partner[i++] = static_cast<int>(j++);
        } else if (common[i + 1][j] >= common[i][j + 1]) {
            ++i;
        } else {
            ++j;
        }
    }
    return partner;
}

static void finish(const Cell &cell, const Ordering &on, const Ordering &op, Assignment &a);

// How the two strips share gate columns: whenever the next N and P gates carry one net; only where that costs
// neither strip a wait; or exactly at the anchor pairs, where a strip waits for its partner, which can align
// gates at the cost of width
enum class Sharing { next, free, anchored };

// Gate columns for one ordering of each strip, slot by slot from the left
static Assignment assign(const Cell &cell, const Ordering &on, const Ordering &op, Sharing sharing) {
    const bool anchored = sharing == Sharing::anchored;
    std::vector<Slot> sn = slots_of(cell, on), sp = slots_of(cell, op);
    std::vector<int> partner_n(sn.size(), -1), partner_p(sp.size(), -1);
    if (anchored) {
        partner_n = anchors_of(cell, sn, sp);
        for (size_t i = 0; i < sn.size(); ++i)
            if (partner_n[i] >= 0) partner_p[partner_n[i]] = static_cast<int>(i);
    }
    Assignment a;
    a.n_columns.assign(sn.size(), -1);
    a.p_columns.assign(sp.size(), -1);
    struct Gate {
        int net;
        int64_t l;
    };
    std::map<int, Gate> taken_n, taken_p;
    size_t i = 0, j = 0;
    auto least = [](const std::vector<Slot> &s, const std::vector<int> &cols, size_t k) {
        return k == 0 ? s[0].gap : cols[k - 1] + s[k].gap;
    };
    auto blocked = [](const std::map<int, Gate> &other, int c, const Slot &slot) {
        for (auto &[column, gate] : other)
            if (gate.net != slot.net && std::abs(column - c) < gate_separation(gate.l, slot.l)) return true;
        return false;
    };
    // The first column from c on where clear(c) holds. Each gate of the other strips blocks fewer than two
    // separations of columns, so the search ends within the count below.
    auto first_free = [&](int c, const std::function<bool(int)> &clear, const Slot &slot) {
        const int most = static_cast<int>(2 * (taken_n.size() + taken_p.size()) + 1) * gate_separation(2000, 2000);
        for (int tries = 0; tries < most; ++tries, ++c)
            if (clear(c)) return c;
        throw Error(BOSK_ERR_INTERNAL, "cell " + cell.name + ": no free gate column for net " + cell.net_names[slot.net] +
                                           " within " + std::to_string(most) + " columns");
    };
    for (size_t step = 0; i < sn.size() || j < sp.size(); ++step) {
        if (step == sn.size() + sp.size())
            throw Error(BOSK_ERR_INTERNAL, "cell " + cell.name + ": the gate column assignment does not end within " + std::to_string(step) + " steps");
        int mn = i < sn.size() ? least(sn, a.n_columns, i) : INT_MAX;
        int mp = j < sp.size() ? least(sp, a.p_columns, j) : INT_MAX;
        bool together = i < sn.size() && j < sp.size() &&
                        (anchored ? partner_n[i] == static_cast<int>(j) : sn[i].net == sp[j].net && (sharing == Sharing::next || mn == mp));
        // an anchored slot waits while the other strip places the slots ahead of its partner
        if (!together && anchored) {
            if (i < sn.size() && partner_n[i] >= 0) mn = INT_MAX;
            if (j < sp.size() && partner_p[j] >= 0) mp = INT_MAX;
            if (mn == INT_MAX && mp == INT_MAX)
                throw Error(BOSK_ERR_INTERNAL, "cell " + cell.name + ": gate anchors of the two strips cross");
        }
        if (together) {
            // a gate shared by both strips keeps clear of the other nets' gates across each of them
            int c = first_free(std::max(mn, mp), [&](int k) { return !blocked(taken_p, k, sn[i]) && !blocked(taken_n, k, sp[j]); }, sn[i]);
            a.n_columns[i] = a.p_columns[j] = c;
            taken_n[c] = {sn[i].net, sn[i].l};
            taken_p[c] = {sp[j].net, sp[j].l};
            ++i;
            ++j;
        } else if (mn <= mp) {
            int c = first_free(mn, [&](int k) { return !blocked(taken_p, k, sn[i]); }, sn[i]);
            a.n_columns[i] = c;
            taken_n[c] = {sn[i].net, sn[i].l};
            ++i;
        } else {
            int c = first_free(mp, [&](int k) { return !blocked(taken_n, k, sp[j]); }, sp[j]);
            a.p_columns[j] = c;
            taken_p[c] = {sp[j].net, sp[j].l};
            ++j;
        }
    }

    finish(cell, on, op, a);
    return a;
}

// Columns that a strip needs when its last gate sits on column c: the right margin and the end pad's access
static int strip_width(const Cell &cell, const Ordering &o, int c) {
    if (o.runs.empty()) return 1;
    const Segment &last = cell.segments[o.runs.back().segments.back()];
    int64_t edge = column_x(c) + end_reach(last.l) + edge_margin(cell.tmpl, last.type);
    int64_t contact = column_x(c) + end_contact_offset(last.l);
    return std::max({1, columns_for(edge), end_access_column(c, contact, 1) + 1});
}

// Width and gate column count of an assignment
static void finish(const Cell &cell, const Ordering &on, const Ordering &op, Assignment &a) {
    a.width = std::max(a.n_columns.empty() ? 1 : strip_width(cell, on, a.n_columns.back()),
                       a.p_columns.empty() ? 1 : strip_width(cell, op, a.p_columns.back()));
    std::set<int> all(a.n_columns.begin(), a.n_columns.end());
    all.insert(a.p_columns.begin(), a.p_columns.end());
    a.gate_columns = static_cast<int>(all.size());
}

// Whether every pair of gates of the two strips keeps its separation, and each strip its pitches
static bool legal(const std::vector<Slot> &sn, const std::vector<Slot> &sp, const Assignment &a) {
    for (int t = 0; t < 2; ++t) {
        const auto &s = t ? sp : sn;
        const auto &c = t ? a.p_columns : a.n_columns;
        for (size_t k = 0; k < s.size(); ++k)
            if (c[k] < (k ? c[k - 1] : 0) + s[k].gap) return false;
    }
    for (size_t i = 0; i < sn.size(); ++i)
        for (size_t j = 0; j < sp.size(); ++j)
            if (sn[i].net != sp[j].net && std::abs(a.n_columns[i] - a.p_columns[j]) < gate_separation(sn[i].l, sp[j].l)) return false;
    return true;
}

// The narrowest assignment, then the one with the fewest gate columns, by dynamic programming over the slots of
// both strips placed in column order. A slot may wait up to most_wait columns past its least column, and no
// column beyond bound is used. Only the last gate of the other strip is tested against a new one, which holds
// because a strip's pitch is never below the separation of its own gates; the result is checked in full.
static Assignment assign_exact(const Cell &cell, const Ordering &on, const Ordering &op, int bound) {
    constexpr int most_wait = 4;
    std::vector<Slot> sn = slots_of(cell, on), sp = slots_of(cell, op);
    const int ni = static_cast<int>(sn.size()), nj = static_cast<int>(sp.size());
    const int span = bound + 1;  // column index + 1, with 0 for no gate yet
    auto index = [&](int i, int j, int cn, int cp) { return ((static_cast<long>(i) * (nj + 1) + j) * span + cn) * span + cp; };
    const long size = static_cast<long>(ni + 1) * (nj + 1) * span * span;
    Assignment none;
    if (size > 20000000) return none;
    std::vector<int> best(size, INT_MAX);
    std::vector<long> from(size, -1);
    best[index(0, 0, 0, 0)] = 0;
    for (int total = 0; total < ni + nj; ++total)
        for (int i = std::max(0, total - nj); i <= std::min(ni, total); ++i) {
            int j = total - i;
            for (int cn = 0; cn < span; ++cn)
                for (int cp = 0; cp < span; ++cp) {
                    long here = index(i, j, cn, cp);
                    if (best[here] == INT_MAX) continue;
                    int front = std::max(cn, cp) - 1;
                    for (int t = 0; t < 2; ++t) {
                        int k = t ? j : i;
                        const auto &s = t ? sp : sn;
                        if (k >= (t ? nj : ni)) continue;
                        int own = t ? cp : cn, other = t ? cn : cp;
                        int least = own ? own - 1 + s[k].gap : s[k].gap;
                        const Slot *last_other = (t ? i : j) > 0 ? &(t ? sn : sp)[(t ? i : j) - 1] : nullptr;
                        for (int c = std::max(least, front); c <= least + most_wait && c < bound; ++c) {
                            bool shared = last_other && other - 1 == c && last_other->net == s[k].net;
                            if (last_other && last_other->net != s[k].net && std::abs(other - 1 - c) < gate_separation(last_other->l, s[k].l))
                                continue;
                            long next = t ? index(i, j + 1, cn, c + 1) : index(i + 1, j, c + 1, cp);
                            int cost = best[here] + (shared ? 0 : 1);
                            if (cost < best[next]) {
                                best[next] = cost;
                                from[next] = here;
                            }
                        }
                    }
                }
        }

    // the narrowest end, then the fewest gate columns
    long chosen = -1;
    int chosen_width = INT_MAX, chosen_count = INT_MAX;
    for (int cn = 0; cn < span; ++cn)
        for (int cp = 0; cp < span; ++cp) {
            long end = index(ni, nj, cn, cp);
            if (best[end] == INT_MAX) continue;
            if ((ni > 0) != (cn > 0) || (nj > 0) != (cp > 0)) continue;
            int width = std::max(cn ? strip_width(cell, on, cn - 1) : 1, cp ? strip_width(cell, op, cp - 1) : 1);
            if (std::tie(width, best[end]) < std::tie(chosen_width, chosen_count)) {
                chosen = end;
                chosen_width = width;
                chosen_count = best[end];
            }
        }
    if (chosen < 0) return none;

    Assignment a;
    a.n_columns.assign(ni, -1);
    a.p_columns.assign(nj, -1);
    for (long at = chosen; from[at] >= 0; at = from[at]) {
        long rest = at;
        int cp = static_cast<int>(rest % span);
        rest /= span;
        int cn = static_cast<int>(rest % span);
        rest /= span;
        int j = static_cast<int>(rest % (nj + 1));
        int i = static_cast<int>(rest / (nj + 1));
        long before = from[at];
        int bj = static_cast<int>((before / span / span) % (nj + 1));
        if (bj < j) a.p_columns[j - 1] = cp - 1;
        else a.n_columns[i - 1] = cn - 1;
    }
    if (!legal(sn, sp, a)) return none;
    finish(cell, on, op, a);
    return a;
}

// Placements of one half of a cell: the best ranked, then the listed order whatever its rank
static std::vector<Placement> half_placements(const Cell &cell, int half) {
    const auto &segments = cell.segments;
    const std::string &name = cell.name;
    std::vector<int> by_type[2];
    for (size_t i = 0; i < segments.size(); ++i)
        if (segments[i].half == half) by_type[segments[i].type].push_back(static_cast<int>(i));
    // the listed order comes last, so that it is tried once the narrower trails have failed
    std::vector<Ordering> options[2];
    for (int t = 0; t < 2; ++t) {
        options[t] = Trails(cell, by_type[t]).find();
        if (options[t].empty()) throw Error(BOSK_ERR_INTERNAL, "cell " + name + ": no diffusion ordering was found within the search limit");
        options[t].push_back(listed_order(cell, by_type[t]));
    }
    const size_t listed[2] = {options[0].size() - 1, options[1].size() - 1};

    // narrowest first, then fewest gate columns, then the order found; equal column sets are kept once. The
    // listed order of both strips is kept whatever its rank.
    struct Option {
        Assignment assignment;
        size_t n, p;
    };
    std::vector<Option> found;
    for (size_t a = 0; a < options[0].size(); ++a)
        for (size_t b = 0; b < options[1].size(); ++b)
            for (Sharing sharing : {Sharing::next, Sharing::free, Sharing::anchored})
                found.push_back({assign(cell, options[0][a], options[1][b], sharing), a, b});
    auto rank = [&] {
        std::stable_sort(found.begin(), found.end(), [](const Option &x, const Option &y) {
            return std::tie(x.assignment.width, x.assignment.gate_columns) < std::tie(y.assignment.width, y.assignment.gate_columns);
        });
    };
    rank();

    // the exact assignment for the listed order and the best-ranked pairs of orderings
    std::vector<std::pair<size_t, size_t>> pairs{{listed[0], listed[1]}};
    for (auto &o : found) {
        if (pairs.size() > placements_kept) break;
        if (std::find(pairs.begin(), pairs.end(), std::make_pair(o.n, o.p)) == pairs.end()) pairs.push_back({o.n, o.p});
    }
    for (auto [a, b] : pairs) {
        int bound = INT_MAX;
        for (auto &o : found)
            if (o.n == a && o.p == b) bound = std::min(bound, o.assignment.width);
        Assignment exact = assign_exact(cell, options[0][a], options[1][b], bound);
        if (exact.width != INT_MAX) found.push_back({exact, a, b});
    }
    rank();

    std::vector<Placement> placements;
    std::set<std::string> seen;
    size_t ranked = 0;
    for (auto &o : found) {
        bool as_listed = o.n == listed[0] && o.p == listed[1];
        if (ranked >= placements_kept && !as_listed) continue;
        Placement pl;
        pl.runs[0] = options[0][o.n].runs;
        pl.runs[1] = options[1][o.p].runs;
        const std::vector<int> *columns_of[2] = {&o.assignment.n_columns, &o.assignment.p_columns};
        std::string signature;
        for (int t = 0; t < 2; ++t) {
            size_t k = 0;
            for (auto &r : pl.runs[t]) {
                for (size_t g = 0; g < r.segments.size(); ++g) {
                    r.columns.push_back((*columns_of[t])[k++]);
                    signature += std::to_string(r.segments[g]) + (r.flipped[g] ? "f" : "") + "@" + std::to_string(r.columns.back()) + ",";
                }
                signature += "|";
            }
            signature += "/";
        }
        if (!seen.insert(signature).second) continue;
        pl.columns = o.assignment.width;
        pl.listed = as_listed;
        placements.push_back(std::move(pl));
        ++ranked;
    }
    return placements;
}

void Cell::place() {
    if (placed) throw Error(BOSK_ERR_STATE, "cell " + name + " is already placed");
    if (segments.empty()) throw Error(BOSK_ERR_ARGUMENT, "cell " + name + " has no device");
    placements = half_placements(*this, 0);
    if (halves == 2) {
        // the two halves side by side in every pairing, narrowest first; the listed pairing is kept
        std::vector<Placement> upper = half_placements(*this, 1);
        struct Pairing {
            size_t lower, upper;
            int columns;
        };
        std::vector<Pairing> pairings;
        for (size_t a = 0; a < placements.size(); ++a)
            for (size_t b = 0; b < upper.size(); ++b)
                pairings.push_back({a, b, std::max(placements[a].columns, upper[b].columns)});
        std::stable_sort(pairings.begin(), pairings.end(), [](const Pairing &x, const Pairing &y) {
            return std::tie(x.columns, x.lower) < std::tie(y.columns, y.lower);
        });
        std::vector<Placement> joined;
        for (auto &p : pairings) {
            bool listed = placements[p.lower].listed && upper[p.upper].listed;
            if (joined.size() >= placements_kept && !listed) continue;
            Placement pl = placements[p.lower];
            pl.runs[2] = upper[p.upper].runs[0];
            pl.runs[3] = upper[p.upper].runs[1];
            pl.columns = p.columns;
            pl.listed = listed;
            joined.push_back(std::move(pl));
        }
        placements = std::move(joined);

        // The first two columns are left free of diffusion, so that a net with no gate in a half, such as an
        // output, can cross the middle rail on a poly wire that runs up beside the strips on column 0 and reach it
        // on Metal1 along column 1.
        const int free_columns = 2;
        for (auto &pl : placements) {
            for (auto &strip : pl.runs)
                for (auto &run : strip)
                    for (int &c : run.columns) c += free_columns;
            pl.columns += free_columns;
        }
    }
    take_placement(0);
}

void Cell::take_placement(size_t k) {
    if (k >= placements.size()) throw Error(BOSK_ERR_STATE, "cell " + name + " has no placement " + std::to_string(k));
    routed.clear();
    routed_bands.reset();
    owner.clear();
    history.clear();
    claimed.clear();
    routed_ok = false;
    metal2_wires = 0;
    placement = k;
    for (int i = 0; i < 4; ++i) {
        strips[i].type = i % 2 ? BOSK_PMOS : BOSK_NMOS;
        strips[i].half = i / 2;
        strips[i].runs = placements[k].runs[i];
    }
    columns = placements[k].columns;
    placed = true;
    lay_fixed();
}

// Fixed shapes

void Cell::lay_fixed() {
    fixed.clear();
    fixed_bands.reset();
    terminals.clear();
    pins_laid.clear();
    const int64_t width = column_pitch * columns;
    const int64_t half_height = row_pitch * (rules::rows - 1);

    // A poly wire crosses the middle rail on a column that carries no gate of either PMOS strip, since those
    // gates reach the poly rows beside the rail. Crossings keep a column with a tie contact between them, and
    // none lies on the right edge column. On column 0, which no diffusion reaches, the tie starts past the gap.
    crossing.assign(columns, false);
    if (halves == 2) {
        std::vector<bool> gate(columns, false);
        for (int strip : {1, 3})
            for (auto &run : strips[strip].runs)
                for (int c : run.columns) gate[c] = true;
        int last = -2;
        for (int c = 0; c + 1 < columns; ++c)
            if (!gate[c] && c - last >= 2) {
                crossing[c] = true;
                last = c;
            }
    }
    for (int half = 0; half < halves; ++half) {
        size_t first_shape = fixed.size(), first_terminal = terminals.size();
        lay_half(half);
        if (half == 0) continue;

        // the upper half mirrors the lower one about the middle rail
        auto mirror = [&](Rect r) { return Rect{r.x0, 2 * half_height - r.y1, r.x1, 2 * half_height - r.y0}; };
        for (size_t i = first_shape; i < fixed.size(); ++i) fixed[i].rect = mirror(fixed[i].rect);
        for (size_t i = first_terminal; i < terminals.size(); ++i)
            for (auto &a : terminals[i].access) {
                int kind, c, r;
                node_of(a.node, kind, c, r);
                a.node = node_key(kind, c, 2 * (rules::rows - 1) - r);
                a.stub = mirror(a.stub);
            }
    }

    // One terminal for each supply, reached from beside any of its rails. The VSS rails of a double-height cell
    // are joined outside it, as the rows' rails are.
    for (int net = 0; net < 2; ++net) {
        Terminal *first = nullptr;
        for (auto &t : terminals) {
            if (t.net != net || t.what != "rail") continue;
            if (!first) {
                first = &t;
                continue;
            }
            first->access.insert(first->access.end(), t.access.begin(), t.access.end());
            t.access.clear();
        }
    }
    terminals.erase(std::remove_if(terminals.begin(), terminals.end(), [](const Terminal &t) { return t.what == "rail" && t.access.empty(); }),
                    terminals.end());
    fixed.push_back({BOSK_LAYER_BOUNDARY, {0, 0, width, half_height * halves}, -1, Tag::none});
}

// The fixed shapes and terminals of one half, in the lower half's coordinates
void Cell::lay_half(int half) {
    const int64_t width = column_pitch * columns;
    const int64_t top = row_pitch * (rules::rows - 1);
    const int64_t pad_y = row_y(pin_row());

    n_top = nmos_top(tmpl);
    p_bottom = pmos_bottom(tmpl);

    // rails, ties and implants; the upper half shares the lower one's VDD rail, tie and tie contacts
    const bool own_vdd = half == 0;
    int64_t half_rail = tmpl.rail_width / 2, half_tie = tmpl.tie_width / 2;
    fixed.push_back({BOSK_LAYER_METAL1, {0, -half_rail, width, half_rail}, 0, Tag::rail});
    if (own_vdd) fixed.push_back({BOSK_LAYER_METAL1, {0, top - half_rail, width, top + half_rail}, 1, Tag::rail});
    fixed.push_back({BOSK_LAYER_ACTIV, {0, -half_tie, width, half_tie}, 0, Tag::tie});

    // Nothing but GatPoly may cross the middle rail of a double-height cell: Metal1 would meet the rows' rail and
    // Metal2 the block's rail via stacks. The middle tie therefore leaves a gap for a poly wire at each crossing
    // column, and loses the tie contact there.
    const int64_t gap_half = poly_wire / 2 + Gat_d;
    std::vector<int64_t> gaps;
    if (own_vdd && halves == 2)
        for (int c = 0; c < columns; ++c)
            if (crossing[c]) gaps.push_back(column_x(c));
    if (own_vdd) {
        int64_t from = 0;
        for (int64_t x : gaps) {
            if (x - gap_half - from >= Act_a) fixed.push_back({BOSK_LAYER_ACTIV, {from, top - half_tie, x - gap_half, top + half_tie}, 1, Tag::tie});
            from = x + gap_half;
        }
        fixed.push_back({BOSK_LAYER_ACTIV, {from, top - half_tie, width, top + half_tie}, 1, Tag::tie});
    }
    for (int64_t x = tmpl.tie_contact_offset; x + tmpl.tie_contact_size / 2 <= width; x += tmpl.tie_contact_pitch) {
        fixed.push_back({BOSK_LAYER_CONT, Rect::centred(x, 0, tmpl.tie_contact_size, tmpl.tie_contact_size), 0, Tag::tie});
        bool in_gap = std::any_of(gaps.begin(), gaps.end(), [&](int64_t g) {
            return std::abs(x - g) < gap_half + tmpl.tie_contact_size / 2 + Cnt_c;
        });
        if (own_vdd && !in_gap)
            fixed.push_back({BOSK_LAYER_CONT, Rect::centred(x, top, tmpl.tie_contact_size, tmpl.tie_contact_size), 1, Tag::tie});
    }
    fixed.push_back({BOSK_LAYER_NWELL, {-tmpl.nwell_overhang, tmpl.nwell_bottom, width + tmpl.nwell_overhang, tmpl.nwell_top}, -1, Tag::none});
    fixed.push_back({BOSK_LAYER_PSD, {-tmpl.psd_overhang, tmpl.psd_pmos_bottom, width + tmpl.psd_overhang, tmpl.psd_pmos_top}, -1, Tag::none});
    fixed.push_back({BOSK_LAYER_PSD, {-tmpl.psd_overhang, tmpl.psd_tie_bottom, width + tmpl.psd_overhang, tmpl.psd_tie_top}, -1, Tag::none});

    // rail terminals, reached from the row beside each rail
    for (int net = 0; net < 2; ++net) {
        Terminal t;
        t.net = net;
        t.what = "rail";
        int row = net == 0 ? 1 : rules::rows - 2;
        for (int c = 0; c < columns; ++c) {
            Rect sq = Rect::centred(column_x(c), row_y(row), metal1_wire, metal1_wire);
            Rect stub = net == 0 ? Rect{sq.x0, half_rail, sq.x1, sq.y1} : Rect{sq.x0, sq.y0, sq.x1, top - half_rail};
            t.access.push_back({node_key(BOSK_NODE_METAL1, c, row), BOSK_NODE_METAL1, stub, BOSK_LAYER_METAL1});
        }
        terminals.push_back(t);
    }

    const int64_t pin_half = pin_height / 2;
    for (auto &strip : strips) {
        if (strip.half != half) continue;
        bool nmos = strip.type == BOSK_NMOS;
        // contact pads keep clear of the rails and of a pin on the pin row
        int64_t contact_low = nmos ? half_rail + M1_e + M1_c1 : pad_y + pin_half + M1_b + M1_c1;
        int64_t contact_high = nmos ? pad_y - pin_half - M1_b - M1_c1 : top - half_rail - M1_e - M1_c1;
        // A narrow NMOS sits lower than the strip top, so that its contact stays clear of the pin row. Spans of
        // one strip stay nested, so the narrower of two neighbours holds their shared contact.
        auto span = [&](int64_t w) {
            if (!nmos) return std::pair<int64_t, int64_t>{p_bottom, p_bottom + w};
            int64_t y1 = std::min(n_top, contact_high - Cnt_a - Cnt_c + w);
            return std::pair<int64_t, int64_t>{y1 - w, y1};
        };

        for (auto &run : strip.runs) {
            size_t n = run.segments.size();
            std::vector<int64_t> node_x(n + 1);
            std::vector<bool> contacted(n + 1, true);
            std::vector<int> contact_column(n + 1, -1);
            for (size_t k = 0; k <= n; ++k) {
                if (k == 0) {
                    node_x[k] = column_x(run.columns[0]) - end_contact_offset(segments[run.segments[0]].l);
                } else if (k == n) {
                    node_x[k] = column_x(run.columns[n - 1]) + end_contact_offset(segments[run.segments[n - 1]].l);
                } else if (pure_series(*this, run.nodes[k])) {
                    contacted[k] = false;
                    node_x[k] = (column_x(run.columns[k - 1]) + column_x(run.columns[k])) / 2;
                } else {
                    contact_column[k] = run.columns[k - 1] + columns_for(end_contact_offset(segments[run.segments[k - 1]].l));
                    node_x[k] = column_x(contact_column[k]);
                }
            }

            // Where two neighbours differ in width the Activ steps between them. The step sits at the shared node
            // unless that leaves the wider one's Activ short of Act.c past its gate, as a long gate one column
            // from the node does; it then moves toward the narrower gate.
            auto gate_left = [&](size_t k) { return column_x(run.columns[k]) - snap_down(segments[run.segments[k]].l / 2); };
            std::vector<int64_t> step_x(node_x);
            for (size_t k = 1; k < n; ++k) {
                if (!contacted[k]) continue;
                const Segment &left = segments[run.segments[k - 1]], &right = segments[run.segments[k]];
                if (left.w > right.w) step_x[k] = std::max(step_x[k], gate_left(k - 1) + left.l + Act_c);
                if (left.w < right.w) step_x[k] = std::min(step_x[k], gate_left(k) - Act_c);
            }

            // diffusion and gates
            for (size_t k = 0; k < n; ++k) {
                const Segment &s = segments[run.segments[k]];
                auto [y0, y1] = span(s.w);
                int64_t x0 = k == 0 ? node_x[0] - Cnt_a / 2 - Cnt_c : step_x[k];
                int64_t x1 = k + 1 == n ? node_x[n] + Cnt_a / 2 + Cnt_c : step_x[k + 1];
                fixed.push_back({BOSK_LAYER_ACTIV, {x0, y0, x1, y1}, -1, Tag::activ});
                int64_t gx = column_x(run.columns[k]);
                Rect gate{gate_left(k), y0 - Gat_c, gate_left(k) + s.l, y1 + Gat_c};
                fixed.push_back({BOSK_LAYER_GATPOLY, gate, s.gate, Tag::gate});

                Terminal t;
                t.net = s.gate;
                t.what = "gate of " + s.name;
                int c = run.columns[k];
                int below = -1, above = -1;
                for (int r = 0; r < rules::rows; ++r) {
                    int64_t y = row_y(r);
                    if (y + poly_wire / 2 + Gat_d <= y0) below = r;
                    if (above < 0 && y - poly_wire / 2 - Gat_d >= y1) above = r;
                }
                if (below >= 0) {
                    Rect sq = Rect::centred(gx, row_y(below), poly_wire, poly_wire);
                    t.access.push_back({node_key(BOSK_NODE_POLY, c, below), BOSK_NODE_POLY, {sq.x0, std::min(sq.y0, gate.y0), sq.x1, std::max(sq.y1, gate.y0)}, BOSK_LAYER_GATPOLY});
                }
                if (above >= 0) {
                    Rect sq = Rect::centred(gx, row_y(above), poly_wire, poly_wire);
                    t.access.push_back({node_key(BOSK_NODE_POLY, c, above), BOSK_NODE_POLY, {sq.x0, std::min(sq.y0, gate.y1), sq.x1, std::max(sq.y1, gate.y1)}, BOSK_LAYER_GATPOLY});
                }
                terminals.push_back(t);
            }

            // contacts on every contacted node
            for (size_t k = 0; k <= n; ++k) {
                if (!contacted[k]) continue;
                int64_t w = INT64_MAX;
                if (k > 0) w = std::min(w, segments[run.segments[k - 1]].w);
                if (k < n) w = std::min(w, segments[run.segments[k]].w);
                auto [y0, y1] = span(w);
                int64_t lo = std::max(y0 + Cnt_c, contact_low);
                int64_t hi = std::min(y1 - Cnt_c, contact_high);
                int count = hi - lo >= Cnt_a ? static_cast<int>((hi - lo + Cnt_b) / (Cnt_a + Cnt_b)) : 0;
                if (count < 1)
                    throw Error(BOSK_ERR_RULE, "cell " + name + ": no room for a contact on net " + net_names[run.nodes[k]]);
                int64_t total = count * Cnt_a + (count - 1) * Cnt_b;
                int64_t start = snap_down(lo + (hi - lo - total) / 2);
                int net_k = run.nodes[k];
                int64_t x = node_x[k];
                for (int i = 0; i < count; ++i) {
                    int64_t cy = start + i * (Cnt_a + Cnt_b);
                    fixed.push_back({BOSK_LAYER_CONT, {x - Cnt_a / 2, cy, x + Cnt_a / 2, cy + Cnt_a}, net_k, Tag::diffusion_contact});
                }
                Rect pad{x - Cnt_a / 2, start - M1_c1, x + Cnt_a / 2, start + total + M1_c1};
                int column = contact_column[k];
                Tag tag = Tag::diffusion_contact;
                if (k == 0 || k == n) {
                    int side = k == 0 ? -1 : 1;
                    column = end_access_column(run.columns[k == 0 ? 0 : n - 1], x, side);
                    pad.x0 = std::min(pad.x0, column_x(column) - metal1_wire / 2);
                    pad.x1 = std::max(pad.x1, column_x(column) + metal1_wire / 2);
                    tag = Tag::end_contact;
                }

                // a lone contact's pad grows away from the pin row, then towards it, to meet the Metal1 area rule
                int64_t height = snap_up((M1_d + pad.width() - 1) / pad.width());
                int64_t floor = nmos ? half_rail + M1_e : pad_y + pin_half + M1_b;
                int64_t ceiling = nmos ? pad_y - pin_half - M1_b : top - half_rail - M1_e;
                if (pad.height() < height) {
                    if (nmos) {
                        pad.y0 = std::max(floor, pad.y1 - height);
                        pad.y1 = std::max(pad.y1, std::min(ceiling, pad.y0 + height));
                    } else {
                        pad.y1 = std::min(ceiling, pad.y0 + height);
                        pad.y0 = std::min(pad.y0, std::max(floor, pad.y1 - height));
                    }
                }
                fixed.push_back({BOSK_LAYER_METAL1, pad, net_k, tag});

                Terminal t;
                t.net = net_k;
                t.what = std::string(tag_name(tag)) + " at x " + std::to_string(x) + " nm";
                int64_t cx = column_x(column);
                for (int r = 1; r < rules::rows - 1; ++r) {
                    Rect sq = Rect::centred(cx, row_y(r), metal1_wire, metal1_wire);
                    if (sq.y0 > pad.y1 + row_pitch || sq.y1 < pad.y0 - row_pitch) continue;
                    Rect stub = sq;
                    if (sq.y1 < pad.y0) stub.y1 = pad.y0;
                    if (sq.y0 > pad.y1) stub.y0 = pad.y1;
                    t.access.push_back({node_key(BOSK_NODE_METAL1, column, r), BOSK_NODE_METAL1, stub, BOSK_LAYER_METAL1});
                }
                terminals.push_back(t);
            }
        }
    }
}

}  // namespace bosk
