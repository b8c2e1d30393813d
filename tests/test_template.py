import json
from dataclasses import fields, replace

import pytest

from glueswitch.rules import TABLE, load_rules
from glueswitch.template import build_template, template_violations

STEP = 5        # nm, the manufacturing grid
MOST_STEPS = 400


def violated(template, rules):
    return {text.split(": ")[0] for text in template_violations(template, rules)}


def moved(template, edge, offset):
    return replace(template, **{edge: getattr(template, edge) + offset})


# PLAN NUMBERS
def test_edges_match_the_plan(template):
    t = template
    assert (t.height, 2 * t.rail_half) == (7560, 440)
    assert 2 * t.tie_half == 300
    assert (t.nmos_bottom, t.nmos_top) == (480, 1440)
    assert (t.pmos_bottom, t.pmos_top) == (2060, 3300)
    assert (t.psd_bottom, t.psd_top) == (1760, 3600)
    assert t.nwell_bottom == 1750
    assert t.nwell_side == 240
    assert t.nmos_max_width() == 960 and t.pmos_max_width() == 1240


def test_upper_half_mirrors_the_plan(template):
    t = template
    assert (t.mirror(t.nmos_top), t.mirror(t.nmos_bottom)) == (6120, 7080)
    assert (t.mirror(t.pmos_top), t.mirror(t.pmos_bottom)) == (4260, 5500)
    assert (t.mirror(t.psd_top), t.mirror(t.psd_bottom)) == (3960, 5800)
    assert t.mirror(t.nwell_bottom) == 5810


def test_built_template_has_no_violation(template, rules):
    assert template_violations(template, rules) == []


# ONE EDGE PAST ITS RULE
# Each case moves one edge the wrong way until its rule breaks. The sets name every violation
# at the first failing step and 5 nm on the safe side of the limit. Where a set holds more than
# one name, another check shares the edge. With the kit's numbers Cnt.e equals Cnt.d plus Gat.d,
# pSD.c asks more than Act.b, and the tie and NWell edges meet a tighter rule first.
CNT_GAT_N = {"Gat.d gate contact pad to NMOS", "Cnt.e gate contact to NMOS"}
CNT_GAT_P = {"Gat.d gate contact pad to PMOS", "Cnt.e gate contact to PMOS"}
EDGE_CASES = [
    # check, edge, wrong way, tight, at the first failing step, 5 nm on the safe side
    ("pSD.c1 substrate tie", "tie_half", 1, True, {"pSD.c1 substrate tie"}, set()),
    ("pSD.j NMOS below the tie's pSD", "nmos_bottom", -1, True, {"pSD.j NMOS below the tie's pSD"}, set()),
    ("NW.d NMOS to NWell", "nmos_top", 1, True, {"NW.d NMOS to NWell"}, set()),
    ("NW.f substrate tie to NWell", "tie_half", 1, False,
     {"NW.f substrate tie to NWell", "pSD.c1 substrate tie"}, {"pSD.c1 substrate tie"}),
    ("NW.c NWell around PMOS", "nwell_bottom", 1, True, {"NW.c NWell around PMOS"}, {"NW.d NMOS to NWell"}),
    ("pSD.j NMOS to pSD over PMOS", "psd_bottom", -1, False, {"pSD.j NMOS to pSD over PMOS"}, set()),
    ("pSD.i pSD below PMOS", "psd_bottom", 1, True, {"pSD.i pSD below PMOS"}, set()),
    ("pSD.i pSD above PMOS", "pmos_top", 1, True, {"pSD.i pSD above PMOS"}, set()),
    ("pSD.d1 pSD to the well tie", "well_tie_bottom", -1, True, {"pSD.d1 pSD to the well tie"}, set()),
    ("NW.e NWell around the well tie", "nwell_bottom", 1, False,
     {"NW.e NWell around the well tie", "NW.c NWell around PMOS"}, {"NW.c NWell around PMOS"}),
    ("NW.e NWell past the cell side", "nwell_side", -1, True, {"NW.e NWell past the cell side"}, set()),
    ("Gat.d gate contact pad to NMOS", "gap_centre", -1, False, CNT_GAT_N, set()),
    ("Gat.d gate contact pad to PMOS", "gap_centre", 1, False, CNT_GAT_P, set()),
    ("Cnt.e gate contact to NMOS", "gap_centre", -1, False, CNT_GAT_N, set()),
    ("Cnt.e gate contact to PMOS", "gap_centre", 1, False, CNT_GAT_P, set()),
    ("pSD.c PMOS to the cell side", "activ_side", -1, True, {"pSD.c PMOS to the cell side"}, set()),
    ("Act.b Activ to the cell side", "activ_side", -1, False,
     {"Act.b Activ to the cell side", "pSD.c PMOS to the cell side"}, {"pSD.c PMOS to the cell side"}),
    ("Gat.b GatPoly to the cell side", "poly_side", -1, True, {"Gat.b GatPoly to the cell side"}, set()),
    ("M1.b Metal1 to the cell side", "metal1_side", -1, True, {"M1.b Metal1 to the cell side"}, set()),
    ("Metal2 keep-out past the grid pad", "metal2_keepout", -1, True,
     {"Metal2 keep-out past the grid pad"}, set()),
]


def test_every_check_has_an_edge_case(rules):
    # every check fails on a template of zero edges, so this lists them all
    zero = build_template(rules)
    zero = replace(zero, **{field.name: 0 for field in fields(zero)})
    assert violated(zero, rules) == {case[0] for case in EDGE_CASES}


@pytest.mark.parametrize("check, edge, wrong, tight, failing, safe", EDGE_CASES,
                         ids=[case[0] for case in EDGE_CASES])
def test_edge_just_past_its_rule(check, edge, wrong, tight, failing, safe, template, rules):
    step = next((step for step in range(1, MOST_STEPS + 1)
                 if check in violated(moved(template, edge, wrong * STEP * step), rules)), None)
    assert step is not None, f"{check} never fires within {MOST_STEPS} steps of {edge}"
    assert (step == 1) == tight
    assert violated(moved(template, edge, wrong * STEP * step), rules) == failing
    assert check not in violated(moved(template, edge, wrong * STEP * (step - 1)), rules)
    assert violated(moved(template, edge, wrong * STEP * (step - 2)), rules) == safe


# RULE TABLE CHANGES
def changed_rules(tmp_path, **values):
    table = json.loads(TABLE.read_text())
    table["rules"].update(values)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    return load_rules(path)


def test_larger_nw_d_lowers_the_nmos_top(template, rules, tmp_path):
    wider = changed_rules(tmp_path, NW_d=round(rules["NW_d"] + 0.05, 3))
    moved_template = build_template(wider)
    assert template.nmos_top - moved_template.nmos_top == 50
    assert moved_template.nmos_bottom == template.nmos_bottom
    assert template_violations(moved_template, wider) == []
    assert violated(template, wider) == {"NW.d NMOS to NWell"}


def test_larger_psd_j_raises_the_nmos_bottom(template, rules, tmp_path):
    wider = changed_rules(tmp_path, pSD_j=round(rules["pSD_j"] + 0.02, 3))
    moved_template = build_template(wider)
    assert moved_template.nmos_bottom - template.nmos_bottom == 20
    assert moved_template.nmos_top == template.nmos_top
    assert template_violations(moved_template, wider) == []
    assert "pSD.j NMOS below the tie's pSD" in violated(template, wider)


def test_rule_off_the_grid_is_refused(tmp_path):
    rules = changed_rules(tmp_path, NW_d=0.312)
    with pytest.raises(ValueError, match="NW_d"):
        build_template(rules)
