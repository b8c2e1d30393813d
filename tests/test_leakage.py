import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

import glueswitch.leakage as leakage
from glueswitch.characterise import SETTLED_SHARE, read_cell, when_text
from glueswitch.cli import main
from glueswitch.leakage import Level, LeakageError, Reading, State, measure, reading, worst
from glueswitch.libread import read_liberty
from glueswitch.logic import Function
from glueswitch.spice import cdl_as_spice, header_lines

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "leakage"
TYPICAL_LIB = ROOT / "lib" / "glueswitch_typ_1p20V_25C.lib"
KIT_TYPICAL_LIB = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
FF_HOT = ("ff", 1.32, 125)
TT = ("tt", 1.2, 25)


def header(folder, corner):
    path = Path(folder) / f"header_{corner[0]}.spice"
    path.write_text("* header\n" + "\n".join(header_lines(*corner)) + "\n")
    return path


def netlist(folder, cdl, name):
    """The CDL as ngspice reads it, with its subcircuit renamed to the cell under test."""
    text = cdl_as_spice(Path(cdl).read_text())
    text = re.sub(r"(?im)^(\.subckt\s+)\S+", rf"\g<1>{name}", text)
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def run_case(tmp_path, name, cdl="inverter", corner=FF_HOT, cells=CASES, only=None):
    return measure(name, cells, netlist(tmp_path, CASES / f"{cdl}.cdl", name), header(tmp_path, corner),
                   corner[1], tmp_path / "runs", only=only)


# STATES AT THEIR LEVELS

def test_inverter_beside_the_kit_inverter(tmp_path):
    readings = run_case(tmp_path, "inverter")
    assert [item.state.label for item in readings] == ["s0", "s1"]
    for item in readings:
        assert 0 < item.ours_na < 1000 and 0 < item.kit_na < 1000
        assert item.ratio == item.ours_na / item.kit_na


@pytest.mark.parametrize("case, cdl, words", [
    ("ours_wrong_rail", "inverter", r"ours_wrong_rail state s0 \(A 0\): our Z is at 1\.3\d\d V, not at 0\.00 V"),
    ("fight", "fight", r"fight state s1 \(A 1\): our Z is at 0\.[2-9]\d\d V, not at 0\.00 V"),
    ("kit_wrong_rail", "inverter", r"kit_wrong_rail state s0 \(A 0\): the kit Z is at 0\.0\d\d V, not at 1\.32 V"),
    ("kit_off_rail", "inverter", r"kit_off_rail state s0 \(A 0\): the kit Z is at 0\.[2-9]\d\d V, not at 1\.32 V"),
])
def test_output_away_from_its_level_stops_the_bench(tmp_path, case, cdl, words):
    with pytest.raises(LeakageError, match=f"^{words}$"):
        run_case(tmp_path, case, cdl)


def level_figures(ours, kit):
    return {"v_ours_z": ours, "v_kit_z": kit, "i_vours_vdd": -1e-9, "i_vkit_vdd": -2e-9}


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_level_limit_on_both_sides(side):
    vdd = 1.32
    state = State("s0", {"A": 0})
    checks = [Level("ours", "Z", "ours_z", True), Level("kit", "Z", "kit_z", True)]
    sources = {"ours": {"vours_vdd": vdd}, "kit": {"vkit_vdd": vdd}}
    inside, outside = vdd * (1 - SETTLED_SHARE) + 1e-4, vdd * (1 - SETTLED_SHARE) - 1e-4
    figures = level_figures(inside, inside)
    assert reading(figures, state, sources, checks, vdd, "case").ratio == pytest.approx(0.5)
    figures[f"v_{side}_z"] = outside
    with pytest.raises(LeakageError, match="^case: (our|the kit) Z is at 1.188 V, not at 1.32 V$"):
        reading(figures, state, sources, checks, vdd, "case")


# CURRENTS AND THE LARGEST RATIO

def test_current_is_the_power_of_every_source_over_vdd():
    vdd = 1.2
    state = State("s0", {"A": 1, "B": 0})
    sources = {"ours": {"vours_vdd": vdd, "vours_a": vdd, "vours_b": 0.0}, "kit": {"vkit_vdd": vdd}}
    # 10 nA from the supply, 3 nA out of the high pin, 5 nA into the low pin (no power at 0 V)
    figures = {"i_vours_vdd": -10e-9, "i_vours_a": -3e-9, "i_vours_b": 5e-9, "i_vkit_vdd": -26e-9}
    result = reading(figures, state, sources, [], vdd, "case")
    assert result.ours_na == pytest.approx(13.0)
    assert result.ratio == pytest.approx(0.5)


def test_no_leakage_from_the_sources_fails():
    sources = {"ours": {"vours_vdd": 1.2}, "kit": {"vkit_vdd": 1.2}}
    figures = {"i_vours_vdd": 1e-9, "i_vkit_vdd": -1e-9}
    with pytest.raises(LeakageError, match="^case, our cell: the sources deliver -1 nA, which is no leakage$"):
        reading(figures, State("s0", {}), sources, [], 1.2, "case")


def readings_of(*ratios, standby=True):
    return [Reading(State(f"s{k}", {}, standby=standby), ratio, 1.0) for k, ratio in enumerate(ratios)]


def test_largest_ratio_in_both_orders():
    assert worst(readings_of(0.3, 0.7)).state.label == "s1"
    assert worst(readings_of(0.7, 0.3)).state.label == "s0"
    assert worst(readings_of(0.5, 0.5)).state.label == "s0"


def test_states_that_are_not_standby_stay_out_of_the_largest():
    readings = readings_of(0.2, 0.1) + [Reading(State("a0", {}, standby=False), 400.0, 1.0)]
    assert worst(readings).ratio == pytest.approx(0.2)
    with pytest.raises(LeakageError, match="^no standby state was read$"):
        worst(readings_of(1.0, standby=False))


# MISSING, GARBLED AND FAILED RUNS

@pytest.fixture(scope="module")
def inverter_s0(tmp_path_factory):
    """What ngspice printed for the inverter's first state."""
    folder = tmp_path_factory.mktemp("inverter")
    run_case(folder, "inverter", only={"s0"})
    return (folder / "runs" / "s0" / "run.log").read_text()


def test_missing_figure_names_cell_and_state(tmp_path, inverter_s0, monkeypatch):
    text = re.sub(r"(?m)^v_kit_z\s*=.*$", "", inverter_s0)
    monkeypatch.setattr(leakage, "run_ngspice", lambda deck, folder, what: text)
    with pytest.raises(LeakageError, match=r"^inverter state s0 \(A 0\): ngspice printed no v_kit_z$"):
        run_case(tmp_path, "inverter", only={"s0"})


def test_garbled_figure_names_cell_and_state(tmp_path, inverter_s0, monkeypatch):
    text = re.sub(r"(?m)^(i_vours_vdd\s*=\s*)\S+", r"\g<1>-1.2.3e-9", inverter_s0)
    monkeypatch.setattr(leakage, "run_ngspice", lambda deck, folder, what: text)
    with pytest.raises(LeakageError, match=r"^inverter state s0 \(A 0\): ngspice printed i_vours_vdd = "
                                           r"'-1.2.3e-9', which is no number$"):
        run_case(tmp_path, "inverter", only={"s0"})


def test_failed_ngspice_run_names_cell_and_state(tmp_path):
    broken = tmp_path / "broken.cdl"
    broken.write_text((CASES / "inverter.cdl").read_text().replace("sg13_lv_pmos", "nokit_pmos"))
    path = netlist(tmp_path, broken, "inverter")
    with pytest.raises(LeakageError, match=r"^inverter state s0 \(A 0\): ngspice exited \d+, see .*run.log$"):
        measure("inverter", CASES, path, header(tmp_path, FF_HOT), 1.32, tmp_path / "runs")


# DESCRIPTIONS

def test_kit_cell_that_does_not_exist_fails(tmp_path):
    with pytest.raises(LeakageError, match=r"^kit cell nokit is not in .*sg13g2_stdcell\.spice$"):
        run_case(tmp_path, "nokit")


def test_every_input_must_be_named(tmp_path):
    with pytest.raises(LeakageError, match="^unnamed_input: standby state 2 leaves B unnamed$"):
        run_case(tmp_path, "unnamed_input")


def test_a_level_other_than_0_and_1_fails(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (CASES / "inverter.yaml").read_text()
    assert "  - {A: 1}\n" in text
    (cells / "inverter.yaml").write_text(text.replace("  - {A: 1}\n", "  - {A: 2}\n"))
    with pytest.raises(LeakageError, match="^inverter: standby state 2 has a level other than 0 and 1$"):
        run_case(tmp_path, "inverter", cells=cells)


def test_every_release_cell_names_every_input_in_every_state():
    for name in ("cfgbit", "rmux4_lr", "pnor8_sl", "rmux4_tg"):
        description = yaml.safe_load((CELLS / f"{name}.yaml").read_text())
        cell = read_cell(CELLS / f"{name}.yaml")
        states = leakage.read_states(name, description, cell)
        assert states and all(set(state.inputs) == set(cell.inputs) for state in states), name


def test_cli_without_signoff_settings_fails(monkeypatch, capsys):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    assert main(["leakage", "cfgbit"]) == 1
    assert "leakage needs --netlist or SIGNOFF_NETLIST" in capsys.readouterr().err


# THE KIT LATCH FORCED TO EACH VALUE
# Left alone, sg13g2_dlhq_1 settles to Q = 1 whatever D is (design review, R25), so each stored value
# must be reached through its storage nodes and found at its rail on both sides.

def test_cfgbit_and_kit_latch_hold_each_stored_value(tmp_path):
    readings = measure("cfgbit", CELLS, netlist(tmp_path, CELLS / "cfgbit.cdl", "cfgbit"),
                       header(tmp_path, FF_HOT), 1.32, tmp_path / "runs")
    assert [(item.state.inputs["D"], item.state.stored) for item in readings] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for item in readings:
        log = (tmp_path / "runs" / item.state.label / "run.log").read_text()
        kit_q = float(re.search(r"(?m)^v_kit_q\s*=\s*(\S+)", log).group(1))
        assert kit_q == pytest.approx(1.32 * item.state.stored, abs=0.05), item.state.label


def test_kit_latch_forced_the_wrong_way_stops_the_bench(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / "cfgbit.cdl", cells)
    text = (CELLS / "cfgbit.yaml").read_text()
    old = "state_nodes: {IQ: latch.qint, IQN: latch.qint_b}"
    assert old in text
    (cells / "cfgbit.yaml").write_text(text.replace(old, "state_nodes: {IQ: latch.qint_b, IQN: latch.qint}"))
    with pytest.raises(LeakageError, match=r"^cfgbit state s0 \(D 0, WE 0, IQ 0\): the kit Q is at 1\.3\d\d V, "
                                           r"not at 0\.00 V$"):
        measure("cfgbit", cells, netlist(tmp_path, CELLS / "cfgbit.cdl", "cfgbit"), header(tmp_path, FF_HOT),
                1.32, tmp_path / "runs", only={"s0"})


# AGAINST THE TYPICAL LIBERTY
# Our Liberty's leakage comes from the characteriser's own deck on the extracted netlist, and signoff's
# arcs check simulates it again. Here one state of each cell is read on its schematic, which leaks
# 3% to 7% more at tt. Each must be within 8% of its own state's leakage_power and nearer to it than
# to any other state's of another value, which catches a factor of two and a swapped state. The kit
# side reads 3% to 8% below the sum of its cells' leakage_power in the kit's typical Liberty, so it is
# held within 15%, which catches a factor of two.

def kit_liberty_pw(name, state):
    """The kit equivalent's leakage in the state, summed from the kit's typical Liberty over its cells."""
    description = yaml.safe_load((CELLS / f"{name}.yaml").read_text())
    cell = read_cell(CELLS / f"{name}.yaml")
    equivalent = leakage.read_equivalent(name, description, cell)
    levels = dict(state.inputs)
    if state.stored is not None:
        levels[cell.latch["state"]] = state.stored
    nets = {net: int(function(levels)) for net, function in {**cell.outputs, **equivalent.nets}.items()}
    library = read_liberty(Path(os.environ["PDK_ROOT"], KIT_TYPICAL_LIB))
    total = 0.0
    for instance in equivalent.instances:
        pins = {pin: levels[net] if net in state.inputs else nets[net] for pin, net in instance.pins.items()}
        group = library.children("cell", instance.cell)[0]
        matches = [float(power.attribute("value")) for power in group.children("leakage_power")
                   if Function(power.attribute("when"))(pins)]
        assert len(matches) == 1, (instance.cell, pins)
        total += matches[0]
    return total


@pytest.mark.parametrize("name, label", [("cfgbit", "s0"), ("rmux4_lr", "s0"), ("pnor8_sl", "s1"),
                                         ("rmux4_tg", "s3")])
def test_one_state_against_the_typical_liberty(tmp_path, name, label):
    cell = read_cell(CELLS / f"{name}.yaml")
    library = read_liberty(TYPICAL_LIB)
    group = library.children("cell", name)[0]
    written = {power.attribute("when"): float(power.attribute("value"))
               for power in group.children("leakage_power")}
    states = {f"s{k}": state for k, state in enumerate(cell.leakage_states)}
    expected = written[when_text(cell, states[label])]

    [item] = measure(name, CELLS, netlist(tmp_path, CELLS / f"{name}.cdl", name), header(tmp_path, TT), TT[1],
                     tmp_path / "runs", only={label})
    ours_pw = item.ours_na * TT[1] * 1e3
    assert ours_pw == pytest.approx(expected, rel=0.08)
    nearest = min(written.values(), key=lambda value: abs(value - ours_pw))
    assert nearest == pytest.approx(expected, rel=1e-3)      # rmux4_lr's select codes mirror each other
    kit_pw = item.kit_na * TT[1] * 1e3
    assert kit_pw == pytest.approx(kit_liberty_pw(name, item.state), rel=0.15)
