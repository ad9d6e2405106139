"""Overlap and extension with a blow-out box (TECHMIG 2.4)."""

from .common import meeting


def _overlapping(first, second):
    a = first.bbox()
    b = second.bbox()
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _covered(outer, edge, inward=False):
    """Parts of the edge's span where outer has material just outside the edge, or just inside it."""
    step = edge.inside if inward else -edge.inside
    other = "y" if edge.axis == "x" else "x"
    probe2 = 2 * edge.pos + step  # half a nm off the edge, in doubled units
    low, high = edge.span()
    pieces = []
    for start, end in outer.extent2(other, probe2):
        start, end = max(start, low), min(end, high)
        if start < end:
            pieces.append((start, end))
    return pieces


def _arc(wall, edge):
    """The arc that holds wall beyond edge, in the order of the axis."""
    return (wall, edge) if edge.inside == 1 else (edge, wall)


def enclosure_arcs(outer, inner, axis, value):
    """Arcs that keep outer's edges at least value beyond inner's edges on axis."""
    arcs = []
    for edge in inner.axis_edges(axis):
        for start, end in _covered(outer, edge):
            for wall in outer.axis_edges(axis):
                if wall.inside != edge.inside:
                    continue
                beyond = (wall.pos - edge.pos) * (-edge.inside)
                if beyond < 0:
                    continue
                low, high = wall.span()
                if high < start - value or low > end + value:
                    continue
                arcs.append(_arc(wall, edge))

        # A wall flush with the edge leaves no material outside it, so the probe above
        # misses it. Hold such a wall where outer covers the edge from inside.
        for start, end in _covered(outer, edge, inward=True):
            for wall in outer.axis_edges(axis):
                if wall.inside != edge.inside or wall.pos != edge.pos:
                    continue
                low, high = wall.span()
                if low < end and start < high and _arc(wall, edge) not in arcs:
                    arcs.append(_arc(wall, edge))
    return arcs


def _applies(rule, inner, outer, axis):
    if rule.qualifier != "ends":
        return True
    run = inner.run.get(outer.layer, "")
    return run in (axis, "both")


def remembered(cell, outer, inner, axis, value):
    """Enclosure arcs found on the source and in every pass since.

    The arcs of earlier passes are kept, because compaction can make edges coincide. Each
    pass adds the walls that now face the cut, such as the inner corner of an L-shaped
    wire that the wire-length stage has drawn up to a contact.
    """
    key = (id(outer), id(inner), axis, value)
    if key not in cell.enclosures:
        cell.enclosures[key] = enclosure_arcs(outer, inner, axis, value)
    elif _overlapping(outer, inner):
        known = cell.enclosures[key]
        known.extend(arc for arc in enclosure_arcs(outer, inner, axis, value) if arc not in known)
    return cell.enclosures[key]


def pairs_in_reach(cell):
    """Index pairs (inner, outer), in loop order, whose boxes overlap or that have remembered arcs."""
    polygons = cell.polygons
    boxes = [polygon.bbox() for polygon in polygons]
    spans = [(x0, x1) for x0, _, x1, _ in boxes]
    pairs = set()
    for inner, outer in meeting(spans, spans):
        first, second = boxes[inner], boxes[outer]
        if inner != outer and first[1] < second[3] and second[1] < first[3]:
            pairs.add((inner, outer))

    # keep pairs whose boxes have come apart since an earlier pass
    number = {id(polygon): index for index, polygon in enumerate(polygons)}
    for outer, inner, _, _ in cell.enclosures:
        if outer in number and inner in number:
            pairs.add((number[inner], number[outer]))
    return sorted(pairs)


def generate(cell, graph, context):
    axis = graph.axis
    rules = [rule for rule in context.rules if rule.kind == "enclose"]
    for inner_index, outer_index in pairs_in_reach(cell):
        inner, outer = cell.polygons[inner_index], cell.polygons[outer_index]
        for rule in rules:
            if rule.first not in outer.classes or rule.second not in inner.classes:
                continue
            if not _applies(rule, inner, outer, axis):
                continue
            if (id(outer), id(inner), axis, rule.value) not in cell.enclosures and not _overlapping(outer, inner):
                continue
            for tail, head in remembered(cell, outer, inner, axis, rule.value):
                graph.add(tail, head, rule.value, "enclose", rule.name)

    # cover each Via1 landing box with its pin's metal
    for landing in cell.landings:
        for tail, head in remembered(cell, landing.polygon, landing.box, axis, 0):
            graph.add(tail, head, 0, "enclose", "landing")


