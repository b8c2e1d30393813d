import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glueswitch.characterise import (OPTIONS, CharacteriseError, find_arcs, grid_points,  # noqa: E402
                                     read_cell, simulate_points, slowest_picks, state_points, subckt_ports,
                                     table_windows)
from glueswitch.simulation import read_corners  # noqa: E402

# signoff's arcs check allows 5% or 2 ps, whichever is larger; a table is taken within a quarter of that
ALLOWED_SHARE = 0.05
ALLOWED_NS = 0.002
QUARTER = 0.25
REFERENCE_STEP_NS = 0.002       # the reference's largest time step
CELLS = ("cfgbit", "rmux4_lr", "pnor8_sl", "rmux4_tg")


class StudyError(Exception):
    pass


# COMPARISON

def allowance(reference):
    return max(ALLOWED_SHARE * abs(reference), ALLOWED_NS)


def entries(results):
    """{(point, output, window, quantity): ns} of a table's results, delays and slews."""
    found = {}
    for k, (edges, _) in enumerate(results):
        for (pin, window), figure in edges.items():
            found[(k, pin, window, "delay")] = figure.delay
            found[(k, pin, window, "slew")] = figure.slew
    return found


def compare(ours, references):
    """Each entry's difference from its reference as a share of the allowance, largest first.

    Both are {key: ns}; an entry of ours without its reference, or the other way round, fails."""
    if set(ours) != set(references):
        missing = sorted(set(ours) ^ set(references), key=str)
        raise StudyError(f"{len(missing)} entries lack a counterpart, first {missing[0]}")
    rows = []
    for key, value in ours.items():
        reference = references[key]
        rows.append((abs(value - reference) / allowance(reference), key, value, reference))
    return sorted(rows, key=lambda row: (-row[0], str(row[1])))


def largest(tables):
    """The table whose largest difference is the largest, from (label, compared) pairs; an empty list fails."""
    if not tables:
        raise StudyError("no table was compared")
    return max(tables, key=lambda table: table[1][0][0])


# RUNS

def reference_results(cell, arc, corner, points, netlist, ports, folder, used):
    """Each point alone in its own deck, under the characteriser's first options and with the step
    held under REFERENCE_STEP_NS."""
    results = []
    for k, point in enumerate(points):
        results += simulate_points(cell, arc, corner, [point], netlist, ports, Path(folder) / f"point{k}", used,
                                   options=OPTIONS, max_step_ns=REFERENCE_STEP_NS)
    return results


def tables(cell, corner, netlist, work):
    """The tables the characteriser runs for the cell, as (label, arc, state, used, points)."""
    ports = subckt_ports(netlist.read_text(), cell.name)
    found = []
    for index, arc in enumerate(find_arcs(cell)):
        results = None
        if len(arc.side_states) > 1:
            results = simulate_points(cell, arc, corner, state_points(arc), netlist, ports, work / f"arc{index}_states")
        for number, (state, used) in enumerate(table_windows(arc, slowest_picks(arc, results))):
            found.append((f"arc{index}_table{number}", arc, state, used, grid_points(state)))
    return ports, found


def study_table(cell, corner, netlist, ports, table, work):
    label, arc, state, used, points = table
    ours = simulate_points(cell, arc, corner, points, netlist, ports, work / label / "table", used)
    theirs = reference_results(cell, arc, corner, points, netlist, ports, work / label / "reference", used)
    return label, arc, compare(entries(ours), entries(theirs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every delay and slew entry of the characteriser's tables "
                                                 "against single-instance runs with the step held small")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ss_cold"])
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "characterise_accuracy"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = read_corners(ROOT / "signoff" / "glueswitch.limits.toml", args.corners)

    # Each netlist is copied first, because a signoff extract that runs meanwhile rewrites build/extracted.
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    jobs = []
    with ThreadPoolExecutor(args.jobs) as pool:
        for name in args.cells:
            extracted = Path(args.extracted) / f"{name}.spice"
            if not extracted.is_file():
                raise StudyError(f"no extracted netlist {extracted}; run signoff extract first")
            netlist = work / f"{name}.spice"
            shutil.copyfile(extracted, netlist)
            cell = read_cell(ROOT / "cells" / f"{name}.yaml")
            for corner in corners:
                folder = work / corner.name / name
                ports, found = tables(cell, corner, netlist, folder)
                jobs += [(name, corner.name, pool.submit(study_table, cell, corner, netlist, ports, table, folder))
                         for table in found]
        rows = [(name, corner, *job.result()) for name, corner, job in jobs]

    print(f"largest difference from the reference, as a share of signoff's allowance "
          f"(max({ALLOWED_SHARE:g} x reference, {ALLOWED_NS * 1000:g} ps))")
    print(f"{'cell':9} {'corner':8} {'table':14} {'arc':24} {'share':>6}  entry (point, output, window), "
          f"ours and reference in ns")
    for name, corner, label, arc, compared in rows:
        share, key, value, reference = compared[0]
        print(f"{name:9} {corner:8} {label:14} {arc.label(name)[len(name) + 1:]:24} {share:6.3f}  {key} "
              f"{value:.5f} {reference:.5f}")
    (name, corner, label), compared = largest([((name, corner, label), compared)
                                               for name, corner, label, _, compared in rows])
    share = compared[0][0]
    print(f"largest: {share:.3f} of the allowance, {name} at {corner} {label} {compared[0][1]}")
    return 0 if share <= QUARTER else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, CharacteriseError) as error:
        print(f"characterise_accuracy: {error}", file=sys.stderr)
        sys.exit(2)
