// Rectangles in nm
#pragma once

#include <algorithm>
#include <cstdint>
#include <vector>

namespace bosk {

struct Rect {
    int64_t x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    static Rect centred(int64_t x, int64_t y, int64_t w, int64_t h) {
        return {x - w / 2, y - h / 2, x - w / 2 + w, y - h / 2 + h};
    }
    int64_t width() const { return x1 - x0; }
    int64_t height() const { return y1 - y0; }
    Rect joined(const Rect &o) const {
        return {std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1)};
    }
};

// Squared Euclidean gap between two rectangles; zero when they touch or overlap
inline int64_t gap_squared(const Rect &a, const Rect &b) {
    int64_t dx = std::max<int64_t>({0, b.x0 - a.x1, a.x0 - b.x1});
    int64_t dy = std::max<int64_t>({0, b.y0 - a.y1, a.y0 - b.y1});
    return dx * dx + dy * dy;
}

inline bool overlaps(const Rect &a, const Rect &b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

// Area covered by a set of rectangles, each counted once where they overlap
inline int64_t union_area(const std::vector<Rect> &rects) {
    std::vector<int64_t> xs;
    for (auto &r : rects) {
        xs.push_back(r.x0);
        xs.push_back(r.x1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    int64_t area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
        std::vector<std::pair<int64_t, int64_t>> spans;
        for (auto &r : rects)
            if (r.x0 <= xs[i] && r.x1 >= xs[i + 1]) spans.push_back({r.y0, r.y1});
        std::sort(spans.begin(), spans.end());
        int64_t covered = 0, top = INT64_MIN;
        for (auto &[y0, y1] : spans) {
            if (y1 <= top) continue;
            covered += y1 - std::max(y0, top);
            top = y1;
        }
        area += covered * (xs[i + 1] - xs[i]);
    }
    return area;
}

}  // namespace bosk
