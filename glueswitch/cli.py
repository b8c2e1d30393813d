import argparse
import sys
import time
from pathlib import Path

import yaml

from glueswitch.cdl import NetlistError
from glueswitch.gds import write_gds
from glueswitch.lef import cell_lef, site_lef
from glueswitch.router import RoutingError
from glueswitch.rules import load_rules
from glueswitch.synth import synthesise_file
from glueswitch.template import build_template

LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "power": "INOUT",
                  "ground": "INOUT"}


def read_description(path):
    try:
        description = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise NetlistError(f"{path}: cannot read the cell description ({error})") from None
    if not isinstance(description, dict) or not isinstance(description.get("ports"), list):
        raise NetlistError(f"{path}: the cell description has no port list")
    for index, port in enumerate(description["ports"]):
        if not isinstance(port, dict) or not isinstance(port.get("name"), str):
            raise NetlistError(f"{path}: port entry {index + 1} needs a name and a direction")
        if port.get("direction") not in LEF_DIRECTIONS:
            raise NetlistError(f"{path}: port {port['name']} has direction {port.get('direction')!r}, "
                               f"not one of {', '.join(LEF_DIRECTIONS)}")
    return description


def synth(args):
    rules = load_rules(args.rules) if args.rules else load_rules()
    for cell in args.cells_to_draw:
        synth_cell(args, cell, rules)


def synth_cell(args, cell, rules):
    start = time.monotonic()
    cells = Path(args.cells)
    description = read_description(cells / f"{cell}.yaml")
    ports = [port["name"] for port in description["ports"]]
    directions = {port["name"]: LEF_DIRECTIONS[port["direction"]] for port in description["ports"]}
    layout = synthesise_file(cells / f"{cell}.cdl", cell, ports, rules, description.get("max_sites"))

    gds_path = Path(args.gds_dir) / f"{cell}.gds"
    lef_path = Path(args.lef_dir) / f"{cell}.lef"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    write_gds(layout, gds_path)
    lef_path.write_text(cell_lef(layout, directions))
    (lef_path.parent / "glueswitch_site.lef").write_text(site_lef(build_template(rules).height))
    area = layout.width * layout.height / 1e6
    print(f"{cell}: {layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, {area:.2f} um2, "
          f"synthesised in {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glueswitch")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("synth", help="draw cells from their CDL netlists")
    command.add_argument("cells_to_draw", nargs="+", metavar="CELL")
    command.add_argument("--cells", default="cells", help="folder of CDL netlists and cell descriptions")
    command.add_argument("--rules", help="rule table (default: the committed one)")
    command.add_argument("--gds-dir", default="build/gds")
    command.add_argument("--lef-dir", default="build/lef")
    args = parser.parse_args(argv)
    try:
        synth(args)
    except (NetlistError, RoutingError, ValueError, KeyError) as error:
        print(f"glueswitch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
