import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from glueswitch.characterise import LEAKAGE_NS, read_cell, source_power, subckt_ports
from glueswitch.description import read_description
from glueswitch.logic import Function, LogicError
from glueswitch.simulation import OPTIONS, SETTLED_SHARE, CharacteriseError, read_figures, run_batch
from glueswitch.spice import SpiceError, kit_file

KIT_NETLIST = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
SUPPLIES = ("VDD", "VSS")


class LeakageError(Exception):
    pass


# KIT CELLS
def kit_netlist():
    try:
        return kit_file(*KIT_NETLIST, what="cell netlist")
    except SpiceError as error:
        raise LeakageError(str(error)) from None


def kit_subcircuits(names, path):
    """{name: (pins, text)} of each kit cell named, as the kit's spice netlist defines it."""
    text = Path(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n.*?^\.ends\b[^\n]*", text)
        if not match:
            raise LeakageError(f"kit cell {name} is not in {path}")
        found[name] = (match.group(1).split(), match.group(0))
    return found


# EQUIVALENT
@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                      # kit pin: net, supplies left out


@dataclass
class Equivalent:
    instances: list
    nets: dict                      # internal net: Function of the inputs
    state_nodes: dict               # latch state: (instance, node)


def read_equivalent(name, description, cell):
    """The kit equivalent's cells wired as the description gives them, every pin and net accounted for."""
    kit = description.get("kit_equivalent")
    if not isinstance(kit, dict) or not isinstance(kit.get("instances"), dict) or not kit["instances"]:
        raise LeakageError(f"{name}: the description gives no kit_equivalent instances")
    instances = []
    for label, entry in kit["instances"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
            raise LeakageError(f"{name}: kit instance {label} names no cell")
        pins = {pin: str(net) for pin, net in entry.items() if pin != "cell"}
        instances.append(Instance(str(label), entry["cell"], pins))
    listed = Counter(kit.get("cells", []))
    wired = Counter(instance.cell for instance in instances)
    if listed != wired:
        raise LeakageError(f"{name}: kit_equivalent cells {sorted(listed.elements())} differ from the "
                           f"instances' {sorted(wired.elements())}")
    try:
        nets = {str(net): Function(str(text)) for net, text in kit.get("nets", {}).items()}
    except LogicError as error:
        raise LeakageError(f"{name}: kit_equivalent nets: {error}") from None
    for net, function in nets.items():
        unknown = set(function.names) - set(cell.inputs)
        if unknown:
            raise LeakageError(f"{name}: kit net {net} is a function of {', '.join(sorted(unknown))}, "
                               "which is no input")
    labels = {instance.name for instance in instances}
    state_nodes = {}
    for state, node in kit.get("state_nodes", {}).items():
        instance, _, inner = str(node).partition(".")
        if instance not in labels or not inner:
            raise LeakageError(f"{name}: kit state node {node} is not INSTANCE.NODE of a kit instance")
        state_nodes[state] = (instance, inner)
    if cell.latch and set(state_nodes) != set(cell.state_nodes):
        raise LeakageError(f"{name}: the kit latch needs state_nodes for {', '.join(sorted(cell.state_nodes))}, "
                           "to be forced as the cell's own")
    return Equivalent(instances, nets, state_nodes)


def check_wiring(name, equivalent, kit, cell):
    """Every kit pin is wired to an input of the cell or to a net whose level the state sets."""
    for instance in equivalent.instances:
        pins = [pin for pin in kit[instance.cell][0] if pin not in SUPPLIES]
        missing = [pin for pin in pins if pin not in instance.pins]
        unknown = [pin for pin in instance.pins if pin not in pins]
        if missing or unknown:
            raise LeakageError(f"{name}: kit instance {instance.name} ({instance.cell}) leaves "
                               f"{', '.join(missing) or 'no pin'} unwired and names "
                               f"{', '.join(unknown) or 'no unknown pin'}")
        for net in instance.pins.values():
            if net not in cell.inputs and net not in cell.outputs and net not in equivalent.nets:
                raise LeakageError(f"{name}: kit net {net} is no input or output of {name} and has no "
                                   "function under kit_equivalent nets")


# STATES
@dataclass
class State:
    label: str                      # s0, s1, ... standby; a0, ... not standby
    inputs: dict
    stored: int = None
    standby: bool = True

    def text(self, cell):
        words = [f"{pin} {self.inputs[pin]}" for pin in cell.inputs]
        if self.stored is not None:
            words.append(f"{cell.latch['state']} {self.stored}")
        return ", ".join(words)


def read_states(name, description, cell):
    """Every standby and active leakage state, each naming every input of the cell at a level.

    The characteriser has read and checked the same states, in the same order, into cell."""
    entries = [(key, number, entry) for key in ("standby", "active_leakage")
               for number, entry in enumerate(description.get(key, []))]
    states = []
    for (key, number, entry), state in zip(entries, cell.leakage_states, strict=True):
        missing = [pin for pin in cell.inputs if pin not in entry]
        if missing:
            raise LeakageError(f"{name}: {key} state {number + 1} leaves {', '.join(missing)} unnamed")
        if any(level not in (0, 1) for level in entry.values()):
            raise LeakageError(f"{name}: {key} state {number + 1} has a level other than 0 and 1")
        prefix = "s" if key == "standby" else "a"
        states.append(State(f"{prefix}{number}", state["inputs"], state["stored"], key == "standby"))
    if not any(state.standby for state in states):
        raise LeakageError(f"{name}: the description lists no standby state")
    return states


# DECKS
@dataclass
class Level:
    side: str                       # ours or kit
    net: str
    node: str
    high: bool


def state_deck(name, cell, ports, equivalent, kit, state, vdd, header, netlist):
    """A deck of the cell and its kit equivalent side by side in one state.

    Returns the deck, the supply and input sources of each side with their voltages, and the levels
    to check before the currents are read."""
    levels = dict(state.inputs)
    if state.stored is not None:
        levels[cell.latch["state"]] = state.stored
    lines = [f"* {name} and its kit equivalent, state {state.label}: {state.text(cell)}",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [text for _, text in kit.values()]
    sources = {"ours": {}, "kit": {}}
    checks, ics = [], []

    # ours
    node = {pin: f"ours_{pin}".lower() for pin in ports}
    node["VDD"], node["VSS"] = "ours_vdd", "0"
    sources["ours"]["vours_vdd"] = vdd
    lines.append(f"Vours_vdd ours_vdd 0 {vdd:g}")
    for pin in cell.inputs:
        sources["ours"][f"vours_{pin}".lower()] = state.inputs[pin] * vdd
        lines.append(f"Vours_{pin} {node[pin]} 0 {state.inputs[pin] * vdd:g}")
    lines.append(f"Xours {' '.join(node[port] for port in ports)} {name}")
    for pin, function in cell.outputs.items():
        checks.append(Level("ours", pin, node[pin], function(levels)))
    if state.stored is not None:
        for label, inner in cell.state_nodes.items():
            value = state.stored if label == cell.latch["state"] else 1 - state.stored
            ics.append(f".ic v(xours.{inner.lower()})={value * vdd:g}")

    # kit equivalent
    kit_node = {net: f"kit_{net}".lower() for instance in equivalent.instances for net in instance.pins.values()}
    sources["kit"]["vkit_vdd"] = vdd
    lines.append(f"Vkit_vdd kit_vdd 0 {vdd:g}")
    for pin in cell.inputs:
        if pin in kit_node:
            sources["kit"][f"vkit_{pin}".lower()] = state.inputs[pin] * vdd
            lines.append(f"Vkit_{pin} {kit_node[pin]} 0 {state.inputs[pin] * vdd:g}")
    for instance in equivalent.instances:
        nets = {**{pin: kit_node[net] for pin, net in instance.pins.items()}, "VDD": "kit_vdd", "VSS": "0"}
        lines.append(f"Xkit_{instance.name} {' '.join(nets[pin] for pin in kit[instance.cell][0])} {instance.cell}")
    for net in sorted(set(kit_node) - set(cell.inputs)):
        function = cell.outputs.get(net) or equivalent.nets[net]
        checks.append(Level("kit", net, kit_node[net], function(levels)))
    if state.stored is not None:
        for label, (instance, inner) in equivalent.state_nodes.items():
            value = state.stored if label == cell.latch["state"] else 1 - state.stored
            ics.append(f".ic v(xkit_{instance.lower()}.{inner.lower()})={value * vdd:g}")

    lines.append(OPTIONS)
    lines.append(f".tran 1n {LEAKAGE_NS}n")
    lines += ics
    for side in sources.values():
        for source in side:
            lines.append(f".meas tran i_{source} find i({source}) at={LEAKAGE_NS}n")
    for check in checks:
        lines.append(f".meas tran v_{check.node} find v({check.node}) at={LEAKAGE_NS}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", sources, checks


# READINGS
@dataclass
class Reading:
    state: State
    ours_na: float
    kit_na: float

    @property
    def ratio(self):
        return self.ours_na / self.kit_na


def side_current(figures, sources, vdd, what):
    """The power of every source of one side, divided by VDD, in nA."""
    current = source_power(figures, sources) / vdd * 1e9
    if not current > 0:
        raise LeakageError(f"{what}: the sources deliver {current:.4g} nA, which is no leakage")
    return current


def reading(figures, state, sources, checks, vdd, what):
    """The currents of both sides, once every output of both is at the level that the state intends."""
    for check in checks:
        level = figures[f"v_{check.node}"]
        target = vdd if check.high else 0.0
        if abs(level - target) > SETTLED_SHARE * vdd:
            raise LeakageError(f"{what}: {'our' if check.side == 'ours' else 'the kit'} {check.net} is at "
                               f"{level:.3f} V, not at {target:.2f} V")
    return Reading(state, side_current(figures, sources["ours"], vdd, f"{what}, our cell"),
                   side_current(figures, sources["kit"], vdd, f"{what}, the kit equivalent"))


def worst(readings):
    """The standby reading of the largest ratio; ties keep the first."""
    standby = [item for item in readings if item.state.standby]
    if not standby:
        raise LeakageError("no standby state was read")
    chosen = standby[0]
    for item in standby[1:]:
        if item.ratio > chosen.ratio:
            chosen = item
    return chosen


# RUNS
def run_ngspice(deck, folder, what):
    try:
        return run_batch(deck, folder, what)
    except CharacteriseError as error:
        raise LeakageError(str(error)) from None


def measure(name, cells, netlist, header, vdd, folder, report=None, only=None):
    """Reads every leakage state of a cell beside its kit equivalent, one ngspice run a state.

    only: labels of the states to read, for tests; every state by default."""
    try:
        description = read_description(Path(cells, f"{name}.yaml"))
        cell = read_cell(Path(cells, f"{name}.yaml"))
        ports = subckt_ports(Path(netlist).read_text(), name)
    except (CharacteriseError, OSError) as error:
        raise LeakageError(str(error)) from None
    equivalent = read_equivalent(name, description, cell)
    kit = kit_subcircuits(sorted({instance.cell for instance in equivalent.instances}), kit_netlist())
    check_wiring(name, equivalent, kit, cell)
    states = read_states(name, description, cell)
    if only is not None:
        states = [state for state in states if state.label in only]

    readings = []
    for state in states:
        what = f"{name} state {state.label} ({state.text(cell)})"
        deck, sources, checks = state_deck(name, cell, ports, equivalent, kit, state, vdd, header, netlist)
        text = run_ngspice(deck, Path(folder, state.label), what)
        expected = [f"i_{source}" for side in sources.values() for source in side]
        expected += [f"v_{check.node}" for check in checks]
        try:
            figures = read_figures(text, expected, what)
        except CharacteriseError as error:
            raise LeakageError(str(error)) from None
        readings.append(reading(figures, state, sources, checks, vdd, what))
        if report:
            report(readings[-1], cell)
    return readings
