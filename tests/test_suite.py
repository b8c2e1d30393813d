"""The routability suite: ordinary netlists of our own, each drawn by the synthesiser.

Every case is drawn once within DEFAULT_SITES, by the test worker that runs its tests, in a spawned
process of that worker's own. A case passes when it routes, lies on the grid, every signal pin takes
each Via1 of the platform at every track offset, and no two rectangles of one pin or OBS layer of its
LEF overlap. A case in MISSES is a listed miss with a row in signoff/pending; it must still fail, so
that a fix shows up here. Sites, area and seconds of each case are written to build/suite/summary.txt
for the table in doc/synthesis.rst, once every case is drawn."""
import multiprocessing
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest
import yaml

from glueswitch.access import Limits, missing_access, read_macros, read_track_pitch, read_vias
from glueswitch.cli import LEF_DIRECTIONS
from glueswitch.lef import cell_lef
from test_layout_rules import metal2_in_keepout, rail_keepout
from test_lef import overlapping_pairs, shape_groups

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "layout"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
SUMMARY = ROOT / "build" / "suite" / "summary.txt"
BAND_REMOVED = Path(__file__).resolve().parent / "faults" / "metal2_band_removed.patch"
SUITE = ["nand2", "nor2", "aoi22", "xor2", "mux2", "tg_mux2", "latch_r", "nor8_load", "mux4_tree", "dff_r"]
MISSES = {}             # case -> its row in signoff/pending
GRID = 5
HEADER = "case       devices  sites  area_um2  cpu_s  outcome"


def draw(case):
    """Runs in the drawing process: the layout or the error, the device count and the seconds."""
    from glueswitch.cdl import read_subcircuit
    from glueswitch.synth import RoutingError, synthesise_file
    description = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    ports = [port["name"] for port in description["ports"]]
    devices = len(read_subcircuit(CASES / f"{case}.cdl", case).devices)
    start = time.process_time()
    try:
        layout = synthesise_file(CASES / f"{case}.cdl", case, ports)
    except RoutingError as error:
        return None, str(error), devices, time.process_time() - start
    return layout, None, devices, time.process_time() - start


def summary_line(case, layout, error, devices, seconds):
    if layout is None:
        return f"{case:10s} {devices:7d}      -         -  {seconds:5.1f}  {error}"
    area = layout.width * layout.height / 1e6
    return f"{case:10s} {devices:7d}  {layout.width // 480:5d}  {area:8.2f}  {seconds:5.1f}  routed"


def one_case(case):
    """Marks the tests of a case, so that one test worker runs them all and draws the case once."""
    return pytest.param(case, marks=pytest.mark.xdist_group(f"suite_{case}"))


# The test workers already take every core, so each draws its cases one at a time. The drawing
# process keeps the CPU seconds apart from the test worker's, and from its kit import.
@pytest.fixture(scope="session")
def drawings(summary_rows):
    rows = summary_rows(SUMMARY, HEADER, SUITE)
    results = {}
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        def drawing(case):
            if case not in results:
                results[case] = pool.submit(draw, case).result()
                rows[case] = summary_line(case, *results[case])
            return results[case]
        yield drawing


@pytest.fixture
def drawn(case, drawings):
    return drawings(case)


@pytest.fixture(scope="module")
def access():
    vias = read_vias((FIXTURES / "sg13g2_tech.lef").read_text(), "sg13g2_tech.lef")
    pitch = read_track_pitch((FIXTURES / "make_tracks.tcl").read_text(), "make_tracks.tcl")
    return vias, pitch


def test_every_case_is_ours_and_listed():
    assert {path.stem for path in CASES.glob("*.cdl")} >= set(SUITE)
    assert set(MISSES) <= set(SUITE)
    pending = (ROOT / "signoff" / "pending").read_text()
    for case, row in MISSES.items():
        assert f"\n{row} " in "\n" + pending, f"{case}: no pending row {row}"


@pytest.mark.parametrize("case", [one_case(case) for case in SUITE if case not in MISSES])
def test_case_routes_with_reachable_pins(case, drawn, access, rules):
    layout, error, _, _ = drawn
    assert layout is not None, error
    assert all(value % GRID == 0 for rect in layout.rects for value in (rect.x0, rect.y0, rect.x1, rect.y1))
    description = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    directions = {port["name"]: LEF_DIRECTIONS[port["direction"]] for port in description["ports"]}
    macro = read_macros(cell_lef(layout, directions), f"{case}.lef")[case]
    vias, pitch = access
    assert missing_access(macro, vias, Limits.from_rules(rules), pitch) == []
    for group, rects in shape_groups(macro).items():
        assert overlapping_pairs(rects) == [], f"{case} {group}"


@pytest.mark.parametrize("case", [one_case(case) for case in sorted(MISSES)])
def test_listed_miss_still_misses(case, drawn):
    layout, _, _, _ = drawn
    assert layout is None, f"{case} routes now: take it off MISSES and its pending row"


# RAIL KEEP-OUT ON DRAWN CELLS
# Design review of the plan, finding R3
@pytest.mark.parametrize("case", [one_case(case) for case in SUITE if case not in MISSES])
def test_metal2_clear_of_the_rails(case, drawn, rules):
    layout = drawn[0]
    assert metal2_in_keepout(layout, rail_keepout(rules)) == []


BESIDE_A_RAIL = """
import sys
from pathlib import Path
import yaml
from glueswitch.synth import synthesise_file
sys.path.insert(0, sys.argv[2])
from test_layout_rules import metal2_in_keepout
cases = Path(sys.argv[1])
ports = [port["name"] for port in yaml.safe_load((cases / "latch_r.yaml").read_text())["ports"]]
layout = synthesise_file(cases / "latch_r.cdl", "latch_r", ports)
print(len(metal2_in_keepout(layout, int(sys.argv[3]))))
"""


@pytest.mark.xdist_group("suite_latch_r")
def test_without_the_band_latch_r_lays_metal2_beside_a_rail(tmp_path, drawings, rules):
    """The planted copy without the band draws latch_r with Metal2 in the keep-out, so the test
    above sees the band at work on a drawn cell and not only on planted rectangles. In the runs made
    for this test, latch_r and mux4_tree did so, and latch_r is the quicker to draw. xor2 did so
    until the rail crossings were matched one net to a column, which placed it otherwise; should
    latch_r stop too, another case must be found."""
    assert metal2_in_keepout(drawings("latch_r")[0], rail_keepout(rules)) == []
    # The copy leaves out the bytecode, since other test workers may write it meanwhile and a file
    # renamed during the copy fails it.
    for folder in ("glueswitch", "tech"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(BAND_REMOVED)], cwd=tmp_path, check=True)
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    found = subprocess.run([sys.executable, "-c", BESIDE_A_RAIL, str(CASES), str(Path(__file__).parent),
                            str(rail_keepout(rules))], cwd=tmp_path, env=env, check=True,
                           capture_output=True, text=True)
    assert int(found.stdout.split()[-1]) > 0
