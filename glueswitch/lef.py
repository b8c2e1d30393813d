from glueswitch.cdl import SUPPLIES
from glueswitch.template import SITE_WIDTH

SITE_NAME = "GlueSite"
METAL_LAYERS = {"Metal1.drawing": "Metal1", "Metal2.drawing": "Metal2"}
PIN_LAYER = "Metal1"


def um(value):
    return f"{value / 1000:.3f}"


def rect_line(rect):
    return f"        RECT {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)} ;"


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


def cell_lef(layout, directions):
    """LEF macro from the same shape list as the GDS: a signal pin is all Metal1 of its net, a supply pin
    its rails, and every other metal is OBS."""
    name = layout.name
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
    pin_rects = set()
    for net in (port for port in directions if port in layout.pins):
        direction = directions[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;"]
        if net == "VDD":
            lines += ["    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif net == "VSS":
            lines += ["    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines += ["    PORT", f"      LAYER {PIN_LAYER} ;"]
        port = {(rect.x0, rect.y0, rect.x1, rect.y1): rect for rect in layout.pins[net]}
        if net not in SUPPLIES:
            # all of a signal's Metal1 is the pin, so that none of it blocks a via on the bar as OBS
            for rect in layout.rects:
                if rect.layer == f"{PIN_LAYER}.drawing" and rect.net == net:
                    port.setdefault((rect.x0, rect.y0, rect.x1, rect.y1), rect)
        for key in sorted(port, key=lambda k: (k[1], k[0], k[3], k[2])):
            lines.append(rect_line(port[key]))
            pin_rects.add(key + (net,))
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer, lef_layer in METAL_LAYERS.items():
        rects = [rect for rect in layout.rects if rect.layer == layer
                 and (rect.x0, rect.y0, rect.x1, rect.y1, rect.net) not in pin_rects]
        if rects:
            lines.append(f"    LAYER {lef_layer} ;")
            lines += [rect_line(rect).replace("        ", "      ", 1)
                      for rect in sorted(rects, key=lambda r: (r.y0, r.x0, r.y1, r.x1))]
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)
