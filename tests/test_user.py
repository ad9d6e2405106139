"""User constraint tests."""

import pytest

from retarget import GRID_NM
from retarget.compact import solve_axis
from retarget.constraints import user
from retarget.geometry import box
from retarget.graph import SINK, SOURCE, Graph
from retarget.layout import Landing


def user_graph(cell, axis, context, extra=()):
    graph = Graph(axis, cell.edges(axis) + list(extra))
    user.generate(cell, graph, context)
    return graph


def margin_arcs(graph, polygon):
    """Margin weights of a polygon's low and high edge."""
    low = min(polygon.axis_edges(graph.axis), key=lambda edge: edge.pos)
    high = max(polygon.axis_edges(graph.axis), key=lambda edge: edge.pos)
    return graph.arcs[(SOURCE, low.node)].weight, graph.arcs[(high.node, SINK)].weight


# keep the largest class margin
@pytest.mark.parametrize("classes, margin", [
    ({"Activ"}, 105),
    ({"Activ", "ntie"}, 230),
    ({"ntie", "Activ", "nactiv"}, 230),
    ({"pSD", "tiepsd"}, 200),
])
@pytest.mark.parametrize("axis", "xy")
def test_margin_largest_class(make_cell, make_context, classes, margin, axis):
    cell = make_cell(("Activ", (500, 500, 900, 900)))
    cell.polygons[0].classes = set(classes)
    graph = user_graph(cell, axis, make_context([]))
    assert margin_arcs(graph, cell.polygons[0]) == (margin, margin)


def test_tie_psd_below_band(make_cell, make_context, row):
    cell = make_cell(("pSD", (200, 200, 600, 900)))
    cell.polygons[0].classes = {"pSD", "tiepsd"}
    graph = user_graph(cell, "y", make_context([]))
    top = max(cell.polygons[0].axis_edges("y"), key=lambda edge: edge.pos)
    assert graph.arcs[(top.node, SOURCE)].weight == -row.tap["tie_psd_top_max_nm"]


# keep the size above zero until the pass fixes it
def test_cell_size_floor(make_cell, make_context):
    cell = make_cell(("Metal1", (200, 200, 600, 900)))
    for axis in ("x", "y"):
        graph = user_graph(cell, axis, make_context([]))
        assert graph.arcs[(SOURCE, SINK)].weight == 0
        assert (SINK, SOURCE) not in graph.arcs


# fix the row height, and the width at whole sites
def test_pass_fixes_row_size(make_cell, make_context, row):
    cell = make_cell(("Metal1", (200, 200, 600, 900)))
    context = make_context([])
    graph, record, size = solve_axis(cell, "y", context)
    assert size == row.height
    assert (graph.arcs[(SOURCE, SINK)].weight, graph.arcs[(SINK, SOURCE)].weight) == (row.height, -row.height)
    graph, record, size = solve_axis(cell, "x", context)

    # two margins, and the one grid step that edge order keeps across the box
    assert record.minimum == 90 + GRID_NM + 90
    assert size == context.width == row.site_width


# centre the landing on its crossing
@pytest.mark.parametrize("axis, low, high", [("x", 615, 825), ("y", 1115, 1405)])
def test_landing_on_track(make_cell, make_context, axis, low, high):
    cell = make_cell(("Metal1", (400, 900, 1000, 1600)))
    marker = box("Landing", 650, 1200, 750, 1300, "landing_Y")
    cell.landings.append(Landing("Y", cell.polygons[0], marker, 720, 1260))
    graph = user_graph(cell, axis, make_context([]), marker.axis_edges(axis))
    fixed = sorted(graph.arcs[(SOURCE, edge.node)].weight for edge in marker.axis_edges(axis))
    assert fixed == [low, high]
    for edge in marker.axis_edges(axis):
        assert graph.arcs[(edge.node, SOURCE)].weight == -graph.arcs[(SOURCE, edge.node)].weight


def test_fixed_edge(make_cell, make_context):
    cell = make_cell(("NWell", (-240, 1470, 720, 3600)))
    polygon = cell.polygons[0]
    polygon.kind = "nwell"
    for edge in polygon.axis_edges("x"):
        edge.fixed = ("S", -240) if edge.inside == 1 else ("T", 240)
    graph = user_graph(cell, "x", make_context([]))
    left, right = sorted(polygon.axis_edges("x"), key=lambda edge: edge.pos)
    assert (graph.arcs[(SOURCE, left.node)].weight, graph.arcs[(left.node, SOURCE)].weight) == (-240, 240)
    assert (graph.arcs[(SINK, right.node)].weight, graph.arcs[(right.node, SINK)].weight) == (240, -240)
    assert graph.count("margin") == 0
