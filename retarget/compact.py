"""Alternating x and y compaction."""

from dataclasses import dataclass, field

from . import RetargetError, constraints, wide
from .graph import SINK, SOURCE, Graph
from .solve import check, longest_path


@dataclass
class Context:
    rules: list
    row: object
    landing: tuple
    width: int = None


@dataclass
class PassRecord:
    round: int
    axis: str
    arcs_before: int
    front_removed: int
    triangle_removed: int
    arcs_after: int
    minimum: int
    diagonal: int
    moved: int


@dataclass
class Result:
    width: int = 0
    height: int = 0
    passes: list = field(default_factory=list)
    graphs: dict = field(default_factory=dict)


def axis_edges(cell, axis):
    edges = cell.edges(axis)
    for landing in cell.landings:
        edges.extend(landing.box.axis_edges(axis))
    return edges


def build_graph(cell, axis, context):
    """Every constraint of one axis, without the cell's size."""
    graph = Graph(axis, axis_edges(cell, axis))
    constraints.generate(cell, graph, context)
    return graph


def solve_axis(cell, axis, context):
    """Solve one pass: least size first, then the size the row fixes."""
    graph = build_graph(cell, axis, context)
    before = graph.count()
    front = graph.trim_front()
    triangles = graph.trim_triangles()
    after = graph.count()
    diagonal = graph.count("diag")
    position = longest_path(graph)
    minimum = position[SINK]
    if axis == "x":
        site = context.row.site_width
        size = -(-minimum // site) * site
        context.width = size
    else:
        size = context.row.height

    # fix the cell size (TECHMIG 2.6.2); a cell taller than the row closes a positive cycle here
    graph.equal(SOURCE, SINK, size, "user", "cell size")
    position = longest_path(graph)
    moved = 0
    for edge in graph.edges:
        if edge.pos != position[edge.node]:
            moved += 1
            edge.pos = position[edge.node]
    return graph, PassRecord(0, axis, before, front, triangles, after, minimum, diagonal, moved), size


def compact(cell, context, rounds=3):
    result = Result()
    for number in range(1, rounds + 1):
        moved = 0
        for axis in ("x", "y"):
            graph, record, size = solve_axis(cell, axis, context)
            record.round = number
            result.passes.append(record)
            result.graphs[axis] = graph
            moved += record.moved
            if axis == "x":
                result.width = size
            else:
                result.height = size
        if moved == 0:
            break
    verify(cell, context)
    return result


def verify(cell, context):
    """Generate both graphs again on the final layout, check every arc, area rule and wide-metal rule."""
    for polygon in cell.polygons:
        for rule in context.rules:
            if rule.kind == "area" and rule.first in polygon.classes and polygon.area() < round(rule.area_um2 * 1e6):
                raise RetargetError(f"{cell.name}: {polygon.name} has {polygon.area() / 1e6} um2, under {rule.name}")
    for axis in ("x", "y"):
        graph = build_graph(cell, axis, context)
        size = context.width if axis == "x" else context.row.height
        graph.equal(SOURCE, SINK, size, "user", "cell size")
        position = [0, size] + [edge.pos for edge in graph.edges]
        broken = check(graph, position)
        if broken:
            lines = [f"{graph.names[a.tail]} -> {graph.names[a.head]} {a.weight} {a.kind} {a.note}" for a in broken[:10]]
            raise RetargetError(f"{cell.name}: {len(broken)} {axis} arcs fail on the final layout:\n  " + "\n  ".join(lines))

    # check wide-metal spacing as the kit's deck measures it
    errors = wide.check(cell, context.rules, context.width)
    if errors:
        raise RetargetError(f"{cell.name}: {len(errors)} wide-metal errors on the final layout:\n  " + "\n  ".join(errors[:10]))
