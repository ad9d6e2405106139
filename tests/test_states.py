"""Wide-metal states: narrow, short and wide rectangles."""

from types import SimpleNamespace

import pytest

from retarget.constraints import spacing, states, user
from retarget.graph import Arc, Graph
from retarget.rules import Rule

METAL_SPACE = Rule("space", "Metal1", "Metal1", "M1.b", 180)
WIDE = Rule("wide", "Metal1", "Metal1", "M1.e", 220, qualifier="wide", limit=300, run=1000)
RULES = [METAL_SPACE, WIDE]

# an L of a vertical strap and a horizontal pad, overlapping at the corner
L_SHAPE = [(0, 0), (200, 0), (200, 800), (700, 800), (700, 1100), (0, 1100)]


def graph_of(cell, axis, context, module):
    graph = Graph(axis, cell.edges(axis))
    states.start(cell, context.rules)
    module.generate(cell, graph, context)
    return graph


def arcs(graph, kind=None):
    """Arcs as (tail position, head position, weight, kind)."""
    position = {edge.node: edge.pos for edge in graph.edges}
    return sorted((position[a.tail], position[a.head], a.weight, a.kind) for a in graph.arc_list() if kind in (None, a.kind))


def rectangle_at(cell, box):
    states.start(cell, RULES)
    return next(r for p in cell.polygons for r in p.rectangles or () if r.box == box)


# start narrow from the rule's run upwards, short below it
@pytest.mark.parametrize("length, first", [(995, "short"), (1000, "narrow"), (1005, "narrow")])
def test_first_state(make_cell, length, first):
    cell = make_cell(("Metal1", (0, 0, 200, length)))
    states.start(cell, RULES)
    assert [r.state for r in cell.polygons[0].rectangles] == [first]


def test_first_state_of_l_shape(make_cell):
    cell = make_cell(("Metal1", L_SHAPE))
    states.start(cell, RULES)
    found = {r.box: r.state for r in cell.polygons[0].rectangles}
    assert found == {(0, 0, 200, 1100): "narrow", (0, 800, 700, 1100): "short"}


def test_marked_shape_and_other_layer(make_cell):
    cell = make_cell(("Metal1", (0, 0, 600, 600)), ("Activ", (1000, 0, 1600, 600)))
    cell.polygons[0].wide = True
    states.start(cell, RULES)
    marked = cell.polygons[0].rectangles[0]
    assert (marked.state, marked.fixed, marked.following()) == ("wide", True, None)
    assert cell.polygons[1].rectangles is None
    assert states.changeable(cell) == []


# try the other no-cost state first, then wide, and never go back
@pytest.mark.parametrize("first, steps", [
    ("narrow", [("narrow", "short"), ("short", "wide")]),
    ("short", [("short", "narrow"), ("narrow", "wide")]),
])
def test_state_order(make_cell, first, steps):
    length = 1200 if first == "narrow" else 600
    cell = make_cell(("Metal1", (0, 0, 200, length)))
    states.start(cell, RULES)
    rectangle = cell.polygons[0].rectangles[0]
    assert [rectangle.change(), rectangle.change()] == steps
    assert rectangle.following() is None


# check DR-18: a short rectangle is held on both axes
def test_short_arcs_on_both_axes(make_cell, make_context):
    cell = make_cell(("Metal1", (0, 0, 600, 400)))
    context = make_context(RULES)
    assert arcs(graph_of(cell, "x", context, states)) == [(600, 0, -1000, "short")]
    assert arcs(graph_of(cell, "y", context, states)) == [(400, 0, -1000, "short")]


def test_narrow_arcs_on_thin_axis_only(make_cell, make_context):
    cell = make_cell(("Metal1", (0, 0, 200, 1200)))
    context = make_context(RULES)
    assert arcs(graph_of(cell, "x", context, states)) == [(200, 0, -300, "narrow")]
    assert arcs(graph_of(cell, "y", context, states)) == []


def test_wide_rectangle_has_no_bound(make_cell, make_context):
    cell = make_cell(("Metal1", L_SHAPE))
    context = make_context(RULES)
    pad = rectangle_at(cell, (0, 800, 700, 1100))
    pad.state = "wide"
    assert arcs(graph_of(cell, "y", context, states)) == []
    assert arcs(graph_of(cell, "x", context, states)) == [(200, 0, -300, "narrow")]


# hold an edge's length where a state arc bounds both its neighbours
def test_held_edges(make_cell):
    cell = make_cell(("Metal1", L_SHAPE))
    states.start(cell, RULES)
    polygon = cell.polygons[0]
    held = {(edge.axis, edge.pos, edge.span()): states.held(edge) for edge in polygon.edges}
    assert held == {
        ("x", 0, (0, 1100)): False,     # the strap's long side
        ("y", 0, (0, 200)): True,       # the strap's end, under its narrow bound
        ("x", 200, (0, 800)): False,    # the inner side, ending at the pad
        ("y", 800, (200, 700)): False,  # the pad's lower side, which starts inside the pad
        ("x", 700, (800, 1100)): True,  # the pad's end
        ("y", 1100, (0, 700)): True,    # the top, spanning the short pad
    }

    # a wide pad holds nothing
    rectangle_at(cell, (0, 800, 700, 1100)).state = "wide"
    assert [states.held(edge) for edge in polygon.edges if edge.axis == "x" and edge.pos == 700] == [False]


# check DR-20: take the wide space only where the common run can pass the rule's
@pytest.mark.parametrize("neighbour, expected", [
    ((800, 0, 1000, 600), (180, "M1.b")),
    ((800, 0, 1000, 2000), (220, "M1.e")),
])
def test_wide_space_by_run(make_cell, make_context, neighbour, expected):
    cell = make_cell(("Metal1", (0, 0, 500, 2000)), ("Metal1", neighbour))
    cell.polygons[0].wide = True
    graph = graph_of(cell, "x", make_context(RULES), spacing)
    assert [(arc.weight, arc.note) for arc in graph.arc_list() if arc.kind == "space"] == [expected]


def test_wide_space_names_holders(make_cell, make_context):
    cell = make_cell(("Metal1", (0, 0, 500, 2000)), ("Metal1", (800, 0, 1000, 2000)))
    cell.polygons[0].wide = True
    graph = graph_of(cell, "x", make_context(RULES), spacing)
    strap = cell.polygons[1].rectangles[0]
    assert [arc.owners for arc in graph.arc_list()] == [(strap,)]


def test_two_wide_shapes_keep_wide_space(make_cell, make_context):
    cell = make_cell(("Metal1", (0, 0, 500, 800)), ("Metal1", (800, 0, 1300, 800)))
    context = make_context(RULES)
    states.start(cell, RULES)
    for polygon in cell.polygons:
        polygon.rectangles[0].state = "wide"
    graph = graph_of(cell, "x", context, spacing)
    assert [(arc.weight, arc.note, arc.owners) for arc in graph.arc_list()] == [(220, "M1.e", ())]


# check DR-17: wide edges keep the wide rule less the layer's margin from the sides
def test_wide_rectangle_margin(make_cell, make_context, row):
    cell = make_cell(("Metal1", L_SHAPE))
    context = make_context(RULES)
    rectangle_at(cell, (0, 800, 700, 1100)).state = "wide"
    graph = graph_of(cell, "x", context, user)
    margins = {(graph.names[a.tail], graph.names[a.head]): a.weight for a in graph.arc_list() if a.kind == "margin"}
    plain, wide = row.margins["Metal1"], 220 - row.margins["Metal1"]
    assert sorted(margins.values()) == sorted([wide, plain, wide])
    assert (margins[("Metal11.right0", "T")], margins[("Metal11.right2", "T")]) == (plain, wide)


# check DR-19: the change never depends on the order of the cycle's arcs
def cycle_of(*rectangles):
    return [Arc(0, 1, -300, "narrow", "M1.e", (rectangle,)) for rectangle in rectangles]


def test_choose_lowest_then_leftmost(make_cell):
    cell = make_cell(("Metal1", (800, 0, 1000, 1200)), ("Metal1", (0, 0, 200, 1200)), ("Metal1", (400, -100, 600, 1100)))
    states.start(cell, RULES)
    right, left, low = (polygon.rectangles[0] for polygon in cell.polygons)
    assert states.choose(cycle_of(right, left)) is left
    assert states.choose(cycle_of(left, right)) is left
    assert states.choose(cycle_of(right, left, low)) is low
    assert states.choose(cycle_of(low, left, right)) is low


def test_choose_no_cost_state_first(make_cell):
    cell = make_cell(("Metal1", (0, 0, 200, 1200)), ("Metal1", (400, 0, 600, 1200)))
    states.start(cell, RULES)
    first, second = (polygon.rectangles[0] for polygon in cell.polygons)
    first.change()
    assert first.following() == "wide"
    assert states.choose(cycle_of(first, second)) is second
    assert states.choose(cycle_of(second, first)) is second


def test_choose_none_without_a_state_to_change(make_cell):
    cell = make_cell(("Metal1", (0, 0, 200, 1200)))
    cell.polygons[0].wide = True
    states.start(cell, RULES)
    marked = cell.polygons[0].rectangles[0]
    assert states.choose(cycle_of(marked)) is None
    assert states.choose([Arc(0, 1, 100, "space", "M1.b")]) is None


def test_where_in_lambda(make_cell):
    cell = make_cell(("Metal1", (0, 800, 700, 1100)))
    states.start(cell, RULES)
    assert cell.polygons[0].rectangles[0].where(100) == "Metal1 (0, 8) to (7, 11)"


def test_cycle_arc_defaults_to_no_owner():
    graph = Graph("x", [SimpleNamespace(name="a")])
    graph.add(0, 2, 10, "space", "M1.b")
    assert graph.arc_list()[0].owners == ()
