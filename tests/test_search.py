import heapq
import random

import pytest

from glueswitch import compiled
from glueswitch.graph import Resource
from glueswitch.router import Router, Unreachable
from test_router import fake_graph as router_graph

NET = "A"
PITCH = 100


def fake_graph(vertices, paths, positions=None):
    """Resources both ways between the given pairs; positions in nm turn on the compiled A* bound."""
    graph = router_graph(vertices, paths, {NET: [{0}, {vertices - 1}]})
    if positions:
        graph.vertex_x = [x for x, _ in positions]
        graph.vertex_y = [y for _, y in positions]
    return graph


def one_way(graph, cost, first, second):
    graph.resources.append(Resource([], cost, None))
    graph.conflicts.append([len(graph.resources) - 1])
    graph.adjacent[first].append((second, len(graph.resources) - 1))


def grid(scale, positions):
    """Four by four vertices, numbered by row, with unequal costs of at least scale per step."""
    costs = random.Random(1)
    paths = [(scale * costs.randint(1, 9), (row * 4 + column, row * 4 + column + 1))
             for row in range(4) for column in range(3)]
    paths += [(scale * costs.randint(1, 9), (row * 4 + column, row * 4 + column + 4))
              for row in range(3) for column in range(4)]
    places = [(column * PITCH, row * PITCH) for row in range(4) for column in range(4)]
    return fake_graph(16, paths, places if positions else None)


# REFERENCE

def step_cost(router, number, own=frozenset(), barred=frozenset()):
    """The router's rule for one step, or None where the net may not take it."""
    resource = router.graph.resources[number]
    if number in barred or (resource.nets is not None and NET not in resource.nets):
        return None
    if number in own:
        return 0.0
    sharing = router.others(number, NET)
    return resource.cost * router.history[number] * (1.0 + router.present * sharing)


def dijkstra(router, sources, targets, own=frozenset(), barred=frozenset()):
    best = dict.fromkeys(sources, 0.0)
    queue = [(0.0, source) for source in sorted(sources)]
    while queue:
        cost, vertex = heapq.heappop(queue)
        if cost > best[vertex]:
            continue
        if vertex in targets:
            return cost
        for following, number in router.graph.adjacent[vertex]:
            step = step_cost(router, number, own, barred)
            if step is not None and cost + step < best.get(following, float("inf")):
                best[following] = cost + step
                heapq.heappush(queue, (cost + step, following))
    return None


def searched(router, sources, targets, own=frozenset(), barred=frozenset()):
    """Cost and steps of the compiled search's path, after checking that the path holds together."""
    found = router.search(NET, sources, targets, own, barred)
    if found is None:
        return None, None
    path, steps = found
    assert path[0] in targets and path[-1] in sources
    assert len(steps) == len(path) - 1
    for here, before, number in zip(path, path[1:], steps):
        assert (here, number) in router.graph.adjacent[before]
    cost = 0.0
    for number in reversed(steps):
        cost += step_cost(router, number, own, barred)
    return cost, steps


def agree(router, sources, targets, own=frozenset(), barred=frozenset()):
    cost, steps = searched(router, sources, targets, own, barred)
    assert cost == dijkstra(router, sources, targets, own, barred)
    return cost, steps


# CHEAPEST PATHS

@pytest.mark.parametrize("scale, positions", [(1.0, False), (PITCH, True)])
def test_every_pair_on_a_grid_costs_what_dijkstra_finds(scale, positions):
    router = Router(grid(scale, positions), [NET])
    for source in range(16):
        for target in range(16):
            agree(router, {source}, {target})


@pytest.mark.parametrize("positions", [False, True])
def test_several_sources_and_targets_on_a_grid(positions):
    router = Router(grid(PITCH, positions), [NET])
    for sources, targets in [({0, 3}, {12, 15}), ({0, 5, 10}, {15}), ({6}, {0, 3, 12, 15}), ({1, 14}, {2, 13})]:
        cost, _ = agree(router, sources, targets)
        assert cost > 0


def test_the_cheaper_of_two_resources_on_one_pair_is_taken():
    router = Router(fake_graph(3, [(5.0, (0, 1)), (2.0, (0, 1)), (1.0, (1, 2)), (9.0, (1, 2))]), [NET])
    assert agree(router, {0}, {2}) == (3.0, [2, 1])


def test_a_one_way_resource_is_taken_only_its_own_way():
    graph = fake_graph(4, [(4.0, (0, 1)), (4.0, (1, 3)), (1.0, (2, 3))])
    one_way(graph, 1.0, 0, 2)
    one_way(graph, 1.0, 3, 0)
    router = Router(graph, [NET])
    assert agree(router, {0}, {3}) == (2.0, [2, 3])
    assert agree(router, {3}, {0}) == (1.0, [4])
    assert agree(router, {1}, {2})[0] == 5.0


def test_a_resource_another_net_holds_costs_the_sharing():
    graph = fake_graph(3, [(2.0, (0, 2)), (3.0, (0, 1), (1, 2))])
    graph.terminals["B"] = [{0}, {2}]
    router = Router(graph, [NET, "B"])
    router.claim("B", {0}, +1)
    router.present = 3.0
    assert agree(router, {0}, {2}) == (6.0, [1, 1])
    router.present = 0.25
    assert agree(router, {0}, {2}) == (2.5, [0])


# TIES

@pytest.mark.parametrize("swap", [False, True])
def test_tied_resources_in_either_order(swap):
    """Two paths from 0 to 3, over 1 or over 2, of equal cost."""
    upper, lower = ((2.0, (0, 1)), (2.0, (1, 3))), ((1.0, (0, 2)), (3.0, (2, 3)))
    paths = lower + upper if swap else upper + lower
    router = Router(fake_graph(4, list(paths)), [NET])
    cost, steps = agree(router, {0}, {3})
    assert cost == 4.0 and sorted(steps) in ([0, 1], [2, 3])


@pytest.mark.parametrize("middle", [(1, 2), (2, 1)])
def test_tied_vertices_in_either_order(middle):
    near, far = middle
    paths = [(1.0, (0, near)), (2.0, (near, 3)), (2.0, (0, far)), (1.0, (far, 3))]
    router = Router(fake_graph(4, paths), [NET])
    cost, steps = agree(router, {0}, {3})
    assert cost == 3.0 and sorted(steps) in ([0, 1], [2, 3])


@pytest.mark.parametrize("positions", [None, [(0, 0), (0, PITCH), (PITCH, 0), (PITCH, PITCH)]])
def test_tied_targets_in_either_order(positions):
    paths = [(PITCH, (0, 1)), (PITCH, (0, 2)), (PITCH, (1, 3)), (PITCH, (2, 3))]
    router = Router(fake_graph(4, paths, positions), [NET])
    assert agree(router, {0}, {1, 2})[0] == PITCH
    assert agree(router, {3}, {2, 1})[0] == PITCH


# UNREACHABLE TARGETS

def test_an_unreachable_target_is_none_and_names_the_net():
    graph = fake_graph(4, [(1.0, (0, 1)), (1.0, (2, 3))])
    graph.terminals = {"FAR": [{0}, {3}]}
    router = Router(graph, ["FAR"])
    assert router.search("FAR", {0}, {3}, set()) is None
    with pytest.raises(Unreachable) as raised:
        Router(graph, ["FAR"]).run()
    assert raised.value.net == "FAR"
    assert "net FAR" in str(raised.value)


# OWN, BARRED AND REFUSED RESOURCES

def test_an_own_resource_costs_nothing():
    router = Router(fake_graph(3, [(50.0, (0, 2)), (1.0, (0, 1)), (1.0, (1, 2))]), [NET])
    assert agree(router, {0}, {2}) == (2.0, [2, 1])
    assert agree(router, {0}, {2}, own={0}) == (0.0, [0])


def test_an_own_resource_toward_the_target_keeps_the_bound_from_changing_the_cost():
    """Resource 0 reaches the target 100 nm away for 100. Resource 1 goes 50 nm the other way for 50,
    and the own resource 2 comes back to the target for nothing, but the bound puts that vertex
    150 nm from the target."""
    positions = [(0, 0), (-50, 0), (100, 0)]
    router = Router(fake_graph(3, [(100.0, (0, 2)), (50.0, (0, 1)), (150.0, (1, 2))], positions), [NET])
    assert agree(router, {0}, {2}) == (100.0, [0])
    assert agree(router, {0}, {2}, own={2}) == (50.0, [2, 1])


def test_a_barred_resource_is_never_taken():
    router = Router(fake_graph(3, [(1.0, (0, 2)), (2.0, (0, 1)), (2.0, (1, 2))]), [NET])
    assert agree(router, {0}, {2}, barred={0}) == (4.0, [2, 1])
    assert agree(router, {0}, {2}, own={0}, barred={0}) == (4.0, [2, 1])
    assert searched(router, {0}, {2}, barred={0, 1}) == (None, None)


def test_a_barred_resource_that_is_the_only_way_leaves_none():
    router = Router(fake_graph(2, [(1.0, (0, 1))]), [NET])
    assert router.search(NET, {0}, {1}, set(), {0}) is None


def test_a_resource_refused_to_the_net_is_not_taken():
    graph = fake_graph(3, [(1.0, (0, 2)), (2.0, (0, 1)), (2.0, (1, 2))])
    graph.resources[0] = Resource([], 1.0, frozenset({"OTHER"}))
    graph.resources[1] = Resource([], 2.0, frozenset({NET, "OTHER"}))
    router = Router(graph, [NET])
    assert agree(router, {0}, {2}) == (4.0, [2, 1])
    assert agree(router, {0}, {2}, own={0}) == (4.0, [2, 1])
    graph.resources[2] = Resource([], 2.0, frozenset())
    assert Router(graph, [NET]).search(NET, {0}, {2}, set()) is None


# NEAR PAIRS

LIMIT = 500


def brute_pairs(rectangles, limit):
    found = []
    for i, (left, bottom, right, top) in enumerate(rectangles):
        for j, (other_left, other_bottom, other_right, other_top) in enumerate(rectangles):
            across = max(0, other_left - right, left - other_right)
            up = max(0, other_bottom - top, bottom - other_top)
            if across * across + up * up < limit * limit:
                found.append((i, j))
    return sorted(found)


def near(rectangles, limit, kept=None):
    """Pairs of the compiled sweep, each rectangle its own resource, decoded from the keys; with
    kept, the crowded pairs too."""
    count = len(rectangles)
    columns = [list(column) for column in zip(*rectangles)] or [[], [], [], []]
    keys, crowded = compiled.near_keys(*columns, list(range(count)), kept or [0] * count, limit, count)
    width = count + 1
    pairs = sorted((key // width, key // width if key % width == 0 else key % width - 1) for key in keys.tolist())
    if kept is None:
        return pairs
    return pairs, sorted((key // count, key % count) for key in crowded.tolist())


def offset(across, up):
    """A square 200 nm wide, then a second one across and up (or down) from it."""
    second_bottom = 200 + up if up >= 0 else up - 200
    return [(0, 0, 200, 200), (200 + across, second_bottom, 400 + across, second_bottom + 200)]


@pytest.mark.parametrize("across, up, paired", [
    (300, 400, False), (400, 300, False), (300, -400, False), (400, -300, False),
    (297, 396, True), (396, 297, True), (297, -396, True), (396, -297, True),
    (LIMIT, 0, False), (LIMIT - 5, 0, True), (0, LIMIT, False), (0, -LIMIT + 5, True)])
def test_rectangles_pair_only_nearer_than_the_limit(across, up, paired):
    rectangles = offset(across, up)
    expected = [(0, 0), (0, 1), (1, 0), (1, 1)] if paired else [(0, 0), (1, 1)]
    assert near(rectangles, LIMIT) == brute_pairs(rectangles, LIMIT) == expected


def test_random_rectangles_pair_as_all_pairs_do():
    numbers = random.Random(1)
    rectangles = []
    for _ in range(80):
        left, bottom = numbers.randrange(0, 5000, 5), numbers.randrange(0, 5000, 5)
        width, height = numbers.randrange(5, 600, 5), numbers.randrange(5, 600, 5)
        rectangles.append((left, bottom, left + width, bottom + height))
    rectangles.sort()
    for limit in (1, 200, LIMIT, 1500):
        assert near(rectangles, limit) == brute_pairs(rectangles, limit)


def test_more_pairs_than_the_first_capacity():
    rectangles = [(0, 0, 100, 100)] * 70
    assert near(rectangles, LIMIT) == [(i, j) for i in range(70) for j in range(70)]


def test_no_rectangles_have_no_pairs():
    assert near([], LIMIT) == []


def test_a_keepout_crowds_only_drawn_shapes_beside_it():
    """Rectangle 0 is a keep-out, 1 a drawn shape beside it, 2 another keep-out beside that."""
    rectangles = [(0, 0, 200, 200), (300, 0, 500, 200), (600, 0, 800, 200)]
    pairs, crowded = near(rectangles, LIMIT, kept=[1, 0, 1])
    assert pairs == brute_pairs(rectangles, LIMIT)
    assert crowded == [(0, 1), (2, 1)]


def test_shapes_of_one_resource_give_its_own_key():
    keys, _ = compiled.near_keys([0, 300], [0, 0], [200, 500], [200, 200], [4, 4], [0, 0], LIMIT, 5)
    assert sorted(keys.tolist()) == [4 * 6] * 4


def test_rectangles_near_others_pair_by_each_other_limit():
    numbers = random.Random(2)
    squares = [(left, bottom, left + 200, bottom + 200) for left, bottom in
               ((numbers.randrange(0, 3000, 5), numbers.randrange(0, 3000, 5)) for _ in range(40))]
    others = [(0, 1000, 3000, 1400), (1500, 0, 1700, 3000), (100, 100, 300, 300)]
    for limits in ([180, 180, 180], [180, 300, 500], [500, 300, 180]):
        expected = []
        for i, square in enumerate(squares):
            for j, other in enumerate(others):
                if brute_pairs([square, other], limits[j]) == [(0, 0), (0, 1), (1, 0), (1, 1)]:
                    expected.append((i, j))
        first, second = compiled.near_between(squares, others, limits)
        assert sorted(zip(first.tolist(), second.tolist())) == expected


@pytest.mark.parametrize("gap, paired", [(300, False), (295, True)])
def test_a_rectangle_pairs_with_another_just_inside_its_limit(gap, paired):
    first, _ = compiled.near_between([(0, 0, 100, 100)], [(100 + gap, 0, 200 + gap, 100)], [300])
    assert (len(first) == 1) is paired


def test_near_between_needs_a_limit_for_each_other_rectangle():
    with pytest.raises(ValueError):
        compiled.near_between([(0, 0, 100, 100)], [(0, 0, 100, 100), (0, 0, 100, 100)], [300])


def test_near_keys_needs_an_owner_for_each_rectangle():
    with pytest.raises(ValueError, match="owner"):
        compiled.near_keys([0, 300], [0, 0], [200, 500], [200, 200], [0], [0, 0], LIMIT, 2)


def test_unsorted_rectangles_are_refused():
    with pytest.raises(ValueError, match="sorted"):
        compiled.near_keys([100, 0], [0, 0], [200, 100], [100, 100], [0, 1], [0, 0], LIMIT, 2)


# MISSING LIBRARY

@pytest.fixture
def fresh_library(monkeypatch):
    compiled.library.cache_clear()
    yield monkeypatch
    compiled.library.cache_clear()


def test_a_missing_library_fails(fresh_library, tmp_path):
    fresh_library.setattr(compiled, "LIBRARY", tmp_path / "_routing.so")
    with pytest.raises(compiled.CompiledError, match="cannot be loaded"):
        compiled.near_keys([0], [0], [100], [100], [0], [0], LIMIT, 1)


def test_a_broken_library_fails(fresh_library, tmp_path):
    broken = tmp_path / "_routing.so"
    broken.write_text("not a shared library\n")
    fresh_library.setattr(compiled, "LIBRARY", broken)
    with pytest.raises(compiled.CompiledError, match="cannot be loaded"):
        compiled.near_keys([0], [0], [100], [100], [0], [0], LIMIT, 1)


def test_the_library_loads_again_after_a_failure(fresh_library, tmp_path):
    fresh_library.setattr(compiled, "LIBRARY", tmp_path / "_routing.so")
    with pytest.raises(compiled.CompiledError):
        compiled.library()
    fresh_library.undo()
    compiled.library.cache_clear()
    assert near([(0, 0, 100, 100)], LIMIT) == [(0, 0)]
