import math
import random

import klayout.db as kdb

from glueswitch.cdl import SUPPLIES, NetlistError, check_subcircuit, read_subcircuit
from glueswitch.place import BARE, CONTACT, EMPTY, EMPTY_SLOT, GATE, Column, place_cell
from glueswitch.route import Geometry, Grid, Router, RoutingError, covers
from glueswitch.rules import load_rules
from glueswitch.shapes import CellLayout, Label
from glueswitch.template import ROW_HEIGHT, SITE_WIDTH, TIE_PITCH, build_template

ROWS = ("lower_n", "lower_p", "upper_p", "upper_n")
PIN_LENGTH = 710            # nm; meets a Metal2 track at any of the seven site offsets
CROSSING_SIDE = 600         # poly crosses the VDD rail no nearer a cell side than this
MAX_EXTRA_COLUMNS = 12      # widening steps before a net is declared unroutable
SIGNAL_CONTACTS = 2         # contacts in a diffusion column of a signal net
ORDER_ATTEMPTS = 12         # net orders tried at one width
ORDER_SEED = 7
RIP_UPS = 6                 # nets ripped up and queued again within one order
LAYER_NAMES = {"activ": "Activ.drawing", "poly": "GatPoly.drawing", "cont": "Cont.drawing",
               "m1": "Metal1.drawing", "via1": "Via1.drawing", "m2": "Metal2.drawing"}


def ceil_grid(value, grid=5):
    return int(math.ceil(value / grid) * grid)


class Synthesiser:
    def __init__(self, rules=None, max_sites=None):
        self.rules = rules or load_rules()
        self.t = build_template(self.rules)
        self.max_sites = max_sites
        nm = self.rules.nm
        self.cont_half = nm("Cnt_a") // 2
        self.cont_activ = self.cont_half + nm("Cnt_c")
        self.cont_pitch = nm("Cnt_a") + nm("Cnt_b")
        self.m1_endcap = nm("M1_c1")
        self.column_floor = (nm("M1_a") + nm("M1_b")) // 2
        self.psd_side = nm("pSD_c1")     # the substrate tie runs to the cell side

    # COLUMN POSITIONS

    def pair_space(self, a, b):
        nm = self.rules.nm
        kinds = {a.kind, b.kind}
        if kinds == {CONTACT, GATE}:
            gate = a if a.kind == GATE else b
            return nm("Cnt_f") + self.cont_half + ceil_grid(gate.device.length / 2)
        if kinds == {BARE, GATE}:
            gate = a if a.kind == GATE else b
            return ceil_grid((nm("Gat_b") + gate.device.length) / 2)
        if kinds == {CONTACT, EMPTY}:
            # room for a poly jumper in the empty column, which also keeps Act.b across a break
            return self.cont_activ + max(ceil_grid(nm("Act_b") / 2), nm("Gat_d") + ceil_grid(nm("Gat_a") / 2))
        return 0

    def column_xs(self, columns):
        xs = [self.cont_activ + self.t.activ_side]
        for left, right in zip(columns, columns[1:]):
            space = max(self.column_floor,
                        *(self.pair_space(getattr(left, row), getattr(right, row)) for row in ROWS))
            xs.append(xs[-1] + space)
        width = xs[-1] + self.cont_activ + self.t.activ_side
        width = int(math.ceil(width / SITE_WIDTH) * SITE_WIDTH)
        return xs, width

    # ROW GEOMETRY

    def row_span(self, row, width):
        """Activ y range of a device in a row, aligned to the rail side."""
        t = self.t
        if row == "lower_n":
            return t.nmos_bottom, t.nmos_bottom + width
        if row == "lower_p":
            return t.pmos_top - width, t.pmos_top
        low, high = self.row_span("lower_" + row.split("_")[1], width)
        return t.mirror(high), t.mirror(low)

    def gate_span(self, row):
        t, gat_c = self.t, self.rules.nm("Gat_c")
        if row == "lower_n":
            return t.nmos_bottom - gat_c, t.nmos_top + gat_c
        if row == "lower_p":
            return t.pmos_bottom - gat_c, t.pmos_top + gat_c
        low, high = self.gate_span("lower_" + row.split("_")[1])
        return t.mirror(high), t.mirror(low)

    def rail_y(self, net, row):
        if net == "VSS" and row == "lower_n":
            return 0
        if net == "VSS" and row == "upper_n":
            return self.t.height
        if net == "VDD" and row in ("lower_p", "upper_p"):
            return ROW_HEIGHT
        return None

    # GRID

    def grid_rows(self):
        nm, t = self.rules.nm, self.t
        half_m1 = nm("M1_a") // 2
        first = t.rail_half + nm("M1_e") + half_m1
        step = self.column_floor
        lower = [0]
        y = first
        while y + half_m1 <= t.nmos_top:
            lower.append(y)
            y += step
        lower.append(t.gap_centre)
        y = ROW_HEIGHT - first
        p_rows = []
        while y - half_m1 >= t.pmos_bottom:
            p_rows.append(y)
            y -= step
        lower += sorted(p_rows) + [ROW_HEIGHT]
        m1 = sorted(set(lower + [t.mirror(y) for y in lower]))

        pad = 100 + 45 + 5  # half of the Metal2 via pad along its endcap, rounded up
        band_low, band_high = t.metal2_keepout + pad, ROW_HEIGHT - t.metal2_keepout - pad
        m2 = [y for y in m1 if band_low <= y <= band_high or
              band_low <= y - ROW_HEIGHT <= band_high]

        gat_c = nm("Gat_c")
        poly_lower = [t.nmos_top + gat_c, t.gap_centre, t.pmos_bottom - gat_c, t.pmos_top + gat_c]
        poly = sorted(poly_lower + [t.mirror(y) for y in poly_lower])
        crossing = (t.pmos_top + gat_c, t.mirror(t.pmos_top + gat_c))
        gaps = [t.gap_centre, t.mirror(t.gap_centre)]
        metal2_band = [(t.metal2_keepout, ROW_HEIGHT - t.metal2_keepout),
                       (ROW_HEIGHT + t.metal2_keepout, t.height - t.metal2_keepout)]
        return {"m1": m1, "m2": m2, "poly": poly}, {crossing}, gaps, metal2_band

    # DRAWING

    def draw_devices(self, columns, xs, geometry, fixed):
        """Activ, gates, contacts and their Metal1 strips; fixed collects the pre-drawn shapes."""
        for row in ROWS:
            slots = [getattr(column, row) for column in columns]
            for k, slot in enumerate(slots):
                if slot.kind == GATE:
                    self.draw_device(row, slots, k, xs, geometry, fixed)
                elif slot.kind == CONTACT:
                    self.draw_contacts(row, slots, k, xs, geometry, fixed)

        # gate columns joined through the gap of each half
        for k, column in enumerate(columns):
            for low_row, high_row in (("lower_n", "lower_p"), ("upper_p", "upper_n")):
                low, high = getattr(column, low_row), getattr(column, high_row)
                if low.kind == GATE and high.kind == GATE and low.net == high.net:
                    half = min(low.device.length, high.device.length) // 2
                    y0 = self.gate_span(low_row)[1]
                    y1 = self.gate_span(high_row)[0]
                    rect = (xs[k] - half, y0, xs[k] + half, y1)
                    geometry.add("poly", rect, low.net)
                    fixed.append(("poly", rect, low.net))

    def gap_y(self, row):
        return self.t.gap_centre if row.startswith("lower") else self.t.mirror(self.t.gap_centre)

    def neighbour_width(self, slots, k, direction):
        other = k + 2 * direction
        if 0 <= other < len(slots) and slots[other].kind == GATE:
            return slots[other].device.width
        return None

    def draw_device(self, row, slots, k, xs, geometry, fixed):
        slot = slots[k]
        device = slot.device
        x_edges = []
        for direction in (-1, 1):
            side = slots[k + direction]
            x = xs[k + direction]
            if side.kind == BARE:
                x_edges.append(x)
                continue
            other = self.neighbour_width(slots, k, direction)
            # a wider device stops just past the shared contact, clear of the narrower gate
            reach = self.cont_half if other is not None and other < device.width else self.cont_activ
            x_edges.append(x + direction * reach)
        y0, y1 = self.row_span(row, device.width)
        activ = (min(x_edges), y0, max(x_edges), y1)
        geometry.add("activ", activ, None)
        fixed.append(("activ", activ, None))

        half = device.length // 2
        gy0, gy1 = self.gate_span(row)
        gate = (xs[k] - half, gy0, xs[k] - half + device.length, gy1)
        geometry.add("poly", gate, slot.net)
        fixed.append(("poly", gate, slot.net))

    def draw_contacts(self, row, slots, k, xs, geometry, fixed):
        net = slots[k].net
        widths = [slots[k + d].device.width for d in (-1, 1)
                  if 0 <= k + d < len(slots) and slots[k + d].kind == GATE]
        y0, y1 = self.row_span(row, min(widths))
        low, high = y0 + self.cont_activ - self.cont_half, y1 - self.cont_activ + self.cont_half
        size = 2 * self.cont_half
        count = max(1, (high - low - size) // self.cont_pitch + 1)
        rail = self.rail_y(net, row)
        if rail is None:
            # signal contacts keep to the rail side and leave the rows near the gap to routing
            count = min(count, SIGNAL_CONTACTS)
        pitch = self.cont_pitch
        start = low if row in ("lower_n", "upper_p") else high - size - pitch * (count - 1)
        x = xs[k]
        for index in range(count):
            cy = start + index * pitch
            rect = (x - self.cont_half, cy, x + self.cont_half, cy + size)
            geometry.add("cont", rect, net)
            fixed.append(("cont", rect, net))
        strip_low = start - self.m1_endcap
        strip_high = start + pitch * (count - 1) + size + self.m1_endcap
        if rail is not None:
            strip_low, strip_high = min(strip_low, rail), max(strip_high, rail)
        strip = (x - self.cont_half, strip_low, x + self.cont_half, strip_high)
        geometry.add("m1", strip, net)
        fixed.append(("m1", strip, net))

    def rails(self, width):
        t = self.t
        return [("VSS", (0, -t.rail_half, width, t.rail_half)),
                ("VDD", (0, ROW_HEIGHT - t.rail_half, width, ROW_HEIGHT + t.rail_half)),
                ("VSS", (0, t.height - t.rail_half, width, t.height + t.rail_half))]

    # ROUTING

    def route(self, circuit, columns):
        xs, width = self.column_xs(columns)
        rows, crossings, gaps, metal2_band = self.grid_rows()
        grid = Grid(xs, rows, crossings, gaps, gaps, rows["m2"])
        geometry = Geometry(self.rules, width, metal2_band,
                            [(CROSSING_SIDE, width - CROSSING_SIDE)])
        fixed = []
        for net, rect in self.rails(width):
            geometry.add("m1", rect, net, wide=True)
            fixed.append(("m1", rect, net))
        self.draw_devices(columns, xs, geometry, fixed)
        groups = terminal_groups(fixed, grid)
        signal_nets = [net for net in circuit.ports if net not in SUPPLIES]
        order = sorted(groups, key=lambda net: (net in SUPPLIES, -len(groups[net]), net))
        tried, shuffler, last_error = set(), random.Random(ORDER_SEED), None
        for attempt in range(ORDER_ATTEMPTS):
            try:
                geometry, pins = self.route_in_order(order, groups, signal_nets, grid, rows, width,
                                                     metal2_band, fixed)
                return xs, width, geometry, fixed, pins
            except RoutingError as error:
                last_error = error
                # the net that failed goes first next time, then orders shuffled from a fixed seed
                tried.add(tuple(order))
                if error.net in order:
                    order = [error.net] + [net for net in order if net != error.net]
                while tuple(order) in tried:
                    shuffler.shuffle(order)
        raise last_error

    def route_in_order(self, order, groups, signal_nets, grid, rows, width, metal2_band, fixed):
        geometry = Geometry(self.rules, width, metal2_band, [(CROSSING_SIDE, width - CROSSING_SIDE)])
        for layer, rect, net in fixed:
            geometry.add(layer, rect, net, wide=(layer == "m1" and net in SUPPLIES and rect[2] - rect[0] == width))
        router = Router(self.rules, grid, geometry)
        pins, queue, rips = {}, list(order), 0
        while queue:
            net = queue.pop(0)
            try:
                router.connect(net, groups[net])
                if net in signal_nets:
                    pins[net] = router.pin_bar(net, PIN_LENGTH, pin_rows(rows["m1"], self.t))
            except RoutingError:
                # rip up the nets in the way, route this one first and queue them again
                blocking = router.blocking_nets(net) - set(SUPPLIES)
                if not blocking or rips >= RIP_UPS:
                    raise
                rips += 1
                for other in [net] + sorted(blocking):
                    geometry.remove_wires(other)
                    pins.pop(other, None)
                    if other in queue:
                        queue.remove(other)
                queue = [net] + queue + sorted(blocking)
        return geometry, pins

    def synthesise(self, circuit):
        placements = place_cell(circuit)
        attempts = [(extra, base) for extra in range(0, MAX_EXTRA_COLUMNS + 1, 2) for base in placements]
        last_error = None
        for extra, base in attempts:
            columns = widen(base, extra)
            if self.max_sites and self.column_xs(columns)[1] > self.max_sites * SITE_WIDTH:
                continue
            try:
                xs, width, geometry, fixed, pins = self.route(circuit, columns)
                return self.assemble(circuit, width, geometry, fixed, pins)
            except RoutingError as error:
                last_error = error
        within = f" within {self.max_sites} sites" if self.max_sites else ""
        if last_error is None:
            raise RoutingError(f"{circuit.name}: no placement fits{within}")
        raise RoutingError(f"{circuit.name}: {last_error}{within}")

    # ASSEMBLY

    def assemble(self, circuit, width, geometry, fixed, pins):
        t = self.t
        layout = CellLayout(circuit.name, width, t.height)
        self.fill_notches(geometry)
        shapes = [(layer, rect, net) for layer, rect, net in fixed] + list(geometry.wires)
        self.fix_min_area(shapes, geometry)
        for layer, rect, net in shapes:
            layout.add(LAYER_NAMES[layer], *rect, net=net)

        # ties, wells and implants
        crossings = [rect for layer, rect, _ in geometry.wires if layer == "poly"
                     and rect[1] < ROW_HEIGHT - t.rail_half and rect[3] > ROW_HEIGHT + t.rail_half]
        for y_centre in (0, t.height):
            layout.add("Activ.drawing", 0, y_centre - t.tie_half, width, y_centre + t.tie_half, net="VSS")
            layout.add("pSD.drawing", -self.psd_side, y_centre - t.tie_psd_half, width + self.psd_side,
                       y_centre + t.tie_psd_half)
            self.tie_contacts(layout, [(0, width)], y_centre, "VSS")
        pieces = self.well_tie_pieces(width, crossings)
        for x0, x1 in pieces:
            layout.add("Activ.drawing", x0, ROW_HEIGHT - t.tie_half, x1, ROW_HEIGHT + t.tie_half, net="VDD")
        self.tie_contacts(layout, pieces, ROW_HEIGHT, "VDD")
        layout.add("NWell.drawing", -t.nwell_side, t.nwell_bottom, width + t.nwell_side,
                   t.mirror(t.nwell_bottom))
        layout.add("pSD.drawing", -self.psd_side, t.psd_bottom, width + self.psd_side, t.psd_top)
        layout.add("pSD.drawing", -self.psd_side, t.mirror(t.psd_top), width + self.psd_side,
                   t.mirror(t.psd_bottom))
        layout.add("prBoundary.drawing", 0, 0, width, t.height)
        layout.add("prBoundary.boundary", 0, 0, width, t.height)

        # pins
        for net, rect in self.rails(width):
            layout.add("Metal1.pin", *rect, net=net)
            layout.pins.setdefault(net, []).append(layout.rects[-1])
            layout.labels.append(label("Metal1.pin", net, rect))
        for net, rect in pins.items():
            layout.add("Metal1.pin", *rect, net=net)
            layout.pins.setdefault(net, []).append(layout.rects[-1])
            layout.labels.append(label("Metal1.pin", net, rect))
        return layout

    def well_tie_pieces(self, width, crossings):
        nm = self.rules.nm
        cuts = sorted((rect[0] - nm("Gat_d"), rect[2] + nm("Gat_d")) for rect in crossings)
        pieces, start = [], 0
        for low, high in cuts:
            pieces.append((start, low))
            start = high
        pieces.append((start, width))
        least = max(nm("Act_a"), ceil_grid(self.rules["Act_d"] * 1e6 / (2 * self.t.tie_half)))
        return [(x0, x1) for x0, x1 in pieces if x1 - x0 >= least]

    def tie_contacts(self, layout, pieces, y_centre, net):
        half, margin = self.cont_half, self.cont_activ - self.cont_half
        x = TIE_PITCH // 2
        while x < layout.width:
            for x0, x1 in pieces:
                inner_low = x0 + (margin if x0 > 0 else 0)
                inner_high = x1 - (margin if x1 < layout.width else 0)
                if inner_low <= x - half and x + half <= inner_high:
                    layout.add("Cont.drawing", x - half, y_centre - half, x + half, y_centre + half, net=net)
            x += TIE_PITCH

    def fill_notches(self, geometry, passes=4):
        """Closes gaps under the spacing within one net, which the deck reads as space or notch."""
        least = {"poly": self.rules.nm("Gat_a"), "m1": self.rules.nm("M1_a"), "m2": self.rules.nm("Mn_a")}
        for _ in range(passes):
            found = []
            for layer in least:
                plane = geometry.planes[layer]
                by_net = {}
                for rect, net, *_ in plane.shapes:
                    if net is not None:
                        by_net.setdefault(net, kdb.Region()).insert(kdb.Box(*rect))
                for net, region in sorted(by_net.items()):
                    pairs = region.merged().space_check(plane.space, False, kdb.Metrics.Euclidian)
                    for pair in pairs.each():
                        box = pair.bbox()
                        found.append((layer, widen_box((box.left, box.bottom, box.right, box.top), least[layer]), net))
            if not found:
                return
            for layer, box, net in found:
                if geometry.planes[layer].conflict(box, net) is not None or \
                        (layer == "poly" and not geometry.legal(layer, box, net)):
                    raise RoutingError(f"net {net} leaves a {layer} notch that cannot be filled")
                geometry.add(layer, box, net)
                geometry.wires.append((layer, box, net))
        raise RoutingError("notches remain after filling")

    def fix_min_area(self, shapes, geometry):
        """Lengthens Metal1 and Metal2 pieces below the kit's least area along their own axis."""
        least = {"m1": self.rules["M1_d"] * 1e6, "m2": self.rules["Mn_d"] * 1e6}
        for layer, area in least.items():
            region = kdb.Region()
            for shape_layer, rect, _ in shapes:
                if shape_layer == layer:
                    region.insert(kdb.Box(*rect))
            for polygon in region.merged().each():
                if polygon.area() >= area:
                    continue
                box = polygon.bbox()
                rect = (box.left, box.bottom, box.right, box.top)
                net = next(net for shape_layer, other, net in shapes
                           if shape_layer == layer and covers(rect, other))
                grown = self.grow(rect, area, layer, net, geometry)
                if grown is None:
                    raise RoutingError(f"net {net} leaves a {layer} piece below the least area")
                geometry.add(layer, grown, net)
                shapes.append((layer, grown, net))

    def grow(self, rect, area, layer, net, geometry):
        x0, y0, x1, y1 = rect
        width, height = x1 - x0, y1 - y0
        for vertical in (height >= width, height < width):
            if vertical:
                need = ceil_grid(area / width) - height
                options = [(x0, y0 - need, x1, y1), (x0, y0, x1, y1 + need),
                           (x0, y0 - need // 2 - 5, x1, y1 + need // 2 + 5)]
            else:
                need = ceil_grid(area / height) - width
                options = [(x0 - need, y0, x1, y1), (x0, y0, x1 + need, y1),
                           (x0 - need // 2 - 5, y0, x1 + need // 2 + 5, y1)]
            for option in options:
                if geometry.legal(layer, option, net):
                    return option
        return None


def widen_box(box, least, grid=5):
    """Grows a box to the least width, snapped outwards to the manufacturing grid."""
    x0, y0, x1, y1 = box
    if x1 - x0 < least:
        grow = least - (x1 - x0)
        x0, x1 = x0 - grow // 2, x1 + grow - grow // 2
    if y1 - y0 < least:
        grow = least - (y1 - y0)
        y0, y1 = y0 - grow // 2, y1 + grow - grow // 2
    return (x0 // grid * grid, y0 // grid * grid, -(-x1 // grid) * grid, -(-y1 // grid) * grid)


def label(layer, text, rect, grid=5):
    """A label in the middle of its pin, on the manufacturing grid."""
    return Label(layer, text, (rect[0] + rect[2]) // 2 // grid * grid, (rect[1] + rect[3]) // 2 // grid * grid)


def pin_rows(m1_rows, template):
    """Metal1 rows off the rails where a pin bar may lie."""
    rails = (0, ROW_HEIGHT, template.height)
    return [y for y in m1_rows if y not in rails]


def boundaries(columns):
    """Places between columns where no row has a device to split."""
    found = [0, len(columns)]
    for index in range(1, len(columns)):
        left, right = columns[index - 1], columns[index]
        if all(not ({getattr(left, row).kind, getattr(right, row).kind} & {GATE}) or
               EMPTY in (getattr(left, row).kind, getattr(right, row).kind) for row in ROWS):
            found.append(index)
    middle = len(columns) / 2
    return sorted(set(found), key=lambda index: (abs(index - middle), index))


def widen(columns, extra):
    """Adds empty routing columns, spread over the places where they split no device."""
    empty = Column(EMPTY_SLOT, EMPTY_SLOT, EMPTY_SLOT, EMPTY_SLOT)
    places = boundaries(columns)
    counts = {}
    for step in range(extra):
        place = places[step % len(places)]
        counts[place] = counts.get(place, 0) + 1
    widened = []
    for index in range(len(columns) + 1):
        widened += [empty] * counts.get(index, 0)
        if index < len(columns):
            widened.append(columns[index])
    return widened


def terminal_groups(fixed, grid):
    """Pre-drawn shapes of each net, joined where they touch, as sets of grid nodes."""
    by_net = {}
    for layer, rect, net in fixed:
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
        # a contact strip and the gate poly never touch on the same layer; contacts join them later
        sets = {}
        for index, (layer, rect) in enumerate(shapes):
            nodes = sets.setdefault(find(index), set())
            for i, x in enumerate(grid.xs):
                for j, y in enumerate(grid.rows[layer]):
                    if rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]:
                        nodes.add((layer, i, j))
        groups[net] = list(sets.values())
    for net in SUPPLIES:
        rails = [nodes for nodes in groups.get(net, []) if any(node[0] == "m1" and grid.rows["m1"][node[2]]
                                                                in (0, ROW_HEIGHT, 2 * ROW_HEIGHT)
                                                                for node in nodes)]
        if len(rails) > 1:
            # the two VSS rails are joined by the row above, not inside the cell
            others = [nodes for nodes in groups[net] if nodes not in rails]
            groups[net] = [set().union(*rails)] + others
    for net, sets in groups.items():
        for nodes in sets:
            if not nodes:
                raise RoutingError(f"net {net} has a terminal that no routing node reaches")
    return groups


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def synthesise_file(cdl_path, cell, ports, rules=None, max_sites=None):
    if max_sites is not None and (not isinstance(max_sites, int) or isinstance(max_sites, bool)
                                  or max_sites < 1):
        raise NetlistError(f"{cell}: max_sites = {max_sites!r} is not a whole number of sites above 0")
    synthesiser = Synthesiser(rules, max_sites)
    circuit = read_subcircuit(cdl_path, cell)
    check_subcircuit(circuit, ports, synthesiser.t, synthesiser.rules)
    return synthesiser.synthesise(circuit)


__all__ = ["Synthesiser", "synthesise_file", "NetlistError", "RoutingError"]
