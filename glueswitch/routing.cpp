#include <algorithm>
#include <cmath>
#include <cstdint>
#include <functional>
#include <limits>
#include <queue>
#include <tuple>
#include <vector>

namespace {

using Entry = std::tuple<double, double, int64_t>;

}  // namespace

extern "C" {

// A* from the sources to the nearest target (glueswitch/router.py, Router.search). The caller gives
// each resource's step cost for the net: 0 for one it holds, infinity for one it may not use.
// Vertices leave the queue in the order of (cost + bound, cost, vertex) and a neighbour is taken
// only at a strictly lower cost, which is how the earlier pure-Python search broke ties, so both
// find the same path and draw the same cell.
// Returns the number of vertices on the path (target first, a source last), 0 where no target
// can be reached, or -1 where the path does not fit in capacity. steps gets the resource of each
// step, one fewer than the vertices.
int64_t glueswitch_search(int64_t vertex_count, const int64_t *adjacency_start,
                          const int64_t *adjacency_vertex, const int64_t *adjacency_resource,
                          const double *costs, const int64_t *xs, const int64_t *ys,
                          const uint8_t *placed, int32_t bounded, int64_t left, int64_t right,
                          int64_t bottom, int64_t top, double scale, const int64_t *sources,
                          int64_t source_count, const uint8_t *is_target, int64_t *path,
                          int64_t *steps, int64_t capacity) {
    const double infinity = std::numeric_limits<double>::infinity();
    std::vector<double> best(vertex_count, infinity);
    std::vector<int64_t> came_vertex(vertex_count, -1);
    std::vector<int64_t> came_resource(vertex_count, -1);

    auto bound = [&](int64_t vertex) -> double {
        if (!bounded || !placed[vertex]) {
            return 0.0;
        }
        int64_t x = xs[vertex], y = ys[vertex];
        int64_t across = std::max<int64_t>({0, left - x, x - right});
        int64_t up = std::max<int64_t>({0, bottom - y, y - top});
        return scale * static_cast<double>(across + up);
    };

    std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> frontier;
    for (int64_t index = 0; index < source_count; ++index) {
        int64_t vertex = sources[index];
        best[vertex] = 0.0;
        frontier.emplace(bound(vertex), 0.0, vertex);
    }
    while (!frontier.empty()) {
        auto [estimate, cost, vertex] = frontier.top();
        frontier.pop();
        (void)estimate;
        if (cost > best[vertex]) {
            continue;
        }
        if (is_target[vertex]) {
            int64_t length = 0;
            for (int64_t at = vertex;; at = came_vertex[at]) {
                if (length == capacity) {
                    return -1;
                }
                path[length] = at;
                if (came_vertex[at] < 0) {
                    break;
                }
                steps[length] = came_resource[at];
                ++length;
            }
            return length + 1;
        }
        for (int64_t entry = adjacency_start[vertex]; entry < adjacency_start[vertex + 1]; ++entry) {
            double step = costs[adjacency_resource[entry]];
            if (std::isinf(step)) {
                continue;
            }
            int64_t next = adjacency_vertex[entry];
            double total = cost + step;
            if (total < best[next]) {
                best[next] = total;
                came_vertex[next] = vertex;
                came_resource[next] = adjacency_resource[entry];
                frontier.emplace(total + bound(next), total, next);
            }
        }
    }
    return 0;
}

// Every ordered pair (i, j) of rectangles, i == j included, whose distance is less than limit:
// the squares of the x and y gaps summed, each gap 0 where the two overlap along that axis. The
// rectangles come sorted by their left edge, so each one meets only those after it whose left edge
// lies less than limit right of its own right edge. Each pair gives the routing graph's key
// owner[i] * width + owner[j] + 1, or owner[i] * width where both shapes are of one resource, so
// that a resource's own key sorts first among its own; and, where i is a pin bar's keep-out and j
// a drawn shape, owner[i] * resources + owner[j] in crowded. Returns the number of keys, of which
// the first capacity are written; *crowded_found is the number of crowded keys, of which at most
// crowded_capacity are written.
int64_t glueswitch_near_keys(int64_t count, const int64_t *x0, const int64_t *y0, const int64_t *x1,
                             const int64_t *y1, const int64_t *owner, const uint8_t *kept, int64_t limit,
                             int64_t width, int64_t resources, int64_t *keys, int64_t capacity,
                             int64_t *crowded, int64_t crowded_capacity, int64_t *crowded_found) {
    int64_t found = 0, beside = 0;
    auto emit = [&](int64_t a, int64_t b) {
        if (found < capacity) {
            keys[found] = owner[a] * width + (owner[a] == owner[b] ? 0 : owner[b] + 1);
        }
        ++found;
        if (kept[a] && !kept[b]) {
            if (beside < crowded_capacity) {
                crowded[beside] = owner[a] * resources + owner[b];
            }
            ++beside;
        }
    };
    for (int64_t i = 0; i < count; ++i) {
        for (int64_t j = i; j < count && x0[j] < x1[i] + limit; ++j) {
            int64_t dx = std::max<int64_t>({0, x0[j] - x1[i], x0[i] - x1[j]});
            int64_t dy = std::max<int64_t>({0, y0[j] - y1[i], y0[i] - y1[j]});
            if (dx * dx + dy * dy < limit * limit) {
                emit(i, j);
                if (j != i) {
                    emit(j, i);
                }
            }
        }
    }
    *crowded_found = beside;
    return found;
}

// Every pair (i, j) of a rectangle i of the first set and j of the second whose distance is less
// than the limit for j, measured as above. The second set is a cell's fixed shapes on one layer,
// few beside the routing's, so each pair is tried.
int64_t glueswitch_near_between(int64_t count, const int64_t *x0, const int64_t *y0, const int64_t *x1,
                                const int64_t *y1, int64_t other_count, const int64_t *other_x0,
                                const int64_t *other_y0, const int64_t *other_x1, const int64_t *other_y1,
                                const int64_t *limits, int64_t *first, int64_t *second,
                                int64_t capacity) {
    int64_t found = 0;
    for (int64_t i = 0; i < count; ++i) {
        for (int64_t j = 0; j < other_count; ++j) {
            int64_t dx = std::max<int64_t>({0, other_x0[j] - x1[i], x0[i] - other_x1[j]});
            int64_t dy = std::max<int64_t>({0, other_y0[j] - y1[i], y0[i] - other_y1[j]});
            if (dx * dx + dy * dy < limits[j] * limits[j]) {
                if (found < capacity) {
                    first[found] = i;
                    second[found] = j;
                }
                ++found;
            }
        }
    }
    return found;
}

}  // extern "C"
