from dataclasses import dataclass, fields

from glueswitch.rules import load_rules

# KIT ROW
ROW_HEIGHT = 3780       # sg13g2_stdcell row
SITE_WIDTH = 480
RAIL_WIDTH = 440
TIE_HEIGHT = 300
TIE_PITCH = 480         # tie contacts centred on 240 + 480 k, as in the kit's cells
NWELL_BOTTOM = 1750     # the kit row's NWell edge, so kit neighbours merge without a notch

# Metal2 pad that the block's power grid drops on a rail where a TopMetal1 stripe crosses it
GRID_PAD_HALF_HEIGHT = 220


@dataclass(frozen=True)
class Template:
    """Edges of the lower half in nm; the upper half is its mirror about the VDD rail."""
    height: int
    rail_half: int
    tie_half: int
    tie_psd_half: int
    nmos_bottom: int
    nmos_top: int
    nwell_bottom: int
    psd_bottom: int
    pmos_bottom: int
    pmos_top: int
    psd_top: int
    well_tie_bottom: int
    nwell_side: int
    activ_side: int
    poly_side: int
    metal1_side: int
    metal2_keepout: int
    gap_centre: int

    def mirror(self, y):
        return self.height - y

    def nmos_max_width(self):
        return self.nmos_top - self.nmos_bottom

    def pmos_max_width(self):
        return self.pmos_top - self.pmos_bottom

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def build_template(rules=None):
    rules = rules or load_rules()
    nm = rules.nm
    tie_half = TIE_HEIGHT // 2
    tie_psd_half = tie_half + nm("pSD_c1")
    nmos_top = NWELL_BOTTOM - nm("NW_d")
    pmos_bottom = NWELL_BOTTOM + nm("NW_c")
    well_tie_bottom = ROW_HEIGHT - tie_half
    psd_top = well_tie_bottom - nm("pSD_d1")
    return Template(
        height=2 * ROW_HEIGHT,
        rail_half=RAIL_WIDTH // 2,
        tie_half=tie_half,
        tie_psd_half=tie_psd_half,
        nmos_bottom=tie_psd_half + nm("pSD_j"),
        nmos_top=nmos_top,
        nwell_bottom=NWELL_BOTTOM,
        psd_bottom=pmos_bottom - nm("pSD_i"),
        pmos_bottom=pmos_bottom,
        pmos_top=psd_top - nm("pSD_i"),
        psd_top=psd_top,
        well_tie_bottom=well_tie_bottom,
        nwell_side=nm("NW_e"),
        # PMOS Activ keeps pSD.c inside a pSD that ends on the cell side
        activ_side=max(nm("pSD_c"), (nm("Act_b") + 1) // 2),
        poly_side=(nm("Gat_b") + 1) // 2,
        metal1_side=(nm("M1_b") + 1) // 2,
        metal2_keepout=GRID_PAD_HALF_HEIGHT + nm("Mn_b"),
        gap_centre=(nmos_top + pmos_bottom) // 2,
    )


def template_violations(template, rules=None):
    """Each edge of the template against the rules it is drawn from."""
    rules = rules or load_rules()
    nm = rules.nm
    t = template
    gate_pad = nm("Cnt_a") // 2 + nm("Cnt_d")
    checks = [
        ("pSD.c1 substrate tie", t.tie_psd_half - t.tie_half, nm("pSD_c1")),
        ("pSD.j NMOS below the tie's pSD", t.nmos_bottom - t.tie_psd_half, nm("pSD_j")),
        ("NW.d NMOS to NWell", t.nwell_bottom - t.nmos_top, nm("NW_d")),
        ("NW.f substrate tie to NWell", t.nwell_bottom - t.tie_half, nm("NW_f")),
        ("NW.c NWell around PMOS", t.pmos_bottom - t.nwell_bottom, nm("NW_c")),
        ("pSD.j NMOS to pSD over PMOS", t.psd_bottom - t.nmos_top, nm("pSD_j")),
        ("pSD.i pSD below PMOS", t.pmos_bottom - t.psd_bottom, nm("pSD_i")),
        ("pSD.i pSD above PMOS", t.psd_top - t.pmos_top, nm("pSD_i")),
        ("pSD.d1 pSD to the well tie", t.well_tie_bottom - t.psd_top, nm("pSD_d1")),
        ("NW.e NWell around the well tie", (t.height - t.nwell_bottom) - (t.height // 2 + t.tie_half),
         nm("NW_e")),
        ("NW.e NWell past the cell side", t.nwell_side, nm("NW_e")),
        ("Gat.d gate contact pad to NMOS", t.gap_centre - gate_pad - t.nmos_top, nm("Gat_d")),
        ("Gat.d gate contact pad to PMOS", t.pmos_bottom - t.gap_centre - gate_pad, nm("Gat_d")),
        ("Cnt.e gate contact to NMOS", t.gap_centre - nm("Cnt_a") // 2 - t.nmos_top, nm("Cnt_e")),
        ("Cnt.e gate contact to PMOS", t.pmos_bottom - t.gap_centre - nm("Cnt_a") // 2, nm("Cnt_e")),
        ("pSD.c PMOS to the cell side", t.activ_side, nm("pSD_c")),
        ("Act.b Activ to the cell side", 2 * t.activ_side, nm("Act_b")),
        ("Gat.b GatPoly to the cell side", 2 * t.poly_side, nm("Gat_b")),
        ("M1.b Metal1 to the cell side", 2 * t.metal1_side, nm("M1_b")),
        ("Metal2 keep-out past the grid pad", t.metal2_keepout - GRID_PAD_HALF_HEIGHT, nm("Mn_b")),
    ]
    return [f"{name}: {value} nm, rule {limit} nm" for name, value, limit in checks if value < limit]
