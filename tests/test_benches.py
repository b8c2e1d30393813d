"""The figures that the bench decks in benches/ print, against a second, plain simulation.

signoff runs the decks on the extracted netlists and judges the rows; these tests run the same decks
on the schematic at tt, with a header of our own in place of signoff's (models, temperature, supply
and cell), and compare each kind of figure with a plain deck of one instance, tightly enough to catch
a factor of 2, a swapped edge or the wrong node. Where a deck picks the worst of its instances, a
netlist with one slow path is run with that path first and with it last.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

from glueswitch.spice import SpiceError, cdl_as_spice, run_deck
from studies import load_study

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
VDD = 1.2                                   # tt, as in signoff/glueswitch.limits.toml

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="never skipped in CI: .ci/run checks ngspice")


def cell_netlist(cell, replace=(), patch=None, scratch=None):
    """The CDL of a cell for ngspice, from a copy with the fault patch applied where one is given;
    each (old, new) of replace then changes one device line, which must exist."""
    source = CELLS / f"{cell}.cdl"
    if patch is not None:
        copy = scratch / "patched" / "cells" / source.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, copy)
        subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=scratch / "patched", check=True)
        source = copy
    text = source.read_text()
    for old, new in replace:
        assert old in text, f"{cell}.cdl has no '{old}'"
        text = text.replace(old, new)
    return cdl_as_spice(text)


def simulate(tmp_path, deck, netlists):
    return run_deck(deck, netlists, tmp_path / f"run{len(list(tmp_path.glob('run*')))}", "tt", VDD, 25)


def bench(tmp_path, name, cell, replace=(), patch=None):
    return simulate(tmp_path, (BENCHES / name).read_text(), [cell_netlist(cell, replace, patch, tmp_path)])


def plain(tmp_path, lines, cell, patch=None):
    return simulate(tmp_path, "plain deck\n" + "\n".join(lines) + "\n.end\n", [cell_netlist(cell, (), patch, tmp_path)])


# RMUX4_LR TREE NODE
# The restorer of the planted fault (tests/faults/restorer_widened.patch) holds the node up, so the
# figure is a ratioed level that a plain operating point gives too: one instance passing a 0 from I0,
# with the node started high by .nodeset, settles where the tree and the restorer balance.

WIDE_RESTORER = "restorer_widened.patch"

HELD_FIGHT = [
    "Vsupply vdd 0 {vdd}",
    "Vhigh high 0 {vdd}",
    "X0 0 high high high 0 high 0 high z vdd 0 rmux4_lr",
    ".nodeset v(x0.TREE)={vdd} v(z)={vdd}",
    ".op",
    ".control",
    "run",
    "let tree = v(x0.TREE) / vdd",
    "let out = v(z) / vdd",
    'echo "tree = $&tree"',
    'echo "out = $&out"',
    ".endc",
]


def test_tree_node_of_a_stuck_cell_matches_its_operating_point(tmp_path):
    figures = bench(tmp_path, "rmux4_lr_tree_low.sp", "rmux4_lr", patch=WIDE_RESTORER)
    held = plain(tmp_path, HELD_FIGHT, "rmux4_lr", patch=WIDE_RESTORER)
    assert 0.4 < held["tree"] < 0.95, held
    assert figures["tree_low"] == pytest.approx(held["tree"], rel=0.05)
    assert held["out"] > 0.9
    assert figures["z_low"] == pytest.approx(held["out"], rel=0.05)


def test_tree_node_of_the_cell_reaches_the_rail(tmp_path):
    # A passing low ends at VSS: the sense inverter flips and the restorer turns off.
    figures = bench(tmp_path, "rmux4_lr_tree_low.sp", "rmux4_lr")
    assert 0 <= figures["tree_low"] < 0.01
    assert figures["z_low"] < 0.01


# With the planted fault's restorer every path sticks; a first-level device made narrower sticks its
# own input higher than the other three, so the worst instance is known.
NARROW = {"I0": "MN0 LOW S0_N I0 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1",
          "I3": "MN3 HIGH S0 I3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1"}


@pytest.mark.parametrize("path", ["I0", "I3"])
def test_tree_node_figure_is_the_worst_instance(tmp_path, path):
    line = NARROW[path]
    replace = [(line, line.replace("w=360.00n", "w=150.00n"))]
    figures = bench(tmp_path, "rmux4_lr_tree_low.sp", "rmux4_lr", replace, patch=WIDE_RESTORER)
    stuck = figures[f"tree{path[1]}"]
    others = [figures[f"tree{k}"] for k in range(4) if k != int(path[1])]
    assert stuck > max(others) + 0.02
    assert figures["tree_low"] == pytest.approx(stuck / VDD, rel=1e-6)


# RMUX4_LR DELAY

def plain_delay(tmp_path):
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vin in 0 pwl(0 0 1n 0 1.1n {vdd} 31n {vdd} 31.1n 0)",
        "X0 in 0 0 0 0 vdd 0 vdd z vdd 0 rmux4_lr",
        "C0 z 0 10f",
        ".tran 5p 41n",
        ".meas tran up trig v(in) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1",
        ".meas tran down trig v(in) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1",
    ]
    return plain(tmp_path, lines, "rmux4_lr")


def test_delay_matches_a_single_instance(tmp_path):
    figures = bench(tmp_path, "rmux4_lr_delay.sp", "rmux4_lr")
    single = plain_delay(tmp_path)
    # The four paths differ by a few percent, and the figure is the slowest, so it may lie a little
    # above the I0 path; rise and fall differ by more than twice, so a swapped edge fails.
    assert figures["rise"] == pytest.approx(single["up"] * 1e9, rel=0.05)
    assert figures["fall"] == pytest.approx(single["down"] * 1e9, rel=0.05)
    assert figures["rise"] > 1.5 * figures["fall"]


@pytest.mark.parametrize("path", ["I0", "I3"])
def test_delay_figure_is_the_slowest_input(tmp_path, path):
    line = NARROW[path]
    figures = bench(tmp_path, "rmux4_lr_delay.sp", "rmux4_lr", [(line, line.replace("w=360.00n", "w=150.00n"))])
    slow = figures[f"rise{path[1]}"]
    others = [figures[f"rise{k}"] for k in range(4) if k != int(path[1])]
    assert slow > 1.05 * max(others)
    assert figures["rise"] == pytest.approx(slow * 1e9, rel=1e-6)


def test_delay_of_a_stuck_cell_is_not_a_number(tmp_path):
    # With the planted fault's restorer the operating point already holds Z high, so no edge of Z
    # crosses 50%: every measure fails, and signoff reads the rows as having no value.
    with pytest.raises(SpiceError, match=r"measure (rise|fall)\d.* failed"):
        bench(tmp_path, "rmux4_lr_delay.sp", "rmux4_lr", patch=WIDE_RESTORER)


# RMUX4_TG TREE NODE
# The cell's tree node reaches both rails, so the figures are checked on netlists with one half of a
# path's gates taken out: an NMOS-only path passes a high that creeps up from a threshold under VDD,
# a PMOS-only one a low that creeps down from a threshold over VSS. A plain run of one instance, read
# at the same time after the same edge, gives the same level.

TG_PATH = (("MP0", "MP4"), ("MN0", "MN4"))         # both levels of I0's path


def without(cell, devices):
    """The cell's CDL with the named device lines commented out; each must exist."""
    lines = (CELLS / f"{cell}.cdl").read_text().splitlines()
    found = {line.split(" ", 1)[0] for line in lines}
    assert set(devices) <= found, f"{cell}.cdl lacks {sorted(set(devices) - found)}"
    return cdl_as_spice("\n".join("* " + line if line.split(" ", 1)[0] in devices else line
                                  for line in lines) + "\n")


def held_tree(tmp_path, netlist, level):
    # I0 selected (S1 S0 = 00) and driven to the level at 1 ns, the other inputs at the other level
    edge = "pwl(0 0 1n 0 1.1n {vdd})" if level else "pwl(0 {vdd} 1n {vdd} 1.1n 0)"
    other = "0" if level else "high"
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vhigh high 0 {vdd}",
        f"Vin in 0 {edge}",
        f"X0 in {other} {other} {other} 0 high 0 high z vdd 0 rmux4_tg",
        "C0 z 0 10f",
        ".tran 10p 5n",
        ".meas tran tree find v(x0.TREE) at=5n",
    ]
    return simulate(tmp_path, "plain deck\n" + "\n".join(lines) + "\n.end\n", [netlist])["tree"] / VDD


def test_tree_node_of_the_tg_cell_reaches_both_rails(tmp_path):
    figures = bench(tmp_path, "rmux4_tg_tree.sp", "rmux4_tg")
    assert abs(figures["high_drop"]) < 0.01
    assert abs(figures["low_rise"]) < 0.01


def test_tg_tree_figures_match_an_operating_point(tmp_path):
    pmos, nmos = TG_PATH
    high = simulate(tmp_path, (BENCHES / "rmux4_tg_tree.sp").read_text(), [without("rmux4_tg", pmos)])
    low = simulate(tmp_path, (BENCHES / "rmux4_tg_tree.sp").read_text(), [without("rmux4_tg", nmos)])
    held_high = held_tree(tmp_path, without("rmux4_tg", pmos), 1)
    held_low = held_tree(tmp_path, without("rmux4_tg", nmos), 0)
    assert 0.5 < held_high < 0.9 and 0.1 < held_low < 0.5, (held_high, held_low)
    assert high["high_drop"] == pytest.approx(1 - held_high, rel=0.05)
    assert low["low_rise"] == pytest.approx(held_low, rel=0.05)


# Taking out one half of a first-level gate weakens one input's path alone.
FIRST_LEVEL = {"I0": ("MP0", "MN0"), "I3": ("MP3", "MN3")}


@pytest.mark.parametrize("path", ["I0", "I3"])
def test_tg_tree_figures_are_the_worst_instance(tmp_path, path):
    pmos, nmos = FIRST_LEVEL[path]
    index = int(path[1])
    deck = (BENCHES / "rmux4_tg_tree.sp").read_text()
    high = simulate(tmp_path, deck, [without("rmux4_tg", [pmos])])
    low = simulate(tmp_path, deck, [without("rmux4_tg", [nmos])])
    highs = [high[f"tree{k}"] for k in range(4)]
    lows = [low[f"tree{k}"] for k in range(4, 8)]
    assert highs[index] < min(highs[:index] + highs[index + 1:]) - 0.1
    assert lows[index] > max(lows[:index] + lows[index + 1:]) + 0.1
    assert high["high_drop"] == pytest.approx((VDD - highs[index]) / VDD, rel=1e-5)
    assert low["low_rise"] == pytest.approx(lows[index] / VDD, rel=1e-5)


# RMUX4_TG DELAY

def test_tg_delay_matches_a_single_instance(tmp_path):
    figures = bench(tmp_path, "rmux4_tg_delay.sp", "rmux4_tg")
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vin in 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)",
        "X0 in 0 0 0 0 vdd 0 vdd z vdd 0 rmux4_tg",
        "C0 z 0 10f",
        ".tran 2p 11n",
        ".meas tran up trig v(in) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1",
        ".meas tran down trig v(in) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1",
    ]
    single = plain(tmp_path, lines, "rmux4_tg")
    assert figures["rise"] == pytest.approx(single["up"] * 1e9, rel=0.05)
    assert figures["fall"] == pytest.approx(single["down"] * 1e9, rel=0.05)


@pytest.mark.parametrize("path", ["I0", "I3"])
def test_tg_delay_figure_is_the_slowest_input(tmp_path, path):
    # Without its first-level PMOS the path passes a high slowly, and without its NMOS a low.
    pmos, nmos = FIRST_LEVEL[path]
    index = path[1]
    rising = simulate(tmp_path, (BENCHES / "rmux4_tg_delay.sp").read_text(), [without("rmux4_tg", [pmos])])
    falling = simulate(tmp_path, (BENCHES / "rmux4_tg_delay.sp").read_text(), [without("rmux4_tg", [nmos])])
    for figures, edge in ((rising, "rise"), (falling, "fall")):
        slow = figures[f"{edge}{index}"]
        others = [figures[f"{edge}{k}"] for k in range(4) if str(k) != index]
        assert slow > 1.2 * max(others), (edge, slow, others)
        assert figures[edge] == pytest.approx(slow * 1e9, rel=1e-5)


# PNOR8_SL LOW LEVEL AND ACTIVE CURRENT

def plain_low(tmp_path):
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vhigh high 0 {vdd}",
        "X0 high 0 0 0 0 0 0 0 0 z vdd 0 pnor8_sl",
        ".op",
        ".control",
        "run",
        "let low = v(z) / vdd",
        "let draw = -i(Vsupply) * 1e6",
        'echo "low = $&low"',
        'echo "draw = $&draw"',
        ".endc",
    ]
    return plain(tmp_path, lines, "pnor8_sl")


def test_low_level_and_current_match_an_operating_point(tmp_path):
    figures = bench(tmp_path, "pnor8_sl_low.sp", "pnor8_sl")
    point = plain_low(tmp_path)
    assert 0.005 < point["low"] < 0.1
    assert figures["z_low"] == pytest.approx(point["low"], rel=0.01)
    assert 5 < point["draw"] < 100
    assert figures["active_ua"] == pytest.approx(point["draw"], rel=0.01)


PULL_DOWN = {"A0": "MN0 Z A0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1",
             "A7": "MN7 Z A7 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1"}


@pytest.mark.parametrize("pin", ["A0", "A7"])
def test_low_figure_is_the_worst_input(tmp_path, pin):
    line = PULL_DOWN[pin]
    figures = bench(tmp_path, "pnor8_sl_low.sp", "pnor8_sl", [(line, line.replace("w=420.00n", "w=150.00n"))])
    weak = figures[f"z{pin[1]}_end"]
    others = [figures[f"z{k}_end"] for k in range(8) if k != int(pin[1])]
    assert weak > 1.5 * max(others)
    assert figures["z_low"] == pytest.approx(weak / VDD, rel=1e-6)


# THE RUNNER

def test_a_failed_run_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match=r"exited 1 \(.*nosuchcell.*\), see run.log$"):
        simulate(tmp_path, "broken deck\nX0 a b nosuchcell\n.tran 1n 2n\n.end\n", [])


def test_a_failed_measure_is_an_error(tmp_path):
    # t1 never happens, and ngspice would print both = 1 from it
    deck = ("failed measure\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.tran 0.1n 2n\n"
            ".meas tran t1 when v(a)=2 rise=1\n.meas tran t2 when v(a)=0.5 rise=1\n"
            ".meas tran both param='max(t1, t2)'\n.end\n")
    with pytest.raises(SpiceError, match="measure t1 failed"):
        simulate(tmp_path, deck, [])


def test_a_run_that_prints_nothing_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match="no figure"):
        simulate(tmp_path, "quiet deck\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n", [])


def test_an_unknown_process_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match="unknown process"):
        run_deck("deck\n.end\n", [], tmp_path, process="nokit")


def test_a_missing_kit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        run_deck("deck\n.end\n", [], tmp_path)


# THE RATIO STUDY
# study/rmux4_lr_ratio.py runs the delay deck above on resized netlists; its resizing is tested here.

def test_study_resizes_only_the_tree_and_the_sense_inverter():
    study = load_study("rmux4_lr_ratio")
    original = (CELLS / "rmux4_lr.cdl").read_text().splitlines()
    changed = study.resized("\n".join(original), 0.8, 2.0, (0.15, 0.5)).splitlines()
    assert len(changed) == len(original)
    sizes = {line.split()[0]: (line.split()[7], line.split()[8]) for line in changed if line.startswith("M")}
    assert all(sizes[f"MN{k}"] == ("w=800.00n", "l=130.00n") for k in range(6))
    assert sizes["MN6"] == ("w=2000.00n", "l=130.00n")
    assert sizes["MP0"] == ("w=150.00n", "l=500.00n")
    untouched = [line for line in original if line.split(" ", 1)[0] in ("MP1", "MN7", "MP2")]
    assert all(line in changed for line in untouched)


def test_study_refuses_a_device_line_without_the_size():
    study = load_study("rmux4_lr_ratio")
    with pytest.raises(ValueError, match="MN6 has no l="):
        study.set_size("MN6 TREE_N TREE VSS VSS sg13_lv_nmos m=1 w=600.00n ng=1", w=0.6, l=0.13)
