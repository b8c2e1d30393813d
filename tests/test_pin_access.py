"""Pin access of every built cell, and the access check at each of its limits.

Design review of the router change, findings R13 and R14. The platform's tech LEF and track file
are copies in tests/fixtures."""
import tomllib
from pathlib import Path

import pytest

from glueswitch.access import (AccessError, Limits, Macro, Pin, grown, mirrored, missing_access,
                               read_macros, read_track_pitch, read_vias)
from glueswitch.graph import PinRoom

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures"
WIDTH = 4320
HEIGHT = 7560
RAIL_HALF = 220
# A bar at the plan's limits: 0.71 x 0.29 um, its centre 0.79 um above the VSS rail centre.
BAR = (1000, 790 - 145, 1710, 790 + 145)


@pytest.fixture(scope="module")
def vias():
    return read_vias((FIXTURES / "sg13g2_tech.lef").read_text(), "sg13g2_tech.lef")


@pytest.fixture(scope="module")
def pitch():
    return read_track_pitch((FIXTURES / "make_tracks.tcl").read_text(), "make_tracks.tcl")


@pytest.fixture(scope="module")
def limits(rules):
    return Limits.from_rules(rules)


def built_cells():
    config = tomllib.loads((ROOT / "signoff" / "glueswitch.toml").read_text())
    return config["library"]["cells"]


def macro(bars, obs=(), others=()):
    """A cell with the three rails, pin A on the given Metal1 bars and pin B on others."""
    pins = {"VSS": Pin("VSS", "GROUND", [("Metal1", (0, -RAIL_HALF, WIDTH, RAIL_HALF)),
                                        ("Metal1", (0, HEIGHT - RAIL_HALF, WIDTH, HEIGHT + RAIL_HALF))]),
            "VDD": Pin("VDD", "POWER", [("Metal1", (0, 3780 - RAIL_HALF, WIDTH, 3780 + RAIL_HALF))]),
            "A": Pin("A", "SIGNAL", [("Metal1", bar) for bar in bars])}
    if others:
        pins["B"] = Pin("B", "SIGNAL", [("Metal1", bar) for bar in others])
    return Macro("probe", WIDTH, HEIGHT, pins, list(obs))


def faults(cell, vias, limits, pitch):
    return missing_access(cell, vias, limits, pitch)


# THE PLATFORM'S FILES
def test_platform_vias_and_pitch(vias, pitch):
    assert sorted(vias) == ["Via1_XX", "Via1_XX_s", "Via1_XY", "Via1_XY_s", "Via1_YX", "Via1_YX_s",
                            "Via1_YY", "Via1_YY_s", "Via1_s"]
    assert vias["Via1_XY_s"].metal2 == (-100, -360, 100, 360)
    assert pitch == 420
    # seven site positions against the tracks; every one of them is among the offsets tried
    assert sorted({-480 * site % pitch for site in range(7)}) == list(range(0, 420, 60))


def test_pin_room_from_the_rule_table(rules):
    # 0.19 + 2 x 0.05; 0.144 / 0.2 / 2; 0.22 + 0.21 + 0.36 (plan, Synthesiser step 7)
    assert PinRoom.from_rules(rules, RAIL_HALF) == PinRoom(290, 360, 790)


def test_metal2_grows_along_the_track_to_the_least_area():
    assert grown((-100, -145, 100, 145), 0.144) == (-100, -360, 100, 360)
    assert grown((-145, -100, 145, 100), 0.144) == (-145, -250, 145, 250)
    assert grown((-100, -360, 100, 360), 0.144) == (-100, -360, 100, 360)


# EVERY BUILT CELL
@pytest.mark.parametrize("cell", built_cells())
def test_every_signal_pin_of_a_built_cell_is_reached(cell, vias, limits, pitch):
    path = ROOT / "lef" / f"{cell}.lef"
    cells = read_macros(path.read_text(), path.name)
    assert faults(cells[cell], vias, limits, pitch) == []


# LIMITS
def test_a_bar_at_every_limit_is_reached(vias, limits, pitch):
    assert faults(macro([BAR]), vias, limits, pitch) == []


def test_a_shorter_bar_is_missed(vias, limits, pitch):
    # On the 5 nm grid a 0.705 um bar still meets a track at every offset, one step under the
    # plan's 0.71 um; the synthesiser keeps 0.71 um.
    for length, missed in ((705, False), (700, True)):
        bar = (BAR[0], BAR[1], BAR[0] + length, BAR[3])
        assert bool(faults(macro([bar]), vias, limits, pitch)) == missed, length


def test_a_lower_bar_is_missed(vias, limits, pitch):
    bar = (BAR[0], BAR[1] + 5, BAR[2], BAR[3])
    assert any("Via1_s " in fault for fault in faults(macro([bar]), vias, limits, pitch))


def test_a_bar_nearer_a_rail_is_missed(vias, limits, pitch):
    bar = (BAR[0], BAR[1] - 5, BAR[2], BAR[3] - 5)
    missed = faults(macro([bar]), vias, limits, pitch)
    assert any("Via1_XY_s " in fault for fault in missed)


@pytest.mark.parametrize("side", [1, -1])
def test_cell_metal2_at_and_past_its_distance(vias, limits, pitch, side):
    centre = (BAR[1] + BAR[3]) // 2 + 2000 if side < 0 else (BAR[1] + BAR[3]) // 2
    bar = (BAR[0], centre - 145, BAR[2], centre + 145)
    for distance, missed in ((570, False), (565, True)):
        edge = centre + side * distance
        wire = (BAR[0] - 500, edge, BAR[2] + 500, edge + 200) if side > 0 else \
            (BAR[0] - 500, edge - 200, BAR[2] + 500, edge)
        found = faults(macro([bar], obs=[("Metal2", wire)]), vias, limits, pitch)
        assert bool(found) == missed, (side, distance, found)


def test_other_metal1_at_and_past_its_spacing(vias, limits, pitch):
    for space, missed in ((180, False), (175, True)):
        other = (BAR[0], BAR[3] + space, BAR[2], BAR[3] + space + 160)
        found = faults(macro([BAR], obs=[("Metal1", other)]), vias, limits, pitch)
        assert bool(found) == missed, space
        # only the vias whose Metal1 is as tall as the bar reach the other wire
        assert all(" Via1_s " in fault or " Via1_Y" in fault for fault in found)


def test_one_good_bar_is_enough_in_either_order(vias, limits, pitch):
    short = (BAR[0], BAR[1] + 2000, BAR[0] + 500, BAR[3] + 2000)
    assert faults(macro([short, BAR]), vias, limits, pitch) == []
    assert faults(macro([BAR, short]), vias, limits, pitch) == []


def test_the_missed_pin_is_named_in_either_order(vias, limits, pitch):
    short = (BAR[0], BAR[1] + 2000, BAR[0] + 500, BAR[3] + 2000)
    for a, b, missed in ((BAR, short, "probe B"), (short, BAR, "probe A")):
        named = {fault.split(":")[0] for fault in faults(macro([a], others=[b]), vias, limits, pitch)}
        assert named == {missed}


def test_mirrored_cell_runs_from_the_other_side():
    wire = (BAR[2] - 200, BAR[3] + 100, BAR[2] + 300, BAR[3] + 300)
    flipped = mirrored(macro([BAR], obs=[("Metal2", wire)]))
    assert flipped.pins["A"].rects == [("Metal1", (WIDTH - BAR[2], BAR[1], WIDTH - BAR[0], BAR[3]))]
    assert flipped.obs == [("Metal2", (WIDTH - wire[2], wire[1], WIDTH - wire[0], wire[3]))]


# BAD INPUT
def test_a_garbled_rect_is_refused():
    text = "MACRO x\n  SIZE 1 BY 1 ;\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 ;\n"
    with pytest.raises(AccessError, match="RECT needs four numbers"):
        read_macros(text, "garbled.lef")


def test_an_unknown_statement_is_refused():
    with pytest.raises(AccessError, match="unexpected WIBBLE"):
        read_macros("MACRO x\n  SIZE 1 BY 1 ;\n  WIBBLE ;\nEND x\n", "unknown.lef")


def test_a_macro_without_end_is_refused():
    with pytest.raises(AccessError, match="no END"):
        read_macros("MACRO x\n  SIZE 1 BY 1 ;\n", "open.lef")


def test_a_tech_lef_without_via1_is_refused():
    with pytest.raises(AccessError, match="no single-cut via"):
        read_vias("Via Via2_XX DEFAULT\n  LAYER Via2 ;\n    RECT 0 0 1 1 ;\nEND Via2_XX\n", "tech.lef")


def test_a_track_file_without_metal2_is_refused():
    with pytest.raises(AccessError, match="no make_tracks line for Metal2"):
        read_track_pitch("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n", "tracks.tcl")


def test_a_cell_without_rails_is_refused(vias, limits, pitch):
    cell = macro([BAR])
    del cell.pins["VDD"], cell.pins["VSS"]
    with pytest.raises(AccessError, match="no rail"):
        faults(cell, vias, limits, pitch)


def test_a_cell_without_signal_pins_is_refused(vias, limits, pitch):
    cell = macro([BAR])
    del cell.pins["A"]
    with pytest.raises(AccessError, match="no signal pin"):
        faults(cell, vias, limits, pitch)
