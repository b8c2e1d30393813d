import math
from collections import defaultdict

from glueswitch import compiled

BUCKET = 1000           # nm, spatial index cell
LAYERS = ("activ", "poly", "cont", "m1", "via1", "m2")


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def covers(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def subtract(rect, box):
    """Parts of rect outside box, as up to four rectangles."""
    if not overlaps(rect, box):
        return [rect]
    x0, y0, x1, y1 = rect
    parts = []
    if y0 < box[1]:
        parts.append((x0, y0, x1, box[1]))
    if box[3] < y1:
        parts.append((x0, box[3], x1, y1))
    low, high = max(y0, box[1]), min(y1, box[3])
    if x0 < box[0]:
        parts.append((x0, low, box[0], high))
    if box[2] < x1:
        parts.append((box[2], low, x1, high))
    return parts


def spacing_rules(rules):
    """Least space between shapes of two nets on each layer, and on Metal1 beside a wide shape."""
    nm = rules.nm
    return {"activ": nm("Act_b"), "poly": nm("Gat_b"), "cont": nm("Cnt_b"), "m1": nm("M1_b"),
            "via1": nm("V1_b"), "m2": nm("Mn_b")}


class ShapeIndex:
    """Shapes of one layer by bucket, each with its net and whether the kit counts it as wide."""

    def __init__(self, space, wide_space=None):
        self.space = space
        self.wide_space = wide_space or space
        self.buckets = defaultdict(list)
        self.shapes = []

    def keys(self, rect, margin):
        for bx in range((rect[0] - margin) // BUCKET, (rect[2] + margin) // BUCKET + 1):
            for by in range((rect[1] - margin) // BUCKET, (rect[3] + margin) // BUCKET + 1):
                yield bx, by

    def add(self, rect, net, wide=False):
        entry = (rect, net, wide)
        self.shapes.append(entry)
        for key in self.keys(rect, 0):
            self.buckets[key].append(entry)

    def near(self, rect, margin):
        seen = set()
        for key in self.keys(rect, margin):
            for entry in self.buckets.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    def blockers(self, rect):
        """Nets of the shapes nearer than the spacing; None stands for a shape without a net."""
        found = set()
        for other, net, wide in self.near(rect, self.wide_space):
            if distance(rect, other) < (self.wide_space if wide else self.space):
                found.add(net)
        return found


class Shapes:
    """Every shape of a cell by layer, and which nets may add a shape at a place."""

    def __init__(self, rules, width, metal2_band):
        nm = rules.nm
        space = spacing_rules(rules)
        self.width = width
        self.metal2_band = metal2_band
        self.planes = {layer: ShapeIndex(space[layer]) for layer in LAYERS}
        self.planes["m1"] = ShapeIndex(space["m1"], nm("M1_e"))
        self.gat_d = nm("Gat_d")
        self.cnt_e = nm("Cnt_e")
        self.sides = {"poly": (nm("Gat_b") + 1) // 2, "m1": (nm("M1_b") + 1) // 2,
                      "m2": (nm("Mn_b") + 1) // 2, "cont": 0, "via1": 0}
        self.known = {}

    def add(self, layer, rect, net, wide=False):
        self.planes[layer].add(rect, net, wide)
        self.known.clear()

    def allowed(self, layer, rect):
        """None where any net may draw the shape, else the set of nets that may (possibly empty).

        Answers are kept, so shapes judged together by prefetch, and the cut and pads that a contact's
        two versions share, are judged once."""
        key = (layer, rect)
        if key not in self.known:
            self.known[key] = self.judge(layer, rect)
        return self.known[key]

    def prefetch(self, layer, rects):
        """Judges many shapes of one layer at once, their blockers found in compiled code."""
        rects = [rect for rect in dict.fromkeys(rects) if (layer, rect) not in self.known]
        plane = self.planes[layer]
        if not rects:
            return
        limits = [plane.wide_space if wide else plane.space for _, _, wide in plane.shapes]
        first, second = compiled.near_between(rects, [other for other, _, _ in plane.shapes], limits)
        found = [set() for _ in rects]
        for index, other in zip(first.tolist(), second.tolist()):
            found[index].add(plane.shapes[other][1])
        for rect, blockers in zip(rects, found):
            self.known[(layer, rect)] = self.judge(layer, rect, blockers)

    def judge(self, layer, rect, blockers=None):
        side = self.sides[layer]
        if rect[0] < side or rect[2] > self.width - side:
            return frozenset()
        if layer == "m2" and not any(low <= rect[1] and rect[3] <= high for low, high in self.metal2_band):
            return frozenset()
        if blockers is None:
            blockers = self.planes[layer].blockers(rect)
        if None in blockers or len(blockers) > 1:
            return frozenset()
        nets = None if not blockers else frozenset(blockers)
        if layer == "poly":
            nets = intersect(nets, self.poly_over_activ(rect))
        elif layer == "cont":
            if any(distance(rect, activ) < self.cnt_e for activ, _, _ in self.planes["activ"].near(rect, self.cnt_e)):
                return frozenset()
        return nets

    def poly_over_activ(self, rect):
        """Poly keeps Gat.d from Activ except where a net's own gate already covers it."""
        activs = [activ for activ, _, _ in self.planes["activ"].near(rect, self.gat_d)
                  if distance(rect, activ) < self.gat_d]
        if not activs:
            return None
        gates = defaultdict(list)
        for other, net, _ in self.planes["poly"].near(rect, 0):
            if net is not None and overlaps(rect, other):
                gates[net].append(other)
        nets = set()
        for net, boxes in gates.items():
            parts = [rect]
            for box in boxes:
                parts = [piece for part in parts for piece in subtract(part, box)]
            if all(distance(part, activ) >= self.gat_d for part in parts for activ in activs):
                nets.add(net)
        return frozenset(nets)

    def legal(self, layer, rect, net):
        nets = self.allowed(layer, rect)
        return nets is None or net in nets


def intersect(a, b):
    if a is None:
        return b
    if b is None:
        return a
    return a & b
