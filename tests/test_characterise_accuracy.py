from pathlib import Path

import pytest

from glueswitch.characterise import (OPTIONS, Corner, Point, find_arcs, read_cell, simulate_points, subckt_ports,
                                     table_windows)
from glueswitch.spice import cdl_as_spice
from studies import load_study

accuracy = load_study("characterise_accuracy")

ROOT = Path(__file__).resolve().parents[1]
SS_COLD = Corner("ss_cold", "ss", 1.08, -40)


# COMPARISON
# The allowance is 5% of the reference or 2 ps, whichever is larger.

def test_allowance_takes_the_larger():
    assert accuracy.allowance(1.0) == pytest.approx(0.05)
    assert accuracy.allowance(0.02) == pytest.approx(0.002)
    assert accuracy.allowance(0.04) == pytest.approx(0.002)
    assert accuracy.allowance(0.041) == pytest.approx(0.00205)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_difference_comes_first_in_either_order(order):
    references = {"a": 1.0, "b": 1.0}
    ours = {"a": 1.01, "b": 1.002}
    ours = {key: ours[key] for key in order}
    rows = accuracy.compare(ours, references)
    assert [row[1] for row in rows] == ["a", "b"]
    assert rows[0][0] == pytest.approx(0.2)
    assert rows[1][0] == pytest.approx(0.04)


def test_share_just_past_a_quarter():
    # 1.25% of a 1 ns reference is a quarter of the allowance; 2 fs more is past it
    assert accuracy.compare({"a": 1.0125}, {"a": 1.0})[0][0] == pytest.approx(accuracy.QUARTER)
    assert accuracy.compare({"a": 1.012502}, {"a": 1.0})[0][0] > accuracy.QUARTER
    # below 40 ps the 2 ps floor rules: 0.5 ps is a quarter, 0.502 ps is past it
    assert accuracy.compare({"a": 0.0105}, {"a": 0.01})[0][0] == pytest.approx(accuracy.QUARTER)
    assert accuracy.compare({"a": 0.010502}, {"a": 0.01})[0][0] > accuracy.QUARTER


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_table_in_either_order(order):
    tables = [("first", accuracy.compare({"a": 1.01}, {"a": 1.0})), ("second", accuracy.compare({"a": 1.02}, {"a": 1.0}))]
    assert accuracy.largest([tables[k] for k in order])[0] == "second"


def test_no_table_fails():
    with pytest.raises(accuracy.StudyError, match="no table was compared"):
        accuracy.largest([])


@pytest.mark.parametrize("ours, references", [({"a": 1.0}, {}), ({}, {"a": 1.0}), ({"a": 1.0}, {"b": 1.0})])
def test_entry_without_its_counterpart_fails(ours, references):
    with pytest.raises(accuracy.StudyError, match="lack a counterpart"):
        accuracy.compare(ours, references)


# TABLES RUN

def test_a_table_for_the_first_window_alone_stops_after_it():
    cell = read_cell(ROOT / "cells" / "rmux4_lr.yaml")
    arc = find_arcs(cell)[0]
    low, high = arc.side_states[0], arc.side_states[1]
    assert table_windows(arc, {("Z", 0): low, ("Z", 1): low}) == [(low, (0, 1))]
    assert table_windows(arc, {("Z", 0): low, ("Z", 1): high}) == [(low, (0,)), (high, (0, 1))]
    assert table_windows(arc, {("Z", 0): high, ("Z", 1): low}) == [(low, (0, 1)), (high, (0,))]


def test_an_enable_table_runs_both_windows():
    cell = read_cell(ROOT / "cells" / "cfgbit.yaml")
    arc = find_arcs(cell)[1]
    assert arc.timing_type == "rising_edge"
    state = arc.side_states[0]
    assert table_windows(arc, {("Q", 0): state, ("Q_N", 0): state}) == [(state, (0, 1))]


# DESIGN REVIEW R24
# rmux4_lr's ss_cold rise at the 2 ns slew and 1 fF, where a lone instance under the first options
# reads far short because the step grows while the tree node creeps up to the sense threshold.

@pytest.fixture(scope="module")
def rmux4_lr(tmp_path_factory):
    text = cdl_as_spice((ROOT / "cells" / "rmux4_lr.cdl").read_text())
    netlist = tmp_path_factory.mktemp("rmux4_lr") / "rmux4_lr.spice"
    netlist.write_text(text)
    cell = read_cell(ROOT / "cells" / "rmux4_lr.yaml")
    return cell, find_arcs(cell)[0], netlist, subckt_ports(text, "rmux4_lr")


def test_ss_cold_slow_rise_agrees_with_a_small_step(rmux4_lr, tmp_path):
    cell, arc, netlist, ports = rmux4_lr
    point = Point(2.0, 0.001, arc.side_states[0])
    ours = simulate_points(cell, arc, SS_COLD, [point], netlist, ports, tmp_path / "table")
    reference = accuracy.reference_results(cell, arc, SS_COLD, [point], netlist, ports, tmp_path / "reference",
                                           (0, 1))
    rows = accuracy.compare(accuracy.entries(ours), accuracy.entries(reference))
    assert len(rows) == 4
    assert reference[0][0][("Z", 0)].delay > 5.0
    assert rows[0][0] <= accuracy.QUARTER, rows[0]

    # the point tells the two apart: under the first options alone the rise reads about a fifth short
    first = simulate_points(cell, arc, SS_COLD, [point], netlist, ports, tmp_path / "first", options=OPTIONS)
    missed = accuracy.compare(accuracy.entries(first), accuracy.entries(reference))
    assert missed[0][1] == (0, "Z", 0, "delay")
    assert missed[0][0] > 1.0, missed[0]
