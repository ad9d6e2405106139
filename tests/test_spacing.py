"""Spacing generator tests."""

import pytest

from retarget.constraints import spacing, width
from retarget.geometry import box
from retarget.graph import Graph
from retarget.rules import Rule

METAL_SPACE = Rule("space", "Metal1", "Metal1", "M1.b", 180)


def right_edge(polygon):
    return next(edge for edge in polygon.axis_edges("x") if edge.inside == -1)


def left_edge(polygon):
    return next(edge for edge in polygon.axis_edges("x") if edge.inside == 1)


def arcs_between(graph, first, second):
    """Arcs either way between two polygons' edges, as (kind, weight, rule)."""
    mine = {edge.node for edge in first.edges}
    theirs = {edge.node for edge in second.edges}
    return sorted(
        (arc.kind, arc.weight, arc.note) for arc in graph.arc_list()
        if (arc.tail in mine and arc.head in theirs) or (arc.tail in theirs and arc.head in mine)
    )


def spacing_graph(cell, axis, context):
    graph = Graph(axis, cell.edges(axis))
    spacing.generate(cell, graph, context)
    return graph


# classify pairs by the shadow
@pytest.mark.parametrize("low, kind", [
    (200, "diag"),
    (205, None),
    (-200, "diag"),
    (-205, None),
    (100, "diag"),
    (50, "space"),
    (-50, "space"),
])
def test_shadow_window(low, kind):
    near = right_edge(box("Metal1", 0, 0, 100, 100))
    far = left_edge(box("Metal1", 200, low, 300, low + 100))
    assert spacing.shadow(near, far)[0] == kind


def test_shadow_needs_far_edge_ahead():
    near = right_edge(box("Metal1", 0, 0, 100, 100))
    behind = left_edge(box("Metal1", 100, 0, 200, 100))
    assert spacing.shadow(near, behind) == (None, 0)


# drop diagonal pairs already apart
@pytest.mark.parametrize("low, arcs", [
    (380, []),
    (375, [("diag", 180, "M1.b")]),
    (-380, []),
    (-375, [("diag", 180, "M1.b")]),
])
def test_diagonal_pair_gap_across(make_cell, make_context, low, arcs):
    cell = make_cell(("Metal1", (0, 0, 200, 200)), ("Metal1", (400, low, 600, low + 200)))
    graph = spacing_graph(cell, "x", make_context([METAL_SPACE]))
    assert arcs_between(graph, *cell.polygons) == arcs


def test_facing_pair_gets_space_arc(make_cell, make_context):
    cell = make_cell(("Metal1", (0, 0, 200, 200)), ("Metal1", (400, 100, 600, 300)))
    graph = spacing_graph(cell, "x", make_context([METAL_SPACE]))
    first, second = cell.polygons
    arc = graph.arcs[(right_edge(first).node, left_edge(second).node)]
    assert (arc.kind, arc.weight, arc.note) == ("space", 180, "M1.b")
    assert graph.count() == 1


# apply a rule either way
@pytest.mark.parametrize("order", [1, -1])
def test_rule_either_way(make_cell, make_context, order):
    gate_space = Rule("space", "GatPoly", "Activ", "Gat.d", 70)
    layers = ("GatPoly", "Activ")[::order]
    cell = make_cell((layers[0], (0, 0, 200, 200)), (layers[1], (400, 0, 600, 200)))
    graph = spacing_graph(cell, "x", make_context([gate_space]))
    assert arcs_between(graph, *cell.polygons) == [("space", 70, "Gat.d")]


# keep the larger direction
@pytest.mark.parametrize("order", [1, -1])
def test_larger_direction_wins(make_cell, make_context, order):
    rules = [Rule("space", "GatPoly", "Activ", "Gat.d", 70), Rule("space", "Activ", "GatPoly", "Other.a", 90)][::order]
    cell = make_cell(("GatPoly", (0, 0, 200, 200)), ("Activ", (400, 0, 600, 200)))
    graph = spacing_graph(cell, "x", make_context(rules))
    assert arcs_between(graph, *cell.polygons) == [("space", 90, "Other.a")]


def test_no_rule_no_arc(make_cell, make_context):
    cell = make_cell(("Metal1", (0, 0, 200, 200)), ("Metal2", (300, 0, 500, 200)))
    graph = spacing_graph(cell, "x", make_context([METAL_SPACE]))
    assert graph.count() == 0


# space a notch
def test_notch_of_one_polygon(make_cell, make_context):
    points = [(0, 0), (500, 0), (500, 300), (400, 300), (400, 100), (100, 100), (100, 300), (0, 300)]
    cell = make_cell(("Metal1", points))
    graph = spacing_graph(cell, "x", make_context([METAL_SPACE]))
    edges = {(edge.pos, edge.inside): edge for edge in cell.polygons[0].axis_edges("x")}
    arc = graph.arcs[(edges[(100, -1)].node, edges[(400, 1)].node)]
    assert (arc.kind, arc.weight) == ("space", 180)
    assert graph.count() == 1


# skip edges across material
def test_no_arc_across_material(make_cell, make_context):
    points = [(0, 0), (100, 0), (100, 100), (400, 100), (400, 300), (300, 300), (300, 200), (0, 200)]
    cell = make_cell(("Metal1", points))
    edges = {(edge.pos, edge.inside): edge for edge in cell.polygons[0].axis_edges("x")}
    assert spacing.shadow(edges[(100, -1)], edges[(300, 1)])[0] == "diag"
    graph = spacing_graph(cell, "x", make_context([METAL_SPACE]))
    assert graph.count() == 0


def front_cell(make_cell, make_context, short):
    """Activ, a gate and Activ in a line, with an Activ space rule 'short' nm above the path through the gate."""
    gate_space = Rule("space", "GatPoly", "Activ", "Gat.d", 70)
    gate_width = Rule("width", "GatPoly", "GatPoly", "Gat.a", 130)
    direct = Rule("space", "Activ", "Activ", "Other.a", 2 * gate_space.value + gate_width.value + short)
    cell = make_cell(("Activ", (0, 0, 200, 200)), ("GatPoly", (400, 0, 530, 200)), ("Activ", (730, 0, 930, 200)))
    graph = Graph("x", cell.edges("x"))
    context = make_context([gate_space, gate_width, direct])
    spacing.generate(cell, graph, context)
    width.generate(cell, graph, context)
    return cell, graph


# drop the Activ space at equality, keep it 5 nm short of it
@pytest.mark.parametrize("short, kept", [(0, False), (5, True)])
def test_front_relation_at_equality(make_cell, make_context, short, kept):
    cell, graph = front_cell(make_cell, make_context, short)
    left, _, right = cell.polygons
    key = (right_edge(left).node, left_edge(right).node)
    assert graph.arcs[key].note == "Other.a"
    assert graph.trim_front() == (0 if kept else 1)
    assert (key in graph.arcs) == kept


# probe on the line where the spans only touch, whichever side the far span lies
@pytest.mark.parametrize("near_box, far_box, expected", [
    ((0, 0, 100, 100), (300, 100, 400, 300), (400, 200)),
    ((0, 100, 100, 300), (300, 0, 400, 100), (400, 200)),
])
def test_probe_of_touching_spans(near_box, far_box, expected):
    near = right_edge(box("Metal1", *near_box))
    far = left_edge(box("Metal1", *far_box))
    print(f"probe between {near_box} and {far_box}: {spacing.probe(near, far)}")
    assert spacing.probe(near, far) == expected
