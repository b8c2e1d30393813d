"""Study: the widths of rmux4_tg against sg13g2_mux4_1, on the schematics.

Runs study/rmux4_tg_sizing.sp at tt, ss and ss_cold on rmux4_tg with its tree, first inverter and
output inverter resized, beside the kit's sg13g2_mux4_1 in the same deck. For each size set it prints
the worst I to Z delay of each output edge over the four inputs, I0's input capacitance at tt on each
edge, and each of them against mux4_1's as a ratio. The cell's goals are a delay no more than
mux4_1's at every corner on both edges and an input capacitance no more than mux4_1's. The first set
is cells/rmux4_tg.cdl as it stands.

The input capacitance is the charge that the input's own source delivers over an edge, divided by
VDD. Each window runs from the start of one ramp to the start of the next, 3 ns, some ten times the
slowest delay at tt. The study checks on every run that the window's last nanosecond carries under
1% of the window's charge, so that the edge had ended: at tt it carries under 0.01% of rmux4_tg's
and 0.2% of mux4_1's.

The schematics have no parasitics, so the drawn cell will be slower and its inputs heavier than
these figures. rmux4_lr's extracted tt rise was 30% over its schematic's (Release 1 cells, rmux4_lr:
0.744 ns against 0.572 ns), so a goal met by less than that margin is marked at risk. Exits 1 when a
run fails or a figure is missing or garbled; the marks do not set the exit status.

    .venv/bin/python study/rmux4_tg_sizing.py [--jobs N]
"""
import argparse
import math
import re
import sys
import tempfile
import time
from dataclasses import astuple, dataclass, fields
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import kit_delay  # noqa: E402
from glueswitch.simulation import CharacteriseError, read_corners  # noqa: E402
from glueswitch.spice import NUMBER, SpiceError, cdl_as_spice, run_deck  # noqa: E402

StudyError = kit_delay.StudyError

CORNER_NAMES = ("tt", "ss", "ss_cold")
CAPACITANCE_CORNER = "tt"
EDGES = kit_delay.EDGES
OUR_INPUTS = ("I0", "I1", "I2", "I3")
KIT_INPUTS = kit_delay.KIT_MUX_INPUTS
KIT_CELL = "sg13g2_mux4_1"
RISK_MARGIN = 1.3           # rmux4_lr's extracted tt rise over its schematic's
TAIL_SHARE = 0.01           # of a window's charge, in its last nanosecond
LEAST_WIDTH_UM = 0.30       # least contacted width
FINGER_UM = {"nmos": 0.96, "pmos": 1.24}
MARKS = ("met", "at risk", "missed")


# SIZE SETS

@dataclass(frozen=True)
class Sizes:
    tree_n: float
    tree_p: float
    inverter_n: float
    inverter_p: float
    output_n: float
    output_p: float

    def label(self):
        widths = astuple(self)
        return [f"{widths[k]:.2f}/{widths[k + 1]:.2f}" for k in (0, 2, 4)]


ROLES = {
    **{f"MN{k}": "tree_n" for k in range(6)},
    **{f"MP{k}": "tree_p" for k in range(6)},
    "MN6": "inverter_n", "MP6": "inverter_p",
    "MN7": "output_n", "MP7": "output_p",
}

# Widths in um. The study puts the drawn sizes first, and a set here that equals them is left out.
SIZE_SETS = [
    # the first sizes tried
    Sizes(0.36, 0.36, 0.36, 0.50, 0.74, 1.12),
    # tree
    Sizes(0.30, 0.30, 0.36, 0.50, 0.74, 1.12),
    Sizes(0.50, 0.50, 0.36, 0.50, 0.74, 1.12),
    Sizes(0.36, 0.50, 0.36, 0.50, 0.74, 1.12),
    # first inverter
    Sizes(0.36, 0.36, 0.30, 0.30, 0.74, 1.12),
    Sizes(0.36, 0.36, 0.42, 0.30, 0.74, 1.12),
    Sizes(0.36, 0.36, 0.50, 0.74, 0.74, 1.12),
    # output inverter
    Sizes(0.36, 0.36, 0.36, 0.50, 0.50, 0.74),
    Sizes(0.36, 0.36, 0.36, 0.50, 0.96, 1.24),
    # least load on I0
    Sizes(0.30, 0.30, 0.30, 0.30, 0.74, 1.12),
    Sizes(0.30, 0.30, 0.30, 0.30, 0.50, 0.74),
    Sizes(0.30, 0.36, 0.30, 0.30, 0.74, 1.12),
    Sizes(0.30, 0.36, 0.42, 0.30, 0.74, 1.12),
    Sizes(0.30, 0.50, 0.30, 0.30, 0.74, 1.12),
    # wide
    Sizes(0.50, 0.50, 0.50, 0.50, 0.96, 1.24),
    Sizes(0.50, 0.74, 0.50, 0.36, 0.96, 1.24),
]


def um(text, device):
    match = re.fullmatch(rf"({NUMBER})([un])", text.strip().lower())
    if not match:
        raise StudyError(f"rmux4_tg schematic: {device} size {text} is not in u or n")
    value = float(match.group(1))
    return value if match.group(2) == "u" else value / 1000


def device_lines(text):
    """The device lines of the schematic by name, each device exactly once."""
    lines = {}
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name in ROLES:
            if name in lines:
                raise StudyError(f"rmux4_tg schematic: {name} appears twice")
            lines[name] = line
    missing = [name for name in ROLES if name not in lines]
    if missing:
        raise StudyError(f"rmux4_tg schematic: no {', '.join(missing)}")
    return lines


def size_word(line, key):
    words = line.split()
    found = [word for word in words if word.lower().startswith(f"{key}=")]
    if len(found) != 1:
        raise StudyError(f"rmux4_tg schematic: {words[0]} has no {key}=, or more than one")
    return found[0].split("=", 1)[1]


def drawn_sizes(text):
    """The sizes of the schematic as a size set. Every device of a role must have one width."""
    widths = {}
    for name, line in device_lines(text).items():
        widths.setdefault(ROLES[name], {})[name] = um(size_word(line, "w"), name)
    sizes = {}
    for role, found in widths.items():
        if len(set(found.values())) != 1:
            listed = ", ".join(f"{name} {width:.2f}" for name, width in found.items())
            raise StudyError(f"rmux4_tg schematic: the {role} devices differ in width ({listed} um)")
        sizes[role] = next(iter(found.values()))
    return Sizes(**sizes)


def set_width(line, width_um):
    size_word(line, "w")
    return " ".join(f"w={width_um * 1000:.2f}n" if word.lower().startswith("w=") else word
                    for word in line.split())


def resized(text, sizes):
    """The schematic with every device's width taken from the size set; lengths stay as drawn."""
    device_lines(text)
    lines = []
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name in ROLES:
            line = set_width(line, getattr(sizes, ROLES[name]))
        lines.append(line)
    return "\n".join(lines) + "\n"


def check_widths(sizes):
    """Each width at least the least contacted width and at most one finger of its type."""
    for field in fields(Sizes):
        width = getattr(sizes, field.name)
        kind = "nmos" if field.name.endswith("_n") else "pmos"
        if width < LEAST_WIDTH_UM - 1e-9:
            raise StudyError(f"{field.name} {width:.2f} um is under the least width of {LEAST_WIDTH_UM:.2f} um")
        if width > FINGER_UM[kind] + 1e-9:
            raise StudyError(f"{field.name} {width:.2f} um is wider than one {kind} finger of "
                             f"{FINGER_UM[kind]:.2f} um")


def size_sets(drawn):
    chosen = [drawn] + [sizes for sizes in SIZE_SETS if sizes != drawn]
    for sizes in chosen:
        check_widths(sizes)
    return chosen


# KIT AND CORNERS

def kit_netlist(cell=KIT_CELL):
    text = kit_delay.kit_file("spice", "sg13g2_stdcell.spice").read_text()
    return kit_delay.subcircuits(text, (cell,))


def study_corners(names=CORNER_NAMES):
    try:
        return read_corners(ROOT / "signoff" / "glueswitch.limits.toml", names)
    except CharacteriseError as error:
        raise StudyError(str(error)) from None


# FIGURES

def figure(figures, name, where):
    if name not in figures:
        raise StudyError(f"{where}: ngspice printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} is {value}")
    return value


def worst_delays(figures, prefix, inputs, where):
    """The input with the greatest delay of each output edge, and that delay in ns."""
    worst = {}
    for edge in EDGES:
        delays = {pin: kit_delay.kit_figure(figures, f"{prefix}_{pin.lower()}_{edge}", where) for pin in inputs}
        worst[edge] = kit_delay.worst(delays)
    return worst


def input_capacitance(figures, prefix, vdd, where):
    """Capacitance in fF of each edge from the charge into the input source's positive terminal,
    which is negative while the source charges the input and positive while it takes the charge back."""
    capacitance = {}
    for edge, sign in (("rise", -1), ("fall", 1)):
        charge = figure(figures, f"charge_{prefix}_{edge}", where)
        tail = figure(figures, f"tail_{prefix}_{edge}", where)
        delivered = sign * charge
        if delivered <= 0:
            raise StudyError(f"{where}: charge_{prefix}_{edge} is {charge:g} C, of the wrong sign for a {edge}")
        if abs(tail) > TAIL_SHARE * delivered:
            raise StudyError(f"{where}: the last nanosecond of the {edge} window holds {abs(tail):g} C of "
                             f"{delivered:g} C, so the edge had not ended")
        capacitance[edge] = delivered / vdd * 1e15
    return capacitance


def read_run(figures, corner, where):
    found = {"delay": {"ours": worst_delays(figures, "tg", OUR_INPUTS, where),
                       "kit": worst_delays(figures, "kit", KIT_INPUTS, where)}}
    if corner.name == CAPACITANCE_CORNER:
        found["capacitance"] = {"ours": input_capacitance(figures, "tg", corner.vdd, where),
                                "kit": input_capacitance(figures, "kit", corner.vdd, where)}
    return found


# RUNS

def run(job):
    number, sizes, corner, cell, kit, folder = job
    deck = (ROOT / "study" / "rmux4_tg_sizing.sp").read_text()
    where = f"set {number} at {corner.name}"
    try:
        netlist = cdl_as_spice(resized(cell, sizes))
        figures = run_deck(deck, [netlist, kit], folder, corner.process, corner.vdd, corner.temp)
    except (SpiceError, StudyError) as error:
        return number, corner.name, None, f"{where}: {error}"
    try:
        return number, corner.name, read_run(figures, corner, where), ""
    except StudyError as error:
        return number, corner.name, None, str(error)


# GOALS

def ratios(runs):
    """Ours over mux4_1's, by (corner, edge) for the delays and by edge for the capacitance."""
    delay = {(name, edge): found["delay"]["ours"][edge][1] / found["delay"]["kit"][edge][1]
             for name, found in runs.items() for edge in EDGES}
    capacitance = runs[CAPACITANCE_CORNER]["capacitance"]
    return delay, {edge: capacitance["ours"][edge] / capacitance["kit"][edge] for edge in EDGES}


def mark(ratio):
    """met, at risk where the drawn cell's parasitics may take it over, or missed."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise StudyError(f"ratio {ratio} is not a positive number")
    if ratio > 1:
        return "missed"
    if ratio > 1 / RISK_MARGIN:
        return "at risk"
    return "met"


def worst_mark(marks):
    return max(marks, key=MARKS.index)


def goal_marks(delay_ratios, capacitance_ratios):
    delay = worst_mark(mark(ratio) for ratio in delay_ratios.values())
    capacitance = worst_mark(mark(ratio) for ratio in capacitance_ratios.values())
    return {"delay": delay, "capacitance": capacitance, "both": worst_mark((delay, capacitance))}


# REPORT

def figure_table(sets, results, corners):
    header = [["set", "tree", "inverter", "output"] + [name for name in corners for _ in EDGES] + ["I0 cap"] * 2,
              ["", "n/p (um)", "n/p", "n/p"] + ["rise", "fall"] * len(corners) + ["rise (fF)", "fall"]]
    first = results[0]
    kit = [f"{first[name]['delay']['kit'][edge][1]:.3f}" for name in corners for edge in EDGES]
    kit += [f"{first[CAPACITANCE_CORNER]['capacitance']['kit'][edge]:.2f}" for edge in EDGES]
    rows = [[KIT_CELL, "", "", ""] + kit]
    for number, sizes in enumerate(sets):
        ours = [f"{results[number][name]['delay']['ours'][edge][1]:.3f}" for name in corners for edge in EDGES]
        ours += [f"{results[number][CAPACITANCE_CORNER]['capacitance']['ours'][edge]:.2f}" for edge in EDGES]
        rows.append([str(number)] + sizes.label() + ours)
    return kit_delay.simple_table(header, rows)


def ratio_table(sets, results, corners):
    header = [["set", "tree", "inverter", "output"] + [name for name in corners for _ in EDGES]
              + ["I0 cap"] * 2 + ["delay", "input cap", "both"],
              ["", "n/p (um)", "n/p", "n/p"] + ["rise", "fall"] * (len(corners) + 1) + ["goal", "goal", "goals"]]
    rows = []
    for number, sizes in enumerate(sets):
        delay, capacitance = ratios(results[number])
        marks = goal_marks(delay, capacitance)
        rows.append([str(number)] + sizes.label()
                    + [f"{delay[(name, edge)]:.2f}" for name in corners for edge in EDGES]
                    + [f"{capacitance[edge]:.2f}" for edge in EDGES]
                    + [marks["delay"], marks["capacitance"], marks["both"]])
    return kit_delay.simple_table(header, rows)


def kit_spread(results, corners):
    """The largest spread of one mux4_1 figure over the runs of all sets, as a share of its least."""
    spread = 0.0
    for name in corners:
        for edge in EDGES:
            values = [found[name]["delay"]["kit"][edge][1] for found in results.values()]
            spread = max(spread, max(values) / min(values) - 1)
            if name == CAPACITANCE_CORNER:
                values = [found[name]["capacitance"]["kit"][edge] for found in results.values()]
                spread = max(spread, max(values) / min(values) - 1)
    return spread


# STUDY

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.monotonic()
    corners = study_corners()
    cell = (ROOT / "cells" / "rmux4_tg.cdl").read_text()
    sets = size_sets(drawn_sizes(cell))
    kit = kit_netlist()

    with tempfile.TemporaryDirectory() as scratch:
        jobs = [(number, sizes, corner, cell, kit, Path(scratch, f"{number}_{corner.name}"))
                for number, sizes in enumerate(sets) for corner in corners]
        if arguments.jobs == 1:
            runs = list(map(run, jobs))
        else:
            with Pool(arguments.jobs) as pool:
                runs = pool.map(run, jobs, chunksize=1)
    errors = [error for _, _, _, error in runs if error]
    if errors:
        for error in errors:
            print(f"rmux4_tg_sizing: {error}", file=sys.stderr)
        return 1
    results = {number: {} for number in range(len(sets))}
    for number, name, found, _ in runs:
        results[number][name] = found

    names = [corner.name for corner in corners]
    print(f"rmux4_tg against {KIT_CELL} on the schematics, input slew {kit_delay.SLEW_NS:g} ns (20% to 80%), "
          f"{kit_delay.LOAD_PF * 1000:g} fF on each output.")
    print("Delay in ns from 50% to 50%, the worst of the four inputs, named by the output edge. I0 cap is the")
    print(f"charge of I0's own source (A0's for {KIT_CELL}) over the edge at {CAPACITANCE_CORNER}, over VDD. "
          "Set 0 is the schematic as drawn.")
    print()
    print(figure_table(sets, results, names))
    print()
    print(f"Against {KIT_CELL}. A goal is met at a ratio of at most 1 everywhere, and at risk above "
          f"1/{RISK_MARGIN:g} = {1 / RISK_MARGIN:.2f}:")
    print("the schematics have no parasitics, the drawn cell will be slower and its inputs heavier, and")
    print(f"rmux4_lr's extracted tt rise was {RISK_MARGIN - 1:.0%} over its schematic's.")
    print()
    print(ratio_table(sets, results, names))
    print()
    print(f"{KIT_CELL}'s row above is from set 0's runs. Its figures differ by at most "
          f"{kit_spread(results, names):.2%} between the runs of the sets,")
    print("and each ratio takes those of its own run.")
    print(f"{len(jobs)} ngspice runs on {arguments.jobs} workers, wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"rmux4_tg_sizing: {error}")
