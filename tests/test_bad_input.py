import re
from pathlib import Path

import pytest

from glueswitch.cdl import NetlistError, Device, Subcircuit, check_subcircuit, read_subcircuit
from glueswitch.cli import main, read_description
from glueswitch.synth import synthesise_file
from glueswitch.template import build_template

CASES = Path(__file__).resolve().parent / "cases" / "bad_input"


def run_cli(cell, tmp_path, capsys):
    gds_dir, lef_dir = tmp_path / "gds", tmp_path / "lef"
    code = main(["synth", cell, "--cells", str(CASES), "--gds-dir", str(gds_dir),
                 "--lef-dir", str(lef_dir)])
    message = capsys.readouterr().err
    written = [path for folder in (gds_dir, lef_dir) if folder.exists() for path in folder.rglob("*")]
    return code, message, written


def synthesise_case(cell):
    description = read_description(CASES / f"{cell}.yaml")
    ports = [port["name"] for port in description["ports"]]
    return synthesise_file(CASES / f"{cell}.cdl", cell, ports, max_sites=description.get("max_sites"))


# REJECTED WITH A NAME
STOPPED = [
    ("unknown_model", ["MN0", "nokit_nmos"]),
    ("missing_port", ["port EN"]),
    ("extra_port", ["port EN"]),
    ("missing_supply", ["port VSS"]),
    ("undriven_net", ["net EN_INT"]),
    ("off_grid_width", ["MN0", "302 nm"]),
    ("off_grid_length", ["MN0", "132 nm"]),
    ("wide_nmos", ["MN0", "NMOS region"]),
    ("wide_pmos", ["MP0", "PMOS region"]),
    ("wrong_bulk", ["MN0", "VSS"]),
    ("other_subcircuit", ["other_subcircuit"]),
    ("missing_netlist", ["missing_netlist.cdl"]),
    ("missing_description", ["missing_description.yaml"]),
    ("not_mapping", ["not_mapping.yaml"]),
    ("yaml_syntax", ["yaml_syntax.yaml"]),
    ("unparsed_line", ["XBUF1"]),
    ("unparsed_parameter", ["MN0", "w300n"]),
]


@pytest.mark.parametrize("cell, names", STOPPED, ids=[cell for cell, _ in STOPPED])
def test_bad_input_stops_with_a_name(cell, names, tmp_path, capsys):
    code, message, written = run_cli(cell, tmp_path, capsys)
    assert code == 1
    assert message.startswith("glueswitch: ")
    for name in names:
        assert name in message
    assert written == []


def test_unroutable_net_is_named(tmp_path, capsys):
    code, message, written = run_cli("max_sites_short", tmp_path, capsys)
    assert code == 1
    circuit = read_subcircuit(CASES / "max_sites_short.cdl", "max_sites_short")
    named = re.findall(r"\bnet (\S+)", message)
    assert named and set(named) <= circuit.nets()
    assert "5 sites" in message
    assert written == []


# KIT EQUIVALENT
# The kit equivalent's area does not bound the width (design review, R17): a cell that routes only
# above it is drawn, and the run says by how much it is over.
def draw_with_kit_area(area, tmp_path, capsys):
    description = (CASES / "kit_area_short.yaml").read_text().replace("area_um2: 21.7", f"area_um2: {area}")
    (tmp_path / "kit_area_short.yaml").write_text(description)
    (tmp_path / "kit_area_short.cdl").write_text((CASES / "kit_area_short.cdl").read_text())
    code = main(["synth", "kit_area_short", "--cells", str(tmp_path), "--gds-dir", str(tmp_path / "gds"),
                 "--lef-dir", str(tmp_path / "lef")])
    output = capsys.readouterr()
    assert code == 0, output.err
    return output.out


def test_a_cell_over_its_kit_area_is_drawn(tmp_path, capsys):
    output = draw_with_kit_area(21.7, tmp_path, capsys)
    assert "2.88 x 7.56 um, 21.77 um2, kit equivalent 21.70 um2, over it by 0.07 um2 (1.00 times)" in output
    assert (tmp_path / "lef" / "kit_area_short.lef").exists()


def test_kit_area_of_exactly_the_cell_is_not_over(tmp_path, capsys):
    output = draw_with_kit_area(21.78, tmp_path, capsys)
    assert "21.77 um2, kit equivalent 21.78 um2, 1.00 times" in output
    assert "over" not in output


def test_kit_area_not_a_number(tmp_path, capsys):
    code, message, written = run_cli("kit_area_word", tmp_path, capsys)
    assert code == 1
    assert "kit_equivalent" in message and "large" in message
    assert written == []


# REGION LIMITS
def single_device(kind, width):
    supply = "VSS" if kind == "n" else "VDD"
    device = Device("M0", kind, "Z", "A", supply, supply, width, 130)
    return Subcircuit("limit", ["A", "Z", "VDD", "VSS"], [device])


@pytest.mark.parametrize("kind, limit", [("n", 960), ("p", 1240)])
def test_finger_width_limit(kind, limit):
    template = build_template()
    check_subcircuit(single_device(kind, limit), ["A", "Z", "VDD", "VSS"], template)
    with pytest.raises(NetlistError, match="M0"):
        check_subcircuit(single_device(kind, limit + 5), ["A", "Z", "VDD", "VSS"], template)


# REFUSED WITH A NAME AS WELL
def test_port_entries_without_fields(tmp_path, capsys):
    code, message, written = run_cli("port_names_only", tmp_path, capsys)
    assert code == 1
    assert "port_names_only.yaml" in message
    assert written == []


def test_max_sites_not_a_number(tmp_path, capsys):
    code, message, written = run_cli("max_sites_word", tmp_path, capsys)
    assert code == 1
    assert "max_sites" in message
    assert written == []


@pytest.mark.parametrize("cell, word", [("unknown_direction", "sideways"),
                                        ("missing_direction", "direction")])
def test_port_direction_is_named(cell, word, tmp_path, capsys):
    code, message, written = run_cli(cell, tmp_path, capsys)
    assert code == 1
    assert word in message
    assert re.search(r"\bA\b", message) and f"{cell}.yaml" in message
    assert written == []


def test_duplicate_device_is_named(tmp_path, capsys):
    code, message, written = run_cli("duplicate_device", tmp_path, capsys)
    assert code == 1
    assert "MN0" in message
    assert written == []


def test_max_sites_zero():
    with pytest.raises(NetlistError, match="max_sites"):
        synthesise_case("max_sites_zero")


def test_duplicate_port():
    with pytest.raises(NetlistError, match="port A"):
        synthesise_case("duplicate_port")


def test_fractional_multiplier():
    with pytest.raises(NetlistError, match="MN0"):
        read_subcircuit(CASES / "fractional_multiplier.cdl", "fractional_multiplier")


def test_missing_ends():
    with pytest.raises(NetlistError, match="missing_ends"):
        read_subcircuit(CASES / "missing_ends.cdl", "missing_ends")


@pytest.mark.parametrize("cell", ["short_length", "narrow_width", "zero_width"])
def test_size_below_the_kit_least(cell):
    with pytest.raises(NetlistError, match="MN0"):
        synthesise_case(cell)


# WORKERS
@pytest.mark.slow
def test_two_workers_draw_the_good_cell_and_name_the_bad_one(tmp_path, capfd):
    layout_cases = CASES.parent / "layout"
    for source in (layout_cases / "inv_nand2.cdl", layout_cases / "inv_nand2.yaml",
                   CASES / "kit_area_word.cdl", CASES / "kit_area_word.yaml"):
        (tmp_path / source.name).write_text(source.read_text())
    code = main(["synth", "inv_nand2", "kit_area_word", "--jobs", "2", "--cells", str(tmp_path),
                 "--gds-dir", str(tmp_path / "gds"), "--lef-dir", str(tmp_path / "lef")])
    captured = capfd.readouterr()
    assert code == 1
    assert "glueswitch: kit_area_word" in captured.err
    assert (tmp_path / "gds" / "inv_nand2.gds").exists()
    assert not (tmp_path / "gds" / "kit_area_word.gds").exists()
    assert captured.out.count("kit import:") == 2


@pytest.mark.parametrize("jobs, refused", [("0", True), ("1", False), ("two", True)])
def test_job_count(jobs, refused, tmp_path, capsys):
    arguments = ["synth", "kit_area_word", "--jobs", jobs, "--cells", str(CASES),
                 "--gds-dir", str(tmp_path / "gds"), "--lef-dir", str(tmp_path / "lef")]
    if refused:
        with pytest.raises(SystemExit):
            main(arguments)
        assert "workers" in capsys.readouterr().err
    else:
        assert main(arguments) == 1
