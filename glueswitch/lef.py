import klayout.db as kdb

from glueswitch.cdl import SUPPLIES
from glueswitch.template import SITE_WIDTH

SITE_NAME = "GlueSite"
METAL_LAYERS = {"Metal1.drawing": "Metal1", "Metal2.drawing": "Metal2"}
PIN_LAYER = "Metal1"
ANTENNA_MODEL = "OXIDE1"        # thin gate oxide, as the kit's LEF names it


def um(value):
    return f"{value / 1000:.3f}"


def um2(value):
    return f"{value / 1e6:.4f}"


def rect_line(rect, indent):
    x0, y0, x1, y1 = rect
    return f"{indent}RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;"


def site_lef(height):
    return "\n".join([
        "VERSION 5.8 ;",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {um(SITE_WIDTH)} BY {um(height)} ;",
        f"END {SITE_NAME}",
        "END LIBRARY",
        "",
    ])


# MERGED SHAPES

def merged_rects(rects, whole=()):
    """Rectangles that cover the union of rects and whole, none overlapping or inside another.

    Each rectangle of whole is kept as it is and the rest is cut around it, so that a pin bar stays
    one rectangle that a block's via can land on."""
    kept = kdb.Region()
    for rect in whole:
        kept.insert(kdb.Box(*rect))
    if kept.merged().area() != sum(kdb.Box(*rect).area() for rect in whole):
        raise ValueError(f"rectangles to keep whole overlap: {sorted(whole)}")
    rest = kdb.Region()
    for rect in rects:
        rest.insert(kdb.Box(*rect))
    rest = (rest - kept).merged()
    found = list(whole)
    for polygon in rest.each():
        for piece in polygon.decompose_convex(kdb.Polygon.PO_any):
            box = piece.bbox()
            if piece.area() != box.area():
                raise ValueError(f"metal that is not a union of rectangles near {box}")
            found.append((box.left, box.bottom, box.right, box.top))
    return sorted(found, key=lambda r: (r[1], r[0], r[3], r[2]))


# ANTENNA AREAS

def antenna_areas(layout):
    """Gate area and diffusion area of each net, in nm2, from the drawn Activ, GatPoly and Cont.

    A gate is Activ under the net's poly. A diffusion piece is device Activ outside every gate and
    belongs to the net of the contacts on it; a piece between two gates of a stack has none."""
    device_activ, all_poly, poly, contacts = kdb.Region(), kdb.Region(), {}, []
    for rect in layout.rects:
        box = kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1)
        if rect.layer == "Activ.drawing" and rect.net is None:     # ties carry their supply net
            device_activ.insert(box)
        elif rect.layer == "GatPoly.drawing":
            all_poly.insert(box)
            poly.setdefault(rect.net, kdb.Region()).insert(box)
        elif rect.layer == "Cont.drawing":
            contacts.append((box, rect.net))
    device_activ.merge()

    gate = {}
    for net, region in poly.items():
        area = (region.merged() & device_activ).area()
        if area:
            if net is None:
                raise ValueError(f"{layout.name}: a gate without a net")
            gate[net] = area

    diffusion = {}
    for piece in (device_activ - all_poly).each():
        nets = {net for box, net in contacts if piece.inside(box.center())}
        if len(nets) > 1:
            raise ValueError(f"{layout.name}: diffusion at {piece.bbox()} has contacts of {sorted(nets)}")
        if nets:
            net = nets.pop()
            diffusion[net] = diffusion.get(net, 0) + piece.area()
    return gate, diffusion


# MACRO

def cell_lef(layout, directions):
    """LEF macro from the same shape list as the GDS.

    A signal pin is all Metal1 of its net with the bar kept whole, a supply pin its rails, and every
    other metal is OBS. Each layer of a pin or of OBS is written merged, with no rectangle overlapping
    another."""
    name = layout.name
    gate, diffusion = antenna_areas(layout)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(layout.width)} BY {um(layout.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    in_pins = set()
    for net in (port for port in directions if port in layout.pins):
        lines += [f"  PIN {net}", f"    DIRECTION {directions[net]} ;"]
        if net == "VDD":
            lines += ["    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif net == "VSS":
            lines += ["    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            if net in diffusion:
                lines.append(f"    ANTENNADIFFAREA {um2(diffusion[net])} LAYER {PIN_LAYER} ;")
            if net in gate:
                lines += [f"    ANTENNAMODEL {ANTENNA_MODEL} ;",
                          f"      ANTENNAGATEAREA {um2(gate[net])} LAYER {PIN_LAYER} ;"]
        bars = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in layout.pins[net]]
        port = list(bars)
        if net not in SUPPLIES:
            # all of a signal's Metal1 is the pin, so that none of it blocks a via on the bar as OBS
            port += [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in layout.rects
                     if rect.layer == f"{PIN_LAYER}.drawing" and rect.net == net]
        in_pins.update((f"{PIN_LAYER}.drawing", key, net) for key in port)
        lines += ["    PORT", f"      LAYER {PIN_LAYER} ;"]
        lines += [rect_line(rect, "        ") for rect in merged_rects(port, bars)]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer, lef_layer in METAL_LAYERS.items():
        rects = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in layout.rects if rect.layer == layer
                 and (layer, (rect.x0, rect.y0, rect.x1, rect.y1), rect.net) not in in_pins]
        if rects:
            lines.append(f"    LAYER {lef_layer} ;")
            lines += [rect_line(rect, "      ") for rect in merged_rects(rects)]
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)
