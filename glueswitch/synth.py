import math

from glueswitch.assemble import Assembler, AssemblyError
from glueswitch.cdl import SUPPLIES, NetlistError, check_subcircuit, read_subcircuit
from glueswitch.geometry import PlacementGeometry
from glueswitch.graph import RoutingGraph
from glueswitch.place import EMPTY, EMPTY_SLOT, GATE, Column, boundaries, place_cell, transmission_gates
from glueswitch.router import Congested, Router, RoutingError, Unreachable
from glueswitch.rules import load_rules
from glueswitch.template import SITE_WIDTH, build_template

PLACEMENTS = 3              # best placements tried, the narrowest pending one each time
WIDENING_STEPS = 6          # stretches and inserted columns tried on one placement
REPAIRS = 8                 # reroutes of a net whose notch or least area assembly could not mend
STRETCH_STEP = 85           # nm added to a column gap where routing is most overused; two make a routing track
GAPS_PER_STEP = 10          # columns for each gap stretched at one widening
DEFAULT_SITES = 40          # widest cell drawn where the description gives no max_sites
LONE_GATE_ROOM = 3 * STRETCH_STEP   # nm added each side of a transmission gate's gate alone in its column


class Synthesiser:
    def __init__(self, rules=None, max_sites=None):
        self.rules = rules or load_rules()
        self.t = build_template(self.rules)
        self.max_sites = max_sites
        self.geometry = PlacementGeometry(self.rules, self.t)
        self.assembler = Assembler(self.rules, self.t)
        self.attempts = []          # (sites, outcome) of every placement tried, in order

    def synthesise(self, circuit):
        """Tries the narrowest pending placement each time, so that the narrowest that routes wins.

        Each of the best placements has WIDENING_STEPS widenings after its first try."""
        pin_nets = [net for net in circuit.ports if net not in SUPPLIES]
        limit = (self.max_sites or DEFAULT_SITES) * SITE_WIDTH
        last = None
        paired = {name for pair in transmission_gates(circuit.devices) for name in pair}
        trials = [(list(base), gate_room(base, paired), 0)
                  for base in place_cell(circuit, PLACEMENTS, self.geometry.crossable)]
        while trials:
            trials.sort(key=lambda trial: (self.geometry.column_xs(trial[0], trial[1])[1], trial[2]))
            columns, stretch, tries = trials.pop(0)
            outcome = self.attempt(circuit, pin_nets, limit, columns, stretch)
            if not isinstance(outcome, tuple):
                return outcome
            columns, stretch, error = outcome
            last = error or last
            if columns is not None and tries < WIDENING_STEPS:
                trials.append((columns, stretch, tries + 1))
        within = f" within {limit // SITE_WIDTH} sites"
        if last is None:
            raise RoutingError(f"{circuit.name}: no placement fits{within}")
        raise RoutingError(f"{circuit.name}: {last}{within}", last.net)

    def attempt(self, circuit, pin_nets, limit, columns, stretch):
        """The layout, or (columns, stretch, error) for the next width; columns None when no width is left."""
        placement = self.geometry.place(columns, stretch)
        if placement.width > limit:
            return None, None, None
        graph = RoutingGraph(placement, self.rules, pin_nets, self.t.rail_half)
        try:
            router = Router(graph, sorted(circuit.nets() | set(pin_nets)))
            routes = router.run()
            for repair in range(REPAIRS + 1):
                try:
                    layout = self.assembler.assemble(circuit.name, placement, graph, routes)
                    self.attempts.append((placement.width // SITE_WIDTH, "routed"))
                    return layout
                except AssemblyError as error:
                    if repair == REPAIRS or error.net not in router.routes:
                        raise
                    self.attempts.append((placement.width // SITE_WIDTH, f"repair: {error}"))
                    routes = router.repair(error.net, near(graph, router.routes[error.net].resources,
                                                           error.layer, error.place))
        except Congested as error:
            xs = [centre(shape) for number in error.overused for _, shape in graph.resources[number].shapes]
            result = columns, stretched(placement.xs, stretch, xs), error
        except AssemblyError as error:
            if error.place is None:
                result = None, None, error
            else:
                result = columns, stretched(placement.xs, stretch, [centre(error.place)]), error
        except Unreachable as error:
            result = *insert_empty(columns, stretch, placement.xs, terminal_xs(graph, error.net)), error
        self.attempts.append((placement.width // SITE_WIDTH, str(result[2])))
        return result


def gate_room(columns, paired):
    """The first stretch of a placement: LONE_GATE_ROOM on either side of each gate of a device in
    paired (the transmission gates) whose column holds no device in the other row of its half.

    Such a gate sits between the diagonals that join its transmission gate's NMOS and PMOS, and
    its contact pad needs room beside their Metal1."""
    stretch = [0] * (len(columns) - 1)
    for index, column in enumerate(columns):
        for row, other in (("lower_n", "lower_p"), ("lower_p", "lower_n"), ("upper_p", "upper_n"),
                           ("upper_n", "upper_p")):
            slot = getattr(column, row)
            if slot.kind == GATE and slot.device.name in paired and getattr(column, other).kind == EMPTY:
                for gap in (index - 1, index):
                    if 0 <= gap < len(stretch):
                        stretch[gap] = LONE_GATE_ROOM
    return stretch


def near(graph, resources, layer, place, margin=250):
    """Resources with a shape on the layer within the margin of a place."""
    x0, y0, x1, y1 = place[0] - margin, place[1] - margin, place[2] + margin, place[3] + margin
    return sorted(number for number in resources for shape_layer, rect in graph.resources[number].shapes
                  if shape_layer == layer and rect[0] < x1 and x0 < rect[2] and rect[1] < y1 and y0 < rect[3])


def centre(rect):
    return (rect[0] + rect[2]) // 2


def stretched(xs, stretch, places):
    """One more step in each of the column gaps that hold the most of the given x positions.

    A cell of many columns has one such gap for every GAPS_PER_STEP columns, so that its width
    grows in proportion."""
    counts = [0] * len(stretch)
    for x in places:
        gap = max(0, min(len(stretch) - 1, sum(1 for column_x in xs if column_x <= x) - 1))
        counts[gap] += 1
    ranked = sorted(range(len(counts)), key=lambda gap: (-counts[gap], abs(gap - len(counts) // 2), gap))
    result = list(stretch)
    for gap in ranked[:max(1, math.ceil(len(xs) / GAPS_PER_STEP))]:
        result[gap] += STRETCH_STEP
    return result


def terminal_xs(graph, net):
    return [graph.point(vertex)[0] for group in graph.terminals.get(net, []) for vertex in group]


def insert_empty(columns, stretch, xs, near_xs):
    """An empty column at the boundary nearest the middle of the given positions."""
    empty = Column(EMPTY_SLOT, EMPTY_SLOT, EMPTY_SLOT, EMPTY_SLOT)
    target = sum(near_xs) / len(near_xs) if near_xs else xs[len(xs) // 2]
    rank = sum(1 for x in xs if x < target)
    place = min(boundaries(columns), key=lambda index: (abs(index - rank), index))
    gaps = [0] + list(stretch) + [0]        # gaps before the first and after the last column too
    gaps.insert(place, 0)
    return columns[:place] + [empty] + columns[place:], gaps[1:-1]


def synthesise_file(cdl_path, cell, ports, rules=None, max_sites=None):
    if max_sites is not None and (not isinstance(max_sites, int) or isinstance(max_sites, bool)
                                  or max_sites < 1):
        raise NetlistError(f"{cell}: max_sites = {max_sites!r} is not a whole number of sites above 0")
    synthesiser = Synthesiser(rules, max_sites)
    circuit = read_subcircuit(cdl_path, cell)
    check_subcircuit(circuit, ports, synthesiser.t, synthesiser.rules)
    return synthesiser.synthesise(circuit)


__all__ = ["Synthesiser", "synthesise_file", "NetlistError", "RoutingError"]
