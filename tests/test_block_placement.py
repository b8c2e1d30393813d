import shutil
import subprocess

import pytest

from studies import ROOT, load_study

check = load_study("check_placement", folder="block")

CELLS = ["cfgbit", "rmux4_lr"]
SITE = 480
WIDTH = 10 * SITE
VSS = check.Stripe("VSS", 32660, 34860)
VDD = check.Stripe("VDD", 70460, 72660)


def full_set(cell, start=11):
    """Fourteen fixed instances as block/fixed_cells.tcl places them."""
    placed = []
    for orient in check.ORIENTS:
        for k in range(check.OFFSETS):
            site = start + 15 * k
            x0 = 20160 + site * SITE
            placed.append(check.Placed(f"{cell}_{orient}_{k}", cell, site, orient, True,
                                       x0, x0 + WIDTH, 0))
    return placed


def both_cells():
    return full_set("cfgbit") + full_set("rmux4_lr")


def test_full_set_passes():
    assert check.judge(CELLS, both_cells(), [VSS, VDD]) == []


def test_order_of_instances_and_stripes_does_not_matter():
    assert check.judge(CELLS, both_cells()[::-1], [VDD, VSS]) == []
    assert check.judge(CELLS[::-1], both_cells(), [VSS, VDD]) == []


@pytest.mark.parametrize("orient", check.ORIENTS)
def test_missing_offset_fails(orient):
    placed = [p for p in both_cells()
              if not (p.master == "cfgbit" and p.orient == orient and p.site % 7 == 3)]
    problems = check.judge(CELLS, placed, [VSS, VDD])
    assert problems == [f"cfgbit: no fixed instance in {orient} at site index modulo 7 of 3"]


def test_offset_repeated_instead_of_missing_fails():
    placed = [p if p.name != "rmux4_lr_MY_2" else
              check.Placed(p.name, p.master, p.site + 7, p.orient, True, p.x0 + 7 * SITE,
                           p.x1 + 7 * SITE, 0)
              for p in both_cells()]
    assert check.judge(CELLS, placed, [VSS, VDD]) == []
    placed = [p if p.name != "rmux4_lr_MY_2" else
              check.Placed(p.name, p.master, p.site + 1, p.orient, True, p.x0 + SITE,
                           p.x1 + SITE, 0)
              for p in both_cells()]
    problems = check.judge(CELLS, placed, [VSS, VDD])
    assert any("rmux4_lr: no fixed instance in MY" in problem for problem in problems)


def test_instance_placed_by_the_flow_does_not_count():
    placed = [p if p.name != "cfgbit_R0_0" else
              check.Placed(p.name, p.master, p.site, p.orient, False, p.x0, p.x1, 0)
              for p in both_cells()]
    problems = check.judge(CELLS, placed, [VSS, VDD])
    assert problems == ["cfgbit: no fixed instance in R0 at site index modulo 7 of " + str(11 % 7)]


@pytest.mark.parametrize("shift", [-1, 1])
def test_stripe_past_either_edge_by_one_unit_fails(shift):
    # Only the two instances at site 26, one in each orientation, meet the VSS stripe, so moving the
    # stripe by one database unit past their edge leaves the cell without one wholly under it.
    cell = full_set("cfgbit")
    under = [p for p in cell if check.covers(p, VSS)]
    edge = under[0].x0 if shift < 0 else under[0].x1
    width = VSS.x1 - VSS.x0
    moved = (check.Stripe("VSS", edge + shift, edge + shift + width) if shift < 0
             else check.Stripe("VSS", edge + shift - width, edge + shift))
    exact = (check.Stripe("VSS", edge, edge + width) if shift < 0
             else check.Stripe("VSS", edge - width, edge))
    assert check.judge(["cfgbit"], cell, [exact, VDD]) == []
    assert check.judge(["cfgbit"], cell, [moved, VDD]) == [
        "cfgbit: no instance wholly under a VSS stripe of TopMetal1"]


def test_no_stripe_fails():
    assert check.judge(CELLS, both_cells(), []) == ["no TopMetal1 stripe in the grid"]


def test_cell_without_instances_fails():
    assert check.judge(CELLS + ["pnor8_sl"], both_cells(), [VSS, VDD]) == ["pnor8_sl: no instance"]


def test_report_names_offsets_and_stripes():
    lines = check.report(["cfgbit"], full_set("cfgbit"), [VSS, VDD], 1000)
    assert lines[0] == "cfgbit: 14 instances, 14 fixed"
    assert sum("under the VSS stripe" in line for line in lines) == 2
    assert sum("under the VDD stripe" in line for line in lines) == 2


# THE DATABASE READER
OPENROAD = shutil.which("openroad") or "openroad"


def run_check(tmp_path, *args):
    return subprocess.run([OPENROAD, "-python", "-exit", str(ROOT / "block" / "check_placement.py"),
                           *args], cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_missing_database_fails(tmp_path):
    result = run_check(tmp_path, str(tmp_path / "none.odb"), "report.txt", "cfgbit")
    assert result.returncode != 0
    assert "no database" in result.stderr + result.stdout


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not a database\n" * 10)
    result = run_check(tmp_path, str(garbled), "report.txt", "cfgbit")
    assert result.returncode != 0
    assert not (tmp_path / "report.txt").exists()


def test_usage_without_cells_fails():
    with pytest.raises(SystemExit):
        check.main(["check_placement.py", "block.odb", "report.txt"])
