import heapq
import math
from dataclasses import dataclass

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
        count = len(graph.resources)
        self.history = [1.0] * count
        self.pressure = [dict() for _ in range(count)]     # resource -> {net: holds}
        self.routes = {}
        self.present = PRESENT_START

    def needs_route(self, net):
        return len(self.graph.terminals.get(net, [])) + (net in self.graph.pin_vertex) > 1

    # CLAIMS

    def claim(self, net, resources, sign):
        conflicts, pressure = self.graph.conflicts, self.pressure
        for resource in resources:
            for other in conflicts[resource]:
                held = pressure[other]
                count = held.get(net, 0) + sign
                if count:
                    held[net] = count
                else:
                    del held[net]

    def others(self, resource, net):
        held = self.pressure[resource]
        return len(held) - (net in held)

    # SEARCH

    def search(self, net, sources, targets, own, barred=frozenset()):
        """Cheapest path from the sources to any target, bounded below by distance where targets lie on the grid."""
        graph = self.graph
        adjacent, resources = graph.adjacent, graph.resources
        pressure, history, present = self.pressure, self.history, self.present
        xs, ys = graph.vertex_x, graph.vertex_y
        placed = [vertex for vertex in targets if xs[vertex] is not None]
        if len(placed) == len(targets):
            left, right = min(xs[v] for v in placed), max(xs[v] for v in placed)
            bottom, top = min(ys[v] for v in placed), max(ys[v] for v in placed)
            scale = graph.least_cost

            def bound(vertex):
                x, y = xs[vertex], ys[vertex]
                if x is None:
                    return 0.0
                return scale * (max(0, left - x, x - right) + max(0, bottom - y, y - top))
        else:
            def bound(vertex):
                return 0.0
        best = {vertex: 0.0 for vertex in sources}
        came = {}
        frontier = [(bound(vertex), 0.0, vertex) for vertex in sorted(sources)]
        heapq.heapify(frontier)
        while frontier:
            _, cost, vertex = heapq.heappop(frontier)
            if cost > best[vertex]:
                continue
            if vertex in targets:
                path, steps = [vertex], []
                while path[-1] in came:
                    previous, number = came[path[-1]]
                    steps.append(number)
                    path.append(previous)
                return path, steps
            for nxt, number in adjacent[vertex]:
                resource = resources[number]
                if resource.nets is not None and net not in resource.nets or number in barred:
                    continue
                if number in own:
                    step = 0.0
                else:
                    held = pressure[number]
                    sharing = len(held) - (net in held)
                    step = resource.cost * history[number] * (1.0 + present * sharing)
                total = cost + step
                if total < best.get(nxt, math.inf):
                    best[nxt] = total
                    came[nxt] = (vertex, number)
                    heapq.heappush(frontier, (total + bound(nxt), total, nxt))
        return None

    def route_net(self, net):
        graph = self.graph
        groups = [set(group) for group in graph.terminals.get(net, []) if group]
        if net in graph.pin_vertex:
            groups.append({graph.pin_vertex[net]})
        tree = set(groups.pop(0))
        own = set()
        barred = set()
        while groups:
            targets = set().union(*groups)
            while True:
                found = self.search(net, tree, targets, own, barred)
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
            for resource in sorted(self.routes[net].resources):
                if self.others(resource, net):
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
