"""Width, exact size, area and edge order tests."""

import pytest

from retarget import GRID_NM, RetargetError, compact
from retarget.constraints import width
from retarget.geometry import box, from_points
from retarget.graph import SINK, SOURCE, Graph
from retarget.rules import Rule
from retarget.solve import longest_path

# L shape, arms 100 wide
L_SHAPE = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 300), (0, 300)]


def positions(pairs):
    return sorted((low.pos, high.pos) for low, high in pairs)


@pytest.mark.parametrize("axis, expected", [("x", [(0, 100), (0, 300)]), ("y", [(0, 100), (0, 300)])])
def test_l_shape_slabs(axis, expected):
    polygon = from_points(L_SHAPE, "Metal1")
    pairs = width.slab_pairs(polygon, axis)
    assert positions(pairs) == expected
    for low, high in pairs:
        assert (low.inside, high.inside) == (1, -1)


# scan a U shape
def test_u_shape_slabs():
    polygon = from_points([(0, 0), (500, 0), (500, 300), (400, 300), (400, 100), (100, 100), (100, 300), (0, 300)], "Metal1")
    assert positions(width.slab_pairs(polygon, "x")) == [(0, 100), (0, 500), (400, 500)]
    assert positions(width.slab_pairs(polygon, "y")) == [(0, 100), (0, 300), (0, 300)]


def arc_positions(graph, kind):
    """Arcs of one kind as (tail position, head position, weight)."""
    at = {edge.node: edge.pos for edge in graph.edges}
    return sorted((at[arc.tail], at[arc.head], arc.weight) for arc in graph.arc_list() if arc.kind == kind)


def width_graph(cell, axis, context):
    graph = Graph(axis, cell.edges(axis))
    width.generate(cell, graph, context)
    return graph


def test_width_arcs(make_cell, make_context):
    cell = make_cell(("Metal1", L_SHAPE))
    graph = width_graph(cell, "x", make_context([Rule("width", "Metal1", "Metal1", "M1.a", 160)]))
    assert arc_positions(graph, "width") == [(0, 100, 160), (0, 300, 160)]


# fix an exact size
def test_exact_size(make_cell, make_context):
    cell = make_cell(("Cont", (0, 0, 200, 200)))
    graph = width_graph(cell, "x", make_context([Rule("width", "Cont", "Cont", "Cnt.a", 160, qualifier="=")]))
    low, high = sorted(cell.polygons[0].axis_edges("x"), key=lambda edge: edge.pos)
    assert graph.arcs[(low.node, high.node)].weight == 160
    assert graph.arcs[(high.node, low.node)].weight == -160


# keep the source order, with every edge at least one grid step long
def test_edge_order(make_cell, make_context):
    cell = make_cell(("Metal1", L_SHAPE))
    graph = width_graph(cell, "x", make_context([]))
    assert arc_positions(graph, "order") == [(0, 100, GRID_NM), (0, 300, GRID_NM), (100, 300, GRID_NM)]


# keep the larger area
@pytest.mark.parametrize("order", [1, -1])
def test_area_takes_larger_rule(make_cell, make_context, order):
    rules = [Rule("area", "Metal1", "Metal1", "M1.d", 0, 0.09, "area"), Rule("area", "Metal1", "Metal1", "Mx.d", 0, 0.144, "area")][::order]
    cell = make_cell(("Metal1", (0, 0, 300, 150)))
    graph = width_graph(cell, "x", make_context(rules))
    area = [arc for arc in graph.arc_list() if arc.kind == "area"]
    assert [(arc.weight, arc.note) for arc in area] == [(960, "Mx.d")]


# round Act.d up
def test_area_rounds_up(make_cell, make_context):
    cell = make_cell(("Activ", (0, 0, 150, 300)))
    graph = width_graph(cell, "y", make_context([Rule("area", "Activ", "Activ", "Act.d", 0, 0.122, "area")]))
    assert [arc.weight for arc in graph.arc_list() if arc.kind == "area"] == [815]


# grow a small L to its area: arms 160 wide in 300 x 300 hold only 0.0704 um2
def test_area_of_small_l_shape(make_cell, make_context):
    rules = [Rule("width", "Metal1", "Metal1", "M1.a", 160), Rule("area", "Metal1", "Metal1", "M1.d", 0, 0.09, "area")]
    cell = make_cell(("Metal1", [(0, 0), (300, 0), (300, 160), (160, 160), (160, 300), (0, 300)]))
    polygon = cell.polygons[0]
    graph = width_graph(cell, "x", make_context(rules))
    for edge in polygon.axis_edges("x"):
        graph.add(SOURCE, edge, 0, "user")
        graph.add(edge, SINK, 0, "user")
    position = longest_path(graph)
    for edge in polygon.axis_edges("x"):
        edge.pos = position[edge.node]
    assert polygon.area() >= 90000, polygon.points()


@pytest.mark.parametrize("points, message", [
    ([(0, 0), (100, 0), (100, 100), (0, 150)], "inclined edge"),
    ([(0, 0), (100, 0), (100, 100)], "degenerate polygon"),
    ([(0, 0), (100, 0), (200, 0), (0, 0)], "degenerate polygon"),
])
def test_bad_polygon_fails(points, message):
    with pytest.raises(RetargetError, match=message):
        from_points(points, "Metal1")


# find material in either winding
@pytest.mark.parametrize("points", [L_SHAPE, L_SHAPE[::-1]])
def test_inside_sides(points):
    polygon = from_points(points, "Metal1")
    sides = sorted((edge.axis, edge.pos, edge.inside) for edge in polygon.edges)
    assert sides == [("x", 0, 1), ("x", 100, -1), ("x", 300, -1), ("y", 0, 1), ("y", 100, -1), ("y", 300, -1)]
    assert polygon.area() == 50000
    assert polygon.contains(50, 250) and not polygon.contains(200, 200)
    assert polygon.extent_at("x", 50) == [(0, 300)]


def test_box_points():
    polygon = box("Metal1", 0, 0, 300, 100)
    assert sorted(polygon.points()) == [(0, 0), (0, 100), (300, 0), (300, 100)]
    assert polygon.bbox() == (0, 0, 300, 100)


# take the thickest slab, whichever side it lies on
@pytest.mark.parametrize("points, thickness", [
    ([(0, 0), (300, 0), (300, 160), (160, 160), (160, 300), (0, 300)], 160),
    ([(0, 0), (160, 0), (160, 140), (300, 140), (300, 300), (0, 300)], 160),
])
def test_widest_slab_either_side(make_cell, points, thickness):
    polygon = make_cell(("Metal1", points)).polygons[0]
    low, high, found, rest = width.widest_slab(polygon, "x")
    assert found == thickness
    assert rest == 300 - thickness
    assert (low.pos, high.pos) == (0, 300)


# credit the other runs of a Z strap at M1.a, so the thick run asks only the rest of M1.d
def test_area_counts_other_runs(make_cell, make_context):
    rules = [Rule("width", "Metal1", "Metal1", "M1.a", 160), Rule("area", "Metal1", "Metal1", "M1.d", 0, 0.09, "area")]
    points = [(135, 1535), (345, 1535), (345, 1800), (500, 1800), (500, 2060), (340, 2060), (340, 1850), (135, 1850)]
    cell = make_cell(("Metal1", points))
    graph = width_graph(cell, "x", make_context(rules))

    # slabs 265, 50 and 210 nm thick: (90000 - 260 x 160) / 265 = 182.6 nm, up to 185 on the grid
    area = [arc for arc in graph.arc_list() if arc.kind == "area"]
    assert [arc.weight for arc in area] == [185]
    assert 265 * 185 + 260 * 160 >= 90000
    assert 265 * 180 + 260 * 160 < 90000


# drop the area arc where the other runs at M1.a already hold M1.d
def test_area_held_by_other_runs(make_cell, make_context):
    rules = [Rule("width", "Metal1", "Metal1", "M1.a", 160), Rule("area", "Metal1", "Metal1", "M1.d", 0, 0.09, "area")]
    points = [(0, 0), (160, 0), (160, 300), (260, 300), (260, 500), (360, 500), (360, 700), (460, 700), (460, 900),
              (300, 900), (300, 700), (200, 700), (200, 500), (100, 500), (100, 300), (0, 300)]
    cell = make_cell(("Metal1", points))

    # a staircase of 0.144 um2, under twice M1.d, whose three thinner runs hold 600 x 160 nm2
    assert cell.polygons[0].area() == 144000
    graph = width_graph(cell, "x", make_context(rules))
    assert [arc for arc in graph.arc_list() if arc.kind == "area"] == []


def z_strap(overlap_y):
    """Two Metal1 arms whose inner corners face each other, overlap_y apart across y."""
    return [(135, 1535), (345, 1535), (345, 1800), (500, 1800), (500, 1800 + overlap_y + 210), (340, 1800 + overlap_y + 210),
            (340, 1800 + overlap_y), (135, 1800 + overlap_y)]


# hold a Z strap's neck, where the kit measures the width corner to corner
@pytest.mark.parametrize("overlap_y, arcs", [(50, [(340, 345, 160)]), (155, [(340, 345, 160)]), (160, [])])
def test_neck_width(make_cell, make_context, overlap_y, arcs):
    cell = make_cell(("Metal1", z_strap(overlap_y)))
    graph = width_graph(cell, "x", make_context([Rule("width", "Metal1", "Metal1", "M1.a", 160)]))
    necks = [item for item in arc_positions(graph, "width") if item[:2] == (340, 345)]
    assert necks == arcs


# leave a notch to the spacing rules
def test_notch_is_no_neck(make_cell, make_context):
    u_shape = [(0, 0), (600, 0), (600, 500), (440, 500), (440, 160), (160, 160), (160, 500), (0, 500)]
    cell = make_cell(("Metal1", u_shape))
    polygon = cell.polygons[0]
    assert list(width.necks(polygon, "x", 160)) == []
    assert list(width.necks(polygon, "y", 160)) == []


# compact a Z strap to a neck of at least M1.a
def test_neck_held_in_compaction(make_cell, make_context):
    rules = [Rule("width", "Metal1", "Metal1", "M1.a", 160)]
    cell = make_cell(("Metal1", z_strap(50)))
    graph = width_graph(cell, "x", make_context(rules))
    for edge in graph.edges:
        graph.add(SOURCE, edge, 0, "user")
        graph.add(edge, SINK, 0, "user")
    position = longest_path(graph)
    left = next(edge for edge in cell.polygons[0].axis_edges("x") if edge.pos == 340)
    right = next(edge for edge in cell.polygons[0].axis_edges("x") if edge.pos == 345)
    assert position[right.node] - position[left.node] >= 160


# pass a box of exactly its area rule on the final layout, and fail one 5 nm short
@pytest.mark.parametrize("top, passes", [(500, True), (495, False)])
def test_final_area_check_at_the_rule(make_cell, make_context, top, passes):
    cell = make_cell(("Metal1", (200, 200, 500, top)))
    context = make_context([Rule("area", "Metal1", "Metal1", "M1.d", 0, 0.09, "area")])
    context.width = 960
    print(f"Metal1 box of {cell.polygons[0].area()} nm2 against M1.d of 90000 nm2")
    if passes:
        compact.verify(cell, context)
    else:
        with pytest.raises(RetargetError, match=r"Metal1\d has 0.0885 um2, under M1.d"):
            compact.verify(cell, context)
