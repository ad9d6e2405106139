"""Arc counts of a small case, before and after redundancy removal."""

from collections import Counter

from retarget import compact, layout, settings as settings_module, source

from helpers import prepared

# Arcs of tests/cases/three_straps, read off its graphs arc by arc. The case has
# the two rails and three Metal1 straps, 0.4 um wide and 2.4 um tall, side by side
# between them.
#
# x graph: the cell size S -> T, four rail-edge arcs per rail tying its ends to S
# and T, a width arc per rail and per strap, a side margin on both sides of each
# strap, an upper bound across each strap under M1.e's width condition, and M1.b
# between the straps: left to middle, middle to right, and left to right.
X_BEFORE = {"user": 9, "width": 5, "margin": 6, "narrow": 3, "space": 3}

# The front relation removes the left-to-right space, which the middle strap
# implies. No two-arc path implies any other arc.
X_AFTER = {"user": 9, "width": 5, "margin": 6, "narrow": 3, "space": 2}

# y graph: the cell size and four rail-edge arcs per rail, the rails' width arcs,
# an area arc for each strap (M1.d over 0.4 um asks 0.225 um, more than M1.a),
# bottom and top margins of each strap, M1.b from the lower rail to each strap
# and from each strap to the upper rail, and M1.e from rail to rail. A strap's
# ends face the wide rails over its width, which its narrow state holds at
# 0.3 um, so their run cannot pass M1.e's 1.0 um.
Y_BEFORE = {"user": 9, "width": 2, "area": 3, "margin": 6, "space": 7}

# The triangle test removes both rail widths and the rail-to-rail space, which
# paths through S imply, and the three bottom margins, which the space from the
# lower rail implies. The front relation removes nothing, because it only looks
# through width arcs and each strap's own arc is an area arc.
Y_AFTER = {"user": 9, "area": 3, "margin": 3, "space": 6}


def graphs(cases, tech, row, rule_table):
    rules, classes = rule_table
    settings = settings_module.read(cases / "three_straps.toml", row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    return {axis: compact.build_graph(cell, axis, context) for axis in "xy"}


def kinds(graph):
    return dict(Counter(arc.kind for arc in graph.arc_list()))


def test_rail_spaces(cases, tech, row, rule_table):
    graph = graphs(cases, tech, row, rule_table)["y"]
    notes = Counter(arc.note for arc in graph.arc_list() if arc.kind == "space")
    assert notes == {"M1.b": 6, "M1.e": 1}


def test_counts_before_and_after(cases, tech, row, rule_table):
    found = graphs(cases, tech, row, rule_table)
    for axis, before, after, front, triangles in (("x", X_BEFORE, X_AFTER, 1, 0), ("y", Y_BEFORE, Y_AFTER, 0, 6)):
        graph = found[axis]
        print(f"{axis}: {graph.count()} arcs before removal")
        assert kinds(graph) == before
        assert graph.trim_front() == front
        assert graph.trim_triangles() == triangles
        assert kinds(graph) == after
        assert graph.count() == sum(before.values()) - front - triangles


def test_report_counts(cases, tech, row, rule_table):
    rules, classes = rule_table
    settings = settings_module.read(cases / "three_straps.toml", row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    result = compact.compact(cell, context)

    # check the first round's records against the counts read above
    x_pass, y_pass = result.passes[:2]
    assert (x_pass.arcs_before, x_pass.front_removed, x_pass.triangle_removed, x_pass.arcs_after) == (26, 1, 0, 25)
    assert (y_pass.arcs_before, y_pass.front_removed, y_pass.triangle_removed, y_pass.arcs_after) == (27, 0, 6, 21)


# Arc counts of every pass of inv_1, as its build report gave them at c7938b2. A
# change to any constraint generator moves them, for example a notch probe that
# misses the line where two spans only touch.
INV_1_PASSES = [
    (1, "x", 165, 3, 30, 132),
    (1, "y", 198, 9, 67, 122),
    (2, "x", 164, 2, 30, 132),
    (2, "y", 198, 9, 67, 122),
]


def test_inv_1_report_counts(root, tech, row, rule_table):
    cell, context = prepared(root / "source" / "inv_1.toml", tech, row, rule_table)
    result = compact.compact(cell, context)
    found = [(p.round, p.axis, p.arcs_before, p.front_removed, p.triangle_removed, p.arcs_after) for p in result.passes]
    print("inv_1 passes:", found)
    assert found == INV_1_PASSES
