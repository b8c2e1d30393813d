"""Study: how far the sizes of rmux4_lr move its ss_cold I to Z delay against its tt delay.

Runs benches/rmux4_lr_delay.sp on the schematic of rmux4_lr with the tree and the sense inverter
resized, at tt (1.20 V, 25 C) and ss_cold (ss, 1.08 V, -40 C), and prints the worst rise and fall of
each size set with the ss_cold to tt ratio of each. The design review's R4 asks for a ratio of at
most 3. Schematic figures, not sign-off figures; doc/cells.rst names the run it quotes.

    .venv/bin/python study/rmux4_lr_ratio.py [--jobs N]
"""
import argparse
import itertools
import sys
import tempfile
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glueswitch.spice import SpiceError, cdl_as_spice, run_deck  # noqa: E402

CORNERS = {"tt": ("tt", 1.2, 25), "ss_cold": ("ss", 1.08, -40)}
TREE = ["MN0", "MN1", "MN2", "MN3", "MN4", "MN5"]
# (tree width, sense NMOS width, sense PMOS width and length), um; the first is the cell as drawn
SIZES = [(0.36, 0.6, (0.3, 0.13))] + [
    (tree, sense_n, sense_p)
    for tree, sense_n, sense_p in itertools.product([0.36, 0.8], [0.6, 2.0], [(0.3, 0.13), (0.15, 0.5), (0.3, 2.0)])
    if (tree, sense_n, sense_p) != (0.36, 0.6, (0.3, 0.13))]


def resized(text, tree, sense_n, sense_p):
    lines = []
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name in TREE:
            line = set_size(line, w=tree)
        elif name == "MN6":
            line = set_size(line, w=sense_n)
        elif name == "MP0":
            line = set_size(line, w=sense_p[0], l=sense_p[1])
        lines.append(line)
    return "\n".join(lines) + "\n"


def set_size(line, **sizes):
    words = line.split()
    for key, um in sizes.items():
        found = [k for k, word in enumerate(words) if word.startswith(f"{key}=")]
        if len(found) != 1:
            raise ValueError(f"{words[0]} has no {key}=, or more than one")
        words[found[0]] = f"{key}={um * 1000:.2f}n"
    return " ".join(words)


def run(job):
    sizes, corner, folder = job
    netlist = cdl_as_spice(resized((ROOT / "cells" / "rmux4_lr.cdl").read_text(), *sizes))
    deck = (ROOT / "benches" / "rmux4_lr_delay.sp").read_text()
    try:
        figures = run_deck(deck, [netlist], folder, *CORNERS[corner])
    except SpiceError as error:
        return sizes, corner, None, None, str(error)
    return sizes, corner, figures.get("rise"), figures.get("fall"), ""


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        jobs = [(sizes, corner, Path(scratch, f"{number}_{corner}"))
                for number, sizes in enumerate(SIZES) for corner in CORNERS]
        with Pool(arguments.jobs) as pool:
            results = pool.map(run, jobs)
    found = {(sizes, corner): (rise, fall, error) for sizes, corner, rise, fall, error in results}
    failed = False
    print("tree_w sense_n_w sense_p_w/l  rise_tt rise_ss_cold ratio  fall_tt fall_ss_cold ratio  (ns)")
    for sizes in SIZES:
        tt, cold = found[(sizes, "tt")], found[(sizes, "ss_cold")]
        if tt[2] or cold[2] or None in (*tt[:2], *cold[:2]):
            failed = True
            print(f"{sizes}: no figure: {tt[2] or cold[2] or 'a measure found nothing'}")
            continue
        tree, sense_n, (sense_w, sense_l) = sizes
        print(f"{tree:6.2f} {sense_n:9.2f} {sense_w:5.2f}/{sense_l:<5.2f} {tt[0]:8.3f} {cold[0]:12.3f} {cold[0] / tt[0]:5.1f}"
              f"  {tt[1]:7.3f} {cold[1]:12.3f} {cold[1] / tt[1]:5.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
