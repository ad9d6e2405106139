"""Minimum width by scanline (TECHMIG 2.2.1), exact sizes, area rules and edge order."""

from .. import GRID_NM
from ..tech import area_length_nm
from .common import rules_for
from .spacing import probe, gap


def slabs(polygon, axis):
    """Slabs across axis between the polygon's vertex coordinates, with the edge pairs that hold material."""
    other = "y" if axis == "x" else "x"
    cuts = sorted({edge.pos for edge in polygon.axis_edges(other)})
    for start, end in zip(cuts, cuts[1:]):
        crossing = polygon.crossings2(axis, start + end)
        yield start, end, list(zip(crossing[0::2], crossing[1::2]))


def slab_pairs(polygon, axis):
    """Pairs (low, high) of edges on axis that enclose material in some slab."""
    pairs = []
    for _, _, found in slabs(polygon, axis):
        pairs.extend(pair for pair in found if pair not in pairs)
    return pairs


def necks(polygon, axis, value):
    """Edge pairs that hold material between them only across a diagonal, closer across than value.

    A Z-shaped strap joins its two arms where their inner corners face each other. The scan
    finds no slab holding both edges, and the kit measures the width corner to corner.
    """
    starts = [edge for edge in polygon.axis_edges(axis) if edge.inside == 1]
    ends = [edge for edge in polygon.axis_edges(axis) if edge.inside == -1]
    for low in starts:
        for high in ends:
            if high.pos <= low.pos:
                continue
            apart = gap(low.span(), high.span())
            if apart < 0 or apart >= value:
                continue
            if polygon.contains2(*probe(low, high)):
                yield low, high


def source_order(polygon, axis):
    """Pairs of consecutive edges on axis, low first, as first seen."""
    if axis not in polygon.order:
        edges = polygon.edges
        pairs = []
        for index, edge in enumerate(edges):
            following = edges[(index + 2) % len(edges)]
            if edge.axis == axis and following is not edge:
                pairs.append((edge, following) if edge.pos < following.pos else (following, edge))
        polygon.order[axis] = pairs
    return polygon.order[axis]


def generate(cell, graph, context):
    axis = graph.axis
    for polygon in cell.polygons:
        classes = polygon.classes
        rule = rules_for(context, "width", classes, classes)
        exact = rule is not None and rule.qualifier == "="
        for low, high in slab_pairs(polygon, axis):
            if rule is not None:
                graph.add(low, high, rule.value, "width", rule.name)
                if exact:
                    graph.add(high, low, -rule.value, "width", rule.name)
        if rule is not None and not exact:
            for low, high in necks(polygon, axis, rule.value):
                graph.add(low, high, rule.value, "width", rule.name)

        # keep consecutive edges of one polygon in their source order
        for first, second in source_order(polygon, axis):
            graph.add(first, second, GRID_NM, "order")

        # turn the area rule into a length, given the other axis as it now stands
        area = None
        for candidate in context.rules:
            if candidate.kind == "area" and candidate.first in classes:
                if area is None or candidate.area_um2 > area.area_um2:
                    area = candidate
        if area is None:
            continue
        if not polygon.is_box() and polygon.area() >= 2 * area.area_um2 * 1e6:
            continue
        low, high, thickness, rest = widest_slab(polygon, axis)
        least = rule.value if rule is not None else 0
        missing = round(area.area_um2 * 1e6) - rest * least
        if missing <= 0:
            continue
        need = area_length_nm(missing / 1e6, max(thickness, 1))
        graph.add(low, high, need, "area", area.name)


def widest_slab(polygon, axis):
    """The material run along axis in the thickest slab across it, and the thickness of every other run.

    Every other run keeps at least the width rule, so the thickest run need only make up
    the rest of the area. Counting the other runs at nothing once asked a Z-shaped strap
    for more run than its width condition allowed, a positive cycle.
    """
    best = None
    total = 0
    for start, end, found in slabs(polygon, axis):
        for low, high in found:
            total += end - start
            key = (end - start, high.pos - low.pos)
            if best is None or key > best[0]:
                best = (key, low, high)
    (thickness, _), low, high = best
    return low, high, thickness, total - thickness
