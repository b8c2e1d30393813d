import itertools
import random
from dataclasses import dataclass

import networkx as nx

from glueswitch.cdl import SUPPLIES

CONTACT, GATE, BARE, EMPTY = "contact", "gate", "bare", "empty"
SEED = 1
CROSSING_MISSING = 20       # score of a net that joins the halves with no column to cross the rail in
TWISTED = 16                # score of a transmission gate whose two diffusion nets cross between its rows


@dataclass(frozen=True)
class Slot:
    kind: str               # contact, gate, bare (shared diffusion without contact) or empty
    net: str | None = None  # diffusion net, or the gate net
    device: object = None


@dataclass
class Column:
    lower_n: Slot
    lower_p: Slot
    upper_p: Slot
    upper_n: Slot

    def rows(self):
        return {"lower_n": self.lower_n, "lower_p": self.lower_p,
                "upper_p": self.upper_p, "upper_n": self.upper_n}


EMPTY_SLOT = Slot(EMPTY)
ROW_NAMES = ("lower_n", "lower_p", "upper_p", "upper_n")


# EULER CHAINS

def diffusion_graph(devices):
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.drain, device.source, key=device.name, device=device)
    return graph


def euler_chains(devices, rng):
    """Trails that cover every device once; each break between trails costs a diffusion gap."""
    chains = []
    graph = diffusion_graph(devices)
    for nodes in sorted(nx.connected_components(graph), key=lambda c: sorted(c)):
        # built in the order of the whole graph, because a subgraph view walks a set of net names
        component = nx.MultiGraph()
        component.add_nodes_from(node for node in graph if node in nodes)
        component.add_edges_from((u, v, key, data) for u, v, key, data in graph.edges(keys=True, data=True)
                                 if u in nodes)
        odd = sorted(node for node in component if component.degree(node) % 2)
        if odd:
            rng.shuffle(odd)
            for node in odd:
                component.add_edge("__break__", node, key=f"__break__{node}", device=None)
            start = "__break__"
        else:
            start = sorted(component)[rng.randrange(len(component))]
        trail, chain = [], [start]
        for u, v, key in nx.eulerian_circuit(component, source=start, keys=True):
            device = component.edges[u, v, key]["device"]
            if device is None:
                if len(chain) > 1:
                    trail.append(chain)
                chain = [v]
            else:
                chain += [device, v]
        if len(chain) > 1:
            trail.append(chain)
        chains.extend(trail)
    return chains


def chain_slots(chain, shared_counts):
    """Contact, gate, contact ...; an inner net joining only its two devices needs no contact."""
    slots = []
    for index, item in enumerate(chain):
        if index % 2:
            slots.append(Slot(GATE, item.gate, item))
        else:
            inner = 0 < index < len(chain) - 1
            bare = inner and shared_counts.get(item, 0) == 2
            slots.append(Slot(BARE if bare else CONTACT, item))
    return slots


def row_sequence(chains, shared_counts):
    slots = []
    for chain in chains:
        if slots:
            slots.append(EMPTY_SLOT)
        slots.extend(chain_slots(chain, shared_counts))
    return slots


def terminal_counts(devices, ports):
    counts = {}
    for device in devices:
        for net in (device.drain, device.source, device.gate):
            counts[net] = counts.get(net, 0) + 1
    for net in ports:
        counts[net] = counts.get(net, 0) + 1
    return counts


# ROW CANDIDATES

def row_candidates(devices, shared_counts, rng, tries=6):
    if not devices:
        return [[]]
    seen, found = set(), []
    for _ in range(tries):
        chains = euler_chains(devices, rng)
        for order in itertools.islice(itertools.permutations(range(len(chains))), 6):
            for flips in range(min(4, 2 ** len(chains))):
                arranged = []
                for position, index in enumerate(order):
                    chain = chains[index]
                    arranged.append(chain[::-1] if (flips >> position) & 1 else chain)
                slots = row_sequence(arranged, shared_counts)
                key = tuple((s.kind, s.net, s.device.name if s.device else None) for s in slots)
                if key not in seen:
                    seen.add(key)
                    found.append(slots)
    return found


def merge_rows(n_slots, p_slots, offset):
    """Columns of one half, the P row shifted by offset; None where gates of two nets collide."""
    start = min(0, offset)
    end = max(len(n_slots), offset + len(p_slots))
    columns = []
    for index in range(start, end):
        n = n_slots[index] if 0 <= index < len(n_slots) else EMPTY_SLOT
        p_index = index - offset
        p = p_slots[p_index] if 0 <= p_index < len(p_slots) else EMPTY_SLOT
        if n.kind == GATE and p.kind == GATE and n.net != p.net:
            return None
        columns.append((n, p))
    return columns


def half_score(columns):
    """4 a column, less 3 for each column whose two gates align, 12 for each pair of gate ends one
    column apart in the two rows (they leave no room for a contact pad in the gap), and the span in
    columns of each signal net."""
    aligned = staggered = 0
    first, last = {}, {}
    n_gate_before = p_gate_before = False
    for index, (n, p) in enumerate(columns):
        n_gate, p_gate = n.kind == GATE, p.kind == GATE
        aligned += n_gate and p_gate
        staggered += (n_gate_before and p_gate) + (p_gate_before and n_gate)
        n_gate_before, p_gate_before = n_gate, p_gate
        for slot in (n, p):
            if slot.net and slot.kind != EMPTY and slot.net not in SUPPLIES:
                first.setdefault(slot.net, index)
                last[slot.net] = index
    wiring = sum(last[net] - first[net] for net in last)
    return 4 * len(columns) - 3 * aligned + 12 * staggered + wiring


def gate_ends(slots):
    """Device name -> the diffusion nets left and right of its gate, the two supplies as one."""
    ends = {}
    for index, slot in enumerate(slots):
        if slot.kind == GATE:
            ends[slot.device.name] = tuple(None if net in SUPPLIES else net
                                           for net in (slots[index - 1].net, slots[index + 1].net))
    return ends


def twisted(n_ends, p_ends, pairs):
    """Pairs whose NMOS and PMOS meet their diffusion nets in opposite order from left to right, so
    that the nets cross between the rows."""
    return sorted((n, p) for n, p in pairs if n in n_ends and p in p_ends and n_ends[n] != p_ends[p])


def place_half(n_devices, p_devices, shared_counts, rng, pairs=frozenset()):
    """The best columns of one half; a transmission gate of pairs whose two devices meet their nets
    in opposite order scores TWISTED more."""
    best = None
    n_names = {device.name for device in n_devices}
    here = [pair for pair in pairs if pair[0] in n_names]
    # A half with transmission gates draws its PMOS rows once, which is enough for it and quicker;
    # other halves draw them again for each NMOS row, as the release 1 cells were placed.
    p_rows = row_candidates(p_devices, shared_counts, rng) if here else None
    for n_slots in row_candidates(n_devices, shared_counts, rng):
        n_ends = gate_ends(n_slots) if here else {}
        for p_slots in p_rows or row_candidates(p_devices, shared_counts, rng):
            twist = TWISTED * len(twisted(n_ends, gate_ends(p_slots), here)) if here else 0
            for offset in range(-len(p_slots), len(n_slots) + 1):
                columns = merge_rows(n_slots, p_slots, offset)
                if columns is None:
                    continue
                score = half_score(columns) + twist
                if best is None or score < best[0]:
                    best = (score, columns)
    if best is None:
        raise ValueError("no arrangement of the diffusion rows keeps gates of two nets apart")
    return best


# PARTITION

def crossing_cost(devices, lower):
    """Nets that cross the VDD rail; one that joins diffusion on both sides costs a poly jumper."""
    sides, diffusion = {}, set()
    for device in devices:
        side = device.name in lower
        for net in (device.drain, device.source, device.gate):
            if net not in SUPPLIES:
                sides.setdefault(net, set()).add(side)
        diffusion.update((device.drain, device.source))
    return sum(3 if net in diffusion else 1 for net, seen in sides.items() if len(seen) == 2)


def partition_cost(devices, lower):
    """Rail crossings against the wider half, counted in device columns."""
    widths = []
    for side in (True, False):
        n = sum(1 for d in devices if (d.name in lower) == side and d.kind == "n")
        p = sum(1 for d in devices if (d.name in lower) == side and d.kind == "p")
        widths.append(max(n, p))
    return 4 * max(widths) + 2 * crossing_cost(devices, lower)


def improve(devices, lower):
    """Moves single devices across the rail while that lowers the cost."""
    names = sorted(device.name for device in devices)
    moves = [{name} for name in names]
    for a, b in itertools.combinations(devices, 2):
        shared = {a.drain, a.source, a.gate} & {b.drain, b.source, b.gate}
        if shared - set(SUPPLIES):
            moves.append({a.name, b.name})
    lower = set(lower)
    cost = partition_cost(devices, lower)
    improved = True
    while improved:
        improved = False
        for move in moves:
            trial = lower ^ move
            trial_cost = partition_cost(devices, trial)
            if trial_cost < cost:
                lower, cost, improved = trial, trial_cost, True
    return frozenset(lower)


def partitions(devices, rng, tries=12):
    """Lower-half device sets with few nets crossing the VDD rail and halves of like width."""
    graph = nx.Graph()
    graph.add_nodes_from(device.name for device in devices)
    by_net = {}
    for device in devices:
        for net in (device.drain, device.source, device.gate):
            if net not in SUPPLIES:
                by_net.setdefault(net, []).append(device.name)
    for net, names in by_net.items():
        for a, b in itertools.combinations(sorted(set(names)), 2):
            weight = graph.get_edge_data(a, b, {"weight": 0})["weight"]
            graph.add_edge(a, b, weight=weight + 1)
    starts = {frozenset(device.name for device in devices)}
    if len(devices) > 1:
        for _ in range(tries):
            lower, _ = nx.algorithms.community.kernighan_lin_bisection(
                graph, weight="weight", seed=rng.randrange(1 << 30))
            starts.add(frozenset(lower))
    found = {improve(devices, start) for start in starts} | starts
    return sorted(found, key=lambda part: (partition_cost(devices, part), sorted(part)))


def transmission_gates(devices):
    """(NMOS, PMOS) name pairs joining the same two signal nets."""
    found = set()
    for n in devices:
        ends = {n.drain, n.source}
        if n.kind != "n" or ends & set(SUPPLIES) or len(ends) < 2:
            continue
        found.update((n.name, p.name) for p in devices if p.kind == "p" and {p.drain, p.source} == ends)
    return frozenset(found)


def place_cell(circuit, count=3, crossable=None):
    """The best few placements, best first, as lists of columns.

    crossable(columns) tells for each column whether it lies far enough from the cell sides for
    poly to cross the VDD rail there; without it every column but the two at the ends does."""
    rng = random.Random(SEED)
    shared = terminal_counts(circuit.devices, circuit.ports)
    pairs = transmission_gates(circuit.devices)
    ranked = []
    for lower in partitions(circuit.devices, rng)[:6]:
        halves = []
        for side in (True, False):
            chosen = [d for d in circuit.devices if (d.name in lower) == side]
            n = [d for d in chosen if d.kind == "n"]
            p = [d for d in chosen if d.kind == "p"]
            halves.append(place_half(n, p, shared, rng, pairs))
        if pairs:
            columns = with_crossings(join_halves(halves[0][1], halves[1][1], crossable, near=True), crossable)
        else:
            columns = join_halves(halves[0][1], halves[1][1])
        score = (4 * len(columns) + 12 * crossing_cost(circuit.devices, lower) + halves[0][0] + halves[1][0]
                 + CROSSING_MISSING * len(missing_crossings(columns, crossable if pairs else None)))
        ranked.append((score, sorted(lower), columns))
    ranked.sort(key=lambda entry: (entry[0], entry[1]))
    return [columns for _, _, columns in ranked[:count]]


def joined(lower, upper, offset):
    start, end = min(0, offset), max(len(lower), offset + len(upper))
    columns = []
    for index in range(start, end):
        ln, lp = lower[index] if 0 <= index < len(lower) else (EMPTY_SLOT, EMPTY_SLOT)
        u_index = index - offset
        un, up = upper[u_index] if 0 <= u_index < len(upper) else (EMPTY_SLOT, EMPTY_SLOT)
        columns.append(Column(ln, lp, up, un))
    return columns


def join_halves(lower, upper, crossable=None, near=False):
    """Shift the upper half so that each net joining the halves has a column to cross the VDD rail,
    and gate nets of both halves share columns where they can. With near, a crossing also costs
    its distance in columns from its net's slots."""
    best = None
    for offset in range(-len(upper), len(lower) + 1):
        columns = joined(lower, upper, offset)
        _, missing, reaches = crossing_plan(columns, crossable)
        score = 4 * len(columns) + CROSSING_MISSING * len(missing) + (sum(reaches.values()) if near else 0)
        for column in columns:
            if column.lower_p.kind == GATE and column.upper_p.kind == GATE:
                score += -3 if column.lower_p.net == column.upper_p.net else 0
        if best is None or score < best[0]:
            best = (score, offset)
    return joined(lower, upper, best[1])


def boundaries(columns):
    """Places between columns where no row has a device to split."""
    found = [0, len(columns)]
    for index in range(1, len(columns)):
        left, right = columns[index - 1], columns[index]
        if all(not ({getattr(left, row).kind, getattr(right, row).kind} & {GATE}) or
               EMPTY in (getattr(left, row).kind, getattr(right, row).kind) for row in ROW_NAMES):
            found.append(index)
    return sorted(set(found))


def with_crossings(columns, crossable=None):
    """Empty columns inserted, each at the boundary nearest a net that has no crossing column, where
    that gives the net one and takes none from another net."""
    empty = Column(EMPTY_SLOT, EMPTY_SLOT, EMPTY_SLOT, EMPTY_SLOT)
    for net in missing_crossings(columns, crossable):
        missing = missing_crossings(columns, crossable)
        places = [index for index, column in enumerate(columns)
                  if net in (slot.net for slot in column.rows().values())]
        middle = sum(places) / len(places)
        for place in sorted(boundaries(columns), key=lambda index: (abs(index - middle), index)):
            trial = columns[:place] + [empty] + columns[place:]
            trial_missing = missing_crossings(trial, crossable)
            if net not in trial_missing and len(trial_missing) < len(missing):
                columns = trial
                break
    return columns


def crossing_free(slot, net):
    return slot.kind == EMPTY or (slot.kind == GATE and slot.net == net)


def missing_crossings(columns, crossable=None):
    """Nets with slots in both halves that find no column of their own where their poly may cross
    the VDD rail."""
    return crossing_plan(columns, crossable)[1]


def crossing_plan(columns, crossable=None):
    """Each net with slots in both halves matched to a column of its own where its poly may cross
    the VDD rail: (net -> column, the nets left without one, net -> columns from its crossing to its
    nearest slots in both halves).

    Poly crosses the rail where neither P row holds another net's device, and one column carries
    one crossing. Each net tries the columns nearest its slots in both halves first."""
    halves = ({"lower_n", "lower_p"}, {"upper_p", "upper_n"})
    seen = [{}, {}]
    for index, column in enumerate(columns):
        for row, slot in column.rows().items():
            if slot.net and slot.net not in SUPPLIES and slot.kind != EMPTY:
                seen[0 if row in halves[0] else 1].setdefault(slot.net, []).append(index)
    allowed = crossable(columns) if crossable else [0 < index < len(columns) - 1 for index in range(len(columns))]
    choices = {}
    for net in sorted(set(seen[0]) & set(seen[1])):
        free = [index for index, column in enumerate(columns) if allowed[index]
                and crossing_free(column.lower_p, net) and crossing_free(column.upper_p, net)]
        choices[net] = sorted(free, key=lambda index: (reach(seen, net, index), index))
    holder = {}                 # column index -> net crossing there

    def assign(net, visited):
        for index in choices[net]:
            if index in visited:
                continue
            visited.add(index)
            if index not in holder or assign(holder[index], visited):
                holder[index] = net
                return True
        return False
    missing = [net for net in choices if not assign(net, set())]
    return ({net: index for index, net in holder.items()}, missing,
            {net: reach(seen, net, index) for index, net in holder.items()})


def reach(seen, net, index):
    """Columns from a crossing at index to the nearest slot of the net in each half."""
    return sum(min(abs(index - place) for place in half[net]) for half in seen)
