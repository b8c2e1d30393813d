import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from glueswitch.libread import LibertyError, find_cell, find_pin, index_of, pin_timings, read_liberty  # noqa: E402
from kit_delay import (CORNERS, KIT_LIBERTY, StudyError, bilinear, check_library, kit_file,  # noqa: E402
                       position, simple_table)

POINTS_NS = ((0.06, 0.06), (0.2, 0.2), (0.6, 0.6))      # D slew, enable slew
WIDTH_SLEWS_NS = (0.06, 0.2, 0.6)
CHECKS = ("setup_falling", "hold_falling")
D_EDGES = {"rise": "rise_constraint", "fall": "fall_constraint"}
AXES = ("constrained_pin_transition", "related_pin_transition")
DEFAULT_PDK_ROOT = "/opt/pdk"


@dataclass(frozen=True)
class Latch:
    cell: str
    data: str
    enable: str


OURS = Latch("cfgbit", "D", "WE")
KIT = Latch("sg13g2_dlhq_1", "D", "GATE")


# LOOK-UPS

def on_grid(table, point):
    """The entry at a point of one or two slews that the table holds exactly."""
    places = [index_of(index, value) for index, value in zip((table.index_1, table.index_2), point)]
    if None in places:
        raise StudyError(f"the table holds no entry at {slews(point)}")
    row, column = places if len(point) == 2 else (0, places[0])
    return table.values[row][column]


def interpolated(table, point):
    return bilinear(table, *point) if len(point) == 2 else linear(table, point[0])


def linear(table, slew):
    k, fraction = position(table.index_1, slew, "slew")
    row = table.values[0]
    return row[k] + fraction * (row[k + 1] - row[k])


def slews(point):
    return " and ".join(f"{value:g} ns" for value in point)


# LIBERTY GROUPS

def timing_group(cell, pin_name, timing_type, related):
    """The one timing group of that type on the pin against the related pin."""
    timings = [timing for timing in pin_timings(find_pin(cell, pin_name))
               if timing.attribute("timing_type") == timing_type and timing.attribute("related_pin") == related]
    if len(timings) != 1:
        raise StudyError(f"{cell.path}: cell {cell.name} pin {pin_name} has {len(timings)} {timing_type} "
                         f"groups against {related}")
    return timings[0]


def constraint_table(library, timing, kind, dimensions, where):
    """The table of kind in the timing group, after a check of its axes."""
    groups = timing.children(kind)
    if len(groups) != 1:
        raise StudyError(f"{where} has {len(groups)} {kind} tables")
    group = groups[0]
    if group.table is None:
        raise StudyError(f"{where} {kind} of line {group.line} has no values")

    # A template with the two slews swapped would read the wrong entries without any other sign.
    templates = library.children("lu_table_template", group.name)
    if len(templates) != 1:
        raise StudyError(f"{where} {kind} of line {group.line}: {len(templates)} templates {group.name}")
    found = tuple(templates[0].attribute(f"variable_{k}") for k in (1, 2, 3))
    wanted = AXES[:dimensions] + (None,) * (3 - dimensions)
    if found != wanted:
        raise StudyError(f"{where} {kind} of line {group.line}: template {group.name} has variables "
                         f"{', '.join(str(name) for name in found if name)}, the study reads "
                         f"{', '.join(AXES[:dimensions])}")
    table = group.table
    if bool(table.index_2) != (dimensions == 2):
        raise StudyError(f"{where} {kind} of line {group.line} is not a table of {dimensions} "
                         f"dimension{'s' if dimensions > 1 else ''}")
    return table


def look_up(table, point, look, where):
    try:
        return look(table, point)
    except StudyError as error:
        raise StudyError(f"{where} of line {table.line}: {error}") from None


# CONSTRAINTS

def latch_constraints(library, latch, look):
    """Setup and hold in ns by check, D edge and (D slew, enable slew), and the high pulse width
    by enable slew."""
    cell = find_cell(library, latch.cell)
    figures = {}
    for check in CHECKS:
        timing = timing_group(cell, latch.data, check, latch.enable)
        where = f"{library.path}: {latch.cell} {latch.data} {check} against {latch.enable}"
        figures[check] = {}
        for edge, kind in D_EDGES.items():
            table = constraint_table(library, timing, kind, 2, where)
            figures[check][edge] = {point: look_up(table, point, look, f"{where} {kind}") for point in POINTS_NS}

    timing = timing_group(cell, latch.enable, "min_pulse_width", latch.enable)
    where = f"{library.path}: {latch.cell} {latch.enable} min_pulse_width"
    table = constraint_table(library, timing, "rise_constraint", 1, where)
    figures["width"] = {slew: look_up(table, (slew,), look, f"{where} rise_constraint") for slew in WIDTH_SLEWS_NS}
    return figures


def windows(figures):
    """Setup plus hold of the same D edge at each point, the time in which D must be steady."""
    return {edge: {point: figures["setup_falling"][edge][point] + figures["hold_falling"][edge][point]
                   for point in POINTS_NS}
            for edge in D_EDGES}


def corner_figures(corner, ours_path, kit_path):
    ours = read_liberty(ours_path)
    kit = read_liberty(kit_path)

    # Ours are checked as well as the kit's, for the units, the thresholds and the corner.
    check_library(ours, corner)
    check_library(kit, corner)
    return {"ours": latch_constraints(ours, OURS, on_grid), "kit": latch_constraints(kit, KIT, interpolated)}


# REPORT

def constraint_table_text(results):
    header = [
        ["corner", "D", "D slew", f"{OURS.enable}, {KIT.enable} slew", "setup", "setup", "hold", "hold"],
        ["", "edge", "", "", OURS.cell, KIT.cell, OURS.cell, KIT.cell],
    ]
    rows = []
    for name, figures in results.items():
        for edge in D_EDGES:
            for point in POINTS_NS:
                rows.append([name, edge, f"{point[0]:g}", f"{point[1]:g}"]
                            + [f"{figures[side][check][edge][point]:.3f}" for check in CHECKS
                               for side in ("ours", "kit")])
    return simple_table(header, rows)


def window_table_text(results):
    header = [
        ["corner", "D", "D slew", f"{OURS.enable}, {KIT.enable} slew", "setup + hold", "setup + hold"],
        ["", "edge", "", "", OURS.cell, KIT.cell],
    ]
    rows = []
    for name, figures in results.items():
        ours, kit = windows(figures["ours"]), windows(figures["kit"])
        for edge in D_EDGES:
            for point in POINTS_NS:
                rows.append([name, edge, f"{point[0]:g}", f"{point[1]:g}",
                             f"{ours[edge][point]:.3f}", f"{kit[edge][point]:.3f}"])
    return simple_table(header, rows)


def width_table_text(results):
    header = [["corner", f"{OURS.enable}, {KIT.enable} slew", OURS.cell, KIT.cell]]
    rows = []
    for name, figures in results.items():
        for slew in WIDTH_SLEWS_NS:
            rows.append([name, f"{slew:g}", f"{figures['ours']['width'][slew]:.3f}",
                         f"{figures['kit']['width'][slew]:.3f}"])
    return simple_table(header, rows)


# STUDY

def main():
    os.environ.setdefault("PDK_ROOT", DEFAULT_PDK_ROOT)
    results, left_out = {}, []
    for corner in CORNERS:
        if KIT_LIBERTY[corner.name] is None:
            left_out.append(corner.name)
            continue
        results[corner.name] = corner_figures(corner, ROOT / "lib" / f"{corner.library}.lib",
                                              kit_file("lib", KIT_LIBERTY[corner.name]))

    print(f"Setup and hold of D against the falling edge of the enable ({OURS.cell} {OURS.enable}, "
          f"{KIT.cell} {KIT.enable}), in ns.")
    print("The D edge picks the table, rise_constraint for D rising and fall_constraint for D falling.")
    print(f"Ours are entries of lib/, the kit's are interpolated in its Liberty, bilinearly over D slew and "
          f"{KIT.enable} slew.")
    print("Delays from 50% to 50% and slews from 20% to 80% in both libraries.")
    print()
    print(constraint_table_text(results))
    print()
    print("Window in which D must be steady, setup plus hold of the same D edge, in ns")
    print()
    print(window_table_text(results))
    print()
    print(f"Least high pulse on the enable (min_pulse_width rise_constraint), in ns. The kit's are interpolated "
          f"linearly over {KIT.enable} slew.")
    print()
    print(width_table_text(results))
    for name in left_out:
        print()
        print(f"The kit has no Liberty at {name}, so that corner is left out.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, LibertyError) as error:
        sys.exit(f"kit_constraints: {error}")
