import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<skip>(?:[ \t\r\f\n]+|\\[ \t\r]*\n|/\*.*?\*/)+)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)
NUMBER_SEPARATOR = re.compile(r"[\s,]+")


class LibertyError(ValueError):
    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")
        self.path, self.line = path, line


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]   # one row per index_1 entry, or a single row for a 1-D table
    line: int


@dataclass
class Group:
    kind: str
    args: list[str]
    path: str
    line: int
    attributes: list[tuple[str, object]] = field(default_factory=list)   # complex values are tuples
    groups: list["Group"] = field(default_factory=list)
    table: Table | None = None
    row_lines: list[int] = field(default_factory=list)     # line of each argument of values

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def attribute(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"


# TOKENS

def tokenise(text, path):
    tokens = []
    line, position = 1, 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        kind, value = match.lastgroup, match.group()
        if kind != "skip":
            tokens.append((kind, value, line))
        line += value.count("\n")
    if position != len(text):
        rest = text[position:position + 2]
        if rest.startswith("/*"):
            raise LibertyError(path, line, "comment is not closed")
        if rest.startswith('"'):
            raise LibertyError(path, line, "quoted string is not closed")
        raise LibertyError(path, line, f"cannot read the character {rest[0]!r}")
    return tokens


def unquote(token):
    kind, value, _ = token
    if kind == "string":
        return re.sub(r"\\[ \t\r]*\n", "", value[1:-1])
    return value


# PARSER

def parse_liberty(text, path="<text>"):
    """The top group of Liberty text, normally library (NAME)."""
    tokens = tokenise(text, path)
    top = Group("", [], path, 0)
    stack = [top]
    templates = {}
    i, count = 0, len(tokens)

    def token(at):
        return tokens[at] if at < count else ("end", "end of file", tokens[-1][2] if tokens else 1)

    while i < count:
        kind, value, line = tokens[i]
        if kind == "punct" and value == "}":
            if len(stack) == 1:
                raise LibertyError(path, line, "closing brace without an open group")
            group = stack.pop()
            if group.attribute("values") is not None:
                group.table = read_table(group, templates)
            if group.kind.endswith("_template"):
                templates[group.name] = group
            i += 1
            continue
        if kind not in ("word", "string"):
            raise LibertyError(path, line, f"cannot parse an attribute starting with {value!r}")
        name = unquote(tokens[i])
        follow = token(i + 1)

        if follow[1] == ":" and follow[0] == "punct":
            attribute_value = token(i + 2)
            if attribute_value[0] not in ("word", "string"):
                raise LibertyError(path, line, f"cannot parse attribute {name}: no value after ':'")
            end = token(i + 3)
            if end[1] != ";":
                raise LibertyError(path, line, f"missing semicolon after attribute {name}")
            stack[-1].attributes.append((name, unquote(attribute_value)))
            i += 4
            continue

        if follow[1] == "(" and follow[0] == "punct":
            args, lines, i = read_arguments(tokens, i + 2, name, line, path)
            end = token(i)
            if end[1] == "{":
                group = Group(name, args, path, line)
                for ancestor in stack[1:]:
                    if ancestor.kind == name:
                        raise LibertyError(path, line, f"{group.title()} opens inside "
                                           f"{ancestor.title()} of line {ancestor.line}: a closing "
                                           "brace is missing")
                stack[-1].groups.append(group)
                stack.append(group)
            elif end[1] == ";":
                stack[-1].attributes.append((name, tuple(args)))
                if name == "values":
                    stack[-1].row_lines = lines
            else:
                raise LibertyError(path, line, f"missing semicolon after attribute {name} (...)")
            i += 1
            continue

        raise LibertyError(path, line, f"cannot parse attribute {name}: expected ':' or '(' "
                           f"after it, found {follow[1]!r}")

    if len(stack) > 1:
        group = stack[-1]
        raise LibertyError(path, group.line, f"{group.title()} is not closed at the end of the file")
    if len(top.groups) != 1 or top.attributes:
        raise LibertyError(path, 1, "the file must hold one top group, such as library (NAME)")
    return top.groups[0]


def read_arguments(tokens, i, name, line, path):
    """The arguments of name (...) from token i, the line of each and the index after the
    closing parenthesis."""
    args, lines, words = [], [], []
    while True:
        if i >= len(tokens):
            raise LibertyError(path, line, f"{name} (...) is not closed")
        kind, value, at = tokens[i]
        if kind == "punct" and value in ",)":
            if words:
                args.append(" ".join(words))
            elif value == "," or args:
                raise LibertyError(path, at, f"cannot parse attribute {name}: empty argument")
            words = []
            i += 1
            if value == ")":
                return args, lines, i
        elif kind in ("word", "string"):
            if not words:
                lines.append(at)
            words.append(unquote(tokens[i]))
            i += 1
        else:
            raise LibertyError(path, line, f"cannot parse attribute {name}: {value!r} in its arguments")


# TABLES

def numbers(text, what, path, line):
    found = []
    for word in NUMBER_SEPARATOR.split(text.strip()):
        if not word:
            continue
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LibertyError(path, line, f"cannot read the number {word!r} in {what}")
        found.append(value)
    return found


def read_table(group, templates):
    path = group.path
    line = group.line
    template = templates.get(group.name)
    indexes = {}
    for key in ("index_1", "index_2", "index_3"):
        value = group.attribute(key)
        if value is None and template is not None:
            value = template.attribute(key)
        if value is not None:
            indexes[key] = numbers(" ".join(value), f"{group.kind} {key}", path, line)
    if "index_3" in indexes:
        raise LibertyError(path, line, f"{group.title()} has index_3; three-dimensional tables "
                           "are not handled")
    if "index_2" in indexes and "index_1" not in indexes:
        raise LibertyError(path, line, f"{group.title()} has index_2 without index_1")

    if not isinstance(group.attribute("values"), tuple):
        raise LibertyError(path, line, f"{group.title()} gives values as a simple attribute, not "
                           "as values (...)")
    row_lines = group.row_lines or [line] * len(group.attribute("values"))
    rows = [numbers(row, f"{group.kind} values", path, at)
            for row, at in zip(group.attribute("values"), row_lines)]
    index_1 = indexes.get("index_1", [])
    index_2 = indexes.get("index_2", [])
    if index_2:
        shape = (len(index_1), len(index_2))
    elif index_1:
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    if len(rows) != shape[0]:
        raise LibertyError(path, row_lines[0] if row_lines else line,
                           f"{group.title()} has {len(rows)} rows of values, its indexes ask for "
                           f"{shape[0]}")
    for number, (row, at) in enumerate(zip(rows, row_lines), 1):
        if len(row) != shape[1]:
            raise LibertyError(path, at, f"{group.title()} row {number} has {len(row)} values, "
                               f"its indexes ask for {shape[1]}")
    return Table(index_1, index_2, rows, line)


# FILES AND LOOK-UPS

def read_liberty(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(path, None, f"cannot read the Liberty file ({error.strerror})") from None
    return parse_liberty(text, str(path))


def find_cell(library, name):
    cells = library.children("cell", name)
    if not cells:
        raise LibertyError(library.path, None, f"no cell {name} in library {library.name}")
    if len(cells) > 1:
        raise LibertyError(library.path, cells[1].line, f"cell {name} is defined twice")
    return cells[0]


def cell_pins(cell):
    return cell.children("pin")


def find_pin(cell, name):
    pins = [pin for pin in cell_pins(cell) if pin.name == name]
    if not pins:
        raise LibertyError(cell.path, cell.line, f"cell {cell.name} has no pin {name}")
    if len(pins) > 1:
        raise LibertyError(cell.path, pins[1].line, f"pin {name} of cell {cell.name} is defined twice")
    return pins[0]


def pin_timings(pin):
    return pin.children("timing")


def index_of(index, value):
    """The position of value in a table's index, or None where the index does not hold it."""
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-9, abs_tol=1e-12):
            return position
    return None


def find_table(group, kind):
    """The table of the first child group of that kind, or None where there is none."""
    for child in group.children(kind):
        return child.table
    return None
