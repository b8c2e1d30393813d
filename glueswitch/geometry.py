import math
from dataclasses import dataclass, field

from glueswitch.cdl import SUPPLIES
from glueswitch.place import BARE, CONTACT, EMPTY, GATE
from glueswitch.template import ROW_HEIGHT, SITE_WIDTH

ROWS = ("lower_n", "lower_p", "upper_p", "upper_n")
SIGNAL_CONTACTS = 2         # contacts in a diffusion column of a signal net
CROSSING_SIDE = 600         # poly crosses the VDD rail no nearer a cell side than this
TRACK_STEP = 170            # least spacing of the extra routing positions between columns


def is_rail(layer, rect, net, width):
    """A supply rail runs the whole cell width on Metal1, which the kit counts as wide metal."""
    return layer == "m1" and net in SUPPLIES and rect[0] <= 0 and rect[2] >= width


def ceil_grid(value, grid=5):
    return int(math.ceil(value / grid) * grid)


def snap(value, grid=5):
    return int(round(value / grid)) * grid


@dataclass
class Placement:
    """Columns of a placement drawn at their x positions, with every shape fixed before routing."""
    columns: list
    xs: list                        # column centres, nm
    width: int
    fixed: list                     # (layer, rect, net)
    track_xs: list                  # routing positions: the columns and the extra ones between them
    rows: dict                      # layer -> sorted y of routing rows
    crossing: tuple                 # poly rows joined across the VDD rail
    metal2_band: list               # (y0, y1) where Metal2 may lie
    poly_band: tuple                # (x0, x1) where poly may cross the VDD rail
    stretch: list = field(default_factory=list)


class PlacementGeometry:
    def __init__(self, rules, template):
        self.rules = rules
        self.t = template
        nm = rules.nm
        self.cont_half = nm("Cnt_a") // 2
        self.cont_activ = self.cont_half + nm("Cnt_c")
        self.cont_pitch = nm("Cnt_a") + nm("Cnt_b")
        self.m1_endcap = nm("M1_c1")
        self.column_floor = (nm("M1_a") + nm("M1_b")) // 2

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

    def column_xs(self, columns, stretch=None):
        stretch = stretch or [0] * (len(columns) - 1)
        xs = [self.cont_activ + self.t.activ_side]
        for index, (left, right) in enumerate(zip(columns, columns[1:])):
            space = max(self.column_floor,
                        *(self.pair_space(getattr(left, row), getattr(right, row)) for row in ROWS))
            xs.append(xs[-1] + space + stretch[index])
        width = xs[-1] + self.cont_activ + self.t.activ_side
        width = int(math.ceil(width / SITE_WIDTH) * SITE_WIDTH)
        return xs, width

    def crossable(self, columns):
        """For each column, whether poly may cross the VDD rail there as far as the cell sides go."""
        xs, width = self.column_xs(columns)
        return [CROSSING_SIDE <= x <= width - CROSSING_SIDE for x in xs]

    def track_xs(self, xs):
        """Column centres, and evenly spaced positions in gaps wide enough to hold them."""
        found = [xs[0]]
        for left, right in zip(xs, xs[1:]):
            extra = (right - left) // TRACK_STEP - 1
            for k in range(1, extra + 1):
                found.append(snap(left + (right - left) * k / (extra + 1)))
            found.append(right)
        return found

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

    def gate_span(self, row, width):
        """Gate poly of one device: its Activ and the end caps."""
        gat_c = self.rules.nm("Gat_c")
        low, high = self.row_span(row, width)
        return low - gat_c, high + gat_c

    def rail_y(self, net, row):
        if net == "VSS" and row == "lower_n":
            return 0
        if net == "VSS" and row == "upper_n":
            return self.t.height
        if net == "VDD" and row in ("lower_p", "upper_p"):
            return ROW_HEIGHT
        return None

    def routing_rows(self):
        """Metal1 and poly rows on the Metal1 pitch from each rail side, the gap centres, and the rails."""
        nm, t = self.rules.nm, self.t
        half_m1 = nm("M1_a") // 2
        pitch = 2 * self.column_floor
        first = t.rail_half + nm("M1_e") + half_m1
        step = pitch // 2
        lower = []
        y = first
        while y <= t.gap_centre - step // 2:
            lower.append(y)
            y += step
        lower.append(t.gap_centre)
        y = ROW_HEIGHT - first
        while y >= t.gap_centre + step // 2:
            lower.append(y)
            y -= step
        lower = sorted(lower)
        signal = sorted(set(lower + [t.mirror(y) for y in lower]))
        m1 = sorted(signal + [0, ROW_HEIGHT, t.height])

        pad = nm("Mn_a") // 2 + METAL2_VIA1_ENDCAP
        metal2_band = [(t.metal2_keepout, ROW_HEIGHT - t.metal2_keepout),
                       (ROW_HEIGHT + t.metal2_keepout, t.height - t.metal2_keepout)]
        m2 = [y for y in signal if any(low + pad <= y <= high - pad for low, high in metal2_band)]
        crossing = (max(lower), t.mirror(max(lower)))
        return {"m1": m1, "m2": m2, "poly": signal}, crossing, metal2_band

    # FIXED SHAPES

    def place(self, columns, stretch=None):
        stretch = list(stretch or [0] * (len(columns) - 1))
        xs, width = self.column_xs(columns, stretch)
        rows, crossing, metal2_band = self.routing_rows()
        fixed = self.rails(width)
        for row in ROWS:
            slots = [getattr(column, row) for column in columns]
            for k, slot in enumerate(slots):
                if slot.kind == GATE:
                    fixed += self.device(row, slots, k, xs)
                elif slot.kind == CONTACT:
                    fixed += self.contacts(row, slots, k, xs)
        fixed += self.gate_joins(columns, xs)
        return Placement(columns, xs, width, fixed, self.track_xs(xs), rows, crossing, metal2_band,
                         (CROSSING_SIDE, width - CROSSING_SIDE), stretch)

    def rails(self, width):
        t = self.t
        return [("m1", (0, -t.rail_half, width, t.rail_half), "VSS"),
                ("m1", (0, ROW_HEIGHT - t.rail_half, width, ROW_HEIGHT + t.rail_half), "VDD"),
                ("m1", (0, t.height - t.rail_half, width, t.height + t.rail_half), "VSS")]

    def neighbour_width(self, slots, k, direction):
        other = k + 2 * direction
        if 0 <= other < len(slots) and slots[other].kind == GATE:
            return slots[other].device.width
        return None

    def device(self, row, slots, k, xs):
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
        half = device.length // 2
        gy0, gy1 = self.gate_span(row, device.width)
        return [("activ", (min(x_edges), y0, max(x_edges), y1), None),
                ("poly", (xs[k] - half, gy0, xs[k] - half + device.length, gy1), slot.net)]

    def contacts(self, row, slots, k, xs):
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
        shapes = []
        for index in range(count):
            cy = start + index * pitch
            shapes.append(("cont", (x - self.cont_half, cy, x + self.cont_half, cy + size), net))
        strip_low = start - self.m1_endcap
        strip_high = start + pitch * (count - 1) + size + self.m1_endcap
        if rail is not None:
            strip_low, strip_high = min(strip_low, rail), max(strip_high, rail)
        shapes.append(("m1", (x - self.cont_half, strip_low, x + self.cont_half, strip_high), net))
        return shapes

    def gate_joins(self, columns, xs):
        """Poly between the N and P gates of one net in one column, across the gap."""
        shapes = []
        for k, column in enumerate(columns):
            for low_row, high_row in (("lower_n", "lower_p"), ("upper_p", "upper_n")):
                low, high = getattr(column, low_row), getattr(column, high_row)
                if low.kind == GATE and high.kind == GATE and low.net == high.net:
                    half = min(low.device.length, high.device.length) // 2
                    y0 = self.gate_span(low_row, low.device.width)[1]
                    y1 = self.gate_span(high_row, high.device.width)[0]
                    shapes.append(("poly", (xs[k] - half, y0, xs[k] + half, y1), low.net))
        return shapes


METAL2_VIA1_ENDCAP = 50     # M2.c1; the kit's extra deck holds it, its rule files do not
