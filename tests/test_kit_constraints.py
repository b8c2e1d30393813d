from pathlib import Path

import pytest

from glueswitch.libread import LibertyError, Table, parse_liberty, read_liberty
from studies import load_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_constraints"


study = load_study("kit_constraints")
StudyError = study.StudyError
Latch = study.Latch
TT = study.CORNERS[0]
WIDTH = Table(index_1=[1.0, 3.0, 7.0], index_2=[], values=[[2.0, 6.0, 4.0]], line=1)
GRID = Table(index_1=[0.06, 0.2], index_2=[0.06, 0.2], values=[[1.0, 2.0], [3.0, 4.0]], line=1)


def case_library():
    return read_liberty(CASES / "latch.lib")


# LINEAR INTERPOLATION
# Worked at slew 2, halfway from 1 to 3, 2 + 0.5 * (6 - 2) = 4. At slew 4, a quarter of the way
# from 3 to 7, 6 + 0.25 * (4 - 6) = 5.5.

def test_linear_inside_the_index():
    assert study.linear(WIDTH, 2) == pytest.approx(4.0)
    assert study.linear(WIDTH, 4) == pytest.approx(5.5)


def test_linear_at_the_ends_of_the_index():
    assert study.linear(WIDTH, 1) == pytest.approx(2.0)
    assert study.linear(WIDTH, 7) == pytest.approx(4.0)


@pytest.mark.parametrize("slew", [7.001, 0.999])
def test_linear_just_past_the_index_fails(slew):
    with pytest.raises(StudyError, match="outside the table"):
        study.linear(WIDTH, slew)


def test_interpolated_past_the_index_of_a_library_table_fails():
    with pytest.raises(StudyError, match=r"short D setup_falling against EN rise_constraint of line \d+: "
                                         "slew 0.6 lies outside"):
        study.latch_constraints(case_library(), Latch("short", "D", "EN"), study.interpolated)


# GRID ENTRIES

def test_on_grid_takes_the_entry():
    assert study.on_grid(GRID, (0.2, 0.06)) == 3.0
    assert study.on_grid(GRID, (0.06, 0.2)) == 2.0
    assert study.on_grid(WIDTH, (3.0,)) == 6.0


@pytest.mark.parametrize("table, point", [(GRID, (0.1, 0.06)), (GRID, (0.06, 0.1)), (WIDTH, (2.0,))])
def test_on_grid_off_the_grid_fails(table, point):
    with pytest.raises(StudyError, match="no entry at"):
        study.on_grid(table, point)


def test_a_library_table_off_the_grid_fails():
    library = case_library()
    with pytest.raises(StudyError, match="offgrid D setup_falling against EN rise_constraint .* no entry at 0.2"):
        study.latch_constraints(library, Latch("offgrid", "D", "EN"), study.on_grid)


# PAIRING OF SETUP AND HOLD
# latch_a lists setup before hold, with setup rising over falling and hold rising under falling.
# latch_b lists hold first and has both orders the other way, so a swap of edges or checks shows.

A_SETUP = {"rise": (0.31, 0.35, 0.39), "fall": (0.21, 0.24, 0.27)}
A_HOLD = {"rise": (-0.25, -0.28, -0.33), "fall": (-0.15, -0.17, -0.19)}


def by_point(values):
    return dict(zip(study.POINTS_NS, values))


@pytest.mark.parametrize("cell, setup, hold, width", [
    ("latch_a", A_SETUP, A_HOLD, (0.5, 0.6, 0.8)),
    ("latch_b", {"rise": A_SETUP["fall"], "fall": A_SETUP["rise"]},
     {"rise": A_HOLD["fall"], "fall": A_HOLD["rise"]}, (0.7, 0.8, 0.9)),
])
@pytest.mark.parametrize("look", ["on_grid", "interpolated"])
def test_setup_and_hold_take_rise_constraint_for_d_rising(cell, setup, hold, width, look):
    figures = study.latch_constraints(case_library(), Latch(cell, "D", "EN"), getattr(study, look))
    for edge in ("rise", "fall"):
        assert figures["setup_falling"][edge] == pytest.approx(by_point(setup[edge])), edge
        assert figures["hold_falling"][edge] == pytest.approx(by_point(hold[edge])), edge
    assert figures["width"] == pytest.approx(dict(zip(study.WIDTH_SLEWS_NS, width)))


def test_the_window_adds_setup_and_hold_of_the_same_edge():
    figures = study.latch_constraints(case_library(), Latch("latch_a", "D", "EN"), study.on_grid)
    windows = study.windows(figures)
    assert windows["rise"] == pytest.approx(by_point((0.06, 0.07, 0.06)))
    assert windows["fall"] == pytest.approx(by_point((0.06, 0.07, 0.08)))


# MISSING OR GARBLED INPUT

def test_a_missing_min_pulse_width_fails():
    with pytest.raises(StudyError, match="nowidth pin EN has 0 min_pulse_width groups against EN"):
        study.latch_constraints(case_library(), Latch("nowidth", "D", "EN"), study.on_grid)


def test_a_missing_hold_group_fails():
    text = (CASES / "latch.lib").read_text()
    assert "timing_type : hold_falling;" in text
    library = parse_liberty(text.replace("timing_type : hold_falling;", "timing_type : hold_rising;"), "latch.lib")
    with pytest.raises(StudyError, match="latch_a pin D has 0 hold_falling groups against EN"):
        study.latch_constraints(library, Latch("latch_a", "D", "EN"), study.on_grid)


def test_a_missing_table_fails():
    with pytest.raises(StudyError, match="nofall D setup_falling against EN has 0 fall_constraint tables"):
        study.latch_constraints(case_library(), Latch("nofall", "D", "EN"), study.on_grid)


def test_a_table_without_values_fails():
    text = (CASES / "latch.lib").read_text()
    old = "rise_constraint (width_3) {\n          values (\"0.5, 0.6, 0.8\");"
    assert old in text
    library = parse_liberty(text.replace(old, "rise_constraint (width_3) {"), "latch.lib")
    with pytest.raises(StudyError, match="latch_a EN min_pulse_width rise_constraint of line .* has no values"):
        study.latch_constraints(library, Latch("latch_a", "D", "EN"), study.on_grid)


def test_a_missing_pin_fails():
    with pytest.raises(LibertyError, match="cell latch_a has no pin DATA"):
        study.latch_constraints(case_library(), Latch("latch_a", "DATA", "EN"), study.on_grid)


def test_a_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell cfgbit"):
        study.corner_figures(TT, CASES / "latch.lib", CASES / "latch.lib")


def test_a_template_with_the_slews_swapped_fails():
    with pytest.raises(StudyError, match="template swapped_3x3 has variables related_pin_transition"):
        study.latch_constraints(case_library(), Latch("swapped", "D", "EN"), study.on_grid)


ROW = '"0.5, 0.6, 0.8"'


@pytest.mark.parametrize("group, words", [
    (f"rise_constraint (constraint_3x3) {{\n          values ({ROW}, {ROW}, {ROW});", "template constraint_3x3 has variables"),
    (f'rise_constraint (width_3) {{\n          index_2 ("1, 2, 3");\n          values ({ROW}, {ROW}, {ROW});',
     "is not a table of 1 dimension"),
])
def test_a_width_table_of_two_dimensions_fails(group, words):
    text = (CASES / "latch.lib").read_text()
    old = "rise_constraint (width_3) {\n          values (\"0.5, 0.6, 0.8\");"
    assert old in text
    library = parse_liberty(text.replace(old, group), "latch.lib")
    with pytest.raises(StudyError, match=words):
        study.latch_constraints(library, Latch("latch_a", "D", "EN"), study.on_grid)


def test_a_missing_template_fails():
    text = (CASES / "latch.lib").read_text()
    old = "rise_constraint (width_3) {\n"
    assert old in text
    new = "rise_constraint (width_4) {\n          index_1 (\"0.06, 0.2, 0.6\");\n"
    library = parse_liberty(text.replace(old, new), "latch.lib")
    with pytest.raises(StudyError, match="0 templates width_4"):
        study.latch_constraints(library, Latch("latch_a", "D", "EN"), study.on_grid)


def test_garbled_liberty_fails():
    with pytest.raises(LibertyError, match="missing semicolon after attribute timing_type"):
        study.corner_figures(TT, CASES / "garbled.lib", CASES / "latch.lib")


def test_a_missing_file_fails():
    with pytest.raises(LibertyError, match="cannot read the Liberty file"):
        study.corner_figures(TT, CASES / "absent.lib", CASES / "latch.lib")


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="nokit"):
        study.main()


# COMMITTED AND KIT LIBRARIES

def test_every_figure_is_read_at_tt():
    results = study.corner_figures(TT, ROOT / "lib" / f"{TT.library}.lib",
                                   study.kit_file("lib", study.KIT_LIBERTY["tt"]))
    for side in ("ours", "kit"):
        for check in study.CHECKS:
            for edge in study.D_EDGES:
                assert set(results[side][check][edge]) == set(study.POINTS_NS)
        assert set(results[side]["width"]) == set(study.WIDTH_SLEWS_NS)
