from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from glueswitch.shapes import Label
from glueswitch.synth import synthesise_file

CASE = Path(__file__).resolve().parent / "cases" / "layout"
CELL = "inv_nand2"
RAILS = (0, 3780, 7560)        # nm, VSS, VDD and VSS
HEIGHT = 7560
SITE = 480
PIN_LENGTH = 710
GRID = 5
SUPPLIES = ("VDD", "VSS")
GRID_PAD_HALF = 220         # nm; the power grid's Metal2 pad over a rail is 0.44 um tall


@pytest.fixture(scope="module")
def signals():
    description = yaml.safe_load((CASE / f"{CELL}.yaml").read_text())
    return [port["name"] for port in description["ports"] if port["name"] not in SUPPLIES]


@pytest.fixture(scope="module")
def layout():
    description = yaml.safe_load((CASE / f"{CELL}.yaml").read_text())
    ports = [port["name"] for port in description["ports"]]
    return synthesise_file(CASE / f"{CELL}.cdl", CELL, ports)


def copy_with(layout, old, new):
    rects = [new if rect is old else rect for rect in layout.rects]
    pins = {net: [new if rect is old else rect for rect in bars] for net, bars in layout.pins.items()}
    return replace(layout, rects=rects, labels=list(layout.labels), pins=pins)


def moved(rect, y0):
    return replace(rect, y0=y0, y1=y0 + rect.y1 - rect.y0)


# CHECKS
def rail_keepout(rules):
    """The grid's Metal2 pad half-height and Mn.b (design review of the plan, R3), not the template's figure."""
    return GRID_PAD_HALF + rules.nm("Mn_b")


def metal2_in_keepout(layout, keepout):
    """Metal2 rectangles nearer a rail than the keep-out, as text."""
    if layout.height != HEIGHT:
        raise ValueError(f"{layout.name}: height {layout.height} nm, the rails assume {HEIGHT} nm")
    found = []
    for rect in layout.rects:
        if not rect.layer.startswith("Metal2."):
            continue
        for rail in RAILS:
            distance = max(rect.y0 - rail, rail - rect.y1, 0)
            if distance < keepout:
                found.append(f"{rect.layer} {rect.net} at y = {rect.y0} to {rect.y1} nm is {distance} nm "
                             f"from the rail at {rail} nm")
    return found


def pin_faults(layout, template, signals):
    """Signal pins that are not horizontal Metal1 bars of the least length between the rails."""
    faults = [f"{net}: no pin" for net in signals if not layout.pins.get(net)]
    bars = [rect for rect in layout.rects if rect.layer == "Metal1.pin" and rect.net not in SUPPLIES]
    bars += [rect for net in signals for rect in layout.pins.get(net, []) if rect not in bars]
    for rect in bars:
        length, height = rect.x1 - rect.x0, rect.y1 - rect.y0
        if rect.layer != "Metal1.pin":
            faults.append(f"{rect.net}: pin on {rect.layer}")
        if length <= height:
            faults.append(f"{rect.net}: pin is not horizontal")
        if length < PIN_LENGTH:
            faults.append(f"{rect.net}: pin {length} nm long")
        if not any(low + template.rail_half <= rect.y0 and rect.y1 <= high - template.rail_half
                   for low, high in zip(RAILS, RAILS[1:])):
            faults.append(f"{rect.net}: pin at y = {rect.y0} to {rect.y1} nm is not between the rails")
        if rect.x0 < 0 or rect.x1 > layout.width:
            faults.append(f"{rect.net}: pin leaves the cell")
        if not any(label.layer == "Metal1.pin" and label.text == rect.net and
                   rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1 for label in layout.labels):
            faults.append(f"{rect.net}: pin has no label")
    return faults


def off_grid(layout):
    return [rect for rect in layout.rects
            if any(value % GRID for value in (rect.x0, rect.y0, rect.x1, rect.y1))]


# RAIL KEEP-OUT
# Design review of the plan, finding R3
def test_metal2_clear_of_the_rails(layout, rules):
    assert any(rect.layer.startswith("Metal2.") for rect in layout.rects), "the cell draws no Metal2"
    assert metal2_in_keepout(layout, rail_keepout(rules)) == []


@pytest.mark.parametrize("rail, side", [(0, 1), (3780, -1), (3780, 1), (7560, -1)])
def test_keepout_check_at_its_limit(layout, rules, rail, side):
    wire = next(rect for rect in layout.rects if rect.layer == "Metal2.drawing")
    height = wire.y1 - wire.y0
    edge = rail + side * rail_keepout(rules)
    for inside, y0 in ((False, edge if side > 0 else edge - height),
                       (True, edge - GRID if side > 0 else edge - height + GRID)):
        planted = copy_with(layout, wire, moved(wire, y0))
        assert bool(metal2_in_keepout(planted, rail_keepout(rules))) == inside, (rail, side, y0)


def test_keepout_check_sees_metal2_across_a_rail(layout, rules):
    wire = next(rect for rect in layout.rects if rect.layer == "Metal2.drawing")
    planted = copy_with(layout, wire, moved(wire, RAILS[1] - (wire.y1 - wire.y0) // 2))
    assert len(metal2_in_keepout(planted, rail_keepout(rules))) == 1


def test_keepout_check_refuses_another_height(layout, rules):
    with pytest.raises(ValueError, match="height"):
        metal2_in_keepout(replace(layout, height=HEIGHT // 2), rail_keepout(rules))


# PINS
# Design review of the plan, finding R9
def test_signal_pins_are_metal1_bars(layout, template, signals):
    assert set(signals) <= set(layout.pins)
    assert pin_faults(layout, template, signals) == []


def test_pin_check_at_the_least_length(layout, template, signals):
    bar = layout.pins[signals[0]][0]
    for length, fails in ((PIN_LENGTH, False), (PIN_LENGTH - GRID, True)):
        planted = copy_with(layout, bar, replace(bar, x1=bar.x0 + length))
        labelled = replace(planted, labels=planted.labels + [Label("Metal1.pin", bar.net, bar.x0, bar.y0)])
        assert bool(pin_faults(labelled, template, signals)) == fails, length


def test_pin_check_at_the_rail_edge(layout, template, signals):
    bar = layout.pins[signals[0]][0]
    height = bar.y1 - bar.y0
    limit = RAILS[1] - template.rail_half
    for y1, fails in ((limit, False), (limit + GRID, True)):
        planted = copy_with(layout, bar, moved(bar, y1 - height))
        labelled = replace(planted, labels=planted.labels + [Label("Metal1.pin", bar.net, bar.x0, y1 - height)])
        assert bool(pin_faults(labelled, template, signals)) == fails, y1


def test_pin_check_refuses_a_vertical_bar(layout, template, signals):
    bar = layout.pins[signals[0]][0]
    upright = replace(bar, x1=bar.x0 + (bar.y1 - bar.y0), y1=bar.y0 + PIN_LENGTH + 100)
    assert any("not horizontal" in fault
               for fault in pin_faults(copy_with(layout, bar, upright), template, signals))


def test_pin_check_refuses_a_missing_pin(layout, template, signals):
    pins = {net: bars for net, bars in layout.pins.items() if net != signals[0]}
    rects = [rect for rect in layout.rects if rect not in layout.pins[signals[0]]]
    assert pin_faults(replace(layout, pins=pins, rects=rects), template, signals) == [f"{signals[0]}: no pin"]


# CELL FRAME AND GRID
def test_width_is_whole_sites_and_height_two_rows(layout):
    assert layout.width > 0 and layout.width % SITE == 0
    assert layout.height == HEIGHT
    boundary = [rect for rect in layout.rects if rect.layer.startswith("prBoundary.")]
    assert boundary and all((rect.x0, rect.y0, rect.x1, rect.y1) == (0, 0, layout.width, HEIGHT)
                            for rect in boundary)


def test_every_shape_on_the_grid(layout):
    assert off_grid(layout) == []


def test_grid_check_sees_one_shifted_shape(layout):
    shape = layout.rects[len(layout.rects) // 2]
    shifted = replace(shape, x0=shape.x0 + 2, x1=shape.x1 + 2)
    assert off_grid(copy_with(layout, shape, shifted)) == [shifted]


# ROUTABILITY
def test_fourteen_device_latch_routes_within_nine_sites():
    description = yaml.safe_load((CASE / "wide_latch.yaml").read_text())
    ports = [port["name"] for port in description["ports"]]
    layout = synthesise_file(CASE / "wide_latch.cdl", "wide_latch", ports, max_sites=description["max_sites"])
    assert layout.width <= description["max_sites"] * SITE
    assert off_grid(layout) == []
