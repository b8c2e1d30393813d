import math
from dataclasses import dataclass
from pathlib import Path

from glueswitch import constraints
from glueswitch.simulation import OPTIONS, SETTLED_SHARE, ramp
from glueswitch.libread import (LibertyError, find_cell, find_pin, find_table, index_of, pin_timings,
                                read_liberty)

CELL = "cfgbit"
ENABLE = "WE"
OUTPUT = "Q"
PORTS = ("D", "WE", "Q", "Q_N", "VDD", "VSS")
STORED, STORED_N = "s", "s_n"               # the storage nets of the schematic, S equal to Q
WRITES = (("one", 1), ("zero", 0))

# TIMES
START_NS = 1.0                              # every WE pulse starts to rise here
SETTLE_NS = 4.0                             # the outputs are read at least this long after the last pulse ends
STEP_NS = 0.01
STOP_NS = 0.1                               # the run goes on past the reading, so that it falls inside
TIME_DIGITS = 6                             # decimals of a time in ns, 1 fs


@dataclass(frozen=True)
class Pulse:
    slew: float                 # WE, 20% to 80%, ns
    width: float                # between the 50% points, ns
    source: str                 # name of the Liberty file that gave the width


# LIBERTY

def width_table(library, path):
    """The WE slews of one library and the min_pulse_width of a high pulse at each, in ns."""
    cell = find_cell(library, CELL)
    pin = find_pin(cell, ENABLE)
    where = f"cell {CELL} pin {ENABLE}"
    groups = [timing for timing in pin_timings(pin) if timing.attribute("timing_type") == "min_pulse_width"]
    if not groups:
        raise LibertyError(path, pin.line, f"{where} has no min_pulse_width timing group")
    if len(groups) > 1:
        raise LibertyError(path, groups[1].line, f"{where} has more than one min_pulse_width timing group")

    table = find_table(groups[0], "rise_constraint")
    if table is None:
        raise LibertyError(path, groups[0].line, f"{where} min_pulse_width has no rise_constraint table")
    if not table.index_1 or table.index_2:
        raise LibertyError(path, table.line, f"{where} min_pulse_width rise_constraint is not a table over "
                                             f"the slew of {ENABLE} alone")
    for slew, width in zip(table.index_1, table.values[0]):
        if not (slew > 0 and width > 0):
            raise LibertyError(path, table.line, f"{where} min_pulse_width is {width:g} ns at slew {slew:g} ns, "
                                                 "and both must be above 0")
    return table.index_1, table.values[0]


def largest_load(library, path):
    """The largest load of the cell_rise tables of Q, in pF."""
    cell = find_cell(library, CELL)
    pin = find_pin(cell, OUTPUT)
    loads = []
    for timing in pin_timings(pin):
        table = find_table(timing, "cell_rise")
        if table is not None:
            loads += table.index_2
    if not loads:
        raise LibertyError(path, pin.line, f"cell {CELL} pin {OUTPUT} has no cell_rise table over load")
    return max(loads)


def read_pulses(paths):
    """For each WE slew the largest min_pulse_width of the files, and the largest load of Q's tables.
    Every file must give the widths over the same slews."""
    if not paths:
        raise LibertyError("write-bench", None, "no Liberty file given")
    pulses, load = [], 0.0
    for number, path in enumerate(paths):
        library = read_liberty(path)
        slews, widths = width_table(library, str(path))
        load = max(load, largest_load(library, str(path)))
        name = Path(path).name
        if number == 0:
            pulses = [Pulse(slew, width, name) for slew, width in zip(slews, widths)]
            continue

        if len(slews) != len(pulses) or any(index_of(slews, pulse.slew) != k for k, pulse in enumerate(pulses)):
            raise LibertyError(path, None, f"cell {CELL} pin {ENABLE} min_pulse_width is over WE slews "
                                           f"{_numbers(slews)} ns, where {paths[0]} has "
                                           f"{_numbers(pulse.slew for pulse in pulses)} ns")
        pulses = [pulse if pulse.width >= width else Pulse(pulse.slew, width, name)
                  for pulse, width in zip(pulses, widths)]
    return pulses, load


def _numbers(values):
    return ", ".join(f"{value:g}" for value in values)


# STIMULUS

def enable_points(pulse):
    """WE as (ns, fraction of VDD), one pulse that starts to rise at START_NS."""
    return constraints.pulse(START_NS, pulse.width, ramp(pulse.slew))


def pulse_end(pulse):
    return START_NS + ramp(pulse.slew) + pulse.width


def _level(fraction):
    if fraction == 0:
        return "0"
    if fraction == 1:
        return "{vdd}"
    return f"{{{fraction:.6g}*vdd}}"


def _time(ns):
    return f"{round(ns, TIME_DIGITS):.{TIME_DIGITS + 4}g}n"


def _pwl(points):
    return "pwl(" + " ".join(f"{_time(t)} {_level(v)}" for t, v in points) + ")"


def _distance(value, net):
    return f"abs({{vdd}} - v({net}))" if value else f"abs(v({net}))"


def _worst(names):
    text = names[-1]
    for name in reversed(names[:-1]):
        text = f"max({name}, {text})"
    return text


# DECK

def deck_text(pulses, load_pf, sources):
    """The deck of one instance writing 1 over a stored 0 and one writing 0 over a stored 1 at each
    pulse. sources names the Liberty files in its first comment."""
    read_ns = math.ceil((max(pulse_end(pulse) for pulse in pulses) + SETTLE_NS) * 10) / 10
    names = ", ".join(sources[:-1]) + (" and " if len(sources) > 1 else "") + sources[-1]
    lines = [
        f"{CELL} write against the on PMOS at the Liberty's min_pulse_width",
        f"* Generated by glueswitch/writebench.py from {names}. make characterise writes it again, so do "
        "not edit it.",
        "* Each instance holds the old value on S and S_N, forced with .ic, and D is at the new value from",
        f"* time 0. WE rises at {START_NS:g} ns for one pulse, as wide between its 50% points as the "
        + ("largest" if len(sources) > 1 else "Liberty's"),
        "* min_pulse_width" + (" of the files" if len(sources) > 1 else "")
        + " at its slew, with straight ramps. A pulse no wider than its full ramp",
        f"* turns where its edges cross, short of VDD. Q and Q_N each carry {load_pf:g} pF, the largest load of",
        f"* Q's tables. Read at {read_ns:g} ns, at least {SETTLE_NS:g} ns after the last pulse ends:",
        "*   write_one    worst distance of Q or Q_N from its rail after a 1 is written over a 0, over every",
        "*                slew, as a fraction of VDD (one0, one1 and so on at each slew)",
        "*   write_zero   the same after a 0 is written over a 1 (zero0, zero1 and so on)",
        f"*   write_error  the worse of the two (row: at most {SETTLED_SHARE:g})",
        "* WE slew and pulse width in ns, and the file that gives the width:",
    ]
    lines += [f"*   {k}  {pulse.slew:<6g} {pulse.width:<9g} {pulse.source}" for k, pulse in enumerate(pulses)]
    lines += [f"* Pins: {' '.join(PORTS)}.", ""]

    lines += ["Vsupply vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]
    for k, pulse in enumerate(pulses):
        lines.append(f"Vwe{k} we{k} 0 {_pwl(enable_points(pulse))}")

    for word, value in WRITES:
        lines += ["", f"* write {value} over a stored {1 - value}"]
        data = "high" if value else "low"
        for k in range(len(pulses)):
            name = f"{word}{k}"
            lines += [f"X{name} {data} we{k} q_{name} qn_{name} vdd 0 {CELL}",
                      f"Cq_{name} q_{name} 0 {load_pf:g}p",
                      f"Cqn_{name} qn_{name} 0 {load_pf:g}p",
                      f".ic v(x{name}.{STORED})={_level(1 - value)} v(x{name}.{STORED_N})={_level(value)}"]

    # Each figure is its own measure of a node, because a measure built on others by param reads an
    # unprinted first argument of max as 1 and would print a number where it should fail.
    lines += ["", "* DISTANCE FROM THE RAILS"]
    for word, value in WRITES:
        for k in range(len(pulses)):
            name = f"{word}{k}"
            lines.append(f"B{name} d_{name} 0 v=max({_distance(value, f'q_{name}')}, "
                         f"{_distance(1 - value, f'qn_{name}')}) / {{vdd}}")
        lines.append(f"Bworst_{word} worst_{word} 0 v={_worst([f'v(d_{word}{k})' for k in range(len(pulses))])}")
    lines.append("Bworst worst 0 v=max(v(worst_one), v(worst_zero))")

    lines += ["", OPTIONS, f".tran {STEP_NS * 1000:g}p {read_ns + STOP_NS:g}n", ""]
    for word, _ in WRITES:
        lines += [f".meas tran {word}{k} find v(d_{word}{k}) at={read_ns:g}n" for k in range(len(pulses))]
    lines += [f".meas tran write_{word} find v(worst_{word}) at={read_ns:g}n" for word, _ in WRITES]
    lines += [f".meas tran write_error find v(worst) at={read_ns:g}n", "", ".end"]
    return "\n".join(lines) + "\n"


def bench_text(paths):
    pulses, load = read_pulses(paths)
    return deck_text(pulses, load, [Path(path).name for path in paths])
