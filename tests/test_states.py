"""Wide-metal states: narrow, short and wide rectangles."""

from types import SimpleNamespace

import pytest

import kitdrc
from helpers import prepared
from retarget import compact, wide
from retarget.constraints import spacing, states, user
from retarget.graph import SOURCE, Arc, Graph
from retarget.rules import Rule
from retarget.solve import PositiveCycle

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


# compact the cases of the wide-metal states
BUILT = {
    # name: rectangles that leave their first state, as (source box in lambda, first, final)
    "state_pad_far": [],
    "state_strap_tab": [],
    "state_pad_long": [("Metal1 (18, 22) to (24, 34)", "narrow", "short")],
    "state_two_pads": [("Metal1 (9, 6) to (13, 18)", "narrow", "short")],
    "state_two_pads_swapped": [("Metal1 (9, 6) to (13, 18)", "narrow", "short")],
    "state_side_wide": [("Metal1 (5, 11) to (19, 50)", "narrow", "wide")],
    "state_side_wide_marked": [],
    "state_pads_close_marked": [],
    "state_pads_close": [("Metal1 (33, 9) to (45, 51)", "narrow", "wide")],
    "state_l_overlap": [],
    "state_strap_tab_wide": [],
    "wide_strap": [],
    "wide_strap_unmarked": [("Metal1 (13, 11) to (27, 50)", "narrow", "wide")],
    "wide_strap_free": [],
    "buffer_two_stage": [],
    "three_straps": [],
    "z_strap": [],
    "z_strap_mirror": [],
}


def compact_case(name, cases, tech, row, rule_table):
    cell, context = prepared(cases / f"{name}.toml", tech, row, rule_table)
    return SimpleNamespace(cell=cell, context=context, result=compact.compact(cell, context))


@pytest.fixture(scope="module")
def built(cases, tech, row, rule_table):
    found = {}
    for name in BUILT:
        found[name] = compact_case(name, cases, tech, row, rule_table)
        result = found[name].result
        print(f"{name}: {result.width} nm wide, {result.rounds} rounds, {[record.changes for record in result.passes if record.changes]}")
    return found


@pytest.mark.parametrize("name", list(BUILT))
def test_states_left(built, row, name):
    left = [(r.where(row.lambda_nm), r.first, r.state) for r in built[name].result.states]
    assert left == BUILT[name]


# check DR-16: a pad that reaches a far landing and a strap's tab build in their first states
@pytest.mark.parametrize("name, pin", [("state_pad_far", "A"), ("state_strap_tab", "Y")])
def test_far_landing_reached(built, name, pin):
    cell = built[name].cell
    landing = next(landing for landing in cell.landings if landing.pin == pin)
    x0, y0, x1, y1 = landing.polygon.bbox()
    print(f"{name}: pin {pin} metal from {x0} to {x1} nm")
    assert x1 - x0 > 300
    assert all(r.state in ("narrow", "short") for r in landing.polygon.rectangles)


# check DR-18: a short rectangle is never stretched past the run; it goes wide instead
def test_short_pad_goes_wide_in_other_pass(built):
    changes = [(record.round, record.axis, change) for record in built["state_side_wide"].result.passes for change in record.changes]
    assert changes == [
        (1, "x", "Metal1 (5, 11) to (19, 50): narrow to short"),
        (1, "y", "Metal1 (5, 11) to (19, 50): short to wide"),
    ]


# check DR-17: a wide shape keeps 0.13 um from the cell side
def test_wide_shape_keeps_side_margin(built, row):
    case = built["state_side_wide"]
    graph = compact.build_graph(case.cell, "x", case.context)
    strap = next(p for p in case.cell.polygons if p.layer == "Metal1" and any(r.state == "wide" and not r.fixed for r in p.rectangles or ()))
    left = min(strap.axis_edges("x"), key=lambda edge: edge.pos)
    margin = graph.arcs[(SOURCE, left.node)]
    print(f"state_side_wide: strap from {strap.bbox()[0]} nm, margin arc {margin.weight} nm")
    assert (margin.kind, margin.weight) == ("margin", 220 - row.margins["Metal1"])
    assert strap.bbox()[0] >= 130


# check DR-20: a short pad keeps M1.b from a wide strap, where M1.e could not fit
def test_pads_closer_than_wide_space(built):
    cell = built["state_pads_close"].cell
    pad = next(landing.polygon for landing in cell.landings if landing.pin == "Y")
    strap = next(landing.polygon for landing in cell.landings if landing.pin == "B")
    gap = strap.bbox()[0] - pad.bbox()[2]
    print(f"state_pads_close: pad Y and strap B {gap} nm apart")
    assert 180 <= gap < 220


# check DR-19: the same layout whichever order the source draws the two pads in
def test_two_pads_in_both_orders(built):
    first, second = (sorted((p.layer, p.points()) for p in built[name].cell.polygons) for name in ("state_two_pads", "state_two_pads_swapped"))
    assert first == second


def test_l_shape_keeps_strap_narrow(built):
    cell = built["state_l_overlap"].cell
    polygon = next(landing.polygon for landing in cell.landings if landing.pin == "Y")
    found = sorted((r.thin_axis(), r.state) for r in polygon.rectangles)
    assert found == [("x", "narrow"), ("x", "short")]


# stop a source that no choice of states can meet
def test_every_state_fails(cases, tech, row, rule_table):
    with pytest.raises(PositiveCycle, match="space M1.e") as caught:
        compact_case("state_all_fail", cases, tech, row, rule_table)
    assert not any(arc.owners and any(r.following() for r in arc.owners) for arc in caught.value.cycle)


# measure M1.e and M2.e on every built case, alone and beside copies of itself
def test_own_wide_check(built, rule_table):
    for name, case in built.items():
        assert wide.check(case.cell, rule_table[0], case.result.width) == [], name


def test_kit_wide_rules(built, tmp_path):
    found = kitdrc.measure([kitdrc.case_of(case.cell, case.result.width) for case in built.values()], tmp_path)
    errors = [f"{name} {where}: {violation}" for name, placements in found.items() for where, violations in placements.items() for violation in violations]
    print(f"kit deck: {len(found)} cases, {len(errors)} wide-metal errors")
    assert errors == []
