import sys
from dataclasses import dataclass
from pathlib import Path

OFFSETS = 7
ORIENTS = ("R0", "MY")
FIXED = ("FIRM", "LOCKED")
STRIPE_LAYER = "TopMetal1"
TRACK_LAYER = "Metal2"


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    site: int                 # site index from the row's origin
    orient: str
    fixed: bool
    x0: int                   # instance box in database units
    x1: int
    track: int                # first Metal2 track from the left edge, database units


@dataclass(frozen=True)
class Stripe:
    net: str
    x0: int
    x1: int


def covers(inst, stripe):
    return inst.x0 <= stripe.x0 and stripe.x1 <= inst.x1


def judge(cells, placed, stripes):
    """Problems with the fixed instances: an empty list passes."""
    problems = []
    nets = sorted({stripe.net for stripe in stripes})
    if not nets:
        problems.append(f"no {STRIPE_LAYER} stripe in the grid")

    for cell in cells:
        mine = [p for p in placed if p.master == cell]
        if not mine:
            problems.append(f"{cell}: no instance")
            continue

        fixed = {(p.site % OFFSETS, p.orient) for p in mine if p.fixed}
        for orient in ORIENTS:
            missing = [k for k in range(OFFSETS) if (k, orient) not in fixed]
            if missing:
                problems.append(f"{cell}: no fixed instance in {orient} at site index modulo "
                                f"{OFFSETS} of {', '.join(map(str, missing))}")

        for net in nets:
            if not any(covers(p, s) for p in mine for s in stripes if s.net == net):
                problems.append(f"{cell}: no instance wholly under a {net} stripe of {STRIPE_LAYER}")
    return problems


def report(cells, placed, stripes, dbu):
    lines = []
    for cell in cells:
        mine = sorted((p for p in placed if p.master == cell and p.fixed),
                      key=lambda p: (p.orient, p.site % OFFSETS))
        lines.append(f"{cell}: {sum(p.master == cell for p in placed)} instances, {len(mine)} fixed")
        for p in mine:
            under = [s.net for s in stripes if covers(p, s)]
            note = f", under the {under[0]} stripe" if under else ""
            lines.append(f"  {p.orient} site {p.site} (modulo {OFFSETS}: {p.site % OFFSETS}), "
                         f"first {TRACK_LAYER} track {p.track / dbu:.2f} um in{note}")
    return lines


# DATABASE
def read_block(odb_path, cells):
    import odb

    db = odb.dbDatabase.create()
    if odb.read_db(db, str(odb_path)) is None:
        raise SystemExit(f"check_placement: cannot read {odb_path}")
    block = db.getChip().getBlock()
    tech = db.getTech()

    rows = [row for row in block.getRows() if row.getSite().getName() == "GlueSite"]
    if not rows:
        raise SystemExit("check_placement: the block has no GlueSite row")
    grid = block.findTrackGrid(tech.findLayer(TRACK_LAYER))
    tracks = grid.getGridX()
    pitch = tracks[1] - tracks[0]

    placed = []
    for inst in block.getInsts():
        master = inst.getMaster().getName()
        if master not in cells:
            continue
        box = inst.getBBox()
        row = next((r for r in rows if r.getBBox().yMin() == box.yMin()
                    and r.getBBox().xMin() <= box.xMin() < r.getBBox().xMax()), None)
        if row is None:
            raise SystemExit(f"check_placement: {inst.getName()} stands in no GlueSite row")
        site_width = row.getSite().getWidth()
        site, rest = divmod(box.xMin() - row.getOrigin()[0], site_width)
        if rest:
            raise SystemExit(f"check_placement: {inst.getName()} is off the site grid by {rest} units")
        placed.append(Placed(
            name=inst.getName(), master=master, site=site, orient=inst.getOrient(),
            fixed=inst.getPlacementStatus() in FIXED, x0=box.xMin(), x1=box.xMax(),
            track=(tracks[0] - box.xMin()) % pitch))

    stripes = []
    for net in block.getNets():
        if net.getSigType() not in ("POWER", "GROUND"):
            continue
        for wire in net.getSWires():
            for shape in wire.getWires():
                if (not shape.isVia() and shape.getTechLayer().getName() == STRIPE_LAYER
                        and shape.getWireShapeType() == "STRIPE"):
                    stripes.append(Stripe(net.getName(), shape.xMin(), shape.xMax()))
    return placed, stripes, block.getDbUnitsPerMicron()


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: openroad -python -exit check_placement.py BLOCK.odb REPORT CELL ...")
    odb_path, report_path, cells = Path(argv[1]), Path(argv[2]), argv[3:]
    if not odb_path.is_file():
        raise SystemExit(f"check_placement: no database {odb_path}")
    placed, stripes, dbu = read_block(odb_path, cells)
    report_path.write_text("\n".join(report(cells, placed, stripes, dbu)) + "\n")
    problems = judge(cells, placed, stripes)
    for problem in problems:
        print(f"check_placement: {problem}", file=sys.stderr)
    if not problems:
        print(f"check_placement: {', '.join(cells)} fixed at every site index modulo {OFFSETS} in "
              f"{' and '.join(ORIENTS)}, each wholly under a {' and a '.join(sorted({s.net for s in stripes}))} "
              f"stripe; report in {report_path}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
