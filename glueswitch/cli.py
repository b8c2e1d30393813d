import argparse
import multiprocessing
import os
import sys
import time
from pathlib import Path

from glueswitch.cdl import NetlistError
from glueswitch.compiled import CompiledError
from glueswitch.description import read_description
from glueswitch.gds import import_ihp, write_gds
from glueswitch.inputs import cell_inputs, is_current, stamp_path, synthesiser_files, writer_versions
from glueswitch.leakage import LeakageError, measure, worst
from glueswitch.lef import cell_lef, site_lef
from glueswitch.router import RoutingError
from glueswitch.rules import load_rules
from glueswitch.synth import synthesise_file
from glueswitch.template import build_template

LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "power": "INOUT",
                  "ground": "INOUT"}
CELL_FAILURES = (NetlistError, RoutingError, CompiledError, ValueError, KeyError)


def kit_area(description, cell):
    """The kit equivalent's area in um2, or None where the description names none."""
    if "kit_equivalent" not in description:
        return None
    kit = description["kit_equivalent"]
    area = kit.get("area_um2") if isinstance(kit, dict) else None
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not area > 0:
        raise NetlistError(f"{cell}: kit_equivalent area_um2 = {area!r} is not an area above 0")
    return area


def against_kit(area, kit):
    """The cell's area beside its kit equivalent's, as make all prints it."""
    if kit is None:
        return "no kit equivalent"
    if area > kit:
        return f"kit equivalent {kit:.2f} um2, over it by {area - kit:.2f} um2 ({area / kit:.2f} times)"
    return f"kit equivalent {kit:.2f} um2, {area / kit:.2f} times"


def synth(args):
    rules = load_rules(args.rules) if args.rules else load_rules()
    cells = list(dict.fromkeys(args.cells_to_draw))
    sources, versions = synthesiser_files(), writer_versions()
    inputs, stale, status = {}, [], 0
    for cell in cells:
        try:
            inputs[cell] = cell_inputs(cell, args.cells, sources, args.rules, versions)
        except NetlistError as error:
            print(f"glueswitch: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        if args.force or not is_current(cell, inputs[cell], args.gds_dir, args.lef_dir):
            stale.append(cell)
        else:
            print(f"{cell}: drawn from these inputs already, kept", flush=True)
    if not stale:
        return status
    workers = min(args.jobs, len(stale))
    shares = [stale[index::workers] for index in range(workers)]
    if workers == 1:
        return draw_share(args, shares[0], rules, inputs) or status

    # Spawned workers start from a clean interpreter, so each one pays the kit import on its own clock.
    context = multiprocessing.get_context("spawn")
    processes = [context.Process(target=draw_share_and_exit, args=(args, share, rules, inputs))
                 for share in shares]
    for process in processes:
        process.start()
    for process in processes:
        process.join()
    return 1 if status or any(process.exitcode for process in processes) else 0


def draw_share(args, cells, rules, inputs):
    start = time.monotonic()
    kit = import_ihp()
    elapsed = time.monotonic() - start
    if kit is None:
        print(f"kit import: ihp-gdsfactory missing, GDS written with klayout ({elapsed:.1f} s)", flush=True)
    else:
        print(f"kit import: {elapsed:.1f} s", flush=True)

    status = 0
    for cell in cells:
        try:
            synth_cell(args, cell, rules, inputs[cell])
        except CELL_FAILURES as error:
            print(f"glueswitch: {error}", file=sys.stderr, flush=True)
            status = 1
    return status


def draw_share_and_exit(args, cells, rules, inputs):
    sys.exit(draw_share(args, cells, rules, inputs))


def synth_cell(args, cell, rules, inputs):
    start, cpu_start = time.monotonic(), time.process_time()
    gds_path = Path(args.gds_dir) / f"{cell}.gds"
    lef_path = Path(args.lef_dir) / f"{cell}.lef"
    stamp = stamp_path(cell, args.gds_dir)
    # a cell that fails to draw leaves no views of its old inputs behind
    for path in (stamp, gds_path, lef_path):
        path.unlink(missing_ok=True)
    cells = Path(args.cells)
    description = read_description(cells / f"{cell}.yaml")
    ports = [port["name"] for port in description["ports"]]
    directions = {port["name"]: LEF_DIRECTIONS[port["direction"]] for port in description["ports"]}
    kit = kit_area(description, cell)
    layout = synthesise_file(cells / f"{cell}.cdl", cell, ports, rules, description.get("max_sites"))

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    write_gds(layout, gds_path)
    lef_path.write_text(cell_lef(layout, directions))
    (lef_path.parent / "glueswitch_site.lef").write_text(site_lef(build_template(rules).height))
    stamp.write_text(f"{inputs}\n")
    area = layout.width * layout.height / 1e6
    print(f"{cell}: {layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, {area:.2f} um2, "
          f"{against_kit(area, kit)}, synthesised in {time.monotonic() - start:.1f} s "
          f"({time.process_time() - cpu_start:.1f} s of CPU)", flush=True)


def characterise_cells(args):
    from glueswitch.characterise import CharacteriseError, characterise, read_corners
    from glueswitch.liberty import library_text

    start = time.monotonic()
    try:
        corners = read_corners(args.limits, args.corners)
        figures, timings = characterise(args.cells_to_characterise, corners, args.extracted, args.cells,
                                        args.lef_dir, args.work, args.jobs)
    except CharacteriseError as error:
        print(f"glueswitch: {error}", file=sys.stderr)
        return 1
    out = Path(args.lib_dir)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = out / f"{corner.library}.lib"
        path.write_text(library_text(corner, figures[corner.name], "glueswitch characterise"))
        costs = {cell: timings.get((corner.name, cell), 0.0) for cell in args.cells_to_characterise}
        shares = ", ".join(f"{cell} {seconds:.1f} s" for cell, seconds in costs.items())
        print(f"{corner.name}: {path}, {sum(costs.values()):.1f} s of ngspice CPU ({shares})", flush=True)
    print(f"characterised {len(args.cells_to_characterise)} cells at {len(corners)} corners with "
          f"{args.jobs} workers in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def verilog_models(args):
    from glueswitch.libread import LibertyError
    from glueswitch.verilog import VerilogError, write_verilog

    try:
        paths = write_verilog(args.cells_to_model, args.cells, args.lib, args.out_dir)
    except (LibertyError, VerilogError, OSError) as error:
        print(f"glueswitch: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}", flush=True)
    return 0


def write_bench(args):
    from glueswitch.libread import LibertyError
    from glueswitch.writebench import bench_text

    try:
        text = bench_text(args.libs)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (LibertyError, OSError) as error:
        print(f"glueswitch: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}", flush=True)
    return 0


def leakage_table(args):
    """Standby leakage of a cell beside its kit equivalent, as signoff's leakage benches print it."""
    settings = {}
    for key, variable in (("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER"),
                          ("vdd", "SIGNOFF_VDD"), ("work", "SIGNOFF_DIR")):
        settings[key] = getattr(args, key) or os.environ.get(variable)
        if not settings[key]:
            print(f"glueswitch: leakage needs --{key} or {variable}", file=sys.stderr)
            return 1
    try:
        vdd = float(settings["vdd"])
    except ValueError:
        print(f"glueswitch: VDD {settings['vdd']!r} is no number", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", f"{vdd:g} V")
    print(f"{args.cell} at {corner}: current of each side as the power of every source over VDD, "
          "signal pins included", flush=True)

    def report(item, cell):
        kind = "" if item.state.standby else ", not standby"
        print(f"{item.state.label} ({item.state.text(cell)}{kind}): ours {item.ours_na:.4g} nA, "
              f"kit {item.kit_na:.4g} nA, {item.ratio:.3g} times", flush=True)

    try:
        readings = measure(args.cell, args.cells, settings["netlist"], settings["header"], vdd,
                           settings["work"], report=report)
        chosen = worst(readings)
    except LeakageError as error:
        print(f"glueswitch: {error}", file=sys.stderr)
        return 1
    for item in readings:
        print(f"{item.state.label}_ours_na = {item.ours_na:.6g}")
        print(f"{item.state.label}_kit_na = {item.kit_na:.6g}")
        print(f"{item.state.label}_ratio = {item.ratio:.6g}")
    print(f"largest ratio of a standby state in {chosen.state.label}")
    print(f"ratio = {chosen.ratio:.6g}")
    return 0


def job_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of workers above 0")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glueswitch")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("synth", help="draw cells from their CDL netlists")
    command.add_argument("cells_to_draw", nargs="+", metavar="CELL")
    command.add_argument("--cells", default="cells", help="folder of CDL netlists and cell descriptions")
    command.add_argument("--rules", help="rule table (default: the committed one)")
    command.add_argument("--gds-dir", default="build/gds")
    command.add_argument("--lef-dir", default="build/lef")
    command.add_argument("--jobs", type=job_count, default=1, metavar="N",
                         help="worker processes, each importing the kit once (default: 1)")
    command.add_argument("--force", action="store_true",
                         help="draw every cell named, even one already drawn from the same inputs")
    command = commands.add_parser("characterise", help="Liberty tables from ngspice on the extracted netlists")
    command.add_argument("cells_to_characterise", nargs="+", metavar="CELL")
    command.add_argument("--cells", default="cells", help="folder of cell descriptions")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ss_cold"], metavar="CORNER")
    command.add_argument("--limits", default="signoff/glueswitch.limits.toml", help="file of the corners")
    command.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    command.add_argument("--lef-dir", default="lef", help="folder of the LEF that gives each cell's area")
    command.add_argument("--lib-dir", default="build/lib")
    command.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    command.add_argument("--jobs", type=job_count, default=len(os.sched_getaffinity(0)), metavar="N",
                         help="ngspice runs at a time (default: one a core)")
    command = commands.add_parser("verilog", help="Verilog models with specify delays from the typical Liberty")
    command.add_argument("cells_to_model", nargs="+", metavar="CELL")
    command.add_argument("--cells", default="cells", help="folder of cell descriptions")
    command.add_argument("--lib", required=True, help="typical Liberty")
    command.add_argument("--out-dir", default="build/verilog")
    command = commands.add_parser("write-bench", help="the cfgbit write deck at the Liberty's min_pulse_width")
    command.add_argument("libs", nargs="+", metavar="LIB", help="Liberty files, the widest pulse of each slew taken")
    command.add_argument("--out", required=True, help="deck to write")
    command = commands.add_parser("leakage", help="standby leakage beside the kit equivalent, run by signoff")
    command.add_argument("cell", metavar="CELL")
    command.add_argument("--cells", default="cells", help="folder of cell descriptions")
    command.add_argument("--netlist", help="netlist of the cell (default: $SIGNOFF_NETLIST)")
    command.add_argument("--header", help="models, temperature and vdd (default: $SIGNOFF_HEADER)")
    command.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")
    command.add_argument("--work", help="folder of the ngspice runs (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.command == "leakage":
        return leakage_table(args)
    if args.command == "characterise":
        return characterise_cells(args)
    if args.command == "verilog":
        return verilog_models(args)
    if args.command == "write-bench":
        return write_bench(args)
    try:
        return synth(args)
    except CELL_FAILURES as error:
        print(f"glueswitch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
