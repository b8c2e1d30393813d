import heapq
import math
from collections import defaultdict

BUCKET = 1000           # nm, spatial index cell


class RoutingError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def covers(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


class Plane:
    """Committed shapes of one layer, with the spacing the kit asks between them."""

    def __init__(self, name, space, wide_space=None):
        self.name = name
        self.space = space
        self.wide_space = wide_space or space
        self.buckets = defaultdict(list)
        self.shapes = []

    def keys(self, rect, margin):
        for bx in range((rect[0] - margin) // BUCKET, (rect[2] + margin) // BUCKET + 1):
            for by in range((rect[1] - margin) // BUCKET, (rect[3] + margin) // BUCKET + 1):
                yield bx, by

    def add(self, rect, net, wide=False, wire=False):
        entry = (rect, net, wide, wire)
        self.shapes.append(entry)
        for key in self.keys(rect, 0):
            self.buckets[key].append(entry)

    def remove_wires(self, net):
        gone = {id(entry) for entry in self.shapes if entry[3] and entry[1] == net}
        self.shapes = [entry for entry in self.shapes if id(entry) not in gone]
        for key, entries in self.buckets.items():
            self.buckets[key] = [entry for entry in entries if id(entry) not in gone]

    def near(self, rect, margin, fixed_only=False):
        seen = set()
        for key in self.keys(rect, margin):
            for entry in self.buckets.get(key, ()):
                if id(entry) not in seen and not (fixed_only and entry[3]):
                    seen.add(id(entry))
                    yield entry[:3]

    def covered(self, rect, net):
        return any(other_net == net and covers(other, rect) for other, other_net, _ in self.near(rect, 0))

    def conflict(self, rect, net, fixed_only=False):
        """A shape of another net within spacing; gaps within one net are filled after routing."""
        for other, other_net, wide in self.near(rect, self.wide_space, fixed_only):
            limit = self.wide_space if wide else self.space
            if (other_net != net or net is None) and distance(rect, other) < limit:
                return other_net
        return None

    def blockers(self, rect, net):
        return {other_net for other, other_net, wide in self.near(rect, self.wide_space)
                if other_net != net and distance(rect, other) < (self.wide_space if wide else self.space)}


class Geometry:
    """Every committed shape by layer, and the spacing checks that the router leans on."""

    def __init__(self, rules, width, metal2_band, poly_band):
        nm = rules.nm
        self.rules = rules
        self.width = width
        self.metal2_band = metal2_band      # list of (y0, y1) where Metal2 may lie
        self.poly_band = poly_band          # list of (x0, x1) where poly may cross the VDD rail
        self.planes = {
            "activ": Plane("activ", nm("Act_b")),
            "poly": Plane("poly", nm("Gat_b")),
            "cont": Plane("cont", nm("Cnt_b")),
            "m1": Plane("m1", nm("M1_b"), nm("M1_e")),
            "via1": Plane("via1", nm("V1_b")),
            "m2": Plane("m2", nm("Mn_b")),
        }
        self.gat_d = nm("Gat_d")
        self.cnt_e = nm("Cnt_e")
        self.sides = {"poly": (nm("Gat_b") + 1) // 2, "m1": (nm("M1_b") + 1) // 2,
                      "m2": (nm("Mn_b") + 1) // 2}
        self.wires = []     # (layer, rect, net) added by routing, in order
        self.fixed_only = False     # while looking for the nets that block a route

    def add(self, layer, rect, net, wide=False, wire=False):
        self.planes[layer].add(rect, net, wide, wire)

    def remove_wires(self, net):
        for plane in self.planes.values():
            plane.remove_wires(net)
        self.wires = [wire for wire in self.wires if wire[2] != net]

    def inside_sides(self, layer, rect):
        side = self.sides.get(layer, 0)
        return rect[0] >= side and rect[2] <= self.width - side

    def legal(self, layer, rect, net):
        plane = self.planes[layer]
        if plane.covered(rect, net):
            return True
        if not self.inside_sides(layer, rect):
            return False
        if plane.conflict(rect, net, self.fixed_only) is not None:
            return False
        if layer == "poly":
            if any(distance(rect, activ) < self.gat_d for activ, _, _ in self.planes["activ"].near(rect, self.gat_d)):
                return False
        if layer == "m2":
            if not any(low <= rect[1] and rect[3] <= high for low, high in self.metal2_band):
                return False
        return True

    def legal_contact(self, rect, net):
        if self.planes["cont"].conflict(rect, net, self.fixed_only) is not None:
            return False
        return not any(distance(rect, activ) < self.cnt_e
                       for activ, _, _ in self.planes["activ"].near(rect, self.cnt_e))


class Grid:
    """Routing nodes: (layer, column, row) over the columns of the placement."""

    def __init__(self, xs, rows, crossings, poly_horizontal_rows, contact_rows, via_rows):
        self.xs = xs
        self.rows = rows                    # layer -> sorted list of y
        self.crossings = crossings          # poly row pairs that cross the VDD rail
        self.poly_horizontal_rows = set(poly_horizontal_rows)
        self.contact_rows = set(contact_rows)
        self.via_rows = set(via_rows)
        self.row_index = {layer: {y: j for j, y in enumerate(ys)} for layer, ys in rows.items()}

    def point(self, node):
        layer, i, j = node
        return self.xs[i], self.rows[layer][j]

    def nodes(self):
        for layer, ys in self.rows.items():
            for i in range(len(self.xs)):
                for j in range(len(ys)):
                    yield (layer, i, j)


class Router:
    def __init__(self, rules, grid, geometry):
        nm = rules.nm
        self.grid = grid
        self.geometry = geometry
        self.half = {"m1": nm("M1_a") // 2, "m2": nm("Mn_a") // 2, "poly": nm("Gat_a") // 2}
        cont = nm("Cnt_a") // 2
        via = nm("V1_a") // 2
        self.cont = cont
        self.via = via
        self.poly_pad = cont + nm("Cnt_d")
        # metal pads: (half across, half along the endcap direction)
        self.m1_cont_pad = (cont + nm("M1_c"), cont + nm("M1_c1"))
        self.m1_via_pad = (via + nm("V1_c"), via + nm("V1_c1"))
        self.m2_via_pad = (via + nm("Mn_c"), via + METAL2_VIA1_ENDCAP)
        # Metal2 runs across the block's vertical tracks, so it is the dearest layer
        self.cost = {"m1": 1.0, "m2": 1.5, "poly": 4.0, "cont": 600, "via1": 300}
        self.edge_cache = {}
        self.failed = None      # (sources, targets, pin bar request) of the last route that failed

    # SHAPES OF ONE STEP

    def wire(self, layer, a, b):
        (xa, ya), (xb, yb) = self.grid.point(a), self.grid.point(b)
        half = self.half[layer]
        if layer == "poly" and xa == xb:
            return [(layer, (xa - half, min(ya, yb), xa + half, max(ya, yb)))]
        return [(layer, (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))]

    def pads(self, pad, x, y, vertical):
        across, along = pad
        if vertical:
            return (x - across, y - along, x + across, y + along)
        return (x - along, y - across, x + along, y + across)

    def contact_options(self, x, y):
        c, p = self.cont, self.poly_pad
        for vertical in (False, True):
            yield [("cont", (x - c, y - c, x + c, y + c)), ("poly", (x - p, y - p, x + p, y + p)),
                   ("m1", self.pads(self.m1_cont_pad, x, y, vertical))]

    def via_options(self, x, y):
        v = self.via
        for m1_vertical in (True, False):
            for m2_vertical in (True, False):
                yield [("via1", (x - v, y - v, x + v, y + v)),
                       ("m1", self.pads(self.m1_via_pad, x, y, m1_vertical)),
                       ("m2", self.pads(self.m2_via_pad, x, y, m2_vertical))]

    def legal_shapes(self, shapes, net):
        for layer, rect in shapes:
            if layer == "cont":
                if not self.geometry.legal_contact(rect, net):
                    return False
            elif layer == "via1":
                if self.geometry.planes["via1"].conflict(rect, net, self.geometry.fixed_only) is not None:
                    return False
            elif not self.geometry.legal(layer, rect, net):
                return False
        return True

    # NEIGHBOURS

    def steps(self, node):
        layer, i, j = node
        grid = self.grid
        ys = grid.rows[layer]
        y = ys[j]
        moves = []
        if layer in ("m1", "m2") or (layer == "poly" and y in grid.poly_horizontal_rows):
            for di in (-1, 1):
                if 0 <= i + di < len(grid.xs):
                    moves.append((layer, i + di, j))
        if layer in ("m1", "m2"):
            for dj in (-1, 1):
                if 0 <= j + dj < len(ys):
                    moves.append((layer, i, j + dj))
        if layer == "poly":
            for dj in (-1, 1):
                if 0 <= j + dj < len(ys):
                    pair = tuple(sorted((y, ys[j + dj])))
                    if pair in grid.crossings and not any(
                            low <= grid.xs[i] <= high for low, high in self.geometry.poly_band):
                        continue
                    moves.append((layer, i, j + dj))
        if y in grid.contact_rows:
            other = "m1" if layer == "poly" else "poly" if layer == "m1" else None
            if other:
                moves.append((other, i, grid.row_index[other][y]))
        if y in grid.via_rows and layer in ("m1", "m2"):
            other = "m2" if layer == "m1" else "m1"
            if y in grid.row_index[other]:
                moves.append((other, i, grid.row_index[other][y]))
        return moves

    def step_shapes(self, a, b, net):
        key = (a, b, net)
        if key in self.edge_cache:
            return self.edge_cache[key]
        found = None
        if a[0] == b[0]:
            shapes = self.wire(a[0], a, b)
            found = (shapes, self.length(a, b) * self.cost[a[0]]) if self.legal_shapes(shapes, net) else None
        else:
            x, y = self.grid.point(a)
            layers = {a[0], b[0]}
            options = self.contact_options(x, y) if layers == {"poly", "m1"} else self.via_options(x, y)
            cost = self.cost["cont"] if layers == {"poly", "m1"} else self.cost["via1"]
            for shapes in options:
                if self.legal_shapes(shapes, net):
                    found = (shapes, cost)
                    break
        self.edge_cache[key] = found
        self.edge_cache[(b, a, net)] = found
        return found

    def length(self, a, b):
        (xa, ya), (xb, yb) = self.grid.point(a), self.grid.point(b)
        return abs(xa - xb) + abs(ya - yb)

    # SEARCH

    def shortest(self, sources, targets, net):
        frontier = [(0.0, node) for node in sources]
        heapq.heapify(frontier)
        best = {node: 0.0 for node in sources}
        came = {}
        while frontier:
            cost, node = heapq.heappop(frontier)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for nxt in self.steps(node):
                step = self.step_shapes(node, nxt, net)
                if step is None:
                    continue
                total = cost + step[1]
                if total < best.get(nxt, math.inf):
                    best[nxt] = total
                    came[nxt] = node
                    heapq.heappush(frontier, (total, nxt))
        return None

    def commit(self, path, net):
        added = []
        for a, b in zip(path, path[1:]):
            shapes, _ = self.step_shapes(a, b, net)
            for layer, rect in shapes:
                if not self.geometry.planes[layer].covered(rect, net):
                    self.geometry.add(layer, rect, net, wire=True)
                    self.geometry.wires.append((layer, rect, net))
                    added.append((layer, rect))
        self.edge_cache.clear()
        return added

    def covered_nodes(self, net, shapes=None):
        """Nodes under the given shapes, or under every committed shape of the net."""
        found = set()
        for node in self.grid.nodes():
            layer = node[0]
            x, y = self.grid.point(node)
            probe = (x, y, x, y)
            if shapes is not None:
                if any(shape_layer == layer and covers(rect, probe) for shape_layer, rect in shapes):
                    found.add(node)
            elif any(other_net == net and covers(rect, probe)
                     for rect, other_net, _ in self.geometry.planes[layer].near(probe, 0)):
                found.add(node)
        return found

    def blocking_nets(self, net):
        """Nets whose routed wires stand on the route that failed last, found again without them."""
        if self.failed is None:
            return set()
        sources, targets, bar = self.failed
        self.geometry.fixed_only = True
        self.edge_cache.clear()
        try:
            if bar:
                targets = self.pin_targets(net, *bar)
            path = self.shortest(sources, set(targets), net)
            shapes = [] if path is None else [shape for a, b in zip(path, path[1:])
                                               for shape in self.step_shapes(a, b, net)[0]]
            if path is not None and bar:
                shapes.append(targets[path[-1]][0][1])
        finally:
            self.geometry.fixed_only = False
            self.edge_cache.clear()
        found = set()
        for layer, rect in shapes:
            found |= self.geometry.planes[layer].blockers(rect, net)
        return found

    def connect(self, net, groups):
        """Joins the terminal groups of a net, nearest group first."""
        groups = [set(group) for group in groups if group]
        if len(groups) < 2:
            return
        tree = set(groups.pop(0))
        while groups:
            targets = set().union(*groups)
            path = self.shortest(tree, targets, net)
            if path is None:
                self.failed = (set(tree), targets, None)
                raise RoutingError(f"net {net} could not be routed", net)
            added = self.commit(path, net)
            tree.update(path)
            tree.update(self.covered_nodes(net, added))
            joined = [group for group in groups if group & tree]
            groups = [group for group in groups if not group & tree]
            for group in joined:
                tree.update(group)

    def pin_bar(self, net, min_length, rows):
        """A horizontal Metal1 bar for a pin, joined to the net by the shortest path."""
        tree = self.covered_nodes(net)
        targets = self.pin_targets(net, min_length, rows)
        self.failed = (tree, targets, (min_length, rows))
        if not targets:
            raise RoutingError(f"net {net} has no room for its pin", net)
        path = self.shortest(tree, set(targets), net)
        if path is None:
            raise RoutingError(f"net {net} could not reach a pin position", net)
        for key, (layer, rect) in targets[path[-1]]:
            if self.geometry.legal(layer, rect, net):
                self.commit(path, net)
                if self.geometry.legal(layer, rect, net):
                    self.geometry.add(layer, rect, net, wire=True)
                    self.geometry.wires.append((layer, rect, net))
                    return rect
        raise RoutingError(f"net {net} has no room for its pin", net)

    def pin_targets(self, net, min_length, rows):
        half = self.half["m1"]
        options = {}
        xs = self.grid.xs
        for y in rows:
            j = self.grid.row_index["m1"][y]
            for first in range(len(xs)):
                for last in range(first + 1, len(xs)):
                    if xs[last] - xs[first] + 2 * half >= min_length:
                        options[(first, last, j)] = ("m1", (xs[first] - half, y - half, xs[last] + half, y + half))
                        break
        legal = {key: shape for key, shape in options.items()
                 if self.geometry.legal(shape[0], shape[1], net)}
        targets = {}
        for (first, last, j), shape in legal.items():
            for i in range(first, last + 1):
                targets.setdefault(("m1", i, j), []).append(((first, last, j), shape))
        return targets


METAL2_VIA1_ENDCAP = 50     # M2.c1; the kit's extra deck holds it, its rule files do not
