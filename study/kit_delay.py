import math
import os
import re
import sys
import time
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glueswitch.libread import LibertyError, find_cell, find_pin, find_table, index_of, pin_timings, read_liberty  # noqa: E402
from glueswitch.characterise import read_corners  # noqa: E402
from glueswitch.spice import SpiceError, run_deck  # noqa: E402

SLEW_NS = 0.06
LOAD_PF = 0.01
EDGE_SPACING_NS = 3.0     # the deck's input rises at 1 ns and falls at 4 ns
RATIO_LIMIT = 3.0         # rmux4_lr ss_cold against tt
KIT_CELLS = ("sg13g2_mux4_1", "sg13g2_nor4_1", "sg13g2_and2_1", "sg13g2_nor2b_1")
MUX_INPUTS = ("I0", "I1", "I2", "I3")
NOR_INPUTS = ("A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7")
KIT_MUX_INPUTS = ("A0", "A1", "A2", "A3")
EDGES = ("rise", "fall")
UNITS = {"time_unit": "1ns", "capacitive_load_unit": ("1", "pf")}
THRESHOLDS_PCT = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}


class StudyError(Exception):
    pass


# The kit has no Liberty at ss_cold.
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "ss_cold": None}
CORNERS = tuple(read_corners(ROOT / "signoff" / "glueswitch.limits.toml", tuple(KIT_LIBERTY)))


# KIT FILES

def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set, so the kit's cells cannot be found")
    path = Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        raise StudyError(f"no {path}")
    return path


def subcircuits(text, names):
    """The named subcircuits of a netlist, in the order asked."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt[ \t]+(\S+).*?^\.ends\b.*?$", text):
        name = match.group(1)
        if name in names and name in found:
            raise StudyError(f"subcircuit {name} is defined twice")
        found[name] = match.group()
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"no subcircuit {', '.join(missing)} in the netlist")
    return "\n".join(found[name] for name in names) + "\n"


def kit_netlist():
    # The kit's file calls its transistors as subcircuits (XN, XP) already, so it takes no M to XM.
    # Only the four cells go to ngspice, as the antenna cells call diode models that the header's
    # .lib line does not load.
    return subcircuits(kit_file("spice", "sg13g2_stdcell.spice").read_text(), KIT_CELLS)


# LIBERTY TABLES

def check_library(library, corner):
    """Fails unless the library's units and thresholds are those of the study, and its nominal
    supply and temperature those of the corner."""
    for name, wanted in UNITS.items():
        found = library.attribute(name)
        found = tuple(word.strip().lower() for word in found) if isinstance(found, tuple) else found
        if found != wanted:
            raise StudyError(f"{library.path}: {name} is {found}, the study reads {wanted}")
    for name, wanted in THRESHOLDS_PCT.items():
        found = library.attribute(name)
        if number(found, name, library) != wanted:
            raise StudyError(f"{library.path}: {name} is {found}, the study reads {wanted}")
    derate = library.attribute("slew_derate_from_library", "1")
    if number(derate, "slew_derate_from_library", library) != 1:
        raise StudyError(f"{library.path}: slew_derate_from_library is {derate}, the study reads 1")
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = library.attribute(name)
        if not math.isclose(number(found, name, library), wanted, abs_tol=1e-9):
            raise StudyError(f"{library.path}: {name} is {found}, corner {corner.name} has {wanted:g}")


def number(text, name, library):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{library.path}: {name} is {text}, not a number") from None
    return value


def position(index, value, what):
    """The segment of an increasing index that holds value, and the fraction along it."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise StudyError(f"{what} index {index} is not increasing with two or more points")
    if not index[0] <= value <= index[-1]:
        raise StudyError(f"{what} {value:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
    k = min(bisect_right(index, value), len(index) - 1) - 1
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(table, slew, load):
    i, t = position(table.index_1, slew, "slew")
    j, u = position(table.index_2, load, "load")
    rows = table.values
    near = rows[i][j] + u * (rows[i][j + 1] - rows[i][j])
    far = rows[i + 1][j] + u * (rows[i + 1][j + 1] - rows[i + 1][j])
    return near + t * (far - near)


def grid_value(table, slew, load):
    """The entry at a point that the table holds exactly."""
    row, column = index_of(table.index_1, slew), index_of(table.index_2, load)
    if row is None or column is None:
        raise StudyError(f"table of line {table.line} holds no single point at {slew:g} ns, {load:g} pF")
    return table.values[row][column]


def arc_tables(cell, output, related):
    """The cell_rise and cell_fall tables of the one timing arc from related to output."""
    timings = [timing for timing in pin_timings(find_pin(cell, output)) if timing.attribute("related_pin") == related]
    if len(timings) != 1:
        raise StudyError(f"{cell.path}: cell {cell.name} has {len(timings)} timing arcs {related} to {output}")
    tables = {}
    for edge in EDGES:
        tables[edge] = find_table(timings[0], f"cell_{edge}")
        if tables[edge] is None:
            raise StudyError(f"{cell.path}: cell {cell.name} arc {related} to {output} has no cell_{edge}")
    return tables


def liberty_delays(library, cell_name, inputs, output, look_up):
    """Delay in ns by output edge and input, looked up at the study's slew and load."""
    cell = find_cell(library, cell_name)
    delays = {edge: {} for edge in EDGES}
    for related in inputs:
        for edge, table in arc_tables(cell, output, related).items():
            delays[edge][related] = look_up(table, SLEW_NS, LOAD_PF)
    return delays


def worst(delays):
    """The input with the greatest delay, and that delay."""
    if not delays:
        raise StudyError("no delay to pick the worst of")
    return max(delays.items(), key=lambda item: item[1])


# SIMULATION

def kit_delays(figures, where):
    """The deck's delays in ns by output edge, of the mux4 by input and of the nor8 chain."""
    delays = {"mux": {edge: {} for edge in EDGES}, "chain": {}}
    for edge in EDGES:
        for pin in KIT_MUX_INPUTS:
            delays["mux"][edge][pin] = kit_figure(figures, f"mux_{pin.lower()}_{edge}", where)
        delays["chain"][edge] = kit_figure(figures, f"chain_{edge}", where)
    return delays


def kit_figure(figures, name, where):
    if name not in figures:
        raise StudyError(f"{where}: ngspice printed no {name}")
    value = figures[name]
    # A measure that caught the input's other edge comes out past the spacing of the edges.
    if not 0 < value < EDGE_SPACING_NS:
        raise StudyError(f"{where}: {name} is {value:g} ns, outside 0 to {EDGE_SPACING_NS:g} ns")
    return value


def simulate(corner, folder):
    deck = (ROOT / "study" / "kit_delay.sp").read_text()
    start = time.monotonic()
    try:
        figures = run_deck(deck, [kit_netlist()], folder, process=corner.process, vdd=corner.vdd, temp=corner.temp)
    except SpiceError as error:
        raise StudyError(str(error)) from None
    return kit_delays(figures, f"{folder}/run.sp"), time.monotonic() - start


def ratio_within_limit(ratio):
    return ratio <= RATIO_LIMIT


# REPORT

def simple_table(header, rows):
    """reStructuredText simple table. Header rows after the first leave the first column empty,
    so that they continue its cells."""
    widths = [max(len(line[k]) for line in header + rows) for k in range(len(header[0]))]
    border = "  ".join("=" * width for width in widths)
    lines = [border]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in header]
    lines.append(border)
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    lines.append(border)
    return "\n".join(lines)


def delay_table(results):
    header = [
        ["corner", "edge", "rmux4_lr", "sg13g2_mux4_1", "sg13g2_mux4_1", "ratio", "ratio", "pnor8_sl",
         "kit nor8 chain", "ratio"],
        ["", "", "worst I to Z", "A0 to X", "worst A to X", "to A0", "to worst", "worst A to Z",
         "A0 to Z", ""],
    ]
    rows = []
    for corner in CORNERS:
        ours, kit = results[corner.name]["ours"], results[corner.name]["kit"]
        for edge in EDGES:
            mux_pin, mux = worst(ours["mux"][edge])
            nor_pin, nor = worst(ours["nor"][edge])
            kit_pin, kit_worst = worst(kit["mux"][edge])
            kit_a0, chain = kit["mux"][edge]["A0"], kit["chain"][edge]
            rows.append([corner.name, edge, f"{mux:.3f} ({mux_pin})", f"{kit_a0:.3f}",
                         f"{kit_worst:.3f} ({kit_pin})", f"{mux / kit_a0:.2f}", f"{mux / kit_worst:.2f}",
                         f"{nor:.3f} ({nor_pin})", f"{chain:.3f}", f"{nor / chain:.2f}"])
    return simple_table(header, rows)


def cold_lines(results):
    lines, within = [], True
    for edge in EDGES:
        pin_tt, tt = worst(results["tt"]["ours"]["mux"][edge])
        pin_cold, cold = worst(results["ss_cold"]["ours"]["mux"][edge])
        ratio = cold / tt
        verdict = "within" if ratio_within_limit(ratio) else "over"
        within = within and ratio_within_limit(ratio)
        lines.append(f"{edge}  {tt:.3f} ns ({pin_tt}) at tt, {cold:.3f} ns ({pin_cold}) at ss_cold, "
                     f"{ratio:.2f} times, {verdict} the limit of {RATIO_LIMIT:g}")
    return lines, within


def liberty_check_table(results):
    header = [["corner", "edge", "ngspice", "kit Liberty", "difference"]]
    rows = []
    for corner in CORNERS:
        if KIT_LIBERTY[corner.name] is None:
            continue
        for edge in EDGES:
            simulated = results[corner.name]["kit"]["mux"][edge]["A0"]
            tabled = results[corner.name]["kit_liberty"][edge]["A0"]
            rows.append([corner.name, edge, f"{simulated:.3f}", f"{tabled:.3f}",
                         f"{100 * (simulated / tabled - 1):+.1f}%"])
    return simple_table(header, rows)


# STUDY

def main():
    build = ROOT / "build" / "study" / "kit_delay"
    start = time.monotonic()
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {corner.name: pool.submit(simulate, corner, build / corner.name) for corner in CORNERS}
        results = {}
        for corner in CORNERS:
            library = read_liberty(ROOT / "lib" / f"{corner.library}.lib")
            check_library(library, corner)
            results[corner.name] = {
                "ours": {"mux": liberty_delays(library, "rmux4_lr", MUX_INPUTS, "Z", grid_value),
                         "nor": liberty_delays(library, "pnor8_sl", NOR_INPUTS, "Z", grid_value)}}
            if KIT_LIBERTY[corner.name] is not None:
                kit_library = read_liberty(kit_file("lib", KIT_LIBERTY[corner.name]))
                check_library(kit_library, corner)
                results[corner.name]["kit_liberty"] = liberty_delays(
                    kit_library, "sg13g2_mux4_1", ("A0",), "X", bilinear)
        seconds = {}
        for name, run in runs.items():
            results[name]["kit"], seconds[name] = run.result()

    print(f"Delay in ns from 50% to 50%, input slew {SLEW_NS:g} ns (20% to 80%), load {LOAD_PF * 1000:g} fF.")
    print("Ours from lib/, the kit's from ngspice on its schematics. Edges are those of the output.")
    print()
    print(delay_table(results))
    print()
    print(f"rmux4_lr worst I to Z, ss_cold against tt (at most {RATIO_LIMIT:g} times)")
    lines, within = cold_lines(results)
    print("\n".join(lines))
    print()
    print("sg13g2_mux4_1 A0 to X, ngspice on the schematic against the kit's Liberty (bilinear)")
    print(liberty_check_table(results))
    print()
    print("ngspice wall time " + ", ".join(f"{name} {seconds[name]:.1f} s" for name in seconds)
          + f", study {time.monotonic() - start:.1f} s")
    return 0 if within else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, LibertyError) as error:
        sys.exit(f"kit_delay: {error}")
