"""Constraint graph, triangle test and solver tests."""

import random

import pytest

from retarget import RetargetError
from retarget.graph import SINK
from retarget.solve import PositiveCycle, check, longest_path, lp_minimum

from helpers import graph_of


def weights(graph):
    return {(graph.names[arc.tail], graph.names[arc.head]): arc.weight for arc in graph.arc_list()}


# drop a dominated arc
def test_trim_removes_dominated_arc():
    graph, _ = graph_of("abc", [("a", "b", 5), ("b", "c", 5), ("a", "c", 10)])
    assert graph.trim() == 1
    assert weights(graph) == {("a", "b"): 5, ("b", "c"): 5}


def test_trim_keeps_stronger_arc():
    graph, _ = graph_of("abc", [("a", "b", 5), ("b", "c", 5), ("a", "c", 11)])
    assert graph.trim() == 0
    assert weights(graph)[("a", "c")] == 11


# keep both arcs of an equality
def test_trim_keeps_equality():
    arcs = [("S", "a", 0), ("S", "b", 0), ("a", "b", 5), ("b", "a", -5), ("b", "T", 10), ("a", "T", 0)]
    graph, _ = graph_of("ab", arcs)
    before = longest_path(graph)
    graph.trim()
    assert weights(graph)[("a", "b")] == 5
    assert weights(graph)[("b", "a")] == -5
    assert longest_path(graph) == before


def equal_triangle():
    arcs = [("S", "a", 10), ("c", "T", 0)]
    for first, second in (("a", "b"), ("b", "c"), ("a", "c")):
        arcs += [(first, second, 0), (second, first, 0)]
    return graph_of("abc", arcs)


# hold three equal nodes together
@pytest.mark.parametrize("tail, head", [("a", "b"), ("b", "a"), ("b", "c"), ("c", "b"), ("a", "c"), ("c", "a")])
def test_trim_keeps_equal_triangle(tail, head):
    graph, number = equal_triangle()
    graph.trim()
    position = longest_path(graph)
    assert position[number["a"]] == position[number["b"]] == position[number["c"]] == 10
    graph.add(number[tail], number[head], 5, "space")
    with pytest.raises(PositiveCycle):
        longest_path(graph)


def random_graph(seed):
    """Six nodes with arcs that hidden positions meet; odd seeds add one arc that may break them."""
    generator = random.Random(seed)
    names = "abcdef"
    hidden = {name: 5 * generator.randrange(20) for name in names}
    arcs = [("S", name, 0) for name in names] + [(name, "T", 0) for name in names]
    for _ in range(12):
        tail, head = generator.sample(names, 2)
        weight = hidden[head] - hidden[tail] - generator.choice((0, 0, 5, 10))
        arcs.append((tail, head, weight))
        if weight == hidden[head] - hidden[tail] and generator.random() < 0.5:
            arcs.append((head, tail, -weight))
    if seed % 2:
        tail, head = generator.sample(names, 2)
        arcs.append((tail, head, hidden[head] - hidden[tail] + 5))
    return graph_of(names, arcs)


def test_random_graphs_of_both_kinds():
    feasible = 0
    for seed in range(40):
        try:
            longest_path(random_graph(seed)[0])
            feasible += 1
        except PositiveCycle:
            pass
    assert 10 <= feasible <= 30


# trim without changing the answer
@pytest.mark.parametrize("seed", range(40))
def test_trim_keeps_solution(seed):
    graph, _ = random_graph(seed)
    try:
        before = longest_path(graph)
    except PositiveCycle:
        before = None
    graph.trim()
    if before is None:
        with pytest.raises(PositiveCycle):
            longest_path(graph)
    else:
        assert longest_path(graph) == before


# name a closed positive cycle
@pytest.mark.parametrize("seed", range(40))
def test_named_cycle_is_positive(seed):
    graph, _ = random_graph(seed)
    try:
        longest_path(graph)
    except PositiveCycle as error:
        cycle = error.cycle
        assert all(arc.head == following.tail for arc, following in zip(cycle, cycle[1:] + cycle[:1]))
        assert sum(arc.weight for arc in cycle) > 0


def test_graph_keeps_stronger_duplicate():
    for order in (1, -1):
        graph, number = graph_of("ab", [])
        for weight in (5, 9)[::order]:
            graph.add(number["a"], number["b"], weight, "space")
        assert weights(graph) == {("a", "b"): 9}


def test_self_arc():
    graph, number = graph_of("a", [])
    graph.add(number["a"], number["a"], 0, "order")
    assert graph.count() == 0
    with pytest.raises(ValueError, match="to itself"):
        graph.add(number["a"], number["a"], 5, "space")


# solve a small graph
def test_longest_path_small():
    arcs = [("S", "a", 10), ("a", "b", 20), ("S", "b", 25), ("b", "T", 5), ("a", "T", 40)]
    graph, number = graph_of("ab", arcs)
    position = longest_path(graph)
    assert (position[number["a"]], position[number["b"]], position[SINK]) == (10, 30, 50)
    assert check(graph, position) == []
    assert round(lp_minimum(graph)) == 50


# solve with an upper bound
def test_longest_path_with_upper_bound():
    arcs = [("S", "a", 10), ("S", "b", 20), ("b", "a", -15), ("b", "T", 0), ("a", "T", 0)]
    graph, number = graph_of("ab", arcs)
    position = longest_path(graph)
    assert (position[number["a"]], position[number["b"]], position[SINK]) == (10, 20, 20)
    assert round(lp_minimum(graph)) == 20


def test_positive_cycle_named():
    arcs = [("S", "a", 0), ("a", "b", 5), ("b", "c", 0), ("c", "a", -4), ("c", "T", 0)]
    graph, _ = graph_of("abc", arcs)
    with pytest.raises(PositiveCycle) as caught:
        longest_path(graph)
    cycle = {(graph.names[arc.tail], graph.names[arc.head]) for arc in caught.value.cycle}
    assert cycle == {("a", "b"), ("b", "c"), ("c", "a")}
    message = str(caught.value)
    assert "positive cycle in the x graph" in message
    for text in ("a -> b  5 nm", "b -> c  0 nm", "c -> a  -4 nm"):
        assert text in message


# accept a zero cycle
def test_zero_cycle_holds():
    arcs = [("S", "a", 0), ("a", "b", 5), ("b", "c", 0), ("c", "a", -5), ("c", "T", 0)]
    graph, _ = graph_of("abc", arcs)
    assert longest_path(graph)[SINK] == 5


def test_cycle_through_source():
    graph, _ = graph_of("a", [("S", "a", 5), ("a", "S", -4), ("a", "T", 0)])
    with pytest.raises(PositiveCycle) as caught:
        longest_path(graph)
    assert {(graph.names[arc.tail], graph.names[arc.head]) for arc in caught.value.cycle} == {("S", "a"), ("a", "S")}


def test_unreached_node_fails():
    graph, _ = graph_of("ab", [("S", "a", 0), ("a", "T", 0)])
    with pytest.raises(RetargetError, match="no path from S to b"):
        longest_path(graph)


def test_check_names_broken_arcs():
    graph, _ = graph_of("ab", [("S", "a", 10), ("a", "b", 20), ("b", "T", 0)])
    position = [0, 30, 10, 25]
    assert [(graph.names[arc.tail], graph.names[arc.head]) for arc in check(graph, position)] == [("a", "b")]


def front_graph(across):
    """q faces a, b is in front of a across a polygon of width 'across', and both q and b face e."""
    graph, number = graph_of("qabe", [("q", "a", 180), ("b", "e", 180), ("q", "e", 500)])
    graph.add(number["a"], number["b"], across, "width")
    return graph


# drop a spacing arc reached through the polygon in front, down to equality
@pytest.mark.parametrize("across", [160, 140])
def test_front_removes_spacing_arc_behind_a_polygon(across):
    graph = front_graph(across)
    assert graph.trim_front() == 1
    assert ("q", "e") not in weights(graph)


# keep it where the path through the polygon is 5 nm short
def test_front_keeps_stronger_spacing_arc():
    graph = front_graph(135)
    assert graph.trim_front() == 0
    assert weights(graph)[("q", "e")] == 500


def two_front_graph(first, second):
    """Two polygons in front of q on the way to e, of widths 'first' (a, b) and 'second' (c, d)."""
    arcs = [("q", "a", 180), ("b", "e", 180), ("q", "c", 180), ("d", "e", 180), ("q", "e", 500)]
    graph, number = graph_of("qabcde", arcs)
    graph.add(number["a"], number["b"], first, "width")
    graph.add(number["c"], number["d"], second, "width")
    return graph


# look past a short path to one at equality, in either node order
@pytest.mark.parametrize("first, second, removed", [(135, 140, 1), (140, 135, 1), (135, 130, 0), (130, 135, 0)])
def test_front_tries_every_polygon(first, second, removed):
    graph = two_front_graph(first, second)
    assert graph.trim_front() == removed
    assert (("q", "e") in weights(graph)) == (removed == 0)


# the triangle test alone does not see a three-arc path
def test_triangles_miss_front_path():
    graph = front_graph(160)
    assert graph.trim_triangles() == 0
