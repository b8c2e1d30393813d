import klayout.db as kdb

from glueswitch.geometry import PlacementGeometry, ceil_grid, is_rail
from glueswitch.router import RoutingError
from glueswitch.shapes import CellLayout, Label
from glueswitch.spacing import Shapes, covers, distance
from glueswitch.template import ROW_HEIGHT, TIE_PITCH

LAYER_NAMES = {"activ": "Activ.drawing", "poly": "GatPoly.drawing", "cont": "Cont.drawing",
               "m1": "Metal1.drawing", "via1": "Via1.drawing", "m2": "Metal2.drawing"}
NOTCH_PASSES = 4


class AssemblyError(RoutingError):
    """A routed cell whose notch fill or least-area growth has no room; place is where it failed."""

    def __init__(self, message, net, place, layer=None):
        super().__init__(message, net)
        self.place = place
        self.layer = layer


def routed_shapes(graph, routes):
    """Shapes of every route, each once, in the order of the nets and their resources."""
    shapes, seen = [], set()
    for net in sorted(routes):
        for number in sorted(routes[net].resources):
            for layer, rect in graph.resources[number].shapes:
                if (layer, rect, net) not in seen:
                    seen.add((layer, rect, net))
                    shapes.append((layer, rect, net))
    return shapes


def pin_resources(graph, routes):
    found = {}
    for net, route in sorted(routes.items()):
        for number in sorted(route.resources):
            if graph.resources[number].covered:
                found[net] = number
    return found


def pin_bars(graph, routes):
    return {net: graph.resources[number].shapes[0][1] for net, number in pin_resources(graph, routes).items()}


class Assembler:
    def __init__(self, rules, template):
        self.rules = rules
        self.t = template
        self.contacts = PlacementGeometry(rules, template)
        self.psd_side = rules.nm("pSD_c1")     # the substrate tie runs to the cell side

    def assemble(self, name, placement, graph, routes):
        t = self.t
        width = placement.width
        index = Shapes(self.rules, width, placement.metal2_band)
        shapes = list(placement.fixed) + routed_shapes(graph, routes)
        for layer, rect, net in shapes:
            index.add(layer, rect, net, is_rail(layer, rect, net, width))
        crossings = [rect for layer, rect, _ in shapes if layer == "poly"
                     and rect[1] < ROW_HEIGHT - t.rail_half and rect[3] > ROW_HEIGHT + t.rail_half]
        pieces = self.well_tie_pieces(width, crossings)
        ties = [(0, y_centre, width) for y_centre in (0, t.height)]
        ties += [(x0, ROW_HEIGHT, x1) for x0, x1 in pieces]
        for x0, y_centre, x1 in ties:
            index.add("activ", (x0, y_centre - t.tie_half, x1, y_centre + t.tie_half), None)
        keepouts = [(box, net) for net, number in pin_resources(graph, routes).items()
                    for _, box in graph.resources[number].keepout]
        self.check_pin_room(index, keepouts)
        for box, _ in keepouts:
            index.add("m2", box, None)          # no fill or growth of any net enters it
        self.check_cuts(index)
        shapes += self.fill_notches(index)
        shapes += self.fix_min_area(shapes, index)

        layout = CellLayout(name, width, t.height)
        for layer, rect, net in shapes:
            layout.add(LAYER_NAMES[layer], *rect, net=net)

        # ties, wells and implants
        for y_centre in (0, t.height):
            layout.add("Activ.drawing", 0, y_centre - t.tie_half, width, y_centre + t.tie_half, net="VSS")
            layout.add("pSD.drawing", -self.psd_side, y_centre - t.tie_psd_half, width + self.psd_side,
                       y_centre + t.tie_psd_half)
            self.tie_contacts(layout, [(0, width)], y_centre, "VSS")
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
        rails = [(net, rect) for layer, rect, net in placement.fixed if is_rail(layer, rect, net, width)]
        for net, rect in rails + sorted(pin_bars(graph, routes).items()):
            layout.add("Metal1.pin", *rect, net=net)
            layout.pins.setdefault(net, []).append(layout.rects[-1])
            layout.labels.append(label("Metal1.pin", net, rect))
        return layout

    # TIES

    def well_tie_pieces(self, width, crossings):
        nm = self.rules.nm
        cuts = sorted((rect[0] - nm("Gat_d"), rect[2] + nm("Gat_d")) for rect in crossings)
        pieces, start = [], 0
        for low, high in cuts:
            pieces.append((start, low))
            start = max(start, high)
        pieces.append((start, width))
        least = max(nm("Act_a"), ceil_grid(self.rules["Act_d"] * 1e6 / (2 * self.t.tie_half)))
        return [(x0, x1) for x0, x1 in pieces if x1 - x0 >= least]

    def tie_contacts(self, layout, pieces, y_centre, net):
        half = self.contacts.cont_half
        margin = self.contacts.cont_activ - half
        x = TIE_PITCH // 2
        while x < layout.width:
            for x0, x1 in pieces:
                inner_low = x0 + (margin if x0 > 0 else 0)
                inner_high = x1 - (margin if x1 < layout.width else 0)
                if inner_low <= x - half and x + half <= inner_high:
                    layout.add("Cont.drawing", x - half, y_centre - half, x + half, y_centre + half, net=net)
            x += TIE_PITCH

    # NOTCHES AND LEAST AREA

    def fill_notches(self, index):
        """Closes gaps under the spacing within one net, which the deck reads as space or notch.

        Facing edges are joined over their common run. What remains nearer than the spacing corner to
        corner is left to the router, which is asked to route that net again."""
        nm = self.rules.nm
        least = {"poly": nm("Gat_a"), "m1": nm("M1_a"), "m2": nm("Mn_a")}
        added = []
        for layer, width in least.items():
            plane = index.planes[layer]
            by_net = {}
            for rect, net, _ in plane.shapes:
                if net is not None:
                    by_net.setdefault(net, kdb.Region()).insert(kdb.Box(*rect))
            for net, region in sorted(by_net.items()):
                region.merge()
                for _ in range(NOTCH_PASSES):
                    pairs = region.space_check(plane.space, False, kdb.Metrics.Projection)
                    if pairs.is_empty():
                        break
                    for pair in pairs.each():
                        box = pair.bbox()
                        box = widen_box((box.left, box.bottom, box.right, box.top), width)
                        if not index.legal(layer, box, net):
                            raise AssemblyError(f"net {net} leaves a {layer} notch that cannot be filled",
                                                net, box, layer)
                        index.add(layer, box, net)
                        added.append((layer, box, net))
                        region.insert(kdb.Box(*box))
                    region.merge()
                narrow = region.width_check(width, False, kdb.Metrics.Euclidian)
                notches = region.space_check(plane.space, False, kdb.Metrics.Euclidian)
                for pairs, what in ((narrow, "narrower than"), (notches, "a notch under")):
                    if not pairs.is_empty():
                        box = next(iter(pairs.each())).bbox()
                        raise AssemblyError(f"net {net} leaves {layer} {what} the kit's rule after filling",
                                            net, (box.left, box.bottom, box.right, box.top), layer)
        return added

    def check_pin_room(self, index, keepouts):
        """No Metal2 comes within Mn.b of a pin bar's keep-out, the pin's own net's included.

        The router keeps other nets out by its conflicts; a net's own Metal2 there would stand
        beside a block's via on the bar nearer than the spacing, so that net is routed again."""
        plane = index.planes["m2"]
        for box, pin_net in keepouts:
            for rect, net, _ in plane.near(box, plane.space):
                if distance(rect, box) < plane.space:
                    raise AssemblyError(f"net {net} has Metal2 in the room for a via on pin {pin_net}",
                                        net, rect, "m2")

    def check_cuts(self, index):
        """Contacts and vias keep their spacing within one net too, where no fill can help."""
        for layer in ("cont", "via1"):
            plane = index.planes[layer]
            by_net = {}
            for rect, net, _ in plane.shapes:
                by_net.setdefault(net, kdb.Region()).insert(kdb.Box(*rect))
            for net, region in sorted(by_net.items(), key=lambda item: str(item[0])):
                pairs = region.space_check(plane.space, False, kdb.Metrics.Euclidian)
                if not pairs.is_empty():
                    box = next(iter(pairs.each())).bbox()
                    raise AssemblyError(f"net {net} has two {layer} cuts nearer than the kit's spacing",
                                        net, (box.left, box.bottom, box.right, box.top), layer)

    def fix_min_area(self, shapes, index):
        """Lengthens Metal1 and Metal2 pieces below the kit's least area along their own axis."""
        least = {"m1": self.rules["M1_d"] * 1e6, "m2": self.rules["Mn_d"] * 1e6}
        added = []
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
                grown = self.grow(rect, area, layer, net, index)
                if grown is None:
                    raise AssemblyError(f"net {net} leaves a {layer} piece below the least area", net, rect,
                                        layer)
                index.add(layer, grown, net)
                added.append((layer, grown, net))
        return added

    def grow(self, rect, area, layer, net, index):
        x0, y0, x1, y1 = rect
        width, height = x1 - x0, y1 - y0
        for vertical in (height >= width, height < width):
            if vertical:
                need = ceil_grid(area / width) - height
                half = ceil_grid(need / 2)
                options = [(x0, y0 - need, x1, y1), (x0, y0, x1, y1 + need), (x0, y0 - half, x1, y1 + half)]
            else:
                need = ceil_grid(area / height) - width
                half = ceil_grid(need / 2)
                options = [(x0 - need, y0, x1, y1), (x0, y0, x1 + need, y1), (x0 - half, y0, x1 + half, y1)]
            for option in options:
                if index.legal(layer, option, net):
                    return option
        return None


def widen_box(box, least):
    """Grows a box to the least width, snapped outwards to the manufacturing grid."""
    x0, y0, x1, y1 = box
    if x1 - x0 < least:
        grow = least - (x1 - x0)
        x0, x1 = x0 - grow // 2, x1 + grow - grow // 2
    if y1 - y0 < least:
        grow = least - (y1 - y0)
        y0, y1 = y0 - grow // 2, y1 + grow - grow // 2
    return snap_box((x0, y0, x1, y1))


def snap_box(box, grid=5):
    x0, y0, x1, y1 = box
    return (x0 // grid * grid, y0 // grid * grid, -(-x1 // grid) * grid, -(-y1 // grid) * grid)


def label(layer, text, rect, grid=5):
    """A label in the middle of its pin, on the manufacturing grid."""
    return Label(layer, text, (rect[0] + rect[2]) // 2 // grid * grid, (rect[1] + rect[3]) // 2 // grid * grid)
