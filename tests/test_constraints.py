import re
from pathlib import Path

import pytest

import glueswitch.constraints as constraints
from glueswitch.characterise import SLEWS_NS, CharacteriseError, Corner, read_cell, read_figures, \
    run_ngspice, subckt_ports
from glueswitch.constraints import (FAIL, LEAD_NS, PASS, RESOLUTION_NS, SEARCH_NS, SETTLE_NS, Search, Trial,
                                    bisect, closing_time, data_points, enable_points, outcomes, run_search,
                                    search_range, step_count, step_deck, tables)
from glueswitch.spice import cdl_as_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "constraints"
TT = Corner("tt", "tt", 1.2, 25)
RISE, FALL, WIDTH = Search("data", True), Search("data", False), Search("width")


@pytest.fixture(scope="module")
def cfgbit(tmp_path_factory):
    text = cdl_as_spice((ROOT / "cells" / "cfgbit.cdl").read_text())
    netlist = tmp_path_factory.mktemp("cfgbit") / "cfgbit.spice"
    netlist.write_text(text)
    return {"netlist": netlist, "ports": subckt_ports(text, "cfgbit"), "cell": read_cell(ROOT / "cells" / "cfgbit.yaml")}


# BISECTION
# A made-up cell passes at or above a threshold a point; the search must close on each.

def threshold_simulation(thresholds, band=0.0, calls=None):
    def simulate(asked):
        if calls is not None:
            calls.append(len(asked))
        results = []
        for k, offset in asked:
            if offset >= thresholds[k] + band:
                results.append(PASS)
            elif offset < thresholds[k]:
                results.append(FAIL)
            else:
                results.append(None)
        return results
    return simulate


@pytest.mark.parametrize("thresholds", [(0.3, -0.7), (-0.7, 0.3)])
def test_bisection_closes_on_each_threshold(thresholds):
    points = [(0.02, 0.02), (2.0, 2.0)]
    calls = []
    highs, lows = bisect(points, [(-1.0, 1.0)] * 2, threshold_simulation(thresholds, calls=calls), steps=10)
    assert calls == [4] + [2] * 10
    for high, low, threshold in zip(highs, lows, thresholds):
        assert low < threshold <= high
        assert high - low == pytest.approx(2.0 / 2 ** 10)


def test_pass_and_fail_one_step_apart():
    # With the threshold on the last midpoint, that midpoint passes and the one below it fails.
    step = 2.0 / 2 ** 3
    highs, lows = bisect([(0.06, 0.2)], [(-1.0, 1.0)], threshold_simulation([0.25]), steps=3)
    assert (highs, lows) == ([0.25], [0.25 - step])
    highs, lows = bisect([(0.06, 0.2)], [(-1.0, 1.0)], threshold_simulation([0.25 + 1e-9]), steps=3)
    assert (highs, lows) == ([0.25 + step], [0.25])


@pytest.mark.parametrize("threshold, words", [
    (-1.0, "does not fail at its lower end -1 ns"),
    (-1.5, "does not fail at its lower end -1 ns"),
    (1.0 + 1e-9, "does not pass at its upper end 1 ns"),
])
def test_constraint_outside_the_range_fails(threshold, words):
    with pytest.raises(CharacteriseError, match=re.escape(f"the search at data slew 0.06 ns, enable slew 0.2 ns {words}")):
        bisect([(0.06, 0.2)], [(-1.0, 1.0)], threshold_simulation([threshold]))


def test_threshold_at_the_grid_edge_is_found():
    # just inside the lower end of the range
    highs, lows = bisect([(None, 2.0)], [(0.0, 1.0)], threshold_simulation([1e-6]), steps=14)
    assert lows == [0.0] and 0 < highs[0] <= 1.0 / 2 ** 14


def test_undecided_band_closes_from_both_sides():
    calls = []
    highs, lows = bisect([(0.06, 0.2)], [(-1.0, 1.0)], threshold_simulation([0.1], band=0.05, calls=calls),
                         steps=12)
    assert 0.15 <= highs[0] < 0.15 + 2.0 / 2 ** 10
    assert 0.1 - 2.0 / 2 ** 10 < lows[0] < 0.1
    assert calls[:3] == [2, 1, 1] and calls[-1] == 2


def test_undecided_end_fails():
    with pytest.raises(CharacteriseError, match="does not fail at its lower end -1 ns"):
        bisect([(0.06, 0.2)], [(-1.0, 1.0)], lambda asked: [None if offset < 0 else PASS for _, offset in asked])


def test_pass_below_an_undecided_trial_fails():
    def simulate(asked):
        return [FAIL if offset == -1.0 else None if offset == 0.0 else PASS for _, offset in asked]
    with pytest.raises(CharacteriseError, match=r"passes at -0.5 ns, on the wrong side of its undecided trials at 0 to 0 ns"):
        bisect([(0.06, 0.2)], [(-1.0, 1.0)], simulate)


def test_short_result_list_fails():
    with pytest.raises(CharacteriseError, match="a step gave 1 results for 2 trials"):
        bisect([(0.06, 0.2)], [(-1.0, 1.0)], lambda asked: [FAIL])


# STIMULUS

def crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


@pytest.mark.parametrize("slew, width", [(0.2, 0.5), (0.2, 0.1), (2.0, 1.0)])
def test_pulse_width_is_between_its_50_percent_points(slew, width):
    trial = Trial(None, slew, width, 0)
    points = enable_points(WIDTH, trial, 1.2)
    closing = closing_time(WIDTH, trial)
    assert crossing(points, 0.6, True) == pytest.approx(closing - width)
    assert crossing(points, 0.6, False) == pytest.approx(closing)
    assert points[0] == (0, 0) and points[-1][1] == 0
    assert max(v for _, v in points) == pytest.approx(min(1.2, 1.2 * (width + slew / 0.6) / (2 * slew / 0.6)))


@pytest.mark.parametrize("search, offset", [(RISE, 0.3), (RISE, -0.4), (FALL, 0.3)])
def test_data_edge_is_offset_before_the_enable_fall(search, offset):
    trial = Trial(0.6, 0.2, offset, 0 if search.rises else 1)
    closing = closing_time(search, trial)
    assert crossing(enable_points(search, trial, 1.2), 0.6, False) == pytest.approx(closing)
    assert crossing(data_points(search, trial, 1.2), 0.6, search.rises) == pytest.approx(closing - offset)
    # the earlier of the two edges starts at LEAD_NS
    assert min(t for t, _ in data_points(search, trial, 1.2)[1:] + enable_points(search, trial, 1.2)[1:]) == \
        pytest.approx(LEAD_NS)


def test_ranges_cover_both_ramps():
    assert SEARCH_NS == 0.5
    low, high = search_range(RISE, 2.0, 0.02)
    assert -low == high == pytest.approx(0.5 + (2.0 / 0.6 + 0.02 / 0.6) / 2)
    assert search_range(WIDTH, None, 0.6) == (0.0, pytest.approx(0.5 + 2 * 0.6 / 0.6))


# STEP COUNTS
# Each point halves its range until the last interval is at most RESOLUTION_NS wide.

@pytest.mark.parametrize("width, count", [(2 ** 10, 10), (2 ** 10 + 1e-6, 11), (2 ** 10 - 1e-6, 10), (1.0, 1),
                                          (0.5, 1)])
def test_step_count_closes_to_the_resolution(width, count):
    assert RESOLUTION_NS == 0.002
    assert step_count(0.0, width * RESOLUTION_NS) == count
    assert width * RESOLUTION_NS / 2 ** count <= RESOLUTION_NS


def test_points_stop_at_their_own_counts():
    # the narrow range needs 3 halvings and the wide one 5, so the steps ask 2 trials, then 1
    calls = []
    ranges = [(0.0, 8 * RESOLUTION_NS), (0.0, 32 * RESOLUTION_NS)]
    thresholds = [3.3 * RESOLUTION_NS, 20.1 * RESOLUTION_NS]
    highs, lows = bisect([(0.02, 0.02), (2.0, 2.0)], ranges, threshold_simulation(thresholds, calls=calls))
    assert calls == [4, 2, 2, 2, 1, 1]
    for high, low, threshold in zip(highs, lows, thresholds):
        assert low < threshold <= high
        assert high - low <= RESOLUTION_NS


def test_tables_give_setup_and_hold_of_one_search():
    highs = [0.1 * k for k in range(25)]
    lows = [value - 0.001 for value in highs]
    found = tables(FALL, highs, lows)
    assert found["setup_falling"]["fall_constraint"][1][0] == pytest.approx(0.5)
    assert found["hold_falling"]["fall_constraint"][1][0] == pytest.approx(-0.499)
    assert tables(WIDTH, [0.1] * 5, [0.0] * 5) == {"min_pulse_width": {"rise_constraint": [[0.1] * 5]}}


# MEASUREMENT

def test_deck_asks_every_reading(cfgbit):
    trials = [Trial(None, 0.2, 0.3, 0), Trial(None, 0.2, 0.3, 1)]
    deck, expected = step_deck(cfgbit["cell"], WIDTH, TT, cfgbit["ports"], trials, "test")
    assert expected == [name.format(t) for t in (0, 1) for name in READINGS]
    assert deck.count("\ntran ") == 1           # both values share one run


# Q of a trial that holds 1, read at its rails: the storage nodes and the swing of Q decide.
HOLDS_ONE = {"o0_q": 1.2, "least0_q": 1.19, "most0_q": 1.2, "o0_q_n": 0.0, "least0_q_n": 0.0, "most0_q_n": 0.01,
             "o0_iq": 1.2, "o0_iqn": 0.0}


@pytest.mark.parametrize("changes, result", [
    ({}, (1, True)),
    ({"least0_q": 1.2 * 0.9}, (1, True)),
    ({"least0_q": 1.2 * 0.9 - 1e-6}, (1, False)),              # Q dipped past its band and came back
    ({"most0_q_n": 1.2 * 0.1 + 1e-6}, (1, False)),
    ({"o0_iqn": 1.2 * 0.1 + 1e-6}, (None, True)),              # the node behind Q_N still resolving
    ({"o0_q": 0.0, "o0_q_n": 1.2, "o0_iq": 0.0, "o0_iqn": 1.2}, (0, True)),
])
def test_outcome_reads_ends_nodes_and_swing(cfgbit, changes, result):
    trial = Trial(0.06, 0.2, 0.1, 1)
    assert outcomes({**HOLDS_ONE, **changes}, cfgbit["cell"], TT, [trial]) == [result]


READINGS = ["o{}_q", "least{}_q", "most{}_q", "o{}_q_n", "least{}_q_n", "most{}_q_n", "o{}_iq", "o{}_iqn"]


@pytest.mark.parametrize("name, value, words", [
    ("most1_q_n", None, "ngspice printed no most1_q_n"),
    ("o1_iq", "failed", "ngspice printed o1_iq = 'failed', which is no number"),
])
def test_missing_or_garbled_reading_fails(cfgbit, tmp_path, monkeypatch, name, value, words):
    # the two ends of one point: two trials
    figures = {reading.format(t): "1.2" for t in (0, 1) for reading in READINGS}
    figures[name] = value
    text = "".join(f"{key} = {figure}\n" for key, figure in figures.items() if figure is not None)
    monkeypatch.setattr(constraints, "table_points", lambda search: [(0.06, 0.2)])
    monkeypatch.setattr(constraints, "run_ngspice", lambda *arguments: text)
    with pytest.raises(CharacteriseError, match=re.escape(f"cfgbit D rise against WE fall at tt: cfgbit D rise "
                                                          f"against WE fall at tt, the two ends: {words}")):
        run_search(cfgbit["cell"], RISE, TT, cfgbit["netlist"], cfgbit["ports"], tmp_path)


# SETUP AND HOLD AGAINST A DECK OF OUR OWN
# The plain deck runs four instances in one transient with the step held under 2 ps, SHIFT to
# either side of the setup and of the hold found, so each boundary must lie within SHIFT of ours.
# The second point is the grid's corner.

SHIFT_NS = 0.003


@pytest.mark.parametrize("data_slew, enable_slew", [(0.06, 0.2), (SLEWS_NS[-1], SLEWS_NS[-1])])
def test_setup_and_hold_match_a_plain_deck(cfgbit, tmp_path, monkeypatch, data_slew, enable_slew):
    monkeypatch.setattr(constraints, "table_points", lambda search: [(data_slew, enable_slew)])
    highs, lows = run_search(cfgbit["cell"], RISE, TT, cfgbit["netlist"], cfgbit["ports"], tmp_path / "search")
    setup, hold = highs[0], -lows[0]
    assert 0.05 < setup < 2.0 and -setup < hold < 0

    deck = (CASES / "cfgbit_d_rise.sp").read_text()
    line = ".param vdd=1.2 tclose=8n ramp_we=0.1n ramp_d=0.1n setup=0.1n hold=-0.1n shift=3p settle=2n"
    assert deck.count(line) == 1
    deck = deck.replace(line, f".param vdd=1.2 tclose=8n ramp_we={enable_slew / 0.6:.6g}n "
                              f"ramp_d={data_slew / 0.6:.6g}n setup={setup:.6g}n hold={hold:.6g}n "
                              f"shift={SHIFT_NS * 1000:g}p settle={SETTLE_NS:g}n")
    names = [f"{kind}{k}" for kind in ("q", "qn") for k in range(1, 5)]
    names += [f"{kind}{k}" for kind in ("most_q", "least_qn") for k in (3, 4)]
    figures = read_figures(run_ngspice(deck, tmp_path / "plain", TT, cfgbit["netlist"], "cfgbit_d_rise.sp"),
                           names, "cfgbit_d_rise.sp")
    high, low = 1.2 * 0.9, 1.2 * 0.1
    assert figures["q1"] >= high and figures["qn1"] <= low
    assert not (figures["q2"] >= high and figures["qn2"] <= low)
    assert figures["most_q3"] <= low and figures["least_qn3"] >= high
    assert figures["q3"] <= low and figures["qn3"] >= high
    assert not (figures["most_q4"] <= low and figures["least_qn4"] >= high)
