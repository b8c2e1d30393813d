import math
from dataclasses import dataclass
from pathlib import Path

from glueswitch.simulation import (LOADS_PF, OPTIONS, SETTLED_SHARE, SLEWS_NS, CharacteriseError,
                                   alter_vector, pwl, ramp, read_figures, run_ngspice)

# COUNTS
RESOLUTION_NS = 0.002           # each point halves its range until the last interval is no wider
SEARCH_NS = 0.5                 # a search reaches this far past half the ramps of both inputs
SETTLE_NS = 2.0                 # outputs are read this long after the last input edge ends
LEAD_NS = 0.2                   # a trial's first edge starts here
LOAD_PF = LOADS_PF[len(LOADS_PF) // 2]     # on every output; the storage does not see it

# ngspice's default largest step, a fiftieth of the run, spent 40 of a 2.4 ns trial's 124 time points
# on the settled tail after WE falls.
TRIAL_STEP_NS = 0.5


@dataclass(frozen=True)
class Search:
    """One bisection over a whole table, for a latch whose enable is high while it is open.

    kind "data": the data moves to its other level, its 50% point `offset` before the enable's 50%
    fall (after it, where the offset is negative). The setup is the least offset that stores the
    new value and the hold the least time after the fall that keeps the old with the outputs
    steady, so one search gives both. Between them lie trials whose outputs move and come back or
    are not yet at a rail when read.

    kind "width": the enable is high for `offset` between its 50% points with the data at the other
    level, and a trial passes when both values are written."""
    kind: str
    rises: bool = True          # the data edge; a width search writes both values

    def label(self, cell):
        if self.kind == "width":
            return f"{cell.name} {cell.latch['enable']} pulse width"
        edge = "rise" if self.rises else "fall"
        return f"{cell.name} {cell.latch['data']} {edge} against {cell.latch['enable']} fall"


SEARCHES = (Search("data", True), Search("data", False), Search("width"))


@dataclass(frozen=True)
class Trial:
    """One simulation of a step: its slews, the offset tried, and the value the latch starts with."""
    data_slew: float
    enable_slew: float
    offset: float
    stored: int


def table_points(search):
    """(data slew, enable slew) of each table entry; a width table is over the enable's slew alone."""
    if search.kind == "width":
        return [(None, slew) for slew in SLEWS_NS]
    return [(data, enable) for data in SLEWS_NS for enable in SLEWS_NS]


def search_range(search, data_slew, enable_slew):
    """The offsets a search starts between: the lower is to fail and the upper to pass."""
    if search.kind == "width":
        return 0.0, SEARCH_NS + 2 * ramp(enable_slew)
    reach = SEARCH_NS + (ramp(data_slew) + ramp(enable_slew)) / 2
    return -reach, reach


# STIMULUS
# Each trial has its own time line: its first edge starts at LEAD_NS, and the enable's 50% fall
# comes at `closing`.

def closing_time(search, trial):
    enable_half = ramp(trial.enable_slew) / 2
    if search.kind == "width":
        return LEAD_NS + trial.offset + enable_half
    return LEAD_NS + max(trial.offset + ramp(trial.data_slew) / 2, enable_half)


def pulse(start, width, full):
    """A high pulse as (ns, share of the swing): its rise starts at start, its 50% points are width
    apart, and its ramps last full. A pulse no wider than its ramp turns where its two edges cross,
    short of the rail."""
    rise, fall = start + full / 2, start + full / 2 + width
    if width - full > 1e-6:
        return [(0, 0), (start, 0), (start + full, 1), (fall - full / 2, 1), (fall + full / 2, 0)]
    return [(0, 0), (start, 0), (rise + width / 2, (width + full) / (2 * full)), (fall + full / 2, 0)]


def enable_points(search, trial, vdd):
    full, closing = ramp(trial.enable_slew), closing_time(search, trial)
    if search.kind != "width":
        return [(0, vdd), (closing - full / 2, vdd), (closing + full / 2, 0)]
    return [(t, share * vdd) for t, share in pulse(closing - trial.offset - full / 2, trial.offset, full)]


def data_points(search, trial, vdd):
    new = (1 - trial.stored) * vdd
    if search.kind == "width":
        return [(0, new), (1, new)]
    middle, full = closing_time(search, trial) - trial.offset, ramp(trial.data_slew)
    return [(0, trial.stored * vdd), (middle - full / 2, trial.stored * vdd), (middle + full / 2, new)]


def reading_time(search, trial):
    closing = closing_time(search, trial)
    last = closing + ramp(trial.enable_slew) / 2
    if search.kind != "width":
        last = max(last, closing - trial.offset + ramp(trial.data_slew) / 2)
    return last + SETTLE_NS


# DECKS
# A deck is one step: the cell is loaded once, and a control loop alters the sources and runs each
# trial in turn, because trials of one table have their edges at different times and as parallel
# instances every edge would slow the whole deck (25 instances of cfgbit took 7.0 s against 0.41 s
# for one, most of which is loading the models).

def step_deck(cell, search, corner, ports, step_trials, title):
    """One deck of a search step, and the names of the figures it must print."""
    vdd = corner.vdd
    enable, data = cell.latch["enable"], cell.latch["data"]
    if not cell.state_nodes:
        raise CharacteriseError(f"{cell.name}: the description gives no state_nodes to force the latch")
    stored = [0, 1] if search.kind == "width" else [0 if search.rises else 1]
    lines = [f"* {search.label(cell)} at {corner.name}, {title}, {len(step_trials)} trials"]
    for k, value in enumerate(stored):
        node = {pin: f"n{k}_{pin}".lower() for pin in ports}
        node["VDD"], node["VSS"] = f"vdd{k}", "0"
        first = Trial(SLEWS_NS[0], SLEWS_NS[0], 0.0, value)
        lines.append(f"Vdd{k} vdd{k} 0 {vdd:g}")
        lines.append(f"V{k}_{enable} {node[enable]} 0 {pwl(enable_points(search, first, vdd))}")
        lines.append(f"V{k}_{data} {node[data]} 0 {pwl(data_points(search, first, vdd))}")
        lines += [f"V{k}_{pin} {node[pin]} 0 0" for pin in cell.inputs if pin not in (enable, data)]
        lines.append(f"X{k} {' '.join(node[port] for port in ports)} {cell.name}")
        lines += [f"C{k}_{pin} {node[pin]} 0 {LOAD_PF:g}p" for pin in cell.outputs]
        for name, net in cell.state_nodes.items():
            level = value if name == cell.latch["state"] else 1 - value
            lines.append(f".ic v(x{k}.{net.lower()})={level * vdd:g}")
    lines += [OPTIONS, ".control"]
    expected = []
    # Trials at one point and offset (a width search's two values) share a run, an instance each.
    runs = []
    for t, trial in enumerate(step_trials):
        key = (trial.data_slew, trial.enable_slew, trial.offset)
        if runs and runs[-1][0] == key and trial.stored not in [other.stored for _, other in runs[-1][1]]:
            runs[-1][1].append((t, trial))
        else:
            runs.append((key, [(t, trial)]))
    for _, members in runs:
        when = max(reading_time(search, trial) for _, trial in members)
        for _, trial in members:
            k = stored.index(trial.stored)
            lines.append(f"alter @v{k}_{enable.lower()}[pwl] = {alter_vector(enable_points(search, trial, vdd))}")
            lines.append(f"alter @v{k}_{data.lower()}[pwl] = {alter_vector(data_points(search, trial, vdd))}")
        lines.append(f"tran 1n {when + 0.1:.6g}n 0 {TRIAL_STEP_NS:g}n")
        for t, trial in members:
            k = stored.index(trial.stored)
            for pin in cell.outputs:
                node = f"n{k}_{pin.lower()}"
                lines += [f"meas tran o{t}_{pin.lower()} find v({node}) at={when:.6g}n",
                          f"meas tran least{t}_{pin.lower()} min v({node}) from=0 to={when:.6g}n",
                          f"meas tran most{t}_{pin.lower()} max v({node}) from=0 to={when:.6g}n"]
                expected += [f"{kind}{t}_{pin}".lower() for kind in ("o", "least", "most")]
            for name, net in cell.state_nodes.items():
                lines.append(f"meas tran o{t}_{name.lower()} find v(x{k}.{net.lower()}) at={when:.6g}n")
                expected.append(f"o{t}_{name}".lower())
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def outcomes(figures, cell, corner, step_trials):
    """For each trial, the value that its outputs and storage nodes all hold at their rails when
    read, 1 or 0, and whether every output stayed within SETTLED_SHARE of its first rail throughout.

    The storage nodes are read too, because a buffered output can stand at its rail while the node
    behind it is still resolving. The whole run is read for the outputs, because a D edge shortly
    before WE falls can swing them to the other rail and back while the old value is kept (signoff's
    hold runs caught that at tt). The peak is read off ngspice's own time points, which can step
    past it: with the step held under 10 ps, the holds of D rise at tt came up to 1.3 ps later (trial
    runs, not committed), at twice the run time."""
    vdd, band = corner.vdd, SETTLED_SHARE * corner.vdd
    state = cell.latch["state"]
    result = []
    for t, trial in enumerate(step_trials):
        held = None
        for value in (0, 1):
            levels = {f"o{t}_{pin}": function({state: value}) for pin, function in cell.outputs.items()}
            levels.update({f"o{t}_{name}": value if name == state else 1 - value for name in cell.state_nodes})
            if all(abs(figures[name.lower()] - (vdd if level else 0.0)) <= band for name, level in levels.items()):
                held = value
        steady = True
        for pin, function in cell.outputs.items():
            if function({state: trial.stored}):
                steady = steady and figures[f"least{t}_{pin}".lower()] >= vdd - band
            else:
                steady = steady and figures[f"most{t}_{pin}".lower()] <= band
        result.append((held, steady))
    return result


# SEARCH
PASS, FAIL = True, False


def step_count(low, high):
    """The halvings that close a range to RESOLUTION_NS."""
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION_NS)))


def bisect(points, ranges, simulate, steps=None):
    """The least passing and the greatest failing offset of each point after a fixed count of steps:
    one count for every point, or by default each point's step_count of its range.

    simulate([(point index, offset), ...]) gives PASS, FAIL or None (undecided) for each trial. The
    first step tries the two ends of every range; a lower end that does not fail or an upper end
    that does not pass stops the search, because the constraint then lies outside the range. Each
    later step halves the interval between the greatest fail and the least pass. Once a point has an
    undecided trial, a step halves the intervals on both sides of its undecided band instead, two
    trials a step, so that both ends close in; a pass below the band or a fail above it stops the
    search."""
    lows = [low for low, _ in ranges]
    highs = [high for _, high in ranges]
    bands = [None] * len(points)
    asked = [(k, low) for k, low in enumerate(lows)] + [(k, high) for k, high in enumerate(highs)]
    results = _results(simulate, asked)
    for k, (low, high) in enumerate(ranges):
        if results[k] is not FAIL or results[len(points) + k] is not PASS:
            end = (f"does not fail at its lower end {low:g} ns" if results[k] is not FAIL
                   else f"does not pass at its upper end {high:g} ns")
            raise CharacteriseError(f"the search at {_point_text(points[k])} {end}, so the constraint "
                                    f"lies outside the range searched")
    counts = [step_count(*limits) for limits in ranges] if steps is None else [steps] * len(points)
    for step in range(max(counts)):
        asked = []
        for k in range(len(points)):
            if step >= counts[k]:
                continue
            if bands[k] is None:
                asked.append((k, (lows[k] + highs[k]) / 2))
            else:
                asked += [(k, (lows[k] + bands[k][0]) / 2), (k, (bands[k][1] + highs[k]) / 2)]
        results = _results(simulate, asked)
        for (k, offset), result in zip(asked, results):
            band = bands[k]
            below = band is not None and offset < band[0]
            above = band is not None and offset > band[1]
            if result is PASS and not below:
                highs[k] = offset
            elif result is FAIL and not above:
                lows[k] = offset
            elif result is None:
                band = band or (offset, offset)
                bands[k] = (min(band[0], offset), max(band[1], offset))
            else:
                raise CharacteriseError(f"the search at {_point_text(points[k])} "
                                        f"{'passes' if result else 'fails'} at {offset:g} ns, on the wrong "
                                        f"side of its undecided trials at {band[0]:g} to {band[1]:g} ns")
    return highs, lows


def _results(simulate, asked):
    results = simulate(asked)
    if len(results) != len(asked):
        raise CharacteriseError(f"a step gave {len(results)} results for {len(asked)} trials")
    return results


def _point_text(point):
    data, enable = point
    enable_text = f"enable slew {enable:g} ns"
    return enable_text if data is None else f"data slew {data:g} ns, {enable_text}"


def run_search(cell, search, corner, netlist, ports, folder):
    """The least passing and greatest failing offset of each table entry, in ns, in table_points order.

    A data trial passes when the new value is stored, and fails when the old one is kept with the
    outputs steady throughout; anything else is undecided. A width trial passes when both values
    are written and fails otherwise, so it is never undecided."""
    points = table_points(search)
    ranges = [search_range(search, data, enable) for data, enable in points]
    steps = max(step_count(low, high) for low, high in ranges)
    what = f"{search.label(cell)} at {corner.name}"
    values = (0, 1) if search.kind == "width" else (0 if search.rises else 1,)
    count = [0]

    def simulate(asked):
        step = count[0]
        count[0] += 1
        title = "the two ends" if step == 0 else f"step {step} of {steps}"
        step_trials = [Trial(*points[k], offset, value) for k, offset in asked for value in values]
        deck, expected = step_deck(cell, search, corner, ports, step_trials, title)
        text = run_ngspice(deck, Path(folder) / f"step{step:02d}", corner, netlist, f"{what}, {title}")
        held = outcomes(read_figures(text, expected, f"{what}, {title}"), cell, corner, step_trials)
        results = []
        for start in range(0, len(step_trials), len(values)):
            here = list(zip(step_trials[start:start + len(values)], held[start:]))
            if all(value == 1 - trial.stored for trial, (value, _) in here):
                results.append(PASS)
            elif search.kind == "width" or all(value == trial.stored and steady
                                               for trial, (value, steady) in here):
                results.append(FAIL)
            else:
                results.append(None)
        return results

    try:
        return bisect(points, ranges, simulate)
    except CharacteriseError as error:
        raise CharacteriseError(f"{what}: {error}") from None


def tables(search, highs, lows):
    """The Liberty tables of a search: {timing_type: {constraint: rows}}, in ns.

    Rows run over index_1, the constrained pin's slew, and columns over index_2, the enable's."""
    width = len(SLEWS_NS)

    def rows(values):
        return [values[row * width:(row + 1) * width] for row in range(len(SLEWS_NS))]

    if search.kind == "width":
        return {"min_pulse_width": {"rise_constraint": [highs]}}
    constraint = "rise_constraint" if search.rises else "fall_constraint"
    return {"setup_falling": {constraint: rows(highs)},
            "hold_falling": {constraint: rows([-low for low in lows])}}
