import random
from types import SimpleNamespace

import pytest

from glueswitch.assemble import Assembler, AssemblyError
from glueswitch.geometry import PlacementGeometry
from glueswitch.graph import Resource, RoutingGraph
from glueswitch.router import ITERATIONS, STALL_ROUNDS, Congested, Router, RoutingError, Unreachable
from glueswitch.spacing import Shapes

WIDTH = 4800
STRAP = 160
RUN = 500


@pytest.fixture(scope="module")
def metal2_band(rules, template):
    return PlacementGeometry(rules, template).routing_rows()[2]


@pytest.fixture
def shapes(rules, metal2_band):
    return Shapes(rules, WIDTH, metal2_band)


def beside(rect, gap, width=STRAP):
    return (rect[2] + gap, rect[1], rect[2] + gap + width, rect[3])


def above(rect, gap, height=STRAP):
    return (rect[0], rect[3] + gap, rect[2], rect[3] + gap + height)


# SPACING CONFLICTS

@pytest.mark.parametrize("layer, rule", [("m1", "M1_b"), ("m2", "Mn_b"), ("poly", "Gat_b")])
@pytest.mark.parametrize("nearer, conflict", [(0, False), (5, True)])
def test_conflict_starts_just_inside_the_spacing(rules, layer, rule, nearer, conflict):
    first = (1000, 1000, 1000 + STRAP, 2000)
    second = beside(first, rules.nm(rule) - nearer)
    graph = SimpleNamespace(rules=rules, resources=[Resource([(layer, first)], 1.0, None),
                                                    Resource([(layer, second)], 1.0, None)])
    conflicts, crowding = RoutingGraph.find_conflicts(graph)
    assert (1 in conflicts[0]) is conflict
    assert (0 in conflicts[1]) is conflict
    assert conflicts[0][0] == 0 and conflicts[1][0] == 1
    assert crowding == {}


@pytest.mark.parametrize("nearer, crowded", [(0, False), (5, True)])
def test_a_pin_keepout_is_crowded_just_inside_the_metal2_spacing(rules, nearer, crowded):
    """Crowding is drawn Metal2 beside a keep-out, on either side of the wire; the same pair is a
    conflict for two nets."""
    keepout = (1000, 1000, 1000 + STRAP, 2000)
    wire = beside(keepout, rules.nm("Mn_b") - nearer)
    other_keepout = beside(wire, rules.nm("Mn_b") - nearer)
    graph = SimpleNamespace(rules=rules, resources=[
        Resource([("m1", keepout)], 1.0, None, covered=(0,), keepout=(("m2", keepout),)),
        Resource([("m2", wire)], 1.0, None),
        Resource([("m1", (5000, 5000, 5160, 5160))], 1.0, None, covered=(1,), keepout=(("m2", other_keepout),))])
    conflicts, crowding = RoutingGraph.find_conflicts(graph)
    assert crowding == {0: frozenset({1} if crowded else set()), 2: frozenset({1} if crowded else set())}
    assert (1 in conflicts[0]) is crowded and (1 in conflicts[2]) is crowded


# FIXED SHAPE LEGALITY

def test_metal1_at_the_spacing_is_open_to_every_net(rules, shapes):
    strap = (1000, 1000, 1000 + STRAP, 2000)
    shapes.add("m1", strap, "A")
    assert shapes.allowed("m1", beside(strap, rules.nm("M1_b"))) is None


def test_metal1_nearer_than_the_spacing_is_open_to_that_net_only(rules, shapes):
    strap = (1000, 1000, 1000 + STRAP, 2000)
    shapes.add("m1", strap, "A")
    assert shapes.allowed("m1", beside(strap, rules.nm("M1_b") - 5)) == frozenset({"A"})


def test_metal1_near_two_other_nets_is_open_to_none(rules, shapes):
    left = (1000, 1000, 1000 + STRAP, 2000)
    probe = beside(left, rules.nm("M1_b") - 5)
    shapes.add("m1", left, "A")
    shapes.add("m1", beside(probe, rules.nm("M1_b") - 5), "B")
    assert shapes.allowed("m1", probe) == frozenset()


def test_poly_over_activ_is_refused(shapes):
    shapes.add("activ", (1000, 1000, 2000, 1500), None)
    assert shapes.allowed("poly", (1400, 900, 1530, 1600)) == frozenset()


def test_poly_over_activ_is_open_to_the_net_of_its_gate(shapes):
    shapes.add("activ", (1000, 1000, 2000, 1500), None)
    shapes.add("poly", (1400, 900, 1530, 1600), "G")
    assert shapes.allowed("poly", (1400, 1100, 1530, 1300)) == frozenset({"G"})


def test_metal2_outside_its_band_is_refused(shapes, metal2_band):
    low, high = metal2_band[0]
    inside = (1000, low + 100, 1200, low + 300)
    across = (1000, high - 100, 1200, high + 100)
    assert shapes.allowed("m2", inside) is None
    assert shapes.allowed("m2", across) == frozenset()


@pytest.mark.parametrize("nearer, legal", [(1, False), (0, True)])
def test_metal1_beside_wide_metal_keeps_the_wide_spacing(rules, shapes, nearer, legal):
    rail = (0, -220, WIDTH, 220)
    shapes.add("m1", rail, "VSS", wide=True)
    probe = (1000, rail[3] + rules.nm("M1_e") - nearer, 1000 + STRAP, 1500)
    assert shapes.legal("m1", probe, "A") is legal


def test_shapes_judged_together_are_judged_as_one_at_a_time(rules, metal2_band):
    together, alone = (Shapes(rules, WIDTH, metal2_band) for _ in range(2))
    for shapes in (together, alone):
        shapes.add("m1", (0, -220, WIDTH, 220), "VSS", wide=True)
        shapes.add("m1", (1000, 1000, 1000 + STRAP, 2000), "A")
        shapes.add("m1", (1600, 1000, 1600 + STRAP, 2000), "B")
        shapes.add("activ", (2500, 1000, 3500, 1500), None)
        shapes.add("poly", (2900, 900, 3030, 1600), "G")
    numbers = random.Random(3)
    for layer in ("m1", "poly", "m2"):
        probes = []
        for _ in range(200):
            left, bottom = numbers.randrange(0, WIDTH - 400, 5), numbers.randrange(-300, 2500, 5)
            probes.append((left, bottom, left + numbers.randrange(5, 400, 5), bottom + numbers.randrange(5, 400, 5)))
        together.prefetch(layer, probes)
        assert [together.allowed(layer, probe) for probe in probes] == [alone.judge(layer, probe) for probe in probes]


# NEGOTIATION

def fake_graph(vertices, paths, terminals):
    resources, adjacent = [], [[] for _ in range(vertices)]
    for number, (cost, *pairs) in enumerate(paths):
        resources.append(Resource([], cost, None))
        for first, second in pairs:
            adjacent[first].append((second, number))
            adjacent[second].append((first, number))
    return SimpleNamespace(resources=resources, conflicts=[[number] for number in range(len(paths))],
                           adjacent=adjacent, terminals=terminals, pin_vertex={}, crowding={},
                           vertex_x=[None] * vertices, vertex_y=[None] * vertices, least_cost=1.0)


def shared_graph(private_a, private_b):
    """Net A on vertices 0 and 1, net B on 2 and 3, both joined by resource 0."""
    return fake_graph(4, [(1.0, (0, 1), (2, 3)), (private_a, (0, 1)), (private_b, (2, 3))],
                      {"A": [{0}, {1}], "B": [{2}, {3}]})


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_the_net_with_the_cheaper_detour_yields(order):
    routes = Router(shared_graph(private_a=10.0, private_b=3.0), order).run()
    assert routes["A"].resources == {0}
    assert routes["B"].resources == {2}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_the_yielding_net_follows_the_cost_not_the_name(order):
    routes = Router(shared_graph(private_a=3.0, private_b=10.0), order).run()
    assert routes["A"].resources == {1}
    assert routes["B"].resources == {0}


def test_two_nets_on_one_resource_are_congested():
    graph = fake_graph(2, [(1.0, (0, 1))], {"A": [{0}, {1}], "B": [{0}, {1}]})
    router = Router(graph, ["A", "B"])
    calls = []
    route_net = router.route_net
    router.route_net = lambda net: calls.append(net) or route_net(net)
    with pytest.raises(Congested) as raised:
        router.run()
    assert raised.value.net in ("A", "B")
    assert raised.value.overused == {0: {"A", "B"}}
    # the overuse never falls below its first count, so negotiation stops after STALL_ROUNDS more
    assert len(calls) == 2 * (STALL_ROUNDS + 1) < 2 * ITERATIONS
    assert f"after {STALL_ROUNDS + 1} rounds" in str(raised.value)


def crowded_graph(near_cost, far_cost):
    """Net A from terminal 0 to its pin vertex 3 over Metal2 resource 0 (0 to 1), then over bar 1
    (1 to 3, costing near_cost) or bar 2 (1 to 3, costing far_cost). Bar 1's keep-out holds
    resource 0."""
    graph = fake_graph(4, [(1.0, (0, 1)), (near_cost, (1, 3)), (far_cost, (1, 3))], {"A": [{0}]})
    graph.pin_vertex = {"A": 3}
    graph.crowding = {1: frozenset({0}), 2: frozenset()}
    return graph


@pytest.mark.parametrize("near_cost, far_cost", [(1.0, 5.0), (5.0, 1.0)])
def test_a_bar_beside_the_net_own_metal2_is_given_up(near_cost, far_cost):
    routes = Router(crowded_graph(near_cost, far_cost), ["A"]).run()
    assert routes["A"].resources == {0, 2}


def test_a_net_whose_every_bar_is_crowded_is_unreachable():
    graph = crowded_graph(1.0, 5.0)
    graph.crowding[2] = frozenset({0})
    with pytest.raises(Unreachable):
        Router(graph, ["A"]).run()


def terminals_first_crowd_every_bar():
    """Net A from terminal 0 to terminal 4 and its pin vertex 5. The cheapest join of the terminals,
    resources 0 (0 to 1) and 1 (1 to 4), crowds both bars: bar 2 (1 to 5) beside resource 0 and
    bar 3 (0 to 5) beside resource 1. Resource 4 (1 to 4) is a dearer join that crowds neither."""
    graph = fake_graph(6, [(1.0, (0, 1)), (1.0, (1, 4)), (2.0, (1, 5)), (3.0, (0, 5)), (5.0, (1, 4))],
                       {"A": [{0}, {4}]})
    graph.adjacent[5] = []              # a pin vertex only ends a path, as in the routing graph
    graph.pin_vertex = {"A": 5}
    graph.crowding = {2: frozenset({0}), 3: frozenset({1})}
    return graph


def test_a_net_whose_terminals_crowd_every_bar_joins_its_bar_first():
    router = Router(terminals_first_crowd_every_bar(), ["A"])
    with pytest.raises(Unreachable):
        router.grow("A", pin_first=False)
    assert router.run()["A"].resources == {3, 0, 4}


def test_a_bar_crowded_however_the_net_is_grown_is_unreachable():
    graph = terminals_first_crowd_every_bar()
    graph.crowding[3] = frozenset({0})
    with pytest.raises(Unreachable):
        Router(graph, ["A"]).run()


def test_a_net_without_a_path_is_unreachable():
    graph = fake_graph(4, [(1.0, (0, 1))], {"A": [{0}, {1}], "B": [{2}, {3}]})
    with pytest.raises(Unreachable) as raised:
        Router(graph, ["A", "B"]).run()
    assert raised.value.net == "B"
    assert "B" in str(raised.value)


def test_a_net_with_one_terminal_and_no_pin_is_not_routed():
    graph = fake_graph(2, [(1.0, (0, 1))], {"A": [{0, 1}]})
    router = Router(graph, ["A"])
    assert not router.needs_route("A")
    assert router.nets == []
    assert router.run() == {}


# NOTCH FILL

@pytest.fixture(scope="module")
def assembler(rules, template):
    return Assembler(rules, template)


def test_facing_edges_are_filled_over_their_run(rules, assembler, shapes):
    lower = (1000, 1000, 1000 + RUN, 1000 + STRAP)
    upper = above(lower, 100)
    shapes.add("m1", lower, "A")
    shapes.add("m1", upper, "A")
    added = assembler.fill_notches(shapes)
    grow = (rules.nm("M1_a") - 100) // 2
    assert added == [("m1", (lower[0], lower[3] - grow, lower[2], upper[1] + grow), "A")]


def test_fill_over_another_net_is_refused(assembler, shapes):
    lower = (1000, 1000, 1000 + RUN, 1000 + STRAP)
    upper = above(lower, 100)
    shapes.add("m1", lower, "A")
    shapes.add("m1", upper, "A")
    shapes.add("m1", (1200, lower[3] + 20, 1300, upper[1] - 20), "B")
    with pytest.raises(AssemblyError) as raised:
        assembler.fill_notches(shapes)
    assert raised.value.net == "A"
    assert "cannot be filled" in str(raised.value)


def test_corner_to_corner_notch_is_left_to_the_router(assembler, shapes):
    lower = (1000, 1000, 1000 + RUN, 1000 + STRAP)
    upper = (lower[2] + 60, lower[3] + 80, lower[2] + 60 + RUN, lower[3] + 80 + STRAP)
    shapes.add("m1", lower, "A")
    shapes.add("m1", upper, "A")
    with pytest.raises(AssemblyError) as raised:
        assembler.fill_notches(shapes)
    assert raised.value.net == "A"
    assert "after filling" in str(raised.value)


def test_facing_edges_at_the_spacing_need_no_fill(rules, assembler, shapes):
    lower = (1000, 1000, 1000 + RUN, 1000 + STRAP)
    shapes.add("m1", lower, "A")
    shapes.add("m1", above(lower, rules.nm("M1_b")), "A")
    assert assembler.fill_notches(shapes) == []


# CUTS OF ONE NET
@pytest.mark.parametrize("layer, rule", [("cont", "Cnt_b"), ("via1", "V1_b")])
def test_cuts_of_one_net_keep_their_spacing(rules, assembler, shapes, layer, rule):
    size = rules.nm("Cnt_a") if layer == "cont" else rules.nm("V1_a")
    first = (1000, 1000, 1000 + size, 1000 + size)
    shapes.add(layer, first, "A")
    shapes.add(layer, (first[2] + rules.nm(rule), 1000, first[2] + rules.nm(rule) + size, 1000 + size), "A")
    assembler.check_cuts(shapes)
    shapes.add(layer, (first[0], first[3] + rules.nm(rule) - 5, first[2], first[3] + rules.nm(rule) - 5 + size), "A")
    with pytest.raises(AssemblyError) as raised:
        assembler.check_cuts(shapes)
    assert raised.value.net == "A" and raised.value.layer == layer


# BAD INPUT

def test_a_pin_net_without_terminals_is_refused():
    graph = fake_graph(2, [(1.0, (0, 1))], {"A": []})
    graph.pin_vertex = {"A": 1}
    with pytest.raises(RoutingError, match="net A"):
        Router(graph, ["A"])


def test_a_net_without_terminals_or_pin_joins_by_diffusion_alone():
    graph = fake_graph(2, [(1.0, (0, 1))], {"A": []})
    assert Router(graph, ["A"]).run() == {}


def test_an_unknown_layer_is_refused(shapes):
    with pytest.raises(KeyError, match="m3"):
        shapes.allowed("m3", (1000, 1000, 1200, 1200))
