"""LEF with merged pin and OBS shapes and the antenna areas of each signal pin.

Design review, R18. The gate areas are counted from the CDL, the diffusion areas on a 5 nm raster
of the drawn cell, and both are compared with the committed LEF."""
from pathlib import Path

import numpy
import pytest
import yaml
from scipy import ndimage

from glueswitch.access import AccessError, read_macros
from glueswitch.cdl import SUPPLIES, read_subcircuit
from glueswitch.lef import antenna_areas, merged_rects
from glueswitch.shapes import CellLayout
from glueswitch.synth import synthesise_file
from test_pin_access import built_cells

ROOT = Path(__file__).resolve().parent.parent
RASTER = 5                  # nm, the manufacturing grid
TOLERANCE = 0.00005         # um2, half the last digit the LEF writes


def committed_macro(cell):
    return read_macros((ROOT / "lef" / f"{cell}.lef").read_text(), f"{cell}.lef")[cell]


def overlapping_pairs(rects):
    """Pairs of rectangles that share area; touching edges do not count."""
    found = []
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            if min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1]):
                found.append((a, b))
    return found


def shape_groups(macro):
    """The rectangles of each pin layer and each OBS layer, by a name for the message."""
    groups = {}
    for pin in macro.pins.values():
        for layer, rect in pin.rects:
            groups.setdefault(f"{pin.name}/{layer}", []).append(rect)
    for layer, rect in macro.obs:
        groups.setdefault(f"OBS/{layer}", []).append(rect)
    return groups


# MERGED SHAPES

def test_overlap_helper_at_its_limits():
    assert overlapping_pairs([(0, 0, 100, 100), (100, 0, 200, 100)]) == []
    assert len(overlapping_pairs([(0, 0, 100, 100), (95, 0, 200, 100)])) == 1
    assert len(overlapping_pairs([(0, 0, 100, 100), (20, 20, 40, 40)])) == 1
    assert len(overlapping_pairs([(20, 20, 40, 40), (0, 0, 100, 100)])) == 1


@pytest.mark.parametrize("cell", built_cells())
def test_no_two_shapes_of_a_pin_or_obs_layer_overlap(cell):
    for group, rects in shape_groups(committed_macro(cell)).items():
        assert overlapping_pairs(rects) == [], f"{cell} {group}"


def test_merged_rects_cover_the_same_metal_and_keep_the_bar_whole():
    bar = (0, 1000, 710, 1290)
    wires = [(300, 500, 460, 1100), (600, 0, 700, 2000), (300, 500, 460, 700)]
    found = merged_rects(wires + [bar], [bar])
    assert bar in found
    assert overlapping_pairs(found) == []
    raster = numpy.zeros((420, 150), dtype=bool)
    for x0, y0, x1, y1 in wires + [bar]:
        raster[y0 // 5:y1 // 5, x0 // 5:x1 // 5] = True
    covered = numpy.zeros_like(raster)
    for x0, y0, x1, y1 in found:
        covered[y0 // 5:y1 // 5, x0 // 5:x1 // 5] = True
    assert (raster == covered).all()


def test_overlapping_bars_are_refused():
    with pytest.raises(ValueError, match="overlap"):
        merged_rects([], [(0, 0, 710, 290), (700, 0, 1410, 290)])


# ANTENNA AREAS

def gate_areas(circuit):
    """Sum of W times L of the devices each net gates, um2."""
    found = {}
    for device in circuit.devices:
        found[device.gate] = found.get(device.gate, 0) + device.width * device.length / 1e6
    return found


def diffusion_areas(layout):
    """Device Activ outside every gate on a 5 nm raster, each connected piece given the net of the
    contacts whose centre lies on it, um2."""
    rows, columns = layout.height // RASTER + 1, layout.width // RASTER + 1
    activ = numpy.zeros((rows, columns), dtype=bool)
    poly = numpy.zeros_like(activ)
    for rect in layout.rects:
        window = (slice(max(rect.y0, 0) // RASTER, rect.y1 // RASTER),
                  slice(max(rect.x0, 0) // RASTER, rect.x1 // RASTER))
        if rect.layer == "Activ.drawing" and rect.net is None:
            activ[window] = True
        elif rect.layer == "GatPoly.drawing":
            poly[window] = True
    pieces, _ = ndimage.label(activ & ~poly)
    found = {}
    for rect in layout.rects:
        if rect.layer == "Cont.drawing":
            piece = pieces[(rect.y0 + rect.y1) // 2 // RASTER, (rect.x0 + rect.x1) // 2 // RASTER]
            if piece:
                found.setdefault(rect.net, set()).add(piece)
    counts = numpy.bincount(pieces.ravel())
    return {net: sum(int(counts[piece]) for piece in ids) * RASTER * RASTER / 1e6
            for net, ids in found.items()}


def antenna_faults(macro, gate, diffusion, directions):
    """Signal pins whose antenna figures are missing or differ from the counts, as text."""
    faults = []
    for name, direction in directions.items():
        if name in SUPPLIES:
            continue
        written = macro.pins[name].antenna if name in macro.pins else {}
        expected = {}
        if gate.get(name):
            expected["ANTENNAGATEAREA"] = gate[name]
        if diffusion.get(name):
            expected["ANTENNADIFFAREA"] = diffusion[name]
        if direction == "input" and "ANTENNAGATEAREA" not in expected and "ANTENNADIFFAREA" not in expected:
            faults.append(f"{name}: an input that reaches no gate and no diffusion")
        if direction == "output" and "ANTENNADIFFAREA" not in expected:
            faults.append(f"{name}: an output on no diffusion")
        for keyword in sorted(set(expected) | set(written)):
            if keyword not in written:
                faults.append(f"{name}: no {keyword}")
            elif keyword not in expected:
                faults.append(f"{name}: {keyword} {written[keyword]} where the count finds none")
            elif abs(written[keyword] - expected[keyword]) > TOLERANCE:
                faults.append(f"{name}: {keyword} {written[keyword]} against {expected[keyword]:.5f}")
    return faults


@pytest.fixture(scope="module")
def cfgbit():
    description = yaml.safe_load((ROOT / "cells" / "cfgbit.yaml").read_text())
    directions = {port["name"]: port["direction"] for port in description["ports"]}
    layout = synthesise_file(ROOT / "cells" / "cfgbit.cdl", "cfgbit", list(directions))
    circuit = read_subcircuit(ROOT / "cells" / "cfgbit.cdl", "cfgbit")
    return layout, circuit, directions


def test_cfgbit_antenna_areas_equal_the_counts(cfgbit):
    layout, circuit, directions = cfgbit
    macro = committed_macro("cfgbit")
    assert antenna_faults(macro, gate_areas(circuit), diffusion_areas(layout), directions) == []


def test_cfgbit_counts_by_hand(cfgbit):
    """D gates MN0 and MP0 (0.30/0.13 um each) and MN4 (0.64/0.13 um); WE gates MN3 and MN5.

    Q is the drain of MN7 (0.30 um) and MP3 (0.45 um), each drawn at the end of its row: 0.19 um from
    the gate edge to the contact centre (Cnt.f and half of Cnt.a) and 0.15 um on to the Activ edge
    (half of Cnt.a and Cnt.c)."""
    layout, circuit, _ = cfgbit
    gate = gate_areas(circuit)
    assert gate["D"] == pytest.approx(0.3 * 0.13 * 2 + 0.64 * 0.13)
    assert gate["WE"] == pytest.approx(0.64 * 0.13 * 2)
    assert diffusion_areas(layout)["Q"] == pytest.approx((0.19 + 0.15) * (0.30 + 0.45))


def test_a_missing_antenna_figure_is_seen(cfgbit):
    layout, circuit, directions = cfgbit
    lines = (ROOT / "lef" / "cfgbit.lef").read_text().splitlines()
    start = lines.index("  PIN WE")
    del lines[next(number for number in range(start, len(lines)) if "ANTENNAGATEAREA" in lines[number])]
    macro = read_macros("\n".join(lines), "cfgbit.lef")["cfgbit"]
    faults = antenna_faults(macro, gate_areas(circuit), diffusion_areas(layout), directions)
    assert faults == ["WE: no ANTENNAGATEAREA"]


def test_a_wrong_antenna_figure_is_seen(cfgbit):
    layout, circuit, directions = cfgbit
    macro = committed_macro("cfgbit")
    gate = gate_areas(circuit)
    gate["D"] *= 2
    assert [fault.split(":")[0] for fault in antenna_faults(macro, gate, diffusion_areas(layout),
                                                            directions)] == ["D"]


@pytest.mark.parametrize("line", ["    ANTENNAGATEAREA many LAYER Metal1 ;",
                                  "    ANTENNAGATEAREA 0.1 Metal1 ;",
                                  "    ANTENNADIFFAREA -0.1 LAYER Metal1 ;",
                                  "    ANTENNADIFFAREA ;"])
def test_a_garbled_antenna_figure_fails(line):
    text = (ROOT / "lef" / "cfgbit.lef").read_text().replace("    USE SIGNAL ;", f"    USE SIGNAL ;\n{line}", 1)
    with pytest.raises(AccessError, match="cfgbit.lef:"):
        read_macros(text, "cfgbit.lef")


@pytest.mark.parametrize("cell", built_cells())
def test_every_signal_pin_carries_an_antenna_figure(cell):
    description = yaml.safe_load((ROOT / "cells" / f"{cell}.yaml").read_text())
    macro = committed_macro(cell)
    for port in description["ports"]:
        if port["direction"] == "input":
            assert macro.pins[port["name"]].antenna, f"{cell} {port['name']}"
        elif port["direction"] == "output":
            assert "ANTENNADIFFAREA" in macro.pins[port["name"]].antenna, f"{cell} {port['name']}"


# ANTENNA AREAS OF A DRAWN STACK

def stack(poly_net="A", right_contact="Z"):
    """Two 0.5 um gates in series on one Activ strip, contacts outside them and none between."""
    layout = CellLayout("stack", 2000, 2000)
    layout.add("Activ.drawing", 0, 0, 1500, 500)
    layout.add("GatPoly.drawing", 400, -100, 530, 600, poly_net)
    layout.add("GatPoly.drawing", 900, -100, 1030, 600, "B")
    layout.add("Cont.drawing", 120, 170, 280, 330, "VSS")
    layout.add("Cont.drawing", 1220, 170, 1380, 330, right_contact)
    return layout


def test_stack_areas_by_hand():
    gate, diffusion = antenna_areas(stack())
    assert gate == {"A": 130 * 500, "B": 130 * 500}
    assert diffusion == {"VSS": 400 * 500, "Z": 470 * 500}


def test_a_gate_without_a_net_fails():
    with pytest.raises(ValueError, match="gate without a net"):
        antenna_areas(stack(poly_net=None))


def test_a_diffusion_on_two_nets_fails():
    layout = stack()
    layout.add("Cont.drawing", 1220, 340, 1380, 490, "Y")
    with pytest.raises(ValueError, match="contacts of"):
        antenna_areas(layout)
