import math
from dataclasses import dataclass

import numpy as np

from glueswitch import compiled

ITERATIONS = 24             # negotiation rounds at one placement
STALL_ROUNDS = 8            # rounds without a new least overuse after which a placement is given up
PRESENT_START = 0.5         # cost of sharing in the first round, per other net
PRESENT_GROWTH = 1.6
HISTORY_STEP = 0.4          # added to a resource's history each round it is overused
REPAIR_STEP = 4.0           # added to the history of resources around a notch that assembly could not fill


class RoutingError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


class Unreachable(RoutingError):
    """A net has no legal path between two of its terminals, whatever the other nets do."""


class Congested(RoutingError):
    """Negotiation ran out of rounds with resources that two nets still want."""

    def __init__(self, message, net, overused):
        super().__init__(message, net)
        self.overused = overused        # resource -> nets that hold it or a conflicting one


@dataclass
class Route:
    resources: set


class Router:
    def __init__(self, graph, nets):
        self.graph = graph
        for net in nets:
            if net in graph.pin_vertex and not graph.terminals.get(net):
                raise RoutingError(f"net {net} has a pin but no terminal to join it to", net)
        # a net without terminals joins its devices through shared diffusion alone
        self.nets = [net for net in nets if self.needs_route(net)]
        self.row = {net: number for number, net in enumerate(self.nets)}
        count = len(graph.resources)
        self.cost = np.array([resource.cost for resource in graph.resources], dtype=float)
        self.history = np.ones(count)
        # pressure[row of a net, resource]: how many of the net's resources are that one or conflict with it
        self.pressure = np.zeros((len(self.nets), count), dtype=np.int32)
        self.holders = np.zeros(count, dtype=np.int32)        # nets with pressure on each resource
        self.refused = {}
        self.restricted = None      # (resource, the nets allowed on it) where not every net is
        self.paths = PathSearch(graph)
        self.routes = {}
        self.present = PRESENT_START

    def needs_route(self, net):
        return len(self.graph.terminals.get(net, [])) + (net in self.graph.pin_vertex) > 1

    # CLAIMS

    def claim(self, net, resources, sign):
        if not resources:
            return
        row = self.pressure[self.row[net]]
        touched = np.concatenate([self.graph.conflicts[resource] for resource in resources]).astype(np.int64)
        before = row != 0
        row += sign * np.bincount(touched, minlength=len(row)).astype(np.int32)
        self.holders += (row != 0).astype(np.int32) - before

    def others(self, resource, net):
        return int(self.holders[resource]) - bool(self.pressure[self.row[net], resource])

    def refusals(self, net):
        """Resources that the net may not use, whatever the other nets do."""
        if net not in self.refused:
            if self.restricted is None:
                self.restricted = [(number, resource.nets) for number, resource in enumerate(self.graph.resources)
                                   if resource.nets is not None]
            refused = np.zeros(len(self.cost), dtype=bool)
            refused[[number for number, nets in self.restricted if net not in nets]] = True
            self.refused[net] = refused
        return self.refused[net]

    def step_costs(self, net):
        """What a step over each resource costs the net in this round; infinite where it is refused.

        The expression is the one the pure-Python search evaluated for each step, in the same order,
        so the costs are equal to the last bit."""
        sharing = self.holders - (self.pressure[self.row[net]] != 0)
        costs = self.cost * self.history * (1.0 + self.present * sharing)
        costs[self.refusals(net)] = np.inf
        return costs

    # SEARCH

    def search(self, net, sources, targets, own, barred=frozenset(), costs=None):
        """Cheapest path from the sources to any target: (vertices from the target back, resources),
        or None where no target can be reached.

        Resources the net already holds cost nothing; given-up and refused ones cannot be used."""
        costs = (self.step_costs(net) if costs is None else costs).copy()
        if own:
            costs[list(own)] = 0.0
        if barred:
            costs[list(barred)] = np.inf
        costs[self.refusals(net)] = np.inf
        return self.paths.cheapest(costs, sources, targets, own)

    def route_net(self, net):
        """The net's tree, joining the nearest terminal or pin bar each time, or its pin bar first
        where that finds no path.

        A tree that joins the terminals first may lay Metal2 beside every bar the net could take,
        and then gives each bar up in turn. One that takes a bar first keeps it and gives up the
        Metal2 steps beside it instead."""
        try:
            return self.grow(net, pin_first=False)
        except Unreachable:
            if net not in self.graph.pin_vertex:
                raise
            return self.grow(net, pin_first=True)

    def grow(self, net, pin_first):
        graph = self.graph
        groups = [set(group) for group in graph.terminals.get(net, []) if group]
        if net in graph.pin_vertex:
            groups.append({graph.pin_vertex[net]})
        tree = set(groups.pop(0))
        costs = self.step_costs(net)           # pressure, history and present hold still while one net routes
        own = set()
        barred = set()
        while groups:
            targets = groups[-1] if pin_first and not own else set().union(*groups)
            while True:
                found = self.search(net, tree, targets, own, barred, costs)
                if found is None:
                    raise Unreachable(f"net {net} has no legal path between its terminals", net)
                path, steps = found
                given_up = self.crowded(own, set(steps)) - barred
                if not given_up:
                    break
                barred.update(given_up)
            own.update(steps)
            tree.update(path)
            for number in steps:
                tree.update(graph.resources[number].covered)
            joined = [group for group in groups if group & tree]
            groups = [group for group in groups if not group & tree]
            for group in joined:
                tree.update(group)
        return Route(own)

    def crowded(self, own, steps):
        """Resources a path must give up where a pin bar's keep-out would hold the net's own Metal2.

        A bar the net already holds keeps it, and the new steps beside it are given up; a new bar is
        given up itself. Each search gives up at least one more resource or finds a clean path, so
        the searches for one connection end."""
        crowding, held = self.graph.crowding, own | steps
        found = set()
        for number in held:
            if number in crowding and crowding[number] & held:
                found.update(crowding[number] & steps if number in own else {number})
        return found

    # NEGOTIATION

    def overused(self):
        found = {}
        for net in self.nets:
            held = np.array(sorted(self.routes[net].resources), dtype=np.int64)
            shared = self.holders[held] - (self.pressure[self.row[net], held] != 0) > 0
            for resource in held[shared].tolist():
                found.setdefault(resource, set()).add(net)
        return found

    def repair(self, net, resources, iterations=ITERATIONS):
        """Routes again after assembly found no room to fill a notch among the given resources of a net."""
        for resource in resources:
            self.history[resource] += REPAIR_STEP
        return self.run(iterations, [net])

    def run(self, iterations=ITERATIONS, pending=None):
        pending = list(self.nets if pending is None else pending)
        least, since = math.inf, 0
        for rounds in range(1, iterations + 1):
            for net in pending:
                if net in self.routes:
                    self.claim(net, self.routes.pop(net).resources, -1)
                route = self.route_net(net)
                self.routes[net] = route
                self.claim(net, route.resources, +1)
            overused = self.overused()
            if not overused:
                return self.routes
            if len(overused) < least:
                least, since = len(overused), 0
            else:
                since += 1
                if since == STALL_ROUNDS:
                    break
            for resource in overused:
                self.history[resource] += HISTORY_STEP
            self.present *= PRESENT_GROWTH
            shared = set().union(*overused.values())
            pending = [net for net in self.nets if net in shared]
        worst = max(sorted(self.nets), key=lambda net: sum(net in nets for nets in overused.values()))
        raise Congested(f"net {worst} still shares routing resources after {rounds} rounds",
                        worst, overused)


class PathSearch:
    """The graph's adjacency in arrays, for the compiled search in routing.cpp."""

    def __init__(self, graph):
        adjacent = graph.adjacent
        start = np.zeros(len(adjacent) + 1, dtype=np.int64)
        start[1:] = np.cumsum([len(neighbours) for neighbours in adjacent])
        vertex = np.array([vertex for neighbours in adjacent for vertex, _ in neighbours], dtype=np.int64)
        resource = np.array([number for neighbours in adjacent for _, number in neighbours], dtype=np.int64)
        self.placed = np.array([x is not None for x in graph.vertex_x], dtype=np.uint8)
        self.xs = np.array([x or 0 for x in graph.vertex_x], dtype=np.int64)
        self.ys = np.array([y or 0 for y in graph.vertex_y], dtype=np.int64)
        self.search = compiled.Search(start, vertex, resource, self.xs, self.ys, self.placed, graph.least_cost)
        self.by_resource = np.argsort(resource, kind="stable")
        self.resource_order = resource[self.by_resource]
        self.vertex = vertex
        self.heads = {}             # resource -> vertices its steps lead to, as asked for
        self.sinks = {vertex for vertex, neighbours in enumerate(adjacent) if not neighbours}

    def heads_of(self, number):
        if number not in self.heads:
            low, high = np.searchsorted(self.resource_order, [number, number + 1])
            self.heads[number] = self.vertex[self.by_resource[low:high]].tolist()
        return self.heads[number]

    def cheapest(self, costs, sources, targets, own=()):
        """The bound holds while every step costs at least the cheapest wire, but a resource the net
        holds costs nothing. route_net holds only resources that lead back to the vertices it
        searches from, or to another net's pin, from which no step leads on, so the bound stands;
        an own resource that leads anywhere else turns it off."""
        bounded = all(head in sources or (head in self.sinks and head not in targets)
                      for number in own for head in self.heads_of(number))
        targets = np.array(sorted(targets), dtype=np.int64)
        box = None
        if bounded and self.placed[targets].all():
            xs, ys = self.xs[targets], self.ys[targets]
            box = (int(xs.min()), int(xs.max()), int(ys.min()), int(ys.max()))
        sources = np.array(sorted(sources), dtype=np.int64)
        return self.search(np.ascontiguousarray(costs, dtype=np.float64), sources, targets, box)
