from pathlib import Path

import pytest

from glueswitch.libread import Table, parse_liberty, read_liberty
from studies import load_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_delay"


study = load_study("kit_delay")
StudyError = study.StudyError
TABLE = Table(index_1=[1.0, 3.0], index_2=[10.0, 20.0], values=[[1.0, 2.0], [5.0, 10.0]], line=1)
TT = study.CORNERS[0]


# INTERPOLATION
# Worked at slew 1.5 and load 12, a quarter and a fifth of the way along: 1 + 0.25 * (5 - 1) = 2 at
# load 10 and 2 + 0.25 * (10 - 2) = 4 at load 20, so 2 + 0.2 * (4 - 2) = 2.4.

def test_bilinear_inside_the_grid():
    assert study.bilinear(TABLE, 1.5, 12) == pytest.approx(2.4)


def test_bilinear_on_a_grid_line():
    assert study.bilinear(TABLE, 3, 12) == pytest.approx(6.0)
    assert study.bilinear(TABLE, 1.5, 20) == pytest.approx(4.0)


def test_bilinear_at_the_corners_of_the_grid():
    assert study.bilinear(TABLE, 1, 10) == pytest.approx(1.0)
    assert study.bilinear(TABLE, 3, 20) == pytest.approx(10.0)


@pytest.mark.parametrize("slew, load", [(3.001, 15), (0.999, 15), (2, 20.001), (2, 9.999)])
def test_bilinear_outside_the_grid_fails(slew, load):
    with pytest.raises(StudyError, match="outside the table"):
        study.bilinear(TABLE, slew, load)


def test_bilinear_refuses_an_index_that_does_not_increase():
    table = Table(index_1=[3.0, 1.0], index_2=[10.0, 20.0], values=TABLE.values, line=1)
    with pytest.raises(StudyError, match="not increasing"):
        study.bilinear(table, 2, 15)


def test_grid_value_needs_a_point_of_the_grid():
    assert study.grid_value(TABLE, 3, 10) == 5.0
    with pytest.raises(StudyError, match="no single point"):
        study.grid_value(TABLE, 2, 10)


# WORST INPUT

def test_worst_picks_the_greatest_in_either_order():
    assert study.worst({"I0": 0.3, "I1": 0.5}) == ("I1", 0.5)
    assert study.worst({"I0": 0.5, "I1": 0.3}) == ("I0", 0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no delay"):
        study.worst({})


# LIBERTY READING

def test_delays_of_each_input_and_the_worst_of_each_edge():
    library = read_liberty(CASES / "two_input.lib")
    delays = study.liberty_delays(library, "pick2", ("A", "B"), "Z", study.grid_value)
    assert delays == {"rise": {"A": 0.4, "B": 0.35}, "fall": {"A": 0.25, "B": 0.45}}
    assert study.worst(delays["rise"]) == ("A", 0.4)
    assert study.worst(delays["fall"]) == ("B", 0.45)


def test_a_missing_arc_fails():
    library = read_liberty(CASES / "two_input.lib")
    with pytest.raises(StudyError, match="0 timing arcs C to Z"):
        study.liberty_delays(library, "pick2", ("A", "C"), "Z", study.grid_value)


def test_an_arc_without_cell_fall_fails():
    library = read_liberty(CASES / "two_input.lib")
    with pytest.raises(StudyError, match="no cell_fall"):
        study.liberty_delays(library, "nofall", ("A",), "Z", study.grid_value)


def test_a_table_without_the_study_point_fails():
    library = read_liberty(CASES / "two_input.lib")
    with pytest.raises(StudyError, match="no single point"):
        study.liberty_delays(library, "offgrid", ("A",), "Z", study.grid_value)


def test_the_case_library_matches_tt():
    study.check_library(read_liberty(CASES / "two_input.lib"), TT)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90", "slew_upper_threshold_pct_rise"),
    ("input_threshold_pct_fall : 50", "input_threshold_pct_fall : half", "not a number"),
    ("nom_voltage : 1.2", "nom_voltage : 1.08", "nom_voltage"),
    ("nom_temperature : 25", "nom_temperature : -40", "nom_temperature"),
    ("nom_process : 1;", "nom_process : 1;\n  slew_derate_from_library : 0.6;", "slew_derate_from_library"),
])
def test_a_library_of_other_units_or_conditions_fails(old, new, message):
    text = (CASES / "two_input.lib").read_text()
    assert old in text
    library = parse_liberty(text.replace(old, new), "two_input.lib")
    with pytest.raises(StudyError, match=message):
        study.check_library(library, TT)


# DECK FIGURES

def complete_figures():
    figures = {f"mux_{pin}_{edge}": 0.2 for pin in ("a0", "a1", "a2", "a3") for edge in ("rise", "fall")}
    figures.update(chain_rise=0.4, chain_fall=0.2)
    return figures


def test_complete_figures_are_read():
    figures = complete_figures()
    figures["mux_a2_fall"] = 2.999
    delays = study.kit_delays(figures, "deck")
    assert delays["mux"]["fall"]["A2"] == 2.999
    assert delays["chain"] == {"rise": 0.4, "fall": 0.2}


def test_a_missing_measure_fails():
    figures = complete_figures()
    del figures["chain_fall"]
    with pytest.raises(StudyError, match="no chain_fall"):
        study.kit_delays(figures, "deck")


@pytest.mark.parametrize("value", [3.001, 0.0, -0.1])
def test_a_delay_past_the_edge_spacing_or_not_positive_fails(value):
    figures = complete_figures()
    figures["mux_a1_rise"] = value
    with pytest.raises(StudyError, match="mux_a1_rise"):
        study.kit_delays(figures, "deck")


def test_the_ratio_limit():
    assert study.ratio_within_limit(3.0)
    assert not study.ratio_within_limit(3.001)


# KIT NETLIST

def test_subcircuits_are_taken_in_the_order_asked():
    text = (CASES / "cells.spice").read_text()
    taken = study.subcircuits(text, ("first",))
    assert taken.startswith(".subckt first") and taken.rstrip().endswith(".ends")
    assert "second" not in taken


def test_a_subcircuit_defined_twice_fails():
    with pytest.raises(StudyError, match="second is defined twice"):
        study.subcircuits((CASES / "cells.spice").read_text(), ("first", "second"))


def test_a_missing_subcircuit_fails():
    with pytest.raises(StudyError, match="no subcircuit third"):
        study.subcircuits((CASES / "cells.spice").read_text(), ("first", "third"))


def test_the_kit_netlist_holds_the_four_cells():
    netlist = study.kit_netlist()
    assert [line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt")] == list(study.KIT_CELLS)


# AGAINST THE KIT'S LIBERTY
# The kit's tables include the layout's parasitics and the deck has none, so they differ by some percent.
# A bound of 25% catches a factor of 2 and a measure on the wrong input edge; the order of rise and fall
# catches swapped edges, which differ by only about 10% here.

def test_the_deck_at_tt_agrees_with_the_kit_liberty(tmp_path):
    simulated, _ = study.simulate(TT, tmp_path)
    library = read_liberty(study.kit_file("lib", study.KIT_LIBERTY["tt"]))
    study.check_library(library, TT)
    tabled = study.liberty_delays(library, "sg13g2_mux4_1", ("A0",), "X", study.bilinear)
    for edge in study.EDGES:
        assert simulated["mux"][edge]["A0"] == pytest.approx(tabled[edge]["A0"], rel=0.25), edge
    assert (simulated["mux"]["fall"]["A0"] > simulated["mux"]["rise"]["A0"]) == \
        (tabled["fall"]["A0"] > tabled["rise"]["A0"])
