from pathlib import Path

import pytest

from glueswitch.characterise import (LOADS_PF, SLEWS_NS, CharacteriseError, Corner, lef_area,
                                     read_corners)
from glueswitch.libread import LibertyError, cell_pins, find_cell, find_pin, find_table, parse_liberty, pin_timings
from glueswitch.liberty import library_text

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "glueswitch.limits.toml"
TT = Corner("tt", "tt", 1.2, 25)


def matrix(offset):
    """Every entry different, so that a swapped index or edge shows."""
    return [[offset + row + column / 10 for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]


def made_up_cell():
    timing = {"related": "A", "sense": "negative_unate", "type": "combinational", "when": None,
              "cell_rise": matrix(1), "rise_transition": matrix(2), "cell_fall": matrix(3),
              "fall_transition": matrix(4)}
    power = {"related": "A", "when": None, "rise_power": matrix(5), "fall_power": matrix(6)}
    return {"name": "inv_made_up", "area": 7.2576, "latch": None,
            "leakage": [("!A", 10.0), ("A", 30.0)],
            "pins": [{"name": "A", "direction": "input", "rise_capacitance": 0.0021,
                      "fall_capacitance": 0.0019},
                     {"name": "Y", "direction": "output", "function": "!A", "timing": [timing],
                      "power": [power]}]}


# NAMES AND CORNERS

def test_library_names_follow_the_kit():
    names = {corner.name: corner.library for corner in read_corners(LIMITS)}
    assert names == {"tt": "glueswitch_typ_1p20V_25C", "ss": "glueswitch_slow_1p08V_125C",
                     "ss_cold": "glueswitch_slow_1p08V_m40C"}


def test_skewed_process_has_no_library_name():
    with pytest.raises(CharacteriseError, match="corner sf: no Liberty name for process sf"):
        Corner("sf", "sf", 1.08, 125).library


def test_missing_corner_fails():
    with pytest.raises(CharacteriseError, match="no corner nokit_hot"):
        read_corners(LIMITS, ("tt", "nokit_hot"))


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = \n')
    with pytest.raises(CharacteriseError, match="cannot read the corners"):
        read_corners(path, ("tt",))
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(CharacteriseError, match="corner tt needs process, vdd and temp"):
        read_corners(path, ("tt",))


def test_area_comes_from_the_lef(tmp_path):
    assert lef_area(ROOT / "lef" / "cfgbit.lef") > 0
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        lef_area(path)
    with pytest.raises(CharacteriseError, match="cannot read the cell's LEF"):
        lef_area(tmp_path / "nokit.lef")


# WRITER

def test_written_liberty_reads_back():
    library = parse_liberty(library_text(TT, [made_up_cell()], "tests/test_liberty.py"))
    assert library.args == ["glueswitch_typ_1p20V_25C"]
    assert library.attribute("nom_voltage") == "1.2"
    cell = find_cell(library, "inv_made_up")
    assert float(cell.attribute("area")) == pytest.approx(7.2576)
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(20.0)

    pins = {pin.name: pin for pin in cell_pins(cell)}
    assert float(pins["A"].attribute("capacitance")) == pytest.approx(0.0021)
    assert float(pins["A"].attribute("fall_capacitance")) == pytest.approx(0.0019)
    (timing,) = pin_timings(pins["Y"])
    for kind, offset in (("cell_rise", 1), ("rise_transition", 2), ("cell_fall", 3), ("fall_transition", 4)):
        table = find_table(timing, kind)
        assert table.index_1 == list(SLEWS_NS) and table.index_2 == list(LOADS_PF)
        assert table.values == matrix(offset)
    (power,) = pins["Y"].children("internal_power")
    assert find_table(power, "fall_power").values == matrix(6)


def test_written_constraints_read_back():
    constraint = [[round(0.1 + row + column / 10, 3) for column in range(len(SLEWS_NS))] for row in range(len(SLEWS_NS))]
    latch = {"name": "latch_made_up", "area": 7.2576, "leakage": [("!D", 10.0)],
             "latch": {"state": "IQ", "state_n": "IQN", "enable": "WE", "data": "D"},
             "pins": [{"name": "D", "direction": "input", "rise_capacitance": 0.002, "fall_capacitance": 0.002,
                       "constraints": [{"related": "WE", "type": "setup_falling", "rise_constraint": constraint,
                                        "fall_constraint": [[-value for value in row] for row in constraint]}]},
                      {"name": "WE", "direction": "input", "rise_capacitance": 0.003, "fall_capacitance": 0.003,
                       "constraints": [{"related": "WE", "type": "min_pulse_width",
                                        "rise_constraint": [[0.1, 0.2, 0.3, 0.4, 0.5]]}]},
                      {"name": "Q", "direction": "output", "function": "IQ", "timing": [], "power": []}]}
    library = parse_liberty(library_text(TT, [latch], "tests/test_liberty.py"))
    pins = {pin.name: pin for pin in cell_pins(find_cell(library, "latch_made_up"))}
    (setup,) = pin_timings(pins["D"])
    assert (setup.attribute("timing_type"), setup.attribute("related_pin")) == ("setup_falling", "WE")
    rise, fall = find_table(setup, "rise_constraint"), find_table(setup, "fall_constraint")
    assert rise.index_1 == rise.index_2 == list(SLEWS_NS)
    assert rise.values == constraint and fall.values[1][2] == pytest.approx(-1.3)
    (width,) = pin_timings(pins["WE"])
    table = find_table(width, "rise_constraint")
    assert width.attribute("timing_type") == "min_pulse_width" and pins["WE"].attribute("clock") == "true"
    assert (table.index_1, table.index_2, table.values) == (list(SLEWS_NS), [], [[0.1, 0.2, 0.3, 0.4, 0.5]])


def test_pin_is_found_once_or_fails():
    text = library_text(TT, [made_up_cell()], "tests/test_liberty.py")
    cell = find_cell(parse_liberty(text), "inv_made_up")
    assert find_pin(cell, "Y").attribute("function") == "!A"
    with pytest.raises(LibertyError, match="cell inv_made_up has no pin Z"):
        find_pin(cell, "Z")
    doubled = text.replace("    pin (Y) {", "    pin (A) {\n    }\n    pin (Y) {", 1)
    with pytest.raises(LibertyError, match="pin A of cell inv_made_up is defined twice"):
        find_pin(find_cell(parse_liberty(doubled), "inv_made_up"), "A")
