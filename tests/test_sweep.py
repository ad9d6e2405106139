"""Spacing and overlap arcs by sweep, against the all-pairs generators."""

from pathlib import Path

import pytest

from helpers import prepared
from retarget import compact
from retarget.constraints import overlap, spacing
from retarget.constraints.common import rules_for
from retarget.constraints.states import held, holders, is_wide
from retarget.graph import Graph
from retarget.rules import Rule

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "source").glob("*.toml"))

# case sources of unusual shapes and states, each of which compacts
COMPACTING_CASES = [
    "budget_nmos", "budget_pmos", "buffer_two_stage", "descent_rounds",
    "state_l_overlap", "state_pad_far", "state_pad_long", "state_pads_close", "state_pads_close_marked",
    "state_side_wide", "state_side_wide_marked", "state_strap_tab", "state_strap_tab_wide",
    "state_two_pads", "state_two_pads_swapped", "three_straps", "via_end", "flush_inv", "flush_corner", "flush_via", "cut_flush",
    "wide_strap", "wide_strap_free", "wide_strap_unmarked", "z_strap", "z_strap_mirror",
]

# case sources that close a positive cycle in their first pass
CYCLING_CASES = ["netlist_buf", "netlist_buf_names", "netlist_buf_no_mn1", "netlist_buf_short", "positive_cycle", "state_all_fail"]

ARRAY = "array"
STAGE_PITCH = 36
STAGES = 4

METAL_SPACE = Rule("space", "Metal1", "Metal1", "M1.b", 180)
METAL_WIDE = Rule("wide", "Metal1", "Metal1", "M1.e", 300, limit=300, run=1000)


def reference_spacing(cell, graph, context):
    """The spacing generator as it compared every near edge with every far edge."""
    axis = graph.axis
    wide_rules = [rule for rule in context.rules if rule.kind == "wide"]
    near_edges, far_edges = spacing.candidates(cell, axis)
    for near in near_edges:
        near_classes = near.poly.classes
        for far in far_edges:
            kind, apart = spacing.shadow(near, far)
            if kind is None:
                continue
            far_classes = far.poly.classes
            forward = rules_for(context, "space", near_classes, far_classes)
            backward = rules_for(context, "space", far_classes, near_classes)
            found = [r for r in (forward, backward) if r is not None]
            owners = ()
            wide = [r for r in wide_rules if r.first in near_classes and r.first in far_classes]
            if wide and (is_wide(near) or is_wide(far)) and not (held(near) or held(far)):
                found += wide
                owners = holders(near) + holders(far)
            rule = max(found, key=lambda r: r.value, default=None)
            if rule is None:
                continue
            if kind == "diag" and apart >= rule.value:
                continue
            if near.poly is far.poly and near.poly.contains2(*spacing.probe(near, far)):
                continue
            graph.add(near, far, rule.value, kind, rule.name, owners if rule.kind == "wide" else ())


def reference_overlap(cell, graph, context):
    """The overlap generator as it visited every pair of polygons."""
    axis = graph.axis
    rules = [rule for rule in context.rules if rule.kind == "enclose"]
    for inner in cell.polygons:
        for outer in cell.polygons:
            if outer is inner:
                continue
            for rule in rules:
                if rule.first not in outer.classes or rule.second not in inner.classes:
                    continue
                if not overlap._applies(rule, inner, outer, axis):
                    continue
                if (id(outer), id(inner), axis, rule.value) not in cell.enclosures and not overlap._overlapping(outer, inner):
                    continue
                for tail, head in overlap.remembered(cell, outer, inner, axis, rule.value):
                    graph.add(tail, head, rule.value, "enclose", rule.name)
    for landing in cell.landings:
        for tail, head in overlap.remembered(cell, landing.polygon, landing.box, axis, 0):
            graph.add(tail, head, 0, "enclose", "landing")


def rows(graph):
    return [(a.tail, a.head, a.weight, a.kind, a.note, a.owners) for a in graph.arc_list()]


def rows_by_key(graph):
    """Arc rows with each owner named by its source box, to compare arcs of two cells."""
    return [(a.tail, a.head, a.weight, a.kind, a.note, tuple(owner.key() for owner in a.owners)) for a in graph.arc_list()]


def generated(generator, cell, axis, context):
    graph = Graph(axis, compact.axis_edges(cell, axis), context.row.lambda_nm)
    generator(cell, graph, context)
    return graph


def array_source(folder, stages):
    """Settings of inv_1 stages side by side, labelled in the first stage only."""
    lines = (ROOT / "source" / "inv_1.cif").read_text().splitlines()
    body = lines[lines.index("9 inv_1;") + 1:lines.index("DF;")]
    out = ["DS 1 10 1;", "9 array;"]
    for stage in range(stages):
        shift = STAGE_PITCH * stage
        for line in body:
            words = line.rstrip(";").split()
            if line.startswith("("):
                continue
            if words[0] == "B":
                width, height, x, y = map(int, words[1:])
                out.append(f"B {width} {height} {x + shift} {y};")
            elif words[0] == "P":
                values = [int(word) for word in words[1:]]
                values[0::2] = [value + shift for value in values[0::2]]
                out.append("P " + " ".join(map(str, values)) + ";")
            elif words[0] == "94":
                if stage == 0:
                    out.append(line)
            else:
                out.append(line)
    (folder / "array.cif").write_text("\n".join(out + ["DF;", "E"]) + "\n")
    settings = folder / "array.toml"
    settings.write_text(
        'cell = "sable8t_array_case"\nsource = "array.cif"\n\n'
        '[pins.A]\ntrack = 0\ndirection = "INPUT"\nrow = 3\n\n'
        '[pins.Y]\ntrack = 1\ndirection = "OUTPUT"\nrow = 3\n'
    )
    return settings


def settings_path(name, tmp_path):
    if name == ARRAY:
        return array_source(tmp_path, STAGES)
    if name in COMPACTING_CASES or name in CYCLING_CASES:
        return ROOT / "tests" / "cases" / f"{name}.toml"
    return ROOT / "source" / f"{name}.toml"


def compare_graphs(label, product_cell, reference_cell, context):
    """Both generators on both axes: spacing on one cell, overlap on two alike."""
    for axis in ("x", "y"):
        product = rows(generated(spacing.generate, product_cell, axis, context))
        reference = rows(generated(reference_spacing, product_cell, axis, context))
        print(f"{label} {axis}: {len(product)} spacing arcs, {sum(a[3] == 'diag' for a in product)} diagonal")
        assert product == reference

        product = rows(generated(overlap.generate, product_cell, axis, context))
        reference = rows(generated(reference_overlap, reference_cell, axis, context))
        print(f"{label} {axis}: {len(product)} overlap arcs")
        assert product == reference


def positions(cell):
    return [edge.pos for polygon in cell.polygons for edge in polygon.edges]


# match the all-pairs arcs on the source layout
@pytest.mark.parametrize("name", [path.stem for path in SOURCES] + COMPACTING_CASES + CYCLING_CASES + [ARRAY])
def test_source_arcs_equal(name, tmp_path, tech, row, rule_table):
    path = settings_path(name, tmp_path)
    cell, context = prepared(path, tech, row, rule_table)
    reference_cell, _ = prepared(path, tech, row, rule_table)
    print(f"{name}: {len(cell.polygons)} polygons")
    compare_graphs(f"{name} source", cell, reference_cell, context)

    # again, with the enclosures of the first pass remembered
    compare_graphs(f"{name} second pass", cell, reference_cell, context)


# match them on the compacted layout
@pytest.mark.parametrize("name", [path.stem for path in SOURCES] + COMPACTING_CASES + [ARRAY])
def test_compacted_arcs_equal(name, tmp_path, tech, row, rule_table):
    path = settings_path(name, tmp_path)
    cell, context = prepared(path, tech, row, rule_table)
    reference_cell, reference_context = prepared(path, tech, row, rule_table)
    result = compact.compact(cell, context)
    compact.compact(reference_cell, reference_context)
    print(f"{name}: {result.rounds} rounds, both copies at the same positions")
    assert positions(cell) == positions(reference_cell)
    compare_graphs(f"{name} compacted", cell, reference_cell, context)


# match every graph that compaction builds, pass by pass
@pytest.mark.parametrize("name", [path.stem for path in SOURCES] + COMPACTING_CASES + [ARRAY])
def test_compaction_graphs_equal(name, tmp_path, tech, row, rule_table, monkeypatch):
    path = settings_path(name, tmp_path)
    build_graph = compact.build_graph

    def compacted(generators):
        built = []

        def recording(cell, axis, context):
            graph = build_graph(cell, axis, context)
            built.append((axis, rows_by_key(graph)))
            return graph

        with monkeypatch.context() as patch:
            patch.setattr(compact, "build_graph", recording)
            if generators == "reference":
                patch.setattr(spacing, "generate", reference_spacing)
                patch.setattr(overlap, "generate", reference_overlap)
            cell, context = prepared(path, tech, row, rule_table)
            result = compact.compact(cell, context)
        return built, result, positions(cell)

    product, product_result, product_positions = compacted("product")
    reference, reference_result, reference_positions = compacted("reference")
    print(f"{name}: {len(product)} graphs built in {product_result.rounds} rounds, {sum(len(arcs) for _, arcs in product)} arcs in all")
    assert [axis for axis, _ in product] == [axis for axis, _ in reference]
    for number, ((axis, mine), (_, theirs)) in enumerate(zip(product, reference)):
        assert mine == theirs, f"{name}: graph {number} on {axis} differs"
    assert product_result.passes == reference_result.passes
    assert product_positions == reference_positions


def pair_arcs(graph, cell):
    first, second = cell.polygons
    mine = {edge.node for edge in first.edges}
    theirs = {edge.node for edge in second.edges}
    return sorted(
        (arc.kind, arc.weight, arc.note) for arc in graph.arc_list()
        if (arc.tail in mine and arc.head in theirs) or (arc.tail in theirs and arc.head in mine)
    )


# reach across exactly the largest rule
@pytest.mark.parametrize("first_shape", ["low", "high"])
@pytest.mark.parametrize("below", [False, True])
@pytest.mark.parametrize("rules, wide, reach", [
    ([METAL_SPACE], False, 180),
    ([METAL_SPACE, METAL_WIDE], True, 300),
    ([METAL_WIDE, METAL_SPACE], True, 300),
])
def test_window_across(make_cell, make_context, first_shape, below, rules, wide, reach):
    context = make_context(rules)
    note = "M1.e" if wide else "M1.b"
    # one nm under the rule takes an arc, the rule itself none
    for gap, expected in ((reach - 1, [("diag", reach, note)]), (reach, [])):
        offset = -(200 + gap) if below else 200 + gap
        low = ("Metal1", (0, 0, 200, 200))
        high = ("Metal1", (600, offset, 800, offset + 200))
        cell = make_cell(low, high) if first_shape == "low" else make_cell(high, low)
        if wide:
            near = next(edge for polygon in cell.polygons for edge in polygon.edges if edge.axis == "x" and edge.pos == 200)
            near.wide = True
        graph = generated(spacing.generate, cell, "x", context)
        reference = generated(reference_spacing, cell, "x", context)
        print(f"gap {gap} nm across, reach {reach} nm, {first_shape} shape first, below {below}: {pair_arcs(graph, cell)}")
        assert pair_arcs(graph, cell) == expected
        assert rows(graph) == rows(reference)


# keep a remembered pair whose boxes have come apart
def test_remembered_pair_apart(make_cell, make_context):
    context = make_context([Rule("enclose", "Metal1", "Cont", "M1.c", 50)])
    cells = [make_cell(("Metal1", (0, 0, 400, 400)), ("Cont", (100, 100, 260, 260))) for _ in range(2)]
    for cell in cells:
        generated(overlap.generate, cell, "x", context)
        for edge in cell.polygons[1].axis_edges("x"):
            edge.pos += 1000
    graph = generated(overlap.generate, cells[0], "x", context)
    reference = generated(reference_overlap, cells[1], "x", context)
    print(f"contact moved out of its metal: {len(graph.arcs)} arcs, {len(reference.arcs)} from all pairs")
    assert graph.count("enclose") == 2
    assert rows(graph) == rows(reference)
