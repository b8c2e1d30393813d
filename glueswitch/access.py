"""Pin access: can a block router land each Via1 of the platform on every signal pin?

A cell's LEF macro is what a block router sees, so the check reads the macro, the platform's tech
LEF (its single-cut Via1 definitions) and its track file (the Metal2 pitch). The cell is placed at
every x offset on the manufacturing grid against the vertical Metal2 tracks, upright (R0) and
mirrored about its vertical axis (MY); the seven offsets of site against track are among them. At
each offset and for each via, some track must carry the via onto a pin rectangle that holds the
via's Metal1 whole, with

- M1.b between the via's Metal1 and every other Metal1 of the macro (OBS and other pins);
- the via's Metal2, grown along the track to Mn.d, at Mn.b from the macro's Metal2 (OBS) and from
  the power grid's Metal2 pad over each rail, as tall as the rail and taken to run the whole width
  (a stripe may stand over any part of the cell).

The via's centre is put at the centre height of the pin rectangle. Double-cut vias are left out:
a router uses them to double a via that already lands, not to reach a pin.
"""
import math
from dataclasses import dataclass, field

from glueswitch.graph import shift
from glueswitch.spacing import covers, distance

SUPPLY_USES = ("POWER", "GROUND")


class AccessError(ValueError):
    """A LEF or track file that cannot be read."""


@dataclass
class Via:
    name: str
    metal1: tuple           # rect, nm, about the via's centre
    metal2: tuple


@dataclass
class Pin:
    name: str
    use: str
    rects: list = field(default_factory=list)       # (layer, rect)
    antenna: dict = field(default_factory=dict)     # ANTENNAGATEAREA or ANTENNADIFFAREA -> um2


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)          # (layer, rect)


def nm(text, where):
    try:
        value = float(text) * 1000
    except ValueError:
        raise AccessError(f"{where}: {text!r} is not a number") from None
    return round(value)


def lef_lines(text, source):
    """Statements of a LEF file, each a list of words, with its line number; comments dropped."""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if words:
            yield number, words


def rect_of(words, where):
    if len(words) != 6 or words[-1] != ";":
        raise AccessError(f"{where}: RECT needs four numbers and ';'")
    return tuple(nm(word, where) for word in words[1:5])


def read_vias(text, source, cut_layer="Via1"):
    """Single-cut vias through cut_layer, by name, from a tech LEF."""
    vias, current = {}, None
    for number, words in lef_lines(text, source):
        where = f"{source}:{number}"
        keyword = words[0].upper()
        if keyword == "VIA" and len(words) >= 2 and current is None:
            current = {"name": words[1], "layers": [], "layer": None}
        elif current is None:
            continue
        elif keyword == "END" and len(words) == 2 and words[1] == current["name"]:
            layers = current["layers"]
            cuts = [rect for layer, rect in layers if layer == cut_layer]
            if cuts:
                below = [rect for layer, rect in layers if layer == "Metal1"]
                above = [rect for layer, rect in layers if layer == "Metal2"]
                if len(cuts) == 1:
                    if len(below) != 1 or len(above) != 1:
                        raise AccessError(f"{where}: via {current['name']} has not one Metal1 and one "
                                          f"Metal2 rectangle")
                    vias[current["name"]] = Via(current["name"], below[0], above[0])
            current = None
        elif keyword == "LAYER":
            current["layer"] = words[1]
        elif keyword == "RECT":
            if current["layer"] is None:
                raise AccessError(f"{where}: RECT before LAYER in via {current['name']}")
            current["layers"].append((current["layer"], rect_of(words, where)))
        elif keyword not in ("RESISTANCE",):
            raise AccessError(f"{where}: unexpected {words[0]} in via {current['name']}")
    if current is not None:
        raise AccessError(f"{source}: via {current['name']} has no END")
    if not vias:
        raise AccessError(f"{source}: no single-cut via through {cut_layer}")
    return vias


def read_track_pitch(text, source, layer="Metal2"):
    """Pitch of a layer's vertical tracks from the platform's make_tracks lines.

    Every offset on the grid is tried, so the track file's offset is not needed."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "make_tracks" and words[1] == layer:
            options = dict(zip(words[2::2], words[3::2]))
            if "-x_pitch" not in options:
                raise AccessError(f"{source}: {layer} tracks without -x_pitch")
            pitch = nm(options["-x_pitch"], source)
            if pitch <= 0:
                raise AccessError(f"{source}: {layer} track pitch {pitch} nm")
            return pitch
    raise AccessError(f"{source}: no make_tracks line for {layer}")


MACRO_SKIP = ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "DIRECTION", "SHAPE", "END",
              "ANTENNAMODEL")
ANTENNA_AREAS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


def antenna_of(words, where):
    """An antenna area in um2 from 'KEYWORD value [LAYER name] ;'."""
    if words[-1] != ";" or len(words) not in (3, 5) or (len(words) == 5 and words[2].upper() != "LAYER"):
        raise AccessError(f"{where}: {words[0]} needs 'value [LAYER name] ;'")
    try:
        value = float(words[1])
    except ValueError:
        raise AccessError(f"{where}: {words[0]} {words[1]!r} is not a number") from None
    if not value >= 0:
        raise AccessError(f"{where}: {words[0]} {words[1]} is not an area")
    return value


def read_macros(text, source):
    macros, macro, pin, target, layer = {}, None, None, None, None
    for number, words in lef_lines(text, source):
        where = f"{source}:{number}"
        keyword = words[0].upper()
        if macro is None:
            if keyword == "MACRO":
                macro = Macro(words[1], 0, 0)
            elif keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "END"):
                continue
            else:
                raise AccessError(f"{where}: unexpected {words[0]} outside a macro")
            continue
        if keyword == "SIZE":
            if len(words) != 5 or words[2].upper() != "BY":
                raise AccessError(f"{where}: SIZE needs 'W BY H ;'")
            macro.width, macro.height = nm(words[1], where), nm(words[3], where)
        elif keyword == "PIN":
            pin = Pin(words[1], "SIGNAL")
            macro.pins[pin.name] = pin
        elif keyword == "USE" and pin is not None:
            pin.use = words[1].upper()
        elif keyword in ANTENNA_AREAS:
            if pin is None:
                raise AccessError(f"{where}: {words[0]} outside a pin")
            if keyword in pin.antenna:
                raise AccessError(f"{where}: a second {words[0]} in pin {pin.name}")
            pin.antenna[keyword] = antenna_of(words, where)
        elif keyword == "PORT":
            target, layer = pin.rects, None
        elif keyword == "OBS":
            target, layer, pin = macro.obs, None, None
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            if target is None or layer is None:
                raise AccessError(f"{where}: RECT outside a PORT or OBS layer")
            target.append((layer, rect_of(words, where)))
        elif keyword == "END" and len(words) == 2 and words[1] == macro.name:
            if macro.width <= 0 or macro.height <= 0:
                raise AccessError(f"{source}: macro {macro.name} has no SIZE")
            macros[macro.name] = macro
            macro, pin, target, layer = None, None, None, None
        elif keyword == "END":
            if len(words) == 1:
                target = None
            elif pin is not None and words[1] == pin.name:
                pin, target = None, None
        elif keyword in MACRO_SKIP:
            continue
        else:
            raise AccessError(f"{where}: unexpected {words[0]} in macro {macro.name}")
    if macro is not None:
        raise AccessError(f"{source}: macro {macro.name} has no END")
    if not macros:
        raise AccessError(f"{source}: no macro")
    return macros


@dataclass(frozen=True)
class Limits:
    """Rules the check applies, nm and um2, from the rule table."""
    metal1_space: int       # M1.b
    metal2_space: int       # Mn.b
    metal2_area: float      # Mn.d, um2

    @classmethod
    def from_rules(cls, rules):
        return cls(rules.nm("M1_b"), rules.nm("Mn_b"), rules["Mn_d"])


def grown(rect, area_um2, grid=5):
    """A via's Metal2 grown evenly along its vertical track until it meets the least area."""
    width, height = rect[2] - rect[0], rect[3] - rect[1]
    need = area_um2 * 1e6 / width
    if height >= need:
        return rect
    extra = math.ceil((need - height) / 2 / grid) * grid
    return (rect[0], rect[1] - extra, rect[2], rect[3] + extra)


def mirrored(macro):
    """The macro as placed in MY: x runs from the other side."""
    def flip(rect):
        return (macro.width - rect[2], rect[1], macro.width - rect[0], rect[3])
    pins = {name: Pin(pin.name, pin.use, [(layer, flip(rect)) for layer, rect in pin.rects])
            for name, pin in macro.pins.items()}
    return Macro(macro.name, macro.width, macro.height, pins, [(layer, flip(rect)) for layer, rect in macro.obs])


def access_points(macro, pin_name, via, limits, pitch, offset):
    """Via centres on a track at this offset where the via lands on the pin and keeps every rule."""
    pin = macro.pins[pin_name]
    others_m1 = [rect for layer, rect in macro.obs if layer == "Metal1"]
    others_m1 += [rect for name, other in macro.pins.items() if name != pin_name
                  for layer, rect in other.rects if layer == "Metal1"]
    others_m2 = [rect for layer, rect in macro.obs if layer == "Metal2"]
    others_m2 += [rect for name, other in macro.pins.items() if name != pin_name
                  for layer, rect in other.rects if layer == "Metal2"]
    rails = [rect for other in macro.pins.values() if other.use in SUPPLY_USES
             for layer, rect in other.rects if layer == "Metal1" and rect[0] <= 0 and rect[2] >= macro.width]
    # the grid's Metal2 pad is as tall as the rail under it and may stand anywhere along it
    pads = [(-10 ** 9, rect[1], 10 ** 9, rect[3]) for rect in rails]
    if not rails:
        raise AccessError(f"{macro.name}: no rail pin spanning the cell")
    found = []
    for layer, bar in pin.rects:
        if layer != "Metal1":
            continue
        y = (bar[1] + bar[3]) // 2
        first = math.ceil((bar[0] - offset) / pitch)
        last = math.floor((bar[2] - offset) / pitch)
        for track in range(first, last + 1):
            x = offset + track * pitch
            metal1 = shift(via.metal1, x, y)
            if not covers(bar, metal1):
                continue
            metal2 = grown(shift(via.metal2, x, y), limits.metal2_area)
            if any(distance(metal1, other) < limits.metal1_space for other in others_m1):
                continue
            if any(distance(metal2, other) < limits.metal2_space for other in others_m2 + pads):
                continue
            found.append((x, y))
    return found


def missing_access(macro, vias, limits, pitch, grid=5):
    """Each (pin, via, orientation, offset) with no access point, as text; empty when all are reached."""
    signals = [name for name, pin in macro.pins.items() if pin.use not in SUPPLY_USES]
    if not signals:
        raise AccessError(f"{macro.name}: no signal pin")
    faults = []
    for orientation, placed in (("R0", macro), ("MY", mirrored(macro))):
        for name in signals:
            for via in vias.values():
                missed = [offset for offset in range(0, pitch, grid)
                          if not access_points(placed, name, via, limits, pitch, offset)]
                if missed:
                    faults.append(f"{macro.name} {name}: no {via.name} in {orientation} at "
                                  f"{len(missed)} track offsets, first {missed[0]} nm")
    return faults
