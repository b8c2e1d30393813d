import itertools
from pathlib import Path

from glueswitch.cdl import NetlistError
from glueswitch.description import read_description as description_file
from glueswitch.libread import cell_pins, find_cell, find_table, index_of, pin_timings, read_liberty
from glueswitch.logic import LogicError, evaluate, names_in, parse_expression

ROOT = Path(__file__).resolve().parents[1]
SLEW_NS = 0.06          # input slew of every specify delay and timing check
LOAD_PF = 0.01          # output load of every specify delay
SUPPLY_DIRECTIONS = ("power", "ground")
SIGNAL_DIRECTIONS = ("input", "output")
VERILOG_OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}
CONSTRAINTS = {"setup_rising": ("$setup", "posedge"), "setup_falling": ("$setup", "negedge"),
               "hold_rising": ("$hold", "posedge"), "hold_falling": ("$hold", "negedge"),
               "min_pulse_width": ("$width", None)}
EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
POLARITIES = {"positive_unate": "=>", "non_unate": "=>", None: "=>", "negative_unate": "-=>"}


class VerilogError(ValueError):
    pass


# Liberty binds ^ tighter than &, the reverse of Verilog, so every operand that is itself an
# operation is written in parentheses.
def verilog_expression(node, renames=None):
    renames = renames or {}
    kind, value = node
    if kind == "name":
        return renames.get(value, value)
    if kind == "const":
        return f"1'b{value}"
    if kind == "not":
        inner = verilog_expression(value, renames)
        return f"~{inner}" if value[0] in ("name", "const", "not") else f"~({inner})"
    parts = []
    for operand in value:
        text = verilog_expression(operand, renames)
        parts.append(text if operand[0] in ("name", "const", "not") else f"({text})")
    return VERILOG_OPERATORS[kind].join(parts)


def verilog_condition(node):
    """A state condition in the kit's form, A == 1'b0 && B == 1'b1, where the expression is a
    product of pins and their complements; any other expression as Verilog operators."""
    literals = node[1] if node[0] == "and" else [node]
    terms = []
    for literal in literals:
        if literal[0] == "name":
            terms.append(f"{literal[1]} == 1'b1")
        elif literal[0] == "not" and literal[1][0] == "name":
            terms.append(f"{literal[1][1]} == 1'b0")
        else:
            return verilog_expression(node)
    return " && ".join(terms)


# DESCRIPTION AND LIBERTY

def read_description(path):
    try:
        return description_file(path)
    except NetlistError as error:
        raise VerilogError(str(error)) from None


def signal_ports(description):
    cell = description.get("name")
    ports = []
    for port in description["ports"]:
        if not isinstance(port, dict) or not isinstance(port.get("name"), str):
            raise VerilogError(f"{cell}: every port needs a name and a direction")
        if port.get("direction") in SUPPLY_DIRECTIONS:
            continue
        if port.get("direction") not in SIGNAL_DIRECTIONS:
            raise VerilogError(f"{cell}: port {port['name']} has direction "
                               f"{port.get('direction')!r}, not input, output, power or ground")
        ports.append(port)
    return ports


def checked_expression(text, allowed, cell, what):
    if not isinstance(text, str):
        raise VerilogError(f"{cell}: {what} has no expression")
    try:
        node = parse_expression(text)
    except LogicError as error:
        raise VerilogError(f"{cell}: {what}: {error}") from None
    unknown = names_in(node) - set(allowed)
    if unknown:
        raise VerilogError(f"{cell}: {what} names {', '.join(sorted(unknown))}, which the cell "
                           "does not have")
    return node


def same_function(first, second, names, legal=None):
    """Whether two expressions agree on every assignment of names that meets legal."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        if legal is not None and not evaluate(legal, values):
            continue
        if evaluate(first, values) != evaluate(second, values):
            return False
    return True


def latch_state(description, liberty_cell, inputs):
    """The latch's state and complement names with its enable and data expressions, or None."""
    cell = description["name"]
    described = description.get("latch")
    groups = liberty_cell.children("latch")
    if described is None and not groups:
        return None
    if described is None or len(groups) != 1:
        raise VerilogError(f"{cell}: the description has {'a' if described else 'no'} latch and "
                           f"the Liberty cell has {len(groups)} latch groups")
    if liberty_cell.children("ff") or liberty_cell.children("statetable"):
        raise VerilogError(f"{cell}: flip-flop and state-table cells are not handled")
    group = groups[0]
    for key in ("clear", "preset"):
        if group.attribute(key) is not None:
            raise VerilogError(f"{cell}: a latch with {key} is not handled")
    if not isinstance(described, dict):
        raise VerilogError(f"{cell}: latch must map enable, data, state and state_n")
    state, state_n = described.get("state"), described.get("state_n")
    if [state, state_n] != group.args:
        raise VerilogError(f"{cell}: the description's latch state is {state}, {state_n} and the "
                           f"Liberty's is {', '.join(group.args)}")
    latch = {"state": state, "state_n": state_n}
    for key, attribute in (("enable", "enable"), ("data", "data_in")):
        ours = checked_expression(described.get(key), inputs, cell, f"latch {key}")
        theirs = checked_expression(group.attribute(attribute), inputs, cell, f"Liberty latch "
                                    f"{attribute}")
        if not same_function(ours, theirs, sorted(inputs)):
            raise VerilogError(f"{cell}: latch {key} is {described.get(key)!r} in the description "
                               f"and {group.attribute(attribute)!r} in the Liberty")
        latch[key] = ours
    return latch


# TABLE ENTRIES

def table_entry(timing, kind, where, load=True):
    """The entry of one table at SLEW_NS and, for a delay, LOAD_PF; a constraint table takes
    SLEW_NS on both of its slew indexes."""
    table = find_table(timing, kind)
    if table is None:
        raise VerilogError(f"{where}: no {kind} table (timing group at {timing.path}:{timing.line})")
    column_value = LOAD_PF if load else SLEW_NS
    row = index_of(table.index_1, SLEW_NS)
    if row is None:
        raise VerilogError(f"{where}: {kind} index_1 has no slew of {SLEW_NS} ns "
                           f"({timing.path}:{table.line})")
    if not table.index_2:
        if load:
            raise VerilogError(f"{where}: {kind} has no index_2 of loads ({timing.path}:{table.line})")
        return table.values[0][row]
    column = index_of(table.index_2, column_value)
    if column is None:
        what = f"load of {LOAD_PF} pF" if load else f"slew of {SLEW_NS} ns"
        raise VerilogError(f"{where}: {kind} index_2 has no {what} ({timing.path}:{table.line})")
    return table.values[row][column]


def number(value):
    return f"{value:.4g}"


# SPECIFY

def path_lines(output, timing, cell, latch, ports, conditioned):
    timing_type = timing.attribute("timing_type", "combinational")
    related = timing.attribute("related_pin", "").split()
    if not related:
        raise VerilogError(f"{cell}: pin {output}: a timing group without related_pin "
                           f"({timing.path}:{timing.line})")
    when = timing.attribute("when")
    condition = ""
    if when is not None:
        node = checked_expression(when, ports, cell, f"pin {output} when")
        condition = f"if ({verilog_condition(node)}) "

    lines = []
    for source in related:
        where = f"{cell}: pin {output}, arc from {source}"
        if source not in ports:
            raise VerilogError(f"{where}: {source} is not a pin of the cell")
        rise = number(table_entry(timing, "cell_rise", where))
        fall = number(table_entry(timing, "cell_fall", where))
        if timing_type == "combinational":
            sense = timing.attribute("timing_sense")
            if sense not in POLARITIES:
                raise VerilogError(f"{where}: timing_sense {sense} is not handled")
            # The group without a when beside groups with one is the default arc of that path.
            prefix = "ifnone " if when is None and (source, output) in conditioned else condition
            lines.append(f"{prefix}({source} {POLARITIES[sense]} {output}) = ({rise}, {fall});")
        elif timing_type in EDGES:
            if latch is None:
                raise VerilogError(f"{where}: timing_type {timing_type} in a cell without a latch")
            data = verilog_expression(latch["data"])
            lines.append(f"{condition}({EDGES[timing_type]} {source} => ({output} : {data})) = "
                         f"({rise}, {fall});")
        else:
            raise VerilogError(f"{where}: timing_type {timing_type} is not handled")
    return lines


def check_lines(pin, timings, cell, ports):
    """The timing checks of one input pin. A setup and a hold against the same edge become one
    $setuphold, which takes a negative limit where the other is larger; a lone $setup or $hold
    takes none."""
    lines, limits = [], {}
    for timing in timings:
        timing_type = timing.attribute("timing_type")
        check, reference_edge = CONSTRAINTS[timing_type]
        for reference in timing.attribute("related_pin", "").split() or [""]:
            where = f"{cell}: pin {pin}, {timing_type} against {reference or 'no related pin'}"
            if reference not in ports:
                raise VerilogError(f"{where}: {reference!r} is not a pin of the cell")
            found = False
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if find_table(timing, kind) is None:
                    continue
                found = True
                limit = table_entry(timing, kind, where, load=False)
                if check == "$width":
                    lines.append(f"$width({edge} {pin}, {number(limit)});")
                else:
                    limits[(check, reference_edge, reference, edge)] = (limit, f"{where}, {kind}")
            if not found:
                raise VerilogError(f"{where}: no rise_constraint or fall_constraint table")
    for (check, reference_edge, reference, edge), (limit, where) in limits.items():
        if check == "$setup" and ("$hold", reference_edge, reference, edge) in limits:
            hold = limits[("$hold", reference_edge, reference, edge)][0]
            lines.append(f"$setuphold({reference_edge} {reference}, {edge} {pin}, {number(limit)}, "
                         f"{number(hold)});")
            continue
        if check == "$hold" and ("$setup", reference_edge, reference, edge) in limits:
            continue
        if limit < 0:
            raise VerilogError(f"{where} is {number(limit)} ns without its other half, and a lone "
                               f"{check} takes no negative limit")
        if check == "$setup":
            lines.append(f"$setup({edge} {pin}, {reference_edge} {reference}, {number(limit)});")
        else:
            lines.append(f"$hold({reference_edge} {reference}, {edge} {pin}, {number(limit)});")
    return lines


def specify_lines(cell, pins, ports, latch):
    names = [port["name"] for port in ports]
    lines = []
    for port in ports:
        timings = pin_timings(pins[port["name"]])
        conditioned = {(source, port["name"]) for timing in timings
                       if timing.attribute("when") is not None
                       for source in timing.attribute("related_pin", "").split()}
        checks = [timing for timing in timings if timing.attribute("timing_type") in CONSTRAINTS]
        if checks:
            lines += check_lines(port["name"], checks, cell, names)
        for timing in timings:
            if timing in checks:
                continue
            if port["direction"] == "output":
                lines += path_lines(port["name"], timing, cell, latch, names, conditioned)
            else:
                raise VerilogError(f"{cell}: input pin {port['name']} has a timing group of type "
                                   f"{timing.attribute('timing_type', 'combinational')}, "
                                   f"which is not handled ({timing.path}:{timing.line})")
    return lines


# MODULE

def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def replace_name(node, name, replacement):
    kind, value = node
    if kind == "name":
        return replacement if value == name else node
    if kind == "const":
        return node
    if kind == "not":
        return ("not", replace_name(value, name, replacement))
    return (kind, [replace_name(operand, name, replacement) for operand in value])


def output_assignments(description, pins, ports, latch):
    cell = description["name"]
    inputs = [port["name"] for port in ports if port["direction"] == "input"]
    states = [latch["state"], latch["state_n"]] if latch else []
    legal = description.get("legal")
    legal = checked_expression(legal, inputs, cell, "legal") if legal is not None else None
    lines = []
    for port in ports:
        if port["direction"] != "output":
            continue
        output = port["name"]
        ours = checked_expression(port.get("function"), inputs + states, cell,
                                  f"output {output} function")
        theirs = checked_expression(pins[output].attribute("function"), inputs + states, cell,
                                    f"Liberty pin {output} function")
        compared = (ours, theirs)
        if latch:
            complement = ("not", ("name", latch["state"]))
            compared = [replace_name(node, latch["state_n"], complement) for node in compared]
        if not same_function(*compared, inputs + states[:1], legal):
            raise VerilogError(f"{cell}: output {output} is {port['function']!r} in the description "
                               f"and {pins[output].attribute('function')!r} in the Liberty")
        renames = {latch["state_n"]: f"~{latch['state']}"} if latch else {}
        lines.append(f"assign {output} = {verilog_expression(ours, renames)};")
    return lines


def cell_verilog(description, liberty_cell, description_path=None):
    cell = description.get("name")
    if cell != liberty_cell.name:
        raise VerilogError(f"the description is of {cell} and the Liberty cell is "
                           f"{liberty_cell.name}")
    ports = signal_ports(description)
    pins = {pin.name: pin for pin in cell_pins(liberty_cell)}
    described = {port["name"]: port["direction"] for port in ports}
    in_liberty = {name: pin.attribute("direction") for name, pin in pins.items()}
    if in_liberty != described:
        raise VerilogError(f"{cell}: the description's pins "
                           f"{', '.join(f'{n} {d}' for n, d in described.items())} differ from "
                           f"the Liberty's {', '.join(f'{n} {d}' for n, d in in_liberty.items())}")

    inputs = [port["name"] for port in ports if port["direction"] == "input"]
    latch = latch_state(description, liberty_cell, inputs)
    assignments = output_assignments(description, pins, ports, latch)
    specify = specify_lines(cell, pins, ports, latch)

    source = shown(description_path) if description_path else f"cells/{cell}.yaml"
    # The Liberty is named without its folder, so that a model made from build/lib equals the committed one.
    lines = [f"// Generated by glueswitch/verilog.py from {source} and {Path(liberty_cell.path).name}. "
             "make lib writes it again, so do not edit it.",
             "`timescale 1ns/1ps",
             "`celldefine",
             "",
             f"module {cell} ("]
    lines += [f"  {port['direction']} {port['name']}{',' if i < len(ports) - 1 else ''}"
              for i, port in enumerate(ports)]
    lines += [");", ""]
    if latch:
        lines += [f"  reg {latch['state']};",
                  "",
                  "  always @*",
                  f"    if ({verilog_expression(latch['enable'])})",
                  f"      {latch['state']} <= {verilog_expression(latch['data'])};",
                  ""]
    lines += [f"  {line}" for line in assignments]
    lines += ["", "  specify"]
    lines += [f"    {line}" for line in specify]
    lines += ["  endspecify", "", "endmodule", "", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(cells, cells_dir, lib_path, out_dir):
    """Write out_dir/CELL.v for each cell and return the paths written."""
    library = read_liberty(lib_path)
    models = {}
    for cell in cells:
        description_path = Path(cells_dir) / f"{cell}.yaml"
        description = read_description(description_path)
        models[cell] = cell_verilog(description, find_cell(library, cell), description_path)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in models.items():
        path = out_dir / f"{cell}.v"
        path.write_text(text)
        written.append(path)
    return written
