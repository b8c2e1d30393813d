from dataclasses import dataclass

import numpy as np

from glueswitch import compiled
from glueswitch.cdl import SUPPLIES
from glueswitch.geometry import METAL2_VIA1_ENDCAP, ceil_grid, is_rail
from glueswitch.router import RoutingError
from glueswitch.spacing import Shapes, intersect, spacing_rules

PIN_LENGTH = 710            # nm; holds a Via1 pad whole on a Metal2 track at any of the seven site offsets
COST = {"m1": 1.0, "m2": 1.5, "poly": 4.0}      # per nm of wire
CONTACT_COST = 600
VIA_COST = 300


@dataclass
class Resource:
    """What one step of a route draws: a wire, a contact or via with its pads, or a pin bar."""
    shapes: list            # (layer, rect)
    cost: float
    nets: frozenset | None  # nets allowed to use it; None for every net
    covered: tuple = ()     # vertices under a pin bar
    keepout: tuple = ()     # (layer, rect) kept free for a block's via on a pin bar; never drawn


@dataclass(frozen=True)
class PinRoom:
    """Room a block router needs to land each Via1 of the platform on a pin bar (plan step 7).

    height: the bar holds a via's Metal1 pad whole (V1.a and V1.c1 on both sides).
    via_metal2: half the Metal2 a via needs to meet Mn.d on a vertical track, 0.36 um; the
        keep-out is this far either side of the bar's centre line, and other Metal2 keeps Mn.b
        from it.
    rail_distance: least distance from a rail centre to the bar's centre line, so that the via's
        Metal2 keeps Mn.b from the power grid's Metal2 pad, as tall as the rail, over the rail."""
    height: int
    via_metal2: int
    rail_distance: int

    @classmethod
    def from_rules(cls, rules, rail_half):
        nm = rules.nm
        via_metal2 = ceil_grid(rules["Mn_d"] * 1e6 / nm("Mn_a") / 2)
        return cls(nm("V1_a") + 2 * nm("V1_c1"), via_metal2, rail_half + nm("Mn_b") + via_metal2)

    def keepout(self, bar, pad_along, metal2_half):
        """Where a block's Via1 on the bar may put Metal2: its pad along the track, or across it.

        The via's Metal1 pad, pad_along either side of its centre, lies on the bar, and its Metal2
        is metal2_half wide and via_metal2 long either side, upright (the plan's keep-out) or
        lying across the track as the platform's _s vias of the XX and YX kinds do."""
        y = (bar[1] + bar[3]) // 2
        upright = (bar[0] + pad_along - metal2_half, y - self.via_metal2,
                   bar[2] - pad_along + metal2_half, y + self.via_metal2)
        lying = (bar[0] + pad_along - self.via_metal2, y - metal2_half,
                 bar[2] - pad_along + self.via_metal2, y + metal2_half)
        return [upright, lying]

    def rows(self, rows, rails):
        return [y for y in rows if all(abs(y - rail) >= self.rail_distance for rail in rails)]


class RoutingGraph:
    """Vertices on the routing positions of one placement, and the resources that join them.

    Every resource is checked once against the fixed shapes, and every pair of resources that two
    nets may not hold together is stored once, so the router reads no geometry."""

    def __init__(self, placement, rules, pin_nets, rail_half, pin_rows=None):
        self.placement = placement
        self.rules = rules
        nm = rules.nm
        self.half = {"m1": nm("M1_a") // 2, "m2": nm("Mn_a") // 2, "poly": nm("Gat_a") // 2}
        cont, via = nm("Cnt_a") // 2, nm("V1_a") // 2
        self.contact_shape = [("cont", (-cont, -cont, cont, cont)),
                              ("poly", square(cont + nm("Cnt_d")))]
        self.m1_contact_pad = (cont + nm("M1_c"), cont + nm("M1_c1"))
        self.via_shape = [("via1", (-via, -via, via, via)),
                          ("m2", pad((via + nm("Mn_c"), via + METAL2_VIA1_ENDCAP), vertical=True))]
        self.m1_via_pad = (via + nm("V1_c"), via + nm("V1_c1"))

        self.shapes = Shapes(rules, placement.width, placement.metal2_band)
        for layer, rect, net in placement.fixed:
            self.shapes.add(layer, rect, net, is_rail(layer, rect, net, placement.width))

        self.xs = placement.track_xs
        self.rows = placement.rows
        self.vertices = []              # (layer, i, j)
        self.index = {}
        for layer in ("m1", "poly", "m2"):
            for i in range(len(self.xs)):
                for j in range(len(self.rows[layer])):
                    self.index[(layer, i, j)] = len(self.vertices)
                    self.vertices.append((layer, i, j))
        self.rail_rows = {0, self.rows["m1"][-1] // 2, self.rows["m1"][-1]}
        self.resources = []
        self.adjacent = [[] for _ in self.vertices]
        self.build_wires()
        self.build_contacts()
        self.terminals = self.terminal_groups()
        self.pins = {}
        self.pin_vertex = {}
        self.pin_room = PinRoom.from_rules(rules, rail_half)
        self.build_pins(pin_nets, pin_rows or self.pin_room.rows(self.rows["m1"], self.rail_rows))
        self.conflicts, self.crowding = self.find_conflicts()
        self.vertex_x = [self.xs[i] if layer != "pin" else None for layer, i, _ in self.vertices]
        self.vertex_y = [self.rows[layer][j] if layer != "pin" else None for layer, _, j in self.vertices]
        self.least_cost = min(COST.values())

    # VERTICES

    def point(self, vertex):
        layer, i, j = self.vertices[vertex]
        return self.xs[i], self.rows[layer][j]

    def add_resource(self, shapes, cost, ends, covered=(), keepout=()):
        nets = None
        for layer, rect in list(shapes) + list(keepout):
            nets = intersect(nets, self.shapes.allowed(layer, rect))
            if nets is not None and not nets:
                return None
        self.resources.append(Resource(shapes, cost, nets, covered, tuple(keepout)))
        number = len(self.resources) - 1
        if ends is not None:
            a, b = ends
            self.adjacent[a].append((b, number))
            self.adjacent[b].append((a, number))
        return number

    # WIRES, CONTACTS AND VIAS

    def wire(self, layer, a, b):
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        half = self.half[layer]
        rect = (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        return [(layer, rect)], COST[layer] * (abs(xa - xb) + abs(ya - yb))

    def build_wires(self):
        rail_rows = self.rail_rows
        found = []
        for layer in ("m1", "poly", "m2"):
            ys = self.rows[layer]
            for i in range(len(self.xs)):
                for j in range(len(ys)):
                    if layer == "m1" and ys[j] in rail_rows:
                        continue
                    here = self.index[(layer, i, j)]
                    if i + 1 < len(self.xs):
                        right = self.index[(layer, i + 1, j)]
                        found.append((*self.wire(layer, here, right), (here, right)))
                    if j + 1 < len(ys) and not (layer == "m1" and ys[j + 1] in rail_rows):
                        if layer == "poly" and (ys[j], ys[j + 1]) == self.placement.crossing:
                            low, high = self.placement.poly_band
                            if not low <= self.xs[i] <= high:
                                continue
                        up = self.index[(layer, i, j + 1)]
                        found.append((*self.wire(layer, here, up), (here, up)))
        self.add_resources(found)

    def build_contacts(self):
        """Gate contacts from poly and Via1 from Metal2 down to Metal1, each with either Metal1 pad."""
        m1_row = {y: j for j, y in enumerate(self.rows["m1"])}
        cuts = (("poly", self.contact_shape, self.m1_contact_pad, CONTACT_COST),
                ("m2", self.via_shape, self.m1_via_pad, VIA_COST))
        found = []
        for i, x in enumerate(self.xs):
            for layer, shapes, m1_pad, cost in cuts:
                for j, y in enumerate(self.rows[layer]):
                    other = self.index[(layer, i, j)]
                    metal = self.index[("m1", i, m1_row[y])]
                    for vertical in (False, True):
                        drawn = [(shape_layer, shift(rect, x, y)) for shape_layer, rect in shapes]
                        drawn.append(("m1", shift(pad(m1_pad, vertical), x, y)))
                        found.append((drawn, cost, (other, metal)))
        self.add_resources(found)

    def add_resources(self, found):
        """Adds (shapes, cost, ends) in order, their shapes judged together first."""
        by_layer = {}
        for shapes, _, _ in found:
            for layer, rect in shapes:
                by_layer.setdefault(layer, []).append(rect)
        for layer, rects in by_layer.items():
            self.shapes.prefetch(layer, rects)
        for shapes, cost, ends in found:
            self.add_resource(shapes, cost, ends)

    # TERMINALS

    def terminal_groups(self):
        """Fixed Metal1 and poly of each net, joined where they touch, as sets of vertices."""
        by_net = {}
        for layer, rect, net in self.placement.fixed:
            if net is None or layer not in ("m1", "poly"):
                continue
            by_net.setdefault(net, []).append((layer, rect))
        groups = {}
        for net, shapes in by_net.items():
            parent = list(range(len(shapes)))

            def find(a):
                while parent[a] != a:
                    parent[a] = parent[parent[a]]
                    a = parent[a]
                return a
            for a in range(len(shapes)):
                for b in range(a + 1, len(shapes)):
                    if shapes[a][0] == shapes[b][0] and touches(shapes[a][1], shapes[b][1]):
                        parent[find(a)] = find(b)
            sets = {}
            for number, (layer, rect) in enumerate(shapes):
                found = sets.setdefault(find(number), set())
                for i, x in enumerate(self.xs):
                    if not rect[0] <= x <= rect[2]:
                        continue
                    for j, y in enumerate(self.rows[layer]):
                        if rect[1] <= y <= rect[3]:
                            found.add(self.index[(layer, i, j)])
            groups[net] = [sets[key] for key in sorted(sets)]
            if not all(groups[net]):
                raise RoutingError(f"net {net} has a terminal that no routing vertex reaches", net)
        for net in SUPPLIES:
            if len(groups.get(net, [])) > 1:
                # the two VSS rails are joined by the row above, and every supply strap reaches a rail
                groups[net] = [set().union(*groups[net])]
        return groups

    # PINS

    def build_pins(self, nets, rows):
        half = self.half["m1"]
        room = self.pin_room
        bar_half = room.height // 2
        via_half = self.half["m2"]
        m1_row = {y: j for j, y in enumerate(self.rows["m1"])}
        for net in nets:
            self.pin_vertex[net] = len(self.vertices)
            self.vertices.append(("pin", net, 0))
            self.adjacent.append([])
        bars = []
        for y in rows:
            j = m1_row[y]
            for first in range(len(self.xs)):
                last = next((k for k in range(first, len(self.xs))
                             if self.xs[k] - self.xs[first] + 2 * half >= PIN_LENGTH), None)
                if last is None:
                    break
                rect = (self.xs[first] - half, y - bar_half, self.xs[last] + half, y + bar_half)
                covered = tuple(self.index[("m1", i, j)] for i in range(first, last + 1))
                keepout = [("m2", box) for box in room.keepout(rect, self.m1_via_pad[1], via_half)]
                bars.append((rect, covered, keepout))
        self.shapes.prefetch("m1", [rect for rect, _, _ in bars])
        self.shapes.prefetch("m2", [box for _, _, keepout in bars for _, box in keepout])
        for rect, covered, keepout in bars:
            number = self.add_resource([("m1", rect)], rect[2] - rect[0], None, covered, keepout)
            if number is None:
                continue
            allowed = self.resources[number].nets
            for net in nets:
                if allowed is not None and net not in allowed:
                    continue
                for vertex in covered:
                    self.adjacent[vertex].append((self.pin_vertex[net], number))
                self.pins.setdefault(net, []).append(number)

    # CONFLICTS

    def find_conflicts(self):
        """Pairs of resources whose shapes on one layer come nearer than the kit's spacing, and for
        each pin bar the resources whose drawn Metal2 comes within Mn.b of its keep-out.

        The conflicts keep other nets apart; the second table (crowding) keeps the pin's own net
        out of its keep-out as well. The near pairs of each layer's shapes are found in compiled code
        (routing.cpp), which sweeps the shapes in the order of their left edges."""
        space = spacing_rules(self.rules)
        count = len(self.resources)
        entries = [(number, layer, rect, keepout) for number, resource in enumerate(self.resources)
                   for keepout, shapes in ((False, resource.shapes), (True, resource.keepout))
                   for layer, rect in shapes]
        owners, layers, rects, kept = zip(*entries) if entries else ((), (), (), ())
        owners, layers, kept = np.array(owners, dtype=np.int64), np.array(layers), np.array(kept, dtype=bool)
        rects = np.array(rects, dtype=np.int64).reshape(-1, 4)
        # each resource meets itself, and its own key sorts first among its conflicts
        width = count + 1
        found = [np.arange(count, dtype=np.int64) * width]
        crowded = []
        for layer, limit in space.items():
            on_layer = np.flatnonzero(layers == layer)
            if not len(on_layer):
                continue
            on_layer = on_layer[np.argsort(rects[on_layer, 0], kind="stable")]
            keys, beside = compiled.near_keys(*rects[on_layer].T, owners[on_layer], kept[on_layer], limit, count)
            found.append(keys)
            crowded.append(beside)
        keys = distinct(np.concatenate(found))
        first, second = keys // width, keys % width - 1
        second[second < 0] = first[second < 0]
        conflicts = Conflicts(np.searchsorted(first, np.arange(count + 1)), second)
        crowding = {number: frozenset() for number, resource in enumerate(self.resources) if resource.keepout}
        if crowded:
            keys = distinct(np.concatenate(crowded))
            first, second = keys // count, keys % count
            bounds = np.searchsorted(first, np.arange(count + 1))
            for number in crowding:
                crowding[number] = frozenset(second[bounds[number]:bounds[number + 1]].tolist())
        return conflicts, crowding


class Conflicts:
    """For each resource, itself and then the resources it conflicts with, in order."""

    def __init__(self, starts, members):
        self.starts = starts
        self.members = members

    def __len__(self):
        return len(self.starts) - 1

    def __getitem__(self, number):
        return self.members[self.starts[number]:self.starts[number + 1]]


def distinct(keys):
    """The keys sorted, each once."""
    keys = np.sort(keys)
    return keys[np.concatenate(([True], keys[1:] != keys[:-1]))] if len(keys) else keys


def square(half):
    return (-half, -half, half, half)


def pad(halves, vertical):
    across, along = halves
    return (-across, -along, across, along) if vertical else (-along, -across, along, across)


def shift(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
