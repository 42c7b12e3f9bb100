// Rectangles in nm
#pragma once

#include <algorithm>
#include <cstdint>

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

}  // namespace bosk
