import concurrent.futures
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from glueswitch.cdl import NetlistError
from glueswitch.constraints import SEARCHES, run_search
from glueswitch.constraints import tables as constraint_tables
from glueswitch.description import read_description
from glueswitch.logic import Function, LogicError, assignments, cube_text
from glueswitch.simulation import (DELAY_SHARE, GRID_RATIO, LOADS_PF, OPTIONS,  # noqa: F401
                                   SETTLED_SHARE, SLEW_HIGH, SLEW_LOW, SLEWS_NS, TABLE_OPTIONS,
                                   CharacteriseError, Corner, MissingFigures, alter_vector, check_grid,
                                   cpu_seconds, pwl, ramp, read_corners, read_figures, run_ngspice)

# COUNTS
WINDOWS_NS = (40, 160, 640)                 # half periods tried in turn until every output settles
MAX_SIDE_STATES = 8                         # side states sampled for the slowest, by a fixed list
LEAKAGE_NS = 100                            # settling time before the static currents are read
START_NS = 1.0                              # first input edge
MARGIN_NS = 0.5                             # a window opens this long before its edge
HELPER_RAMP_NS = 0.1                        # ramp of an input that is not the arc's own
INTEGRATOR_PF = 1.0
QUIET_NS = 0.4                              # the static currents are read over this stretch


# CELL DESCRIPTIONS
@dataclass
class CellModel:
    name: str
    inputs: list
    outputs: dict                       # pin: Function of inputs (and of the latch state)
    followers: dict                     # pin: the input whose complement it is, by the legal condition
    legal: Function = None
    latch: dict = None
    state_nodes: dict = field(default_factory=dict)
    leakage_states: list = field(default_factory=list)

    @property
    def free_inputs(self):
        return [pin for pin in self.inputs if pin not in self.followers]

    def complete(self, values):
        """Inputs of a state that the description leaves out are 0, and followers take the complement."""
        full = {pin: int(values.get(pin, 0)) for pin in self.free_inputs}
        for pin, leader in self.followers.items():
            full[pin] = 1 - full[leader]
        return full


def read_cell(path):
    path = Path(path)
    try:
        description = read_description(path)
    except NetlistError as error:
        raise CharacteriseError(str(error)) from None
    name = description.get("name", path.stem)
    inputs = [port["name"] for port in description["ports"] if port.get("direction") == "input"]
    outputs = {}
    try:
        for port in description["ports"]:
            if port.get("direction") == "output":
                if "function" not in port:
                    raise CharacteriseError(f"{name}: output {port['name']} has no function")
                outputs[port["name"]] = Function(str(port["function"]))
        legal = Function(description["legal"]) if "legal" in description else None
    except LogicError as error:
        raise CharacteriseError(f"{name}: {error}") from None
    if not inputs or not outputs:
        raise CharacteriseError(f"{name}: a cell needs an input and an output")

    latch = description.get("latch")
    known = set(inputs) | ({latch["state"]} if latch else set())
    for pin, function in outputs.items():
        unknown = set(function.names) - known
        if unknown:
            raise CharacteriseError(f"{name}: the function of {pin} names {', '.join(sorted(unknown))}, "
                                    f"which is no input")
    if latch and not {latch.get("enable"), latch.get("data")} <= set(inputs):
        raise CharacteriseError(f"{name}: the latch's enable and data must be inputs")

    cell = CellModel(name, inputs, outputs, _followers(name, inputs, outputs, legal), legal, latch,
                     description.get("state_nodes", {}))
    for key in ("standby", "active_leakage"):
        for state in description.get(key, []):
            cell.leakage_states.append(_leakage_state(cell, state))
    if not cell.leakage_states:
        raise CharacteriseError(f"{name}: the description lists no standby state for the leakage")
    return cell


def _followers(name, inputs, outputs, legal):
    """Inputs that the legal condition ties to the complement of another, which no function reads."""
    if legal is None:
        return {}
    read = set().union(*(function.names for function in outputs.values()))
    states = [values for values in assignments(inputs) if legal(values)]
    if not states:
        raise CharacteriseError(f"{name}: no input state meets the legal condition")
    followers = {}
    for pin in inputs:
        if pin in read:
            continue
        leaders = [other for other in inputs if other in read
                   and all(values[pin] != values[other] for values in states)]
        if leaders:
            followers[pin] = leaders[0]
    return followers


def _leakage_state(cell, state):
    state = dict(state)
    stored = None
    if cell.latch:
        stored = state.pop(cell.latch["state"], None)
        if stored is None:
            raise CharacteriseError(f"{cell.name}: leakage state {state} gives no stored value")
    unknown = set(state) - set(cell.inputs)
    if unknown:
        raise CharacteriseError(f"{cell.name}: leakage state names {', '.join(sorted(unknown))}, "
                                f"which is no input")
    values = cell.complete(state)
    for pin, leader in cell.followers.items():
        if pin in state and int(state[pin]) != values[pin]:
            raise CharacteriseError(f"{cell.name}: leakage state {state} names {pin} at {state[pin]}, "
                                    f"but {pin} is the complement of {leader}")
    if cell.legal and not cell.legal(values):
        raise CharacteriseError(f"{cell.name}: leakage state {state} breaks the legal condition")
    return {"inputs": values, "stored": stored}


# ARCS
@dataclass(frozen=True)
class Arc:
    related: str
    outputs: tuple                      # (pin, sense) pairs measured together
    when: tuple = ()                    # literals (pin, value)
    side_states: tuple = ((),)          # each a tuple of (pin, value) for the other free inputs
    timing_type: str = "combinational"

    def label(self, cell):
        text = f"{cell} {self.related} to {'/'.join(pin for pin, _ in self.outputs)}"
        return text + (f" when {cube_text(self.when)}" if self.when else "")


def find_arcs(cell):
    if cell.latch:
        return _latch_arcs(cell)
    arcs = []
    for output, function in cell.outputs.items():
        for pin in cell.free_inputs:
            if pin in function.names:
                arcs.extend(_input_arcs(cell, output, function, pin))
    return arcs


def _input_arcs(cell, output, function, pin):
    others = [other for other in cell.free_inputs if other != pin]
    senses = {}
    for values in assignments(others):
        low, high = function({**values, pin: 0}), function({**values, pin: 1})
        if low != high:
            senses[tuple(values.items())] = "positive_unate" if high else "negative_unate"
    if not senses:
        return []
    if len(set(senses.values())) == 1:
        return [Arc(pin, ((output, next(iter(senses.values()))),), (), _sample(list(senses)))]

    # A pin of both senses gets one arc for each largest cube of states that share a sense.
    groups = {}
    for state, sense in senses.items():
        cube = list(state)
        for literal in list(cube):
            trial = [item for item in cube if item != literal]
            names = [name for name, _ in trial]
            free = [name for name in others if name not in names]
            covered = [tuple({**dict(trial), **extra}.items()) for extra in assignments(free)]
            if all(senses.get(tuple((name, dict(item)[name]) for name in others)) == sense
                   for item in covered):
                cube = trial
        groups.setdefault((sense, tuple(cube)), []).append(state)
    return [Arc(pin, ((output, sense),), cube, _sample(states))
            for (sense, cube), states in sorted(groups.items(), key=lambda item: (item[0][1], item[0][0]))]


def _sample(states):
    """At most MAX_SIDE_STATES states, evenly spaced through the enumeration order."""
    if len(states) <= MAX_SIDE_STATES:
        return tuple(states)
    step = (len(states) - 1) / (MAX_SIDE_STATES - 1)
    return tuple(states[round(index * step)] for index in range(MAX_SIDE_STATES))


def _latch_arcs(cell):
    enable, data = cell.latch["enable"], cell.latch["data"]
    senses = {}
    for pin, function in cell.outputs.items():
        stored = function({cell.latch["state"]: 1})
        senses[pin] = "positive_unate" if stored else "negative_unate"
    outputs = tuple(senses.items())
    return [Arc(data, outputs, (), (((enable, 1),),)),
            Arc(enable, tuple((pin, "non_unate") for pin in senses), (), ((),), "rising_edge")]


# DECKS
@dataclass
class Point:
    slew: float
    load: float
    state: tuple


def state_points(arc):
    """One point for each side state of the arc, at the middle of the grid."""
    return [Point(SLEWS_NS[len(SLEWS_NS) // 2], LOADS_PF[len(LOADS_PF) // 2], state) for state in arc.side_states]


def grid_points(state):
    """The table's points in one side state, slew by slew."""
    return [Point(slew, load, state) for slew in SLEWS_NS for load in LOADS_PF]


def input_rises(arc, window):
    """Whether the arc's input rises in the window: a data input rises and then falls, an enable
    rises in both."""
    return window == 0 or arc.timing_type == "rising_edge"


def edges(cell, arc, window, used=(0, 1)):
    """Each edge of the arc's input that a deck makes, as {window: (start, end of its window, rises)},
    in ns. A deck of the first window alone stops after it."""
    first, second = START_NS, START_NS + window
    if tuple(used) not in ((0, 1), (0,)) or (arc.timing_type == "rising_edge" and tuple(used) != (0, 1)):
        raise CharacteriseError(f"{arc.label(cell.name)}: no deck for windows {used}")
    if arc.timing_type == "rising_edge":
        timeline = {0: (first, START_NS + window / 2 - MARGIN_NS, True),
                    1: (second, START_NS + 2 * window - MARGIN_NS, True)}
    else:
        timeline = {0: (first, second - MARGIN_NS, True), 1: (second, START_NS + 2 * window - MARGIN_NS, False)}
    return {e: timeline[e] for e in used}


def output_edges(cell, arc, pin, sense):
    """Whether the output rises in each of the two windows."""
    if arc.timing_type == "rising_edge":
        stored = cell.outputs[pin]({cell.latch["state"]: 1})
        return [stored, not stored]         # a 1 is written first, then a 0
    rises = sense == "positive_unate"
    return [rises, not rises]


def subckt_ports(netlist, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist)
    if not match:
        raise CharacteriseError(f"{cell}: the netlist has no subcircuit {cell}")
    return match.group(1).split()


def switching_inputs(cell, arc):
    return [arc.related] + [pin for pin, leader in cell.followers.items() if leader == arc.related]


def table_deck(cell, arc, corner, points, ports, window, used=(0, 1), options=TABLE_OPTIONS, max_step_ns=None):
    """A deck of one instance that runs each point in turn, and the names of the figures it must print.

    A control loop alters the sources and the load and runs a transient for each point, so no edge
    of another point sets the step. The arc's input rises at START_NS and falls (or, for an enable,
    rises again) a half period later, so one run gives both edges; a table needed for the first edge
    alone stops after it."""
    vdd = corner.vdd
    timeline = edges(cell, arc, window, used)
    stop = max(end for _, end, _ in timeline.values()) + MARGIN_NS
    switching = switching_inputs(cell, arc)
    node = {pin: f"n_{pin}".lower() for pin in ports}
    node["VDD"], node["VSS"] = "vdd", "0"

    # INSTANCE
    lines = [f"* {arc.label(cell.name)} at {corner.name}, {len(points)} points, half period {window} ns",
             f"Vdd vdd 0 {vdd:g}"]
    first = _arc_sources(cell, arc, points[0], window, vdd, used)
    lines += [f"V_{pin} {node[pin]} 0 {pwl(first[pin])}" for pin in cell.inputs]
    lines.append(f"X0 {' '.join(node[port] for port in ports)} {cell.name}")
    lines += [f"C_{pin} {node[pin]} 0 {points[0].load:g}p" for pin, _ in arc.outputs]

    # Charges are read off integrators (a current-controlled source into 1 pF, 1 mV a femtocoulomb),
    # because ngspice's integ measure misread an input's charge after a fast edge by a factor of 7.
    for source, name in [("Vdd", "vdd")] + [(f"V_{pin}", pin) for pin in switching]:
        integrator = f"q_{name}".lower()
        lines += [f"F{integrator} 0 {integrator} {source} 1", f"C{integrator} {integrator} 0 {INTEGRATOR_PF:g}p",
                  f".ic v({integrator})=0"]
    if cell.latch and arc.timing_type == "rising_edge":
        lines += _initial_state(cell, 0, corner)
    lines += [options, ".control"]

    # POINTS
    expected = []
    for k, point in enumerate(points):
        sources = _arc_sources(cell, arc, point, window, vdd, used)
        lines += [f"alter @v_{pin.lower()}[pwl] = {alter_vector(sources[pin])}" for pin in cell.inputs]
        lines += [f"alter c_{pin.lower()} = {point.load * 1e-12:.6g}" for pin, _ in arc.outputs]
        lines.append(f"tran 1n {stop:g}n" + (f" 0 {max_step_ns:g}n" if max_step_ns else ""))
        measures = _point_measures(cell, arc, k, window, timeline, node, switching, vdd)
        lines += [f"meas tran {name} {text}" for name, text in measures] + ["destroy all"]
        expected += [name for name, _ in measures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name.lower() for name in expected]


def _point_measures(cell, arc, k, window, timeline, node, switching, vdd):
    """(name, measure) pairs of one point: delay, slew and the levels around each edge of each output,
    the supply's charge, and each switching input's charge."""
    measures = []
    for e, (start, end, rises) in timeline.items():
        opened = start - MARGIN_NS
        edge = "rise" if rises else "fall"
        for pin, sense in arc.outputs:
            out = node[pin]
            out_edge = "rise" if output_edges(cell, arc, pin, sense)[e] else "fall"
            low, high = (SLEW_LOW, SLEW_HIGH) if out_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            middle = DELAY_SHARE * vdd
            measures += [
                (f"d{e}_{k}_{pin}", f"trig v({node[arc.related]}) val={middle:g} {edge}=1 td={opened:g}n "
                                    f"targ v({out}) val={middle:g} {out_edge}=1 td={opened:g}n"),
                (f"s{e}_{k}_{pin}", f"trig v({out}) val={low * vdd:g} {out_edge}=1 td={opened:g}n "
                                    f"targ v({out}) val={high * vdd:g} {out_edge}=1 td={opened:g}n"),
                (f"a{e}_{k}_{pin}", f"find v({out}) at={opened:g}n"),
                (f"b{e}_{k}_{pin}", f"find v({out}) at={end:g}n")]
        measures += [(f"{name}{e}_{k}", f"find v(q_vdd) at={at:g}n")
                     for name, at in (("qs", opened - QUIET_NS), ("qa", opened), ("qe", end - QUIET_NS), ("qb", end))]
        for pin in switching:
            measures += [(f"ca{e}_{k}_{pin}", f"find v(q_{pin.lower()}) at={opened:g}n"),
                         (f"cb{e}_{k}_{pin}", f"find v(q_{pin.lower()}) at={end:g}n")]
    if arc.timing_type == "rising_edge":
        # the enable's own fall, while the data input still holds
        opened, end = START_NS + window / 2 - MARGIN_NS, START_NS + 0.7 * window
        measures += [(f"ca2_{k}_{arc.related}", f"find v(q_{arc.related.lower()}) at={opened:g}n"),
                     (f"cb2_{k}_{arc.related}", f"find v(q_{arc.related.lower()}) at={end:g}n")]
    return measures


def _arc_sources(cell, arc, point, window, vdd, used=(0, 1)):
    """The (ns, volts) points of each input's source at one point: a level for side inputs, edges for
    the switching ones."""
    full = ramp(point.slew)
    sources = {}
    if arc.timing_type == "rising_edge":
        data = cell.latch["data"]
        first, second, fall = START_NS, START_NS + window, START_NS + window / 2
        sources[arc.related] = [(0, 0), (first, 0), (first + full, vdd), (fall, vdd),
                                (fall + full, 0), (second, 0), (second + full, vdd)]
        change = START_NS + 0.75 * window
        sources[data] = [(0, vdd), (change, vdd), (change + HELPER_RAMP_NS, 0)]
    else:
        first, second = START_NS, START_NS + window
        edge = [(0, 0), (first, 0), (first + full, vdd)]
        if tuple(used) == (0, 1):
            edge += [(second, vdd), (second + full, 0)]
        sources[arc.related] = edge
        for pin in switching_inputs(cell, arc)[1:]:
            sources[pin] = [(t, vdd - v) for t, v in edge]
    levels = dict(point.state)
    for pin in cell.inputs:
        if pin in sources:
            continue
        if pin in levels:
            value = levels[pin]
        elif pin in cell.followers and cell.followers[pin] in levels:
            value = 1 - levels[cell.followers[pin]]
        else:
            value = 0
        sources[pin] = [(0, value * vdd), (START_NS, value * vdd)]
    return sources


def _initial_state(cell, stored, corner):
    if not cell.state_nodes:
        raise CharacteriseError(f"{cell.name}: the description gives no state_nodes to force the latch")
    return [f".ic v(x0.{node.lower()})={(stored if name == cell.latch['state'] else 1 - stored) * corner.vdd:g}"
            for name, node in cell.state_nodes.items()]


def leakage_deck(cell, corner, ports):
    lines = [f"* {cell.name} leakage at {corner.name}, {len(cell.leakage_states)} states"]
    measures, expected, ics = [], [], []
    vdd = corner.vdd
    for k, state in enumerate(cell.leakage_states):
        node = {pin: f"n{k}_{pin}".lower() for pin in ports}
        node["VDD"], node["VSS"] = f"vdd{k}", "0"
        lines.append(f"Vdd{k} vdd{k} 0 {vdd:g}")
        for pin in cell.inputs:
            lines.append(f"V{k}_{pin} {node[pin]} 0 {state['inputs'][pin] * vdd:g}")
        lines.append(f"X{k} {' '.join(node[port] for port in ports)} {cell.name}")
        if state["stored"] is not None:
            for name, net in cell.state_nodes.items():
                value = state["stored"] if name == cell.latch["state"] else 1 - state["stored"]
                ics.append(f".ic v(x{k}.{net.lower()})={value * vdd:g}")
        for source in [f"vdd{k}"] + [f"v{k}_{pin}" for pin in cell.inputs]:
            measures.append(f".meas tran i_{source} find i({source}) at={LEAKAGE_NS}n")
            expected.append(f"i_{source}")
        for pin in cell.outputs:
            measures.append(f".meas tran l{k}_{pin} find v({node[pin]}) at={LEAKAGE_NS}n")
            expected.append(f"l{k}_{pin}")
    lines.append(OPTIONS)
    lines.append(f".tran 1n {LEAKAGE_NS}n")
    lines += ics + measures + [".end"]
    return "\n".join(lines) + "\n", [name.lower() for name in expected]


# MEASUREMENT
@dataclass
class EdgeResult:
    delay: float                # ns
    slew: float                 # ns
    energy: float               # pJ, internal


def instance_results(figures, cell, arc, corner, points, window, used=(0, 1)):
    """Per point: the edge results of each output, and the charge drawn by each switching input, in
    the windows used.

    Raises CharacteriseError where an output did not start or end at its rail; the caller then tries
    a longer window."""
    vdd = corner.vdd
    timeline = edges(cell, arc, window, used)
    results = []
    for k, point in enumerate(points):
        outputs = {}
        charges = {}
        for e, (start, end, rises) in timeline.items():
            opened = start - MARGIN_NS
            middle = start + ramp(point.slew) * DELAY_SHARE
            charge = -_charge(figures, f"qa{e}_{k}", f"qb{e}_{k}")
            # The static currents come from the supply's charge over a quiet stretch, because a single
            # reading of a source's current rings from step to step under the trapezoidal rule (up to
            # 0.7 uA against pnor8_sl's 67 pA with SL high at ss).
            seconds = QUIET_NS * 1e-9
            before = -_charge(figures, f"qs{e}_{k}", f"qa{e}_{k}") / seconds
            after = -_charge(figures, f"qe{e}_{k}", f"qb{e}_{k}") / seconds
            static = before * (middle - opened) + after * (end - middle)
            energy = vdd * (charge - static * 1e-9)
            for pin, sense in arc.outputs:
                out_rises = output_edges(cell, arc, pin, sense)[e]
                start_level = figures[f"a{e}_{k}_{pin}".lower()]
                end_level = figures[f"b{e}_{k}_{pin}".lower()]
                if abs(start_level - (0 if out_rises else vdd)) > SETTLED_SHARE * vdd or \
                        abs(end_level - (vdd if out_rises else 0)) > SETTLED_SHARE * vdd:
                    raise Unsettled(f"{arc.label(cell.name)} at {corner.name}: {pin} is at "
                                    f"{start_level:.3f} V and {end_level:.3f} V around edge {e + 1} of "
                                    f"point {k} (slew {point.slew:g} ns, load {point.load:g} pF)")
                # A ratioed output rises from its low level, not from 0 V, so the load takes its swing.
                if out_rises:
                    energy -= point.load * 1e-12 * vdd * (end_level - start_level)
            # the whole energy goes on the first output
            for pin, _ in arc.outputs:
                outputs[(pin, e)] = EdgeResult(figures[f"d{e}_{k}_{pin}".lower()] * 1e9,
                                               figures[f"s{e}_{k}_{pin}".lower()] * 1e9,
                                               energy * 1e12 if pin == arc.outputs[0][0] else 0.0)
            for name in switching_inputs(cell, arc):
                charges[(name, e)] = -_charge(figures, f"ca{e}_{k}_{name}", f"cb{e}_{k}_{name}")
        if arc.timing_type == "rising_edge":
            charges[(arc.related, 2)] = -_charge(figures, f"ca2_{k}_{arc.related}", f"cb2_{k}_{arc.related}")
        results.append((outputs, charges))
    return results


def _charge(figures, opened, end):
    """The charge into a source's + node between two readings of its integrator, in coulombs."""
    return (figures[end.lower()] - figures[opened.lower()]) * INTEGRATOR_PF * 1e-12


class Unsettled(CharacteriseError):
    pass


def simulate_points(cell, arc, corner, points, netlist, ports, folder, used=(0, 1), **deck_options):
    """Runs the table deck over the half periods in turn until every output settles; the count bounds
    the tries.

    An output that has not crossed a threshold leaves its measure unprinted, which also calls for the
    next window; a garbled figure or a failed run stops at once."""
    what = f"{arc.label(cell.name)} at {corner.name}"
    last = None
    for window in WINDOWS_NS:
        deck, expected = table_deck(cell, arc, corner, points, ports, window, used, **deck_options)
        text = run_ngspice(deck, Path(folder) / f"w{window:g}", corner, netlist, what)
        try:
            figures = read_figures(text, expected, what)
            return instance_results(figures, cell, arc, corner, points, window, used)
        except (Unsettled, MissingFigures) as error:
            last = error
    tried = ", ".join(f"{window:g}" for window in WINDOWS_NS)
    raise CharacteriseError(f"{last} (half periods tried: {tried} ns)")


def slowest_picks(arc, results=None):
    """{(output, window): side state} of the slowest state of each edge, from the results of the arc's
    side-state deck, or the one state of an arc that has no such deck."""
    if results is None:
        return {(pin, window): arc.side_states[0] for pin, _ in arc.outputs for window in (0, 1)}
    return slowest_states({state: {key: figure.delay for key, figure in result[0].items()}
                           for state, result in zip(arc.side_states, results)})


def table_windows(arc, picks):
    """Each state that a table is run in, with the windows it runs, in a fixed order.

    picks maps (output, window) to the slowest state of that edge. A table needed for the first window
    alone stops after it. One needed for the second runs the first as well, because a second edge
    from a settled start is not the same: rmux4_lr's ss_cold fall at 0.02 ns and 1 fF read 2.6% slower
    that way, with its tree nodes where the operating point leaves them."""
    windows = {}
    for (_, window), state in picks.items():
        windows.setdefault(state, set()).add(window)
    return [(state, (0,) if windows[state] == {0} and arc.timing_type != "rising_edge" else (0, 1))
            for state in sorted(windows)]


def slowest_states(delays):
    """For each (output, window), the side state of the largest delay.

    delays maps a side state to {(output, window): delay}; ties keep the first state."""
    chosen = {}
    for state, figures in delays.items():
        for key, delay in figures.items():
            if key not in chosen or delay > chosen[key][1]:
                chosen[key] = (state, delay)
    return {key: state for key, (state, _) in chosen.items()}


def leakage_results(figures, cell, corner):
    vdd = corner.vdd
    results = []
    for k, state in enumerate(cell.leakage_states):
        levels = dict(state["inputs"])
        if state["stored"] is not None:
            levels[cell.latch["state"]] = state["stored"]
        for pin, function in cell.outputs.items():
            level = figures[f"l{k}_{pin}".lower()]
            target = vdd if function(levels) else 0
            if abs(level - target) > SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{cell.name} leakage at {corner.name}: {pin} is at {level:.3f} V "
                                        f"in state {when_text(cell, state)}, not at its rail")
        sources = {f"vdd{k}": vdd, **{f"v{k}_{pin}".lower(): state["inputs"][pin] * vdd for pin in cell.inputs}}
        results.append((when_text(cell, state), source_power(figures, sources) * 1e12))
    return results


def source_power(figures, sources):
    """The power that sources deliver, from their measured currents i_NAME and their voltages."""
    return sum(-figures[f"i_{name}"] * volts for name, volts in sources.items())


def when_text(cell, state):
    literals = [(pin, state["inputs"][pin]) for pin in cell.inputs]
    if state["stored"] is not None:
        for pin, function in cell.outputs.items():
            if function.names == [cell.latch["state"]]:
                literals.append((pin, int(function({cell.latch["state"]: state["stored"]}))))
                break
    return cube_text(literals)


# CAMPAIGN
@dataclass
class Job:
    cell: CellModel
    corner: Corner
    netlist: Path
    ports: list
    arcs: list


def run_jobs(tasks, jobs):
    """Runs (key, function, arguments) tasks in a pool and returns {key: result}, failing on the first error."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        for future in concurrent.futures.as_completed(futures):
            error = future.exception()
            if error is not None:
                for other in futures:
                    other.cancel()
                raise error
            results[futures[future]] = future.result()
    return results


def characterise(cells, corners, extracted, cells_dir, lef_dir, work, jobs):
    """Every table, capacitance and leakage of the cells at the corners, as {corner: [cell figures]}."""
    check_grid(SLEWS_NS, "slew")
    check_grid(LOADS_PF, "load")
    work = Path(work)
    job_list = []
    for name in cells:
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
        cell = read_cell(Path(cells_dir) / f"{name}.yaml")
        ports, arcs = subckt_ports(netlist.read_text(), name), find_arcs(cell)
        job_list += [Job(cell, corner, netlist, ports, arcs) for corner in corners]
    timings = {}
    lock = threading.Lock()

    def timed(key, function, *arguments):
        start = cpu_seconds()
        result = function(*arguments)
        with lock:
            timings[key] = timings.get(key, 0.0) + cpu_seconds() - start
        return result

    # side states at the middle of the grid, and leakage
    tasks = []
    for job in job_list:
        folder = work / job.corner.name / job.cell.name
        cost = (job.corner.name, job.cell.name)
        tasks.append(((job.cell.name, job.corner.name, "leakage"), timed,
                      (cost, _leakage, job, folder / "leakage")))
        for index, arc in enumerate(job.arcs):
            if len(arc.side_states) > 1:
                tasks.append(((job.cell.name, job.corner.name, "states", index), timed,
                              (cost, simulate_points, job.cell, arc, job.corner, state_points(arc),
                               job.netlist, job.ports, folder / f"arc{index}_states")))
    first = run_jobs(tasks, jobs)

    # a latch's constraint searches, the longest tasks, ahead of the tables for the slowest state of
    # each edge
    tasks, chosen = [], {}
    for job in job_list:
        if job.cell.latch:
            for index, search in enumerate(SEARCHES):
                tasks.append(((job.cell.name, job.corner.name, "search", index), timed,
                              ((job.corner.name, job.cell.name), run_search, job.cell, search, job.corner,
                               job.netlist, job.ports, work / job.corner.name / job.cell.name / f"search{index}")))
    for job in job_list:
        folder = work / job.corner.name / job.cell.name
        for index, arc in enumerate(job.arcs):
            states = first.get((job.cell.name, job.corner.name, "states", index))
            picks = chosen[(job.cell.name, job.corner.name, index)] = slowest_picks(arc, states)
            for number, (state, used) in enumerate(table_windows(arc, picks)):
                tasks.append(((job.cell.name, job.corner.name, "table", index, state), timed,
                              ((job.corner.name, job.cell.name), simulate_points, job.cell, arc, job.corner,
                               grid_points(state), job.netlist, job.ports, folder / f"arc{index}_table{number}", used)))
    second = run_jobs(tasks, jobs)

    figures = {corner.name: [] for corner in corners}
    for job in job_list:
        figures[job.corner.name].append(
            _cell_figures(job, first, second, chosen, Path(lef_dir) / f"{job.cell.name}.lef"))
    return figures, timings


def _leakage(job, folder):
    what = f"{job.cell.name} leakage at {job.corner.name}"
    deck, expected = leakage_deck(job.cell, job.corner, job.ports)
    text = run_ngspice(deck, folder, job.corner, job.netlist, what)
    return leakage_results(read_figures(text, expected, what), job.cell, job.corner)


def lef_area(path):
    try:
        match = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the cell's LEF ({error})") from None
    if not match:
        raise CharacteriseError(f"{path}: no SIZE in the cell's LEF")
    return float(match.group(1)) * float(match.group(2))


def _cell_figures(job, first, second, chosen, lef):
    cell, corner = job.cell, job.corner
    rise_charge, fall_charge = {}, {}
    timing, power = {pin: [] for pin in cell.outputs}, {pin: [] for pin in cell.outputs}

    # A pass-tree input that falls against the restorer draws charge for as long as its ramp lasts,
    # so capacitance is read at the middle slew of the grid, the largest over states and loads.
    middle = SLEWS_NS[len(SLEWS_NS) // 2]

    def note_charges(arc, results, slews):
        for (_, charges), slew in zip(results, slews):
            if slew != middle:
                continue
            for (pin, e), charge in charges.items():
                rises = input_rises(arc, e) if e < 2 else False
                if pin != arc.related:
                    rises = not rises
                store = rise_charge if rises else fall_charge
                store[pin] = max(store.get(pin, 0.0), charge if rises else -charge)

    for index, arc in enumerate(job.arcs):
        states_key = (cell.name, corner.name, "states", index)
        if states_key in first:
            note_charges(arc, first[states_key], [middle] * len(arc.side_states))
        picks = chosen[(cell.name, corner.name, index)]
        tables = {}
        for state, _ in table_windows(arc, picks):
            results = second[(cell.name, corner.name, "table", index, state)]
            note_charges(arc, results, [slew for slew in SLEWS_NS for _ in LOADS_PF])
            tables[state] = results
        for pin, sense in arc.outputs:
            rises = output_edges(cell, arc, pin, sense)
            rise_window, fall_window = rises.index(True), rises.index(False)
            group = {"related": arc.related, "sense": sense, "type": arc.timing_type,
                     "when": cube_text(arc.when) if arc.when else None}
            for label, window in (("rise", rise_window), ("fall", fall_window)):
                results = tables[picks[(pin, window)]]
                group[f"cell_{label}"] = _matrix(results, pin, window, "delay")
                group[f"{label}_transition"] = _matrix(results, pin, window, "slew")
            timing[pin].append(group)
            if pin == arc.outputs[0][0]:
                power[pin].append({
                    "related": arc.related, "when": group["when"],
                    "rise_power": _matrix(tables[picks[(pin, rise_window)]], pin, rise_window, "energy"),
                    "fall_power": _matrix(tables[picks[(pin, fall_window)]], pin, fall_window, "energy")})

    constraints = {pin: [] for pin in cell.inputs}
    if cell.latch:
        groups = {}
        for index, search in enumerate(SEARCHES):
            highs, lows = second[(cell.name, corner.name, "search", index)]
            pin = cell.latch["enable"] if search.kind == "width" else cell.latch["data"]
            for timing_type, found in constraint_tables(search, highs, lows).items():
                groups.setdefault((pin, timing_type), {}).update(found)
        for (pin, timing_type), found in groups.items():
            constraints[pin].append({"related": cell.latch["enable"], "type": timing_type, **found})

    missing = [pin for pin in cell.inputs if pin not in rise_charge or pin not in fall_charge]
    if missing:
        raise CharacteriseError(f"{cell.name} at {corner.name}: no capacitance measured for "
                                f"{', '.join(missing)}")
    pins = [{"name": pin, "direction": "input",
             "rise_capacitance": rise_charge[pin] / corner.vdd * 1e12,
             "fall_capacitance": fall_charge[pin] / corner.vdd * 1e12,
             "constraints": constraints[pin]} for pin in cell.inputs]
    for pin, function in cell.outputs.items():
        pins.append({"name": pin, "direction": "output", "function": function.text,
                     "timing": timing[pin], "power": power[pin]})
    return {"name": cell.name, "area": lef_area(lef), "pins": pins, "latch": cell.latch,
            "leakage": first[(cell.name, corner.name, "leakage")]}


def _matrix(results, pin, window, quantity):
    values = [getattr(figures[(pin, window)], quantity) for figures, _ in results]
    width = len(LOADS_PF)
    return [values[row * width:(row + 1) * width] for row in range(len(SLEWS_NS))]
