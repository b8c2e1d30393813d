import math
import subprocess
import sys
from pathlib import Path

import pytest

from glueswitch.spice import SpiceError
from studies import load_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rmux4_tg_sizing"

study = load_study("rmux4_tg_sizing")
StudyError = study.StudyError
Sizes = study.Sizes
CELL = (CASES / "rmux4_tg.cdl").read_text()
CASE_SIZES = Sizes(0.36, 0.36, 0.36, 0.50, 0.74, 1.12)


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.split(" ", 1)[0] in study.ROLES}


# SIZE SUBSTITUTION

def test_the_case_schematic_reads_as_its_sizes():
    assert study.drawn_sizes(CELL) == CASE_SIZES


def test_every_device_takes_the_width_of_its_role():
    sizes = Sizes(0.30, 0.42, 0.50, 0.74, 0.96, 1.24)
    text = study.resized(CELL, sizes)
    assert study.drawn_sizes(text) == sizes
    lines = device_lines(text)
    assert " w=300.00n " in lines["MN5"] and " w=420.00n " in lines["MP0"]
    assert " w=500.00n " in lines["MN6"] and " w=740.00n " in lines["MP6"]
    assert " w=960.00n " in lines["MN7"] and " w=1240.00n " in lines["MP7"]
    assert all(" l=130.00n " in line for line in lines.values())


def test_lines_other_than_devices_are_kept():
    def others(text):
        return [line for line in text.splitlines() if line.split(" ", 1)[0] not in study.ROLES]
    assert others(study.resized(CELL, Sizes(0.30, 0.30, 0.30, 0.30, 0.50, 0.74))) == others(CELL)


@pytest.mark.parametrize("old, new", [
    ("MN4 TREE S1_N LOW VSS sg13_lv_nmos m=1 w=360.00n", "MN4 TREE S1_N LOW VSS sg13_lv_nmos m=1"),
    ("MP6 TREE_N TREE VDD VDD sg13_lv_pmos m=1 w=500.00n", "MP6 TREE_N TREE VDD VDD sg13_lv_pmos m=1 w=500.00n w=400.00n"),
])
def test_a_device_without_one_width_fails(old, new):
    text = replaced(CELL, old, new)
    name = new.split()[0]
    with pytest.raises(StudyError, match=f"{name} has no w=, or more than one"):
        study.resized(text, CASE_SIZES)
    with pytest.raises(StudyError, match=f"{name} has no w=, or more than one"):
        study.drawn_sizes(text)


def test_a_missing_device_fails():
    text = replaced(CELL, "MP3 HIGH S0_N I3 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1\n", "")
    with pytest.raises(StudyError, match="no MP3"):
        study.resized(text, CASE_SIZES)


def test_a_device_named_twice_fails():
    line = "MN7 Z TREE_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
    with pytest.raises(StudyError, match="MN7 appears twice"):
        study.resized(replaced(CELL, line, line + line), CASE_SIZES)


def test_devices_of_one_role_in_different_widths_fail():
    text = replaced(CELL, "MN2 HIGH S0_N I2 VSS sg13_lv_nmos m=1 w=360.00n", "MN2 HIGH S0_N I2 VSS sg13_lv_nmos m=1 w=300.00n")
    with pytest.raises(StudyError, match="tree_n devices differ in width"):
        study.drawn_sizes(text)


def test_a_width_in_micrometres_is_read():
    assert "w=1.12u" in device_lines(CELL)["MP7"]
    assert study.drawn_sizes(CELL).output_p == pytest.approx(1.12)


def test_a_width_in_another_unit_fails():
    text = replaced(CELL, "w=1.12u", "w=1.12e-6")
    with pytest.raises(StudyError, match="MP7 size 1.12e-6 is not in u or n"):
        study.drawn_sizes(text)


# WIDTHS

def test_the_least_width_and_the_widest_single_fingers_pass():
    study.check_widths(Sizes(0.30, 0.30, 0.30, 0.30, 0.96, 1.24))


@pytest.mark.parametrize("sizes, message", [
    (Sizes(0.29, 0.30, 0.30, 0.30, 0.74, 1.12), "tree_n 0.29 um is under the least width"),
    (Sizes(0.30, 0.30, 0.30, 0.30, 0.97, 1.12), "output_n 0.97 um is wider than one nmos finger"),
    (Sizes(0.30, 0.30, 0.30, 0.30, 0.74, 1.25), "output_p 1.25 um is wider than one pmos finger"),
    (Sizes(0.30, 1.25, 0.30, 0.30, 0.74, 1.12), "tree_p 1.25 um is wider than one pmos finger"),
])
def test_a_width_outside_the_band_fails(sizes, message):
    with pytest.raises(StudyError, match=message):
        study.check_widths(sizes)


def test_the_drawn_sizes_come_first_and_only_once():
    sets = study.size_sets(CASE_SIZES)
    assert sets[0] == CASE_SIZES
    assert sets.count(CASE_SIZES) == 1
    assert len(sets) <= 16


def test_drawn_sizes_off_the_list_are_added_first():
    drawn = Sizes(0.42, 0.42, 0.36, 0.50, 0.74, 1.12)
    sets = study.size_sets(drawn)
    assert sets == [drawn] + study.SIZE_SETS


# WORST OF FOUR

def complete_figures():
    figures = {f"{prefix}_{pin}_{edge}": 0.2 for prefix, pins in (("tg", "i"), ("kit", "a"))
               for pin in (f"{pins}{k}" for k in range(4)) for edge in ("rise", "fall")}
    figures.update(charge_tg_rise=-3.6e-15, charge_tg_fall=3.0e-15, tail_tg_rise=-1e-18, tail_tg_fall=1e-18,
                   charge_kit_rise=-1.8e-15, charge_kit_fall=1.2e-15, tail_kit_rise=-1e-18, tail_kit_fall=1e-18)
    return figures


def test_the_worst_input_of_each_edge_in_either_order():
    figures = complete_figures()
    figures.update(tg_i0_rise=0.31, tg_i3_rise=0.30, tg_i0_fall=0.25, tg_i3_fall=0.26)
    assert study.worst_delays(figures, "tg", study.OUR_INPUTS, "deck") == {"rise": ("I0", 0.31),
                                                                           "fall": ("I3", 0.26)}
    figures.update(tg_i0_rise=0.30, tg_i3_rise=0.31, tg_i0_fall=0.26, tg_i3_fall=0.25)
    assert study.worst_delays(figures, "tg", study.OUR_INPUTS, "deck") == {"rise": ("I3", 0.31),
                                                                           "fall": ("I0", 0.26)}


def test_the_kit_inputs_are_read_by_their_own_names():
    figures = complete_figures()
    figures["kit_a2_fall"] = 0.4
    assert study.worst_delays(figures, "kit", study.KIT_INPUTS, "deck")["fall"] == ("A2", 0.4)


@pytest.mark.parametrize("value", [3.001, 0.0, -0.1, math.nan])
def test_a_delay_past_the_edge_spacing_or_garbled_fails(value):
    figures = complete_figures()
    figures["tg_i1_fall"] = value
    with pytest.raises(StudyError, match="tg_i1_fall"):
        study.worst_delays(figures, "tg", study.OUR_INPUTS, "deck")


def test_a_missing_delay_fails():
    figures = complete_figures()
    del figures["kit_a3_rise"]
    with pytest.raises(StudyError, match="deck: ngspice printed no kit_a3_rise"):
        study.worst_delays(figures, "kit", study.KIT_INPUTS, "deck")


# INPUT CAPACITANCE
# By hand: 3.6 fC delivered on the rise at 1.2 V is 3.0 fF, and 3.0 fC taken back on the fall is
# 2.5 fF. The two edges differ, so that a swap of them shows.

def test_the_capacitance_by_hand():
    capacitance = study.input_capacitance(complete_figures(), "tg", 1.2, "deck")
    assert capacitance["rise"] == pytest.approx(3.0, rel=1e-9)
    assert capacitance["fall"] == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("name, value", [("charge_tg_rise", 3.6e-15), ("charge_tg_fall", -3.0e-15),
                                         ("charge_tg_rise", 0.0)])
def test_a_charge_of_the_wrong_sign_fails(name, value):
    figures = complete_figures()
    figures[name] = value
    with pytest.raises(StudyError, match=f"{name} is .* of the wrong sign"):
        study.input_capacitance(figures, "tg", 1.2, "deck")


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_a_window_whose_last_nanosecond_holds_charge_fails(share, fails):
    figures = complete_figures()
    figures["tail_tg_fall"] = share * 3.0e-15
    if fails:
        with pytest.raises(StudyError, match="the fall window .* the edge had not ended"):
            study.input_capacitance(figures, "tg", 1.2, "deck")
    else:
        study.input_capacitance(figures, "tg", 1.2, "deck")


@pytest.mark.parametrize("name", ["charge_kit_fall", "tail_kit_rise"])
def test_a_missing_charge_fails(name):
    figures = complete_figures()
    del figures[name]
    with pytest.raises(StudyError, match=f"ngspice printed no {name}"):
        study.input_capacitance(figures, "kit", 1.2, "deck")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_garbled_charge_fails(value):
    figures = complete_figures()
    figures["charge_tg_rise"] = value
    with pytest.raises(StudyError, match="charge_tg_rise is"):
        study.input_capacitance(figures, "tg", 1.2, "deck")


def test_the_capacitance_is_read_only_at_its_corner():
    tt, ss = study.study_corners(("tt", "ss"))
    assert "capacitance" in study.read_run(complete_figures(), tt, "deck")
    figures = complete_figures()
    del figures["charge_tg_rise"]
    assert "capacitance" not in study.read_run(figures, ss, "deck")


# RATIOS AND GOALS

@pytest.mark.parametrize("ratio, expected", [
    (1.001, "missed"), (1.0, "at risk"), (0.999, "at risk"),
    (1 / 1.3 + 0.001, "at risk"), (1 / 1.3, "met"), (1 / 1.3 - 0.001, "met"), (0.2, "met"),
])
def test_the_mark_of_a_ratio(ratio, expected):
    assert study.mark(ratio) == expected


@pytest.mark.parametrize("ratio", [0.0, -0.5, math.nan, math.inf])
def test_a_ratio_that_is_not_a_positive_number_fails(ratio):
    with pytest.raises(StudyError, match="not a positive number"):
        study.mark(ratio)


def runs(ours=0.5, kit=1.0, ours_capacitance=2.0, kit_capacitance=4.0):
    found = {name: {"delay": {"ours": {edge: ("I0", ours) for edge in study.EDGES},
                              "kit": {edge: ("A0", kit) for edge in study.EDGES}}}
             for name in study.CORNER_NAMES}
    found["tt"]["capacitance"] = {"ours": {edge: ours_capacitance for edge in study.EDGES},
                                  "kit": {edge: kit_capacitance for edge in study.EDGES}}
    return found


def test_ratios_are_ours_over_the_kit():
    delay, capacitance = study.ratios(runs(ours=0.5, kit=1.0, ours_capacitance=2.0, kit_capacitance=4.0))
    assert set(delay.values()) == {0.5}
    assert capacitance == {"rise": 0.5, "fall": 0.5}
    assert study.goal_marks(delay, capacitance) == {"delay": "met", "capacitance": "met", "both": "met"}


def test_one_delay_just_past_mux4_1_misses_the_delay_goal():
    found = runs()
    found["ss_cold"]["delay"]["ours"]["fall"] = ("I2", 1.001)
    marks = study.goal_marks(*study.ratios(found))
    assert marks == {"delay": "missed", "capacitance": "met", "both": "missed"}


def test_one_delay_just_inside_mux4_1_is_at_risk():
    found = runs()
    found["ss"]["delay"]["ours"]["rise"] = ("I1", 0.999)
    marks = study.goal_marks(*study.ratios(found))
    assert marks == {"delay": "at risk", "capacitance": "met", "both": "at risk"}


def test_a_capacitance_just_past_mux4_1_misses_its_goal():
    found = runs()
    found["tt"]["capacitance"]["ours"]["fall"] = 4.004
    marks = study.goal_marks(*study.ratios(found))
    assert marks == {"delay": "met", "capacitance": "missed", "both": "missed"}


def test_a_capacitance_just_inside_mux4_1_is_at_risk():
    found = runs()
    found["tt"]["capacitance"]["ours"]["rise"] = 3.996
    marks = study.goal_marks(*study.ratios(found))
    assert marks == {"delay": "met", "capacitance": "at risk", "both": "at risk"}


# KIT AND CORNERS

def test_a_missing_kit_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StudyError, match="sg13g2_stdcell.spice"):
        study.kit_netlist()


def test_a_cell_the_kit_lacks_fails():
    with pytest.raises(StudyError, match="no subcircuit nokit"):
        study.kit_netlist("nokit")


def test_an_unknown_corner_fails():
    with pytest.raises(StudyError, match="no corner warm"):
        study.study_corners(("tt", "warm"))


def test_the_study_exits_1_without_the_kit(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "study" / "rmux4_tg_sizing.py"), "--jobs", "1"],
                            env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.startswith("rmux4_tg_sizing: no ")
    assert "sg13g2_stdcell.spice" in result.stderr


# FAILED RUNS

def test_a_failed_measure_fails_the_study(monkeypatch, capsys):
    def failing(deck, netlists, folder, *corner):
        raise SpiceError(f"{folder}/run.sp: measure tg_i2_fall failed, see run.log")
    monkeypatch.setattr(study, "run_deck", failing)
    assert study.main(["--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert "rmux4_tg_sizing: set 0 at tt: " in captured.err
    assert "measure tg_i2_fall failed" in captured.err
    assert captured.out == ""


def test_a_missing_figure_fails_the_study(monkeypatch, capsys):
    def incomplete(deck, netlists, folder, *corner):
        figures = complete_figures()
        del figures["kit_a3_rise"]
        return figures
    monkeypatch.setattr(study, "run_deck", incomplete)
    assert study.main(["--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert "rmux4_tg_sizing: set 0 at ss_cold: ngspice printed no kit_a3_rise\n" in captured.err


def test_complete_figures_give_the_tables(monkeypatch, capsys):
    monkeypatch.setattr(study, "run_deck", lambda deck, netlists, folder, *corner: complete_figures())
    assert study.main(["--jobs", "1"]) == 0
    out = capsys.readouterr().out
    assert "sg13g2_mux4_1" in out and "wall time" in out


# THE DECK AT TT
# Hand figures for the drawn sizes. Oxide capacitance from the oxide thickness of the kit's
# sg13_lv_nmos and sg13_lv_pmos (toxo 2.2404 and 1.9704 nm, relative permittivity 3.9), junction
# capacitance at zero bias from their cjorbot, cjorsti and cjorgat, on the drain that the kit's device
# gives a schematic device: 0.34 um long, so 0.34 um times the width in area and twice the width and
# 0.34 um in perimeter. Saturation currents from an ngspice operating point of one 1 um by 0.13 um
# device of each type at tt, |V_GS| = |V_DS| = 1.2 V.

PERMITTIVITY = 3.9 * 8.854e-3                                          # fF/um
OXIDE = {"n": PERMITTIVITY / 2.2404e-3, "p": PERMITTIVITY / 1.9704e-3}  # fF/um2
BOTTOM = {"n": 0.97636, "p": 0.86306}                                  # fF/um2
SIDEWALL = {"n": 0.025279, "p": 0.031915}                              # fF/um
GATE_EDGE = {"n": 0.030, "p": 0.027474}                                # fF/um
SATURATION = {"n": 401e-6, "p": 212e-6}                                # A/um
DRAIN_UM = 0.34
LENGTH_UM = 0.13
VDD = 1.2
LOAD_FF = 10.0


def oxide(kind, width):
    return OXIDE[kind] * width * LENGTH_UM


def junction(kind, width):
    return BOTTOM[kind] * width * DRAIN_UM + SIDEWALL[kind] * 2 * (width + DRAIN_UM) + GATE_EDGE[kind] * width


def resistance(kind, width):
    """The switch model's resistance, three quarters of VDD over the saturation current."""
    return 0.75 * VDD / (SATURATION[kind] * width)


def hand_capacitance(sizes):
    """I0 reaches twelve junctions of the tree (its own, three pairs on LOW and two on TREE), the
    channels of the two gates that conduct, and the first inverter's gate."""
    pair = junction("n", sizes.tree_n) + junction("p", sizes.tree_p)
    gate = oxide("n", sizes.tree_n) + oxide("p", sizes.tree_p)
    return 6 * pair + 2 * gate + oxide("n", sizes.inverter_n) + oxide("p", sizes.inverter_p)


def hand_delays(sizes):
    """0.69 of the Elmore sum through the two conducting gates, each half of its channel on either
    side, then the two inverters, each with a step at its input."""
    pair = junction("n", sizes.tree_n) + junction("p", sizes.tree_p)
    gate = oxide("n", sizes.tree_n) + oxide("p", sizes.tree_p)
    passing = 1 / (1 / resistance("n", sizes.tree_n) + 1 / resistance("p", sizes.tree_p))
    low = 3 * pair + gate
    tree = 2 * pair + gate / 2 + oxide("n", sizes.inverter_n) + oxide("p", sizes.inverter_p)
    tree_n = (oxide("n", sizes.output_n) + oxide("p", sizes.output_p)
              + junction("n", sizes.inverter_n) + junction("p", sizes.inverter_p))
    z = LOAD_FF + junction("n", sizes.output_n) + junction("p", sizes.output_p)
    through_tree = passing * (low + tree) + passing * tree
    rise = through_tree + resistance("n", sizes.inverter_n) * tree_n + resistance("p", sizes.output_p) * z
    fall = through_tree + resistance("p", sizes.inverter_p) * tree_n + resistance("n", sizes.output_n) * z
    return {"rise": 0.69 * rise * 1e-6, "fall": 0.69 * fall * 1e-6}     # ohm fF to ns


def test_hand_figures_of_the_case_sizes():
    # 1.96 fF of junction, 3.08 fF of pass channel and 1.86 fF of inverter gate; 73 and 74 ps
    assert hand_capacitance(CASE_SIZES) == pytest.approx(6.90, abs=0.01)
    assert hand_delays(CASE_SIZES) == pytest.approx({"rise": 0.0727, "fall": 0.0740}, abs=0.0005)


# Each stage of the hand delay sees a step, where the deck's input ramps over 0.1 ns and each inner node
# takes some 40 ps or more, so the simulated delay must come out above the hand figure; a stage
# starts late on a ramp, which leaves it within three times. The capacitance takes every junction at
# zero bias and every channel as fully on, so it may lie either side; it must be within 2x.
@pytest.mark.slow
def test_the_drawn_cell_at_tt_against_hand_figures(tmp_path):
    cell = (ROOT / "cells" / "rmux4_tg.cdl").read_text()
    sizes = study.drawn_sizes(cell)
    corner, = study.study_corners(("tt",))
    _, _, found, error = study.run((0, sizes, corner, cell, study.kit_netlist(), tmp_path / "run"))
    assert error == ""
    hand, estimate = hand_delays(sizes), hand_capacitance(sizes)
    for edge in study.EDGES:
        _, delay = found["delay"]["ours"][edge]
        assert hand[edge] < delay < 3 * hand[edge], edge
        assert estimate / 2 < found["capacitance"]["ours"][edge] < 2 * estimate, edge
