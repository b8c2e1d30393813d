import re
from pathlib import Path

import pytest
import yaml

import glueswitch.characterise as characterise
from glueswitch.characterise import (GRID_RATIO, LOADS_PF, OPTIONS, SLEWS_NS, CharacteriseError, Corner,
                                     Point, check_grid, find_arcs, output_edges, read_cell,
                                     read_figures, run_ngspice, simulate_points, slowest_states,
                                     subckt_ports, table_deck, when_text)
from glueswitch.logic import cube_text
from glueswitch.spice import cdl_as_spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "characterise"
TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2


@pytest.fixture(scope="module")
def pnor8_sl(tmp_path_factory):
    """The schematic of pnor8_sl as ngspice reads it, its port order, description and A0 arc."""
    text = cdl_as_spice((CELLS / "pnor8_sl.cdl").read_text())
    netlist = tmp_path_factory.mktemp("pnor8_sl") / "pnor8_sl.spice"
    netlist.write_text(text)
    cell = read_cell(CELLS / "pnor8_sl.yaml")
    arc = find_arcs(cell)[0]
    assert arc.related == "A0"
    return {"netlist": netlist, "ports": subckt_ports(text, "pnor8_sl"), "cell": cell, "arc": arc,
            "what": f"{arc.label(cell.name)} at {TT.name}"}


# GRID LIMITS

def test_the_module_grids_pass():
    check_grid(SLEWS_NS, "slew")
    check_grid(LOADS_PF, "load")
    check_grid((1, 3.99), "slew")
    assert GRID_RATIO == 4


BAD_GRIDS = [
    ((1, 4), "slew"),
    ((1, 4.01), "load"),
    ((0.02, 0.06, 0.25), "slew"),
    ((2, 1), "load"),
    ((1, 1), "slew"),
    ((0, 1), "load"),
    ((1,), "slew"),
    ((), "load"),
]


@pytest.mark.parametrize("values, what", BAD_GRIDS)
def test_bad_grid_fails_with_its_name(values, what):
    with pytest.raises(CharacteriseError, match=rf"^{what} grid"):
        check_grid(values, what)


# SIDE STATES

LOW = (("I1", 0), ("S1", 0))
HIGH = (("I1", 1), ("S1", 0))


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_slowest_state_wins_in_either_order(order):
    first, second = order
    key = ("Z", 0)
    assert slowest_states({first: {key: 0.30}, second: {key: 0.20}}) == {key: first}
    assert slowest_states({first: {key: 0.20}, second: {key: 0.30}}) == {key: second}


def test_each_key_keeps_its_own_slowest_state():
    rise, fall = ("Z", 0), ("Z", 1)
    delays = {LOW: {rise: 0.31, fall: 0.12}, HIGH: {rise: 0.25, fall: 0.19}}
    assert slowest_states(delays) == {rise: LOW, fall: HIGH}
    delays = {LOW: {rise: 0.25, fall: 0.19}, HIGH: {rise: 0.31, fall: 0.12}}
    assert slowest_states(delays) == {rise: HIGH, fall: LOW}


# FAILED OUTPUTS

def test_missing_figure_fails(pnor8_sl):
    text = "d0_0_z              =  1.591894e-10 targ=  1.489e-09 trig=  1.330e-09\n"
    assert read_figures(text, ["d0_0_z"], pnor8_sl["what"]) == {"d0_0_z": pytest.approx(1.591894e-10)}
    with pytest.raises(CharacteriseError, match=r"^pnor8_sl A0 to Z at tt: ngspice printed no s0_0_z$"):
        read_figures(text, ["d0_0_z", "s0_0_z"], pnor8_sl["what"])


@pytest.mark.parametrize("value", ["1.2.3e-9", "failed"])
def test_garbled_figure_fails(pnor8_sl, value):
    text = f"a0_0_z = 1.2\nd0_0_z = {value}\n"
    with pytest.raises(CharacteriseError, match=rf"^pnor8_sl A0 to Z at tt: ngspice printed d0_0_z = "
                                                rf"'{re.escape(value)}', which is no number"):
        read_figures(text, ["a0_0_z", "d0_0_z"], pnor8_sl["what"])


def test_ngspice_exit_fails(pnor8_sl, tmp_path):
    deck = (CASES / "missing_include.sp").read_text()
    with pytest.raises(CharacteriseError, match=r"^pnor8_sl A0 to Z at tt: ngspice exited 1, see "):
        run_ngspice(deck, tmp_path, TT, pnor8_sl["netlist"], pnor8_sl["what"])
    assert "Could not find include file no_such_file.sp" in (tmp_path / "run.log").read_text()


# In a 1 ns half period Z crosses its middle but is not yet near its rail; in 0.05 ns it crosses
# nothing, so its measures are missing.
@pytest.mark.parametrize("window, reading", [(1, "Z is at .*"), (0.05, "ngspice printed no .*")])
def test_output_that_does_not_settle_fails_after_its_windows(pnor8_sl, tmp_path, monkeypatch, window, reading):
    monkeypatch.setattr(characterise, "WINDOWS_NS", (window,))
    point = Point(0.2, 0.01, pnor8_sl["arc"].side_states[0])
    with pytest.raises(CharacteriseError, match=rf"^pnor8_sl A0 to Z at tt: {reading} "
                                                rf"\(half periods tried: {window:g} ns\)$"):
        simulate_points(pnor8_sl["cell"], pnor8_sl["arc"], TT, [point], pnor8_sl["netlist"],
                        pnor8_sl["ports"], tmp_path)


def test_longer_window_follows_one_the_output_never_crosses(pnor8_sl, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "WINDOWS_NS", (0.05, 40))
    point = Point(0.2, 0.01, pnor8_sl["arc"].side_states[0])
    results = simulate_points(pnor8_sl["cell"], pnor8_sl["arc"], TT, [point], pnor8_sl["netlist"],
                              pnor8_sl["ports"], tmp_path)
    assert set(results[0][0]) == {("Z", 0), ("Z", 1)}


# ARCS

def test_rmux4_lr_arcs():
    cell = read_cell(CELLS / "rmux4_lr.yaml")
    arcs = find_arcs(cell)
    assert cell.followers == {"S0_N": "S0", "S1_N": "S1"}
    assert [arc.related for arc in arcs] == ["I0", "I1", "I2", "I3"] + ["S0"] * 4 + ["S1"] * 4

    for arc in arcs[:4]:
        assert arc.outputs == (("Z", "positive_unate"),)
        assert arc.when == ()
        assert len(arc.side_states) == 8
    assert {cube_text(arc.when) for arc in arcs if arc.related == "S0"} == {
        "!I0&I1&!S1", "I0&!I1&!S1", "!I2&I3&S1", "I2&!I3&S1"}
    for select in ("S0", "S1"):
        group = [arc for arc in arcs if arc.related == select]
        assert sorted(arc.outputs[0][1] for arc in group) == ["negative_unate"] * 2 + ["positive_unate"] * 2
        assert all(arc.when and len(arc.side_states) == 4 for arc in group)

    # every side state meets its when and shows the arc's sense
    function = cell.outputs["Z"]
    for arc in arcs:
        for state in arc.side_states:
            values = dict(state)
            assert set(values) == set(cell.free_inputs) - {arc.related}
            assert set(arc.when) <= set(state)
            low, high = function({**values, arc.related: 0}), function({**values, arc.related: 1})
            assert (low, high) == ((False, True) if arc.outputs[0][1] == "positive_unate" else (True, False))


def point_sources(deck):
    """Each point's sources as {pin: (times, levels)}, from the alter lines ahead of its transient."""
    points, current = [], {}
    for line in deck.splitlines():
        match = re.fullmatch(r"alter @v_(\w+)\[pwl\] = \[ (.*) \]", line)
        if match:
            tokens = match.group(2).split()
            current[match.group(1)] = (tokens[0::2], [float(level) for level in tokens[1::2]])
        elif line.startswith("tran "):
            points.append(current)
            current = {}
    return points


def test_rmux4_lr_followers_are_driven_as_complements():
    cell = read_cell(CELLS / "rmux4_lr.yaml")
    ports = subckt_ports((CELLS / "rmux4_lr.cdl").read_text(), "rmux4_lr")
    for arc in find_arcs(cell):
        points = [Point(0.2, 0.01, state) for state in arc.side_states]
        deck, _ = table_deck(cell, arc, TT, points, ports, 40)
        sources = point_sources(deck)
        assert len(sources) == len(points)
        for k, point in enumerate(sources):
            assert set(point) == {pin.lower() for pin in cell.inputs}
            for follower, leader in cell.followers.items():
                times, levels = point[follower.lower()]
                leader_times, leader_levels = point[leader.lower()]
                assert times == leader_times, (arc.label(cell.name), k, follower)
                assert levels == pytest.approx([VDD - level for level in leader_levels]), \
                    (arc.label(cell.name), k, follower)


def test_pnor8_sl_arcs():
    cell = read_cell(CELLS / "pnor8_sl.yaml")
    arcs = find_arcs(cell)
    assert [arc.related for arc in arcs] == [f"A{i}" for i in range(8)] + ["SL"]
    for arc in arcs:
        assert (arc.outputs, arc.when, arc.timing_type) == ((("Z", "negative_unate"),), (), "combinational")
        assert arc.side_states == (tuple((pin, 0) for pin in cell.inputs if pin != arc.related),)


def test_cfgbit_arcs():
    cell = read_cell(CELLS / "cfgbit.yaml")
    data, enable = find_arcs(cell)
    assert (data.related, data.outputs, data.side_states, data.timing_type) == (
        "D", (("Q", "positive_unate"), ("Q_N", "negative_unate")), ((("WE", 1),),), "combinational")
    assert (enable.related, [pin for pin, _ in enable.outputs], enable.timing_type) == (
        "WE", ["Q", "Q_N"], "rising_edge")


@pytest.mark.parametrize("case, words", [
    ("never_legal", "never_legal: no input state meets the legal condition"),
    ("standby_illegal", "standby_illegal: leakage state {'A': 1, 'B': 1} breaks the legal condition"),
    ("follower_named_wrong", "follower_named_wrong: leakage state {'S': 1, 'S_N': 1, 'A': 0, 'B': 0} names "
                             "S_N at 1, but S_N is the complement of S"),
])
def test_bad_legal_condition_fails(case, words):
    with pytest.raises(CharacteriseError, match=f"^{re.escape(words)}$"):
        read_cell(CASES / f"{case}.yaml")


# DELAY AGAINST A DECK OF OUR OWN
# The deck holds one instance at 0.2 ns and 10 fF, with its input rising at 1 ns and falling at 11 ns.

def test_delay_matches_a_single_instance_deck(pnor8_sl, tmp_path):
    cell, arc = pnor8_sl["cell"], pnor8_sl["arc"]
    assert 0.2 in SLEWS_NS and 0.01 in LOADS_PF
    results = simulate_points(cell, arc, TT, [Point(0.2, 0.01, arc.side_states[0])], pnor8_sl["netlist"],
                              pnor8_sl["ports"], tmp_path / "module")
    rises = output_edges(cell, arc, "Z", "negative_unate")
    ours = {"rise": results[0][0][("Z", rises.index(True))].delay,
            "fall": results[0][0][("Z", rises.index(False))].delay}

    deck = (CASES / "pnor8_sl_a0.sp").read_text()
    assert OPTIONS in deck.splitlines()
    text = run_ngspice(deck, tmp_path / "own", TT, pnor8_sl["netlist"], "pnor8_sl_a0.sp")
    figures = read_figures(text, ["rise_delay", "fall_delay"], "pnor8_sl_a0.sp")
    theirs = {edge: figures[f"{edge}_delay"] * 1e9 for edge in ("rise", "fall")}

    for edge, swapped in (("rise", "fall"), ("fall", "rise")):
        assert ours[edge] == pytest.approx(theirs[edge], rel=0.01), edge
        assert ours[edge] != pytest.approx(theirs[swapped], rel=0.01), edge


# ENERGY AGAINST A HAND CALCULATION
# idealbuf switches Z and a 10 fF internal node between the rails with ideal switches, and draws
# 1 uA through RS always and 2 uA more through RN while A is high.

INTERNAL_PJ = 0.01 * VDD ** 2               # the internal capacitor's C V^2, 14.4 fJ
ENERGY_TOLERANCE_PJ = 0.02 * INTERNAL_PJ
LEAST_STATIC_A = VDD / 1.2e6


@pytest.mark.parametrize("window", [20, 80])
def test_internal_energy_is_the_internal_capacitor(tmp_path, monkeypatch, window):
    monkeypatch.setattr(characterise, "WINDOWS_NS", (window,))
    netlist = CASES / "idealbuf.spice"
    cell = read_cell(CASES / "idealbuf.yaml")
    (arc,) = find_arcs(cell)
    assert arc.outputs == (("Z", "positive_unate"),)
    loads = (0.01, 0.1)
    points = [Point(0.2, load, arc.side_states[0]) for load in loads]
    results = simulate_points(cell, arc, TT, points, netlist, subckt_ports(netlist.read_text(), "idealbuf"),
                              tmp_path)

    for load, (edges, _) in zip(loads, results):
        rise, fall = edges[("Z", 0)].energy, edges[("Z", 1)].energy
        assert rise == pytest.approx(INTERNAL_PJ, abs=ENERGY_TOLERANCE_PJ), load
        assert fall == pytest.approx(0, abs=ENERGY_TOLERANCE_PJ), load

        # a figure that kept the load's or the static share would be caught
        load_pj = load * VDD ** 2
        static_pj = LEAST_STATIC_A * VDD * window * 1e-9 * 1e12
        assert rise + load_pj != pytest.approx(INTERNAL_PJ, abs=ENERGY_TOLERANCE_PJ)
        assert rise + static_pj != pytest.approx(INTERNAL_PJ, abs=ENERGY_TOLERANCE_PJ)


# LEAKAGE STATES

def test_cfgbit_states_keep_the_stored_value():
    cell = read_cell(CELLS / "cfgbit.yaml")
    assert [(state["inputs"], state["stored"]) for state in cell.leakage_states] == [
        ({"D": 0, "WE": 0}, 0), ({"D": 0, "WE": 0}, 1), ({"D": 1, "WE": 0}, 0), ({"D": 1, "WE": 0}, 1)]
    assert [when_text(cell, state) for state in cell.leakage_states] == [
        "!D&!WE&!Q", "!D&!WE&Q", "D&!WE&!Q", "D&!WE&Q"]


def test_rmux4_lr_states_are_completed():
    cell = read_cell(CELLS / "rmux4_lr.yaml")
    written = yaml.safe_load((CELLS / "rmux4_lr.yaml").read_text())["standby"]
    assert len(cell.leakage_states) == len(written) == 16
    for state, entry in zip(cell.leakage_states, written):
        values = state["inputs"]
        assert state["stored"] is None
        assert set(values) == set(cell.inputs)
        for pin in cell.free_inputs:
            assert values[pin] == entry.get(pin, 0), (entry, pin)
        assert (values["S0_N"], values["S1_N"]) == (1 - values["S0"], 1 - values["S1"])
    assert cell.leakage_states[12]["inputs"] == {
        "I0": 0, "I1": 0, "I2": 0, "I3": 0, "S0": 1, "S0_N": 0, "S1": 1, "S1_N": 0}


def test_pnor8_sl_states():
    cell = read_cell(CELLS / "pnor8_sl.yaml")
    inputs = [state["inputs"] for state in cell.leakage_states]
    low = {f"A{i}": 0 for i in range(8)}
    assert inputs == [{**low, "SL": 1}, {**{pin: 1 for pin in low}, "SL": 1}, {**low, "A0": 1, "SL": 0}]
    assert all(state["stored"] is None for state in cell.leakage_states)


def test_latch_state_without_its_stored_value_fails():
    with pytest.raises(CharacteriseError, match=re.escape(
            "no_stored_value: leakage state {'WE': 0, 'D': 1} gives no stored value")):
        read_cell(CASES / "no_stored_value.yaml")
