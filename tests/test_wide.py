"""Wide-metal spacing and the states of Metal rectangles."""

from pathlib import Path

import klayout.db as kdb
import pytest

from retarget import RetargetError, compact, layout, settings as settings_module, source, wide
from retarget.constraints import spacing, states, user
from retarget.geometry import box, from_points
from retarget.graph import SINK, SOURCE, Graph
from retarget.rules import Rule
from retarget.solve import PositiveCycle, longest_path

CASES = Path(__file__).resolve().parent / "cases"
METAL_SPACE = Rule("space", "Metal1", "Metal1", "M1.b", 180)
METAL_WIDTH = Rule("width", "Metal1", "Metal1", "M1.a", 160)
WIDE = Rule("wide", "Metal1", "Metal1", "M1.e", 220, qualifier="wide", limit=300, run=1000)

# an L of a vertical strap and a horizontal one, and a T with its stem down
L_SHAPE = [(0, 0), (200, 0), (200, 800), (1000, 800), (1000, 1000), (0, 1000)]
T_SHAPE = [(400, 0), (600, 0), (600, 800), (1000, 800), (1000, 1000), (0, 1000), (0, 800), (400, 800)]


def graph_of(cell, axis, context, module):
    graph = Graph(axis, cell.edges(axis))
    states.start(cell, context.rules)
    module.generate(cell, graph, context)
    return graph


def arcs(graph, kind):
    """Arcs of one kind as (tail position, head position, weight)."""
    position = {edge.node: edge.pos for edge in graph.edges}
    return sorted((position[a.tail], position[a.head], a.weight) for a in graph.arc_list() if a.kind == kind)


def build(name, tech, row, rule_table):
    rules, classes = rule_table
    settings = settings_module.read(CASES / name, row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    return cell, compact.compact(cell, context), context


def metal(boxes):
    region = kdb.Region()
    for item in boxes:
        region.insert(kdb.Box(*item))
    return region.merged()


# find maximal rectangles and their thin axes
def test_rectangles_of_l_shape():
    polygon = from_points(L_SHAPE, "Metal1", "L")
    found = {rectangle.box: rectangle.thin_axis() for rectangle in states.maximal_rectangles(polygon)}
    assert found == {(0, 0, 200, 1000): "x", (0, 800, 1000, 1000): "y"}


def test_rectangles_of_t_shape():
    polygon = from_points(T_SHAPE, "Metal1", "T")
    rectangles = {rectangle.box: rectangle for rectangle in states.maximal_rectangles(polygon)}
    assert set(rectangles) == {(400, 0, 600, 1000), (0, 800, 1000, 1000)}

    # the bar's bottom is two edges, one each side of the stem
    bar = rectangles[(0, 800, 1000, 1000)]
    assert sorted(edge.span() for edge in bar.sides["bottom"]) == [(0, 400), (600, 1000)]
    assert [edge.pos for edge in bar.sides["top"]] == [1000]


@pytest.mark.parametrize("size, axis", [((300, 600), "x"), ((600, 300), "y"), ((400, 400), "x")])
def test_thin_axis(size, axis):
    polygon = box("Metal1", 0, 0, *size)
    assert states.maximal_rectangles(polygon)[0].thin_axis() == axis


# hold each strap under the width condition across its thin axis
def test_narrow_arcs_on_l_shape(make_cell, make_context):
    cell = make_cell(("Metal1", L_SHAPE))
    context = make_context([WIDE])
    assert arcs(graph_of(cell, "x", context, states), "narrow") == [(200, 0, -300)]
    assert arcs(graph_of(cell, "y", context, states), "narrow") == [(1000, 800, -300)]


def test_narrow_arcs_keep_source_rectangles(make_cell, make_context):
    cell = make_cell(("Metal1", L_SHAPE))
    context = make_context([WIDE])
    first = graph_of(cell, "x", context, states).arcs.keys()

    # a stretched strap keeps the thin axis it was drawn with
    for edge in cell.polygons[0].axis_edges("x"):
        edge.pos *= 3
    assert graph_of(cell, "x", context, states).arcs.keys() == first


def test_wide_shape_left_free(make_cell, make_context):
    cell = make_cell(("Metal1", L_SHAPE))
    cell.polygons[0].wide = True
    for axis in "xy":
        assert graph_of(cell, axis, make_context([WIDE]), states).count("narrow") == 0


def test_other_layer_left_free(make_cell, make_context):
    cell = make_cell(("Activ", L_SHAPE))
    assert graph_of(cell, "x", make_context([WIDE]), states).count("narrow") == 0


def test_rail_body_left_free_and_strap_held(make_cell, make_context):
    rail = [(0, -220), (1000, -220), (1000, 220), (600, 220), (600, 900), (400, 900), (400, 220), (0, 220)]
    cell = make_cell(("Metal1", rail))
    polygon = cell.polygons[0]
    polygon.kind = "rail"
    for edge in polygon.edges:
        if edge.axis == "x" and edge.pos in (0, 1000):
            edge.fixed = ("S", 0) if edge.pos == 0 else ("T", 0)
        if edge.axis == "y" and edge.pos in (-220, 220):
            edge.fixed = ("S", edge.pos)
    context = make_context([WIDE])
    assert arcs(graph_of(cell, "x", context, states), "narrow") == [(600, 400, -300)]
    assert graph_of(cell, "y", context, states).count("narrow") == 0


# a strap just under the width condition fits; 5 nm past it closes a cycle
@pytest.mark.parametrize("across, fits", [(300, True), (305, False)])
def test_width_condition_limit(make_cell, make_context, across, fits):
    cell = make_cell(("Metal1", (0, 0, 400, 2000)))
    graph = graph_of(cell, "x", make_context([WIDE]), states)
    low, high = sorted(cell.polygons[0].axis_edges("x"), key=lambda edge: edge.pos)
    graph.add(SOURCE, low, 0, "user")
    graph.add(high, SINK, 0, "user")
    graph.equal(low, high, across, "user", "forced width")
    if fits:
        assert longest_path(graph)[high.node] == 300
    else:
        with pytest.raises(PositiveCycle, match="narrow M1.e"):
            longest_path(graph)


# space wide edges by the larger rule, whichever side they are on
@pytest.mark.parametrize("wide_side", ["left", "right", None])
def test_wide_edge_takes_wide_space(make_cell, make_context, wide_side):
    cell = make_cell(("Metal1", (0, 0, 500, 2000)), ("Metal1", (800, 0, 1000, 2000)))
    left, right = cell.polygons
    if wide_side:
        (left if wide_side == "left" else right).wide = True
    graph = graph_of(cell, "x", make_context([METAL_SPACE, WIDE]), spacing)
    expected = (220, "M1.e") if wide_side else (180, "M1.b")
    assert [(arc.weight, arc.note) for arc in graph.arc_list()] == [expected]


@pytest.mark.parametrize("offset, expected", [(2220, []), (2215, [("diag", 220, "M1.e")])])
def test_wide_edge_diagonal(make_cell, make_context, offset, expected):
    cell = make_cell(("Metal1", (0, 0, 500, 2000)), ("Metal1", (800, offset, 1000, offset + 2000)))
    cell.polygons[0].wide = True
    graph = graph_of(cell, "x", make_context([METAL_SPACE, WIDE]), spacing)
    assert [(arc.kind, arc.weight, arc.note) for arc in graph.arc_list()] == expected


# space a wire from a rail by M1.e only where their run can pass the rule's
@pytest.mark.parametrize("wire, expected", [
    ((300, 500, 500, 800), (180, "M1.b")),
    ((100, 500, 1300, 700), (220, "M1.e")),
])
def test_rail_inner_edge_space(make_cell, make_context, wire, expected):
    cell = make_cell(("Metal1", (0, -220, 1400, 220)), ("Metal1", wire))
    rail = cell.polygons[0]
    rail.kind = "rail"
    for edge in rail.axis_edges("y"):
        edge.wide = edge.inside == -1
    graph = graph_of(cell, "y", make_context([METAL_SPACE, WIDE]), spacing)
    assert [(arc.weight, arc.note) for arc in graph.arc_list()] == [expected]


# keep a wide shape far enough from the sides for a narrow neighbour
def test_wide_margin(make_cell, make_context, row):
    cell = make_cell(("Metal1", (300, 300, 900, 2000)))
    cell.polygons[0].wide = True
    graph = graph_of(cell, "x", make_context([WIDE]), user)
    margins = sorted(arc.weight for arc in graph.arc_list() if arc.kind == "margin")
    assert margins == [220 - row.margins["Metal1"]] * 2


# measure the rule as the kit's deck does
@pytest.mark.parametrize("strap, errors", [
    ((0, 0, 300, 2000), 0),
    ((0, 0, 305, 2000), 1),
])
def test_check_width_condition(strap, errors):
    neighbour = (strap[2] + 180, 0, strap[2] + 340, 2000)
    assert len(wide.violations(metal([strap, neighbour]), WIDE)) == errors


@pytest.mark.parametrize("run, errors", [(1000, 0), (1005, 1)])
@pytest.mark.parametrize("order", [1, -1])
def test_check_run_condition(run, errors, order):
    strap = (0, 0, 500, 2000)
    neighbour = (680, 2000 - run, 840, 4000)
    shapes = [strap, neighbour][::order]
    assert len(wide.violations(metal(shapes), WIDE)) == errors


@pytest.mark.parametrize("gap, errors", [(220, 0), (215, 1)])
def test_check_gap(gap, errors):
    assert len(wide.violations(metal([(0, 0, 500, 2000), (500 + gap, 0, 660 + gap, 2000)]), WIDE)) == errors


def test_check_two_wide_shapes():
    # the kit's deck misses this pair; the compactor's check does not
    assert len(wide.violations(metal([(0, 0, 330, 2000), (510, 0, 1000, 2000)]), WIDE)) == 2


@pytest.mark.parametrize("left, errors", [(130, 0), (125, 1)])
def test_check_beside_itself(make_cell, left, errors):
    cell = make_cell(("Metal1", (left, 0, left + 500, 2000)), ("Metal1", (1340, 0, 1350, 2000)))
    found = wide.check(cell, [WIDE], 1440)
    assert len([line for line in found if "beside itself" in line]) == errors


@pytest.mark.parametrize("left, errors", [(110, 0), (105, 2)])
def test_check_right_of_its_mirror_image(make_cell, left, errors):
    cell = make_cell(("Metal1", (left, 0, left + 500, 2000)))
    found = wide.check(cell, [WIDE], 1440)
    assert len([line for line in found if "right of its mirror image" in line]) == errors
    assert len(found) == errors


# stop a wide strap that no arc prevented
def test_final_check_stops_wide_strap(make_cell, make_context, monkeypatch):
    cell = make_cell(("Metal1", (90, 500, 590, 2500)), ("Metal1", (770, 500, 930, 2500)))
    context = make_context([METAL_WIDTH, METAL_SPACE, WIDE])
    context.width = 1440
    monkeypatch.setattr(states, "generate", lambda cell, graph, context: None)
    with pytest.raises(RetargetError, match=r"wide-metal errors on the final layout:\n  M1.e alone at \(0.59, "):
        compact.verify(cell, context)


# read the shapes marked wide
def test_settings_wide(cases, row):
    settings = settings_module.read(cases / "wide_strap.toml", row)
    assert settings.wide == [("Metal1", (2000, 3000))]


@pytest.mark.parametrize("entry, message", [
    ("[[wide]]\nat = [1.5, 3]\n", "two whole lambda values"),
    ("[[wide]]\nat = [1]\n", "two whole lambda values"),
    ("[[wide]]\nat = [1, 3]\nlayer = \"Activ\"\n", "on Metal1 or Metal2, not 'Activ'"),
    ("wide = 3\n", r"write each wide shape as a \[\[wide\]\] table"),
])
def test_settings_wide_garbled(tmp_path, row, entry, message):
    path = tmp_path / "case.toml"
    path.write_text('cell = "sable8t_case"\n' + entry)
    with pytest.raises(RetargetError, match=message):
        settings_module.read(path, row)


@pytest.mark.parametrize("at, message", [((5, 5), "not inside one Metal1 shape"), ((20, 0), "is a rail")])
def test_wide_point_must_name_a_shape(tmp_path, row, rule_table, at, message):
    text = (CASES / "wide_strap.toml").read_text().replace("at = [20, 30]", f"at = [{at[0]}, {at[1]}]")
    path = tmp_path / "wide_strap.toml"
    path.write_text(text)
    (tmp_path / "wide_strap.cif").write_text((CASES / "wide_strap.cif").read_text())
    settings = settings_module.read(path, row)
    with pytest.raises(RetargetError, match=message):
        layout.build(source.read(settings.source, row.lambda_nm), settings, row, rule_table[1])


# compact the cases
def test_wide_strap_keeps_wide_space(tech, row, rule_table):
    cell, result, context = build("wide_strap.toml", tech, row, rule_table)
    narrow_strap, wide_strap = sorted((p for p in cell.polygons if p.layer == "Metal1" and p.kind != "rail"), key=lambda p: p.bbox())
    gap = wide_strap.bbox()[0] - narrow_strap.bbox()[2]
    run = min(wide_strap.bbox()[3], narrow_strap.bbox()[3]) - max(wide_strap.bbox()[1], narrow_strap.bbox()[1])
    across = wide_strap.bbox()[2] - wide_strap.bbox()[0]
    assert (gap, across > 300, run > 1000) == (220, True, True)
    assert wide.check(cell, rules_of(rule_table), result.width) == []


# take the wide state for a strap that the settings do not mark
def test_unmarked_wide_strap_goes_wide(tech, row, rule_table):
    cell, result, context = build("wide_strap_unmarked.toml", tech, row, rule_table)
    narrow_strap, wide_strap = sorted((p for p in cell.polygons if p.layer == "Metal1" and p.kind != "rail"), key=lambda p: p.bbox())
    assert [rectangle.state for rectangle in wide_strap.rectangles] == ["wide"]
    assert wide_strap.bbox()[0] - narrow_strap.bbox()[2] == 220
    assert wide.check(cell, rules_of(rule_table), result.width) == []


# check DR-12: no wide run of the buffer's output strap beside the VDD strap
def test_buffer_output_strap_has_no_wide_run(tech, row, rule_table):
    cell, result, context = build("buffer_two_stage.toml", tech, row, rule_table)
    for polygon in cell.polygons:
        if polygon.layer == "Metal1" and polygon.kind != "rail":
            for part in layout.region([polygon]).sized(-150).sized(150).each():
                box = part.bbox()
                assert max(box.width(), box.height()) <= 1000, polygon.name
    assert wide.check(cell, rules_of(rule_table), result.width) == []


def rules_of(rule_table):
    return rule_table[0]


# keep the wide space on the first form of the case, whose straps hang free
def test_free_straps_keep_wide_space(tech, row, rule_table):
    cell, result, context = build("wide_strap_free.toml", tech, row, rule_table)
    narrow_strap, wide_strap = sorted((p for p in cell.polygons if p.layer == "Metal1" and p.kind != "rail"), key=lambda p: p.bbox())
    gap = wide_strap.bbox()[0] - narrow_strap.bbox()[2]
    run = min(wide_strap.bbox()[3], narrow_strap.bbox()[3]) - max(wide_strap.bbox()[1], narrow_strap.bbox()[1])
    print(f"wide_strap_free: gap {gap} nm, run {run} nm")
    assert gap >= 220
    assert wide.check(cell, rules_of(rule_table), result.width) == []
