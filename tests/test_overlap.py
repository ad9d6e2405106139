"""Enclosure and extension tests."""

import pytest

from retarget import RetargetError, compact, layout, settings as settings_module, source
from retarget.constraints import overlap
from retarget.geometry import box, from_points
from retarget.graph import Graph
from retarget.rules import Rule

# Activ concave at (600, 400)
ACTIV_L = [(0, 0), (1000, 0), (1000, 400), (600, 400), (600, 1000), (0, 1000)]


def named(arcs):
    """Arcs as (tail layer, tail side, tail position, head layer, head side, head position)."""
    side = {("x", 1): "left", ("x", -1): "right", ("y", 1): "bottom", ("y", -1): "top"}
    return sorted(
        (tail.poly.layer, side[(tail.axis, tail.inside)], tail.pos, head.poly.layer, side[(head.axis, head.inside)], head.pos)
        for tail, head in arcs
    )


# enclose a contact on each side
def test_contact_in_activ():
    activ = box("Activ", 0, 0, 1000, 600)
    contact = box("Cont", 400, 200, 560, 360)
    assert named(overlap.enclosure_arcs(activ, contact, "x", 70)) == [
        ("Activ", "left", 0, "Cont", "left", 400),
        ("Cont", "right", 560, "Activ", "right", 1000),
    ]
    assert named(overlap.enclosure_arcs(activ, contact, "y", 70)) == [
        ("Activ", "bottom", 0, "Cont", "bottom", 200),
        ("Cont", "top", 360, "Activ", "top", 600),
    ]


# enclose a contact drawn flush with its pad's left edge
def test_contact_flush_with_pad():
    pad = box("GatPoly", 0, 0, 300, 300)
    contact = box("Cont", 0, 70, 160, 230)
    assert named(overlap.enclosure_arcs(pad, contact, "x", 70)) == [
        ("Cont", "right", 160, "GatPoly", "right", 300),
        ("GatPoly", "left", 0, "Cont", "left", 0),
    ]


# enclose a contact flush with a notch's wall, and past the notch
def test_contact_flush_in_notch():
    pad = from_points([(0, 0), (300, 0), (300, 300), (100, 300), (100, 150), (0, 150)], "GatPoly")
    contact = box("Cont", 100, 70, 260, 230)
    assert named(overlap.enclosure_arcs(pad, contact, "x", 70)) == [
        ("Cont", "right", 260, "GatPoly", "right", 300),
        ("GatPoly", "left", 0, "Cont", "left", 100),
        ("GatPoly", "left", 100, "Cont", "left", 100),
    ]


# catch a corner 40 nm away
def test_concave_corner_in_window():
    activ = from_points(ACTIV_L, "Activ")
    contact = box("Cont", 400, 200, 560, 360)
    assert named(overlap.enclosure_arcs(activ, contact, "x", 70)) == [
        ("Activ", "left", 0, "Cont", "left", 400),
        ("Cont", "right", 560, "Activ", "right", 600),
        ("Cont", "right", 560, "Activ", "right", 1000),
    ]
    assert named(overlap.enclosure_arcs(activ, contact, "y", 70)) == [
        ("Activ", "bottom", 0, "Cont", "bottom", 200),
        ("Cont", "top", 360, "Activ", "top", 400),
        ("Cont", "top", 360, "Activ", "top", 1000),
    ]


# pass a corner 75 nm away
def test_concave_corner_past_window():
    activ = from_points(ACTIV_L, "Activ")
    contact = box("Cont", 400, 165, 560, 325)
    assert named(overlap.enclosure_arcs(activ, contact, "x", 70)) == [
        ("Activ", "left", 0, "Cont", "left", 400),
        ("Cont", "right", 560, "Activ", "right", 1000),
    ]


# catch a corner 70 nm away
def test_concave_corner_at_window():
    activ = from_points(ACTIV_L, "Activ")
    contact = box("Cont", 400, 170, 560, 330)
    assert ("Cont", "right", 560, "Activ", "right", 600) in named(overlap.enclosure_arcs(activ, contact, "x", 70))


# hold a wall drawn flush with the contact, on each side and in a corner
@pytest.mark.parametrize("metal, axis, expected", [
    ((400, 0, 1000, 600), "x", [("Cont", "right", 560, "Metal1", "right", 1000), ("Metal1", "left", 400, "Cont", "left", 400)]),
    ((0, 0, 560, 600), "x", [("Cont", "right", 560, "Metal1", "right", 560), ("Metal1", "left", 0, "Cont", "left", 400)]),
    ((0, 200, 1000, 600), "y", [("Cont", "top", 360, "Metal1", "top", 600), ("Metal1", "bottom", 200, "Cont", "bottom", 200)]),
    ((0, 0, 1000, 360), "y", [("Cont", "top", 360, "Metal1", "top", 360), ("Metal1", "bottom", 0, "Cont", "bottom", 200)]),
    ((400, 200, 1000, 600), "x", [("Cont", "right", 560, "Metal1", "right", 1000), ("Metal1", "left", 400, "Cont", "left", 400)]),
    ((400, 200, 1000, 600), "y", [("Cont", "top", 360, "Metal1", "top", 600), ("Metal1", "bottom", 200, "Cont", "bottom", 200)]),
], ids=["left", "right", "bottom", "top", "corner x", "corner y"])
def test_flush_wall(metal, axis, expected):
    contact = box("Cont", 400, 200, 560, 360)
    assert named(overlap.enclosure_arcs(box("Metal1", *metal), contact, axis, 50)) == expected


# find a flush wall once when a step beside it is in the window
def test_flush_wall_beside_step():
    metal = from_points([(0, 0), (480, 0), (480, 200), (1000, 200), (1000, 600), (0, 600)], "Metal1")
    contact = box("Cont", 400, 200, 560, 360)
    assert named(overlap.enclosure_arcs(metal, contact, "y", 50)) == [
        ("Cont", "top", 360, "Metal1", "top", 600),
        ("Metal1", "bottom", 0, "Cont", "bottom", 200),
        ("Metal1", "bottom", 200, "Cont", "bottom", 200),
    ]


def test_generate_takes_rule_and_cache(make_cell, make_context):
    cell = make_cell(("Activ", (0, 0, 1000, 600)), ("Cont", (400, 200, 560, 360)))
    context = make_context([Rule("enclose", "Activ", "Cont", "Cnt.c", 70)])
    graph = Graph("x", cell.edges("x"))
    overlap.generate(cell, graph, context)
    assert sorted((arc.weight, arc.kind, arc.note) for arc in graph.arc_list()) == [(70, "enclose", "Cnt.c")] * 2
    assert len(cell.enclosures) == 1


# keep the larger enclosure
@pytest.mark.parametrize("order", [1, -1])
def test_larger_enclosure_wins(make_cell, make_context, order):
    rules = [Rule("enclose", "Activ", "Cont", "Cnt.c", 70), Rule("enclose", "Activ", "Cont", "Other.c", 90)][::order]
    cell = make_cell(("Activ", (0, 0, 1000, 600)), ("Cont", (400, 200, 560, 360)))
    graph = Graph("x", cell.edges("x"))
    overlap.generate(cell, graph, make_context(rules))
    assert sorted(arc.weight for arc in graph.arc_list()) == [90, 90]


# apply end caps along the run
@pytest.mark.parametrize("run, axis, count", [("x", "x", 2), ("x", "y", 0), ("y", "y", 2), ("both", "y", 2)])
def test_end_cap_on_run_axis(make_cell, make_context, run, axis, count):
    cell = make_cell(("Metal1", (0, 0, 1000, 600)), ("Cont", (400, 200, 560, 360)))
    cell.polygons[1].run = {"Metal1": run}
    graph = Graph(axis, cell.edges(axis))
    overlap.generate(cell, graph, make_context([Rule("enclose", "Metal1", "Cont", "M1.c1", 50, qualifier="ends")]))
    assert graph.count() == count


def test_apart_shapes_get_no_arc(make_cell, make_context):
    cell = make_cell(("Activ", (0, 0, 300, 300)), ("Cont", (400, 0, 560, 160)))
    graph = Graph("x", cell.edges("x"))
    overlap.generate(cell, graph, make_context([Rule("enclose", "Activ", "Cont", "Cnt.c", 70)]))
    assert graph.count() == 0


def metal2_end_caps(cell):
    """The Metal2 end cap over each Via1 on the axis the jumper runs along, by via name."""
    caps = {}
    metal = [polygon for polygon in cell.polygons if polygon.layer == "Metal2"]
    for via in (polygon for polygon in cell.polygons if polygon.layer == "Via1"):
        x0, y0, x1, y1 = via.bbox()
        for wire in metal:
            left, bottom, right, top = wire.bbox()
            if left <= x0 and x1 <= right and bottom <= y0 and y1 <= top:
                caps[via.name] = min(x0 - left, right - x1) if via.run["Metal2"] == "x" else min(y0 - bottom, top - y1)
    return caps


@pytest.fixture(scope="module")
def jumper(cases, tech, row, rule_table):
    """The via_end case compacted with the project's rules."""
    rules, classes = rule_table
    settings = settings_module.read(cases / "via_end.toml", row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    compact.compact(cell, context)
    return cell, context


# hold M2.c1 at the jumper's ends
def test_metal2_end_cap_over_via(jumper):
    cell, _ = jumper
    caps = metal2_end_caps(cell)
    assert len(caps) == 2
    assert min(caps.values()) == 50


# catch an end cap 5 nm short on the final layout
def test_metal2_end_cap_short(jumper):
    cell, context = jumper
    wire = next(polygon for polygon in cell.polygons if polygon.layer == "Metal2")
    end = max(wire.axis_edges("x"), key=lambda edge: edge.pos)
    end.pos -= 5
    try:
        with pytest.raises(RetargetError, match="M2.c1"):
            compact.verify(cell, context)
    finally:
        end.pos += 5


# hold a wall that a later pass brings up to the cut
def test_wall_found_in_later_pass(make_cell, make_context):
    metal = [(0, 0), (2000, 0), (2000, 400), (1200, 400), (1200, 1000), (0, 1000)]
    cell = make_cell(("Metal1", metal), ("Cont", (200, 100, 360, 260)))
    cell.polygons[1].run = {"Metal1": "x"}
    context = make_context([Rule("enclose", "Metal1", "Cont", "M1.c1", 50, qualifier="ends")])
    overlap.generate(cell, Graph("x", cell.edges("x")), context)

    # bring the inner corner down and left to the contact, as the passes did in einvn_1
    edges = cell.polygons[0].edges
    next(edge for edge in edges if edge.axis == "y" and edge.pos == 400).pos = 280
    next(edge for edge in edges if edge.axis == "x" and edge.pos == 1200).pos = 380
    graph = Graph("x", cell.edges("x"))
    overlap.generate(cell, graph, context)
    at = {edge.node: edge for edge in graph.edges}
    caps = sorted((at[arc.tail].pos, at[arc.head].pos, arc.weight) for arc in graph.arc_list())
    assert caps == [(0, 200, 50), (360, 380, 50), (360, 2000, 50)]
