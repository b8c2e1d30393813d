import re
from dataclasses import dataclass
from pathlib import Path

from glueswitch.rules import load_rules

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GRID_NM = 5


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str           # finger names carry the schematic name, e.g. MN3 or MN3.f1
    kind: str           # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: int          # nm, one finger
    length: int


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[Device]

    def nets(self):
        found = set()
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


def parse_value(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def to_nm(value_m, what, where):
    nanometres = value_m * 1e9
    rounded = round(nanometres)
    if abs(nanometres - rounded) > 1e-3 or rounded % GRID_NM:
        raise NetlistError(f"{where}: {what} = {nanometres:g} nm is off the {GRID_NM} nm grid")
    return rounded


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    ports, devices, inside, ended = None, [], False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = words[2:]
        elif head == ".ENDS":
            if inside:
                ended = True
                break
        elif inside and head.startswith("M"):
            devices.extend(read_device(words, path))
        elif inside and not head.startswith("*"):
            raise NetlistError(f"{path}: cannot read the line {line!r} in {name}")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if not ended:
        raise NetlistError(f"{path}: subcircuit {name} has no .ENDS")
    names = [device.name for device in devices]
    for device_name in names:
        if names.count(device_name) > 1:
            raise NetlistError(f"{path}: device {device_name} is named twice in {name}")
    if not devices:
        raise NetlistError(f"{path}: subcircuit {name} has no device")
    return Subcircuit(name, ports, devices)


def read_device(words, path):
    name = words[0]
    where = f"{path}: device {name}"
    if len(words) < 6:
        raise NetlistError(f"{where}: needs drain, gate, source, bulk and model")
    drain, gate, source, bulk, model = words[1:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device model {model}")

    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"{where}: cannot read the parameter {word!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    width = to_nm(parse_value(params["w"], where), "w", where)
    length = to_nm(parse_value(params["l"], where), "l", where)
    multiplier = parse_value(params.get("m", "1"), where)
    fingers = parse_value(params.get("ng", "1"), where)
    if multiplier != int(multiplier) or fingers != int(fingers) or multiplier < 1 or fingers < 1:
        raise NetlistError(f"{where}: m and ng must be whole numbers of at least 1")
    multiplier, fingers = int(multiplier), int(fingers)
    if width % fingers:
        raise NetlistError(f"{where}: w = {width} nm does not split into {fingers} fingers")
    finger_width = to_nm(width / fingers * 1e-9, "finger w", where)

    count = multiplier * fingers
    kind = MODELS[model]
    return [
        Device(name if count == 1 else f"{name}.f{index}", kind, drain, gate, source, bulk,
               finger_width, length)
        for index in range(count)
    ]


def check_subcircuit(circuit, ports, template, rules=None):
    """Stops on what the layout could not honour, naming the port, net or device."""
    rules = rules or load_rules()
    for port in ports:
        if ports.count(port) > 1:
            raise NetlistError(f"{circuit.name}: port {port} is listed twice in the cell description")
    for port in ports:
        if port not in circuit.ports:
            raise NetlistError(f"{circuit.name}: port {port} is missing from the subcircuit")
    for port in circuit.ports:
        if port not in ports:
            raise NetlistError(f"{circuit.name}: port {port} is not in the cell description")
    for supply in SUPPLIES:
        if supply not in circuit.ports:
            raise NetlistError(f"{circuit.name}: port {supply} is missing from the subcircuit")

    nets = circuit.nets()
    for port in circuit.ports:
        if port not in nets and port not in SUPPLIES:
            raise NetlistError(f"{circuit.name}: port {port} connects to no device")

    driven = set(circuit.ports)
    for device in circuit.devices:
        driven.update((device.drain, device.source))
    for device in circuit.devices:
        if device.gate not in driven:
            raise NetlistError(f"{circuit.name}: net {device.gate} has no driver "
                               f"(it reaches only the gate of {device.name})")

    for device in circuit.devices:
        expected_bulk = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != expected_bulk:
            raise NetlistError(f"{circuit.name}: device {device.name} has bulk {device.bulk}, "
                               f"the template ties it to {expected_bulk}")
        if device.length < rules.nm("Gat_a"):
            raise NetlistError(f"{circuit.name}: device {device.name} l = {device.length} nm is shorter "
                               f"than Gat.a ({rules.nm('Gat_a')} nm)")
        least = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")
        if device.width < least:
            raise NetlistError(f"{circuit.name}: device {device.name} finger w = {device.width} nm is "
                               f"narrower than a contacted diffusion ({least} nm, Cnt.a and Cnt.c)")
        limit = template.nmos_max_width() if device.kind == "n" else template.pmos_max_width()
        region = "NMOS" if device.kind == "n" else "PMOS"
        if device.width > limit:
            raise NetlistError(f"{circuit.name}: device {device.name} finger w = {device.width} nm "
                               f"is wider than the {region} region ({limit} nm)")
