"""Narrow shapes under a wide-metal rule's width condition."""

from dataclasses import dataclass


@dataclass
class Rectangle:
    """A maximal rectangle of a polygon, with the edges that bound each side."""

    box: tuple
    sides: dict

    def thin_axis(self):
        """The axis across which the source rectangle is thinner.

        A square is held across x and may grow along y, because a square held on both
        axes under 0.3 um can just meet M1.d's 0.09 um2 and no more.
        """
        x0, y0, x1, y1 = self.box
        return "y" if y1 - y0 < x1 - x0 else "x"


def maximal_rectangles(polygon):
    """Every rectangle inside the polygon that cannot grow on any side."""
    xs = sorted({edge.pos for edge in polygon.axis_edges("x")})
    ys = sorted({edge.pos for edge in polygon.axis_edges("y")})
    columns, rows = len(xs) - 1, len(ys) - 1
    inside = [[polygon.contains2(xs[i] + xs[i + 1], ys[j] + ys[j + 1]) for j in range(rows)] for i in range(columns)]

    # count filled grid cells below and left of each corner
    count = [[0] * (rows + 1) for _ in range(columns + 1)]
    for i in range(columns):
        for j in range(rows):
            count[i + 1][j + 1] = inside[i][j] + count[i][j + 1] + count[i + 1][j] - count[i][j]

    def full(i0, j0, i1, j1):
        if i0 < 0 or j0 < 0 or i1 > columns or j1 > rows:
            return False
        return count[i1][j1] - count[i0][j1] - count[i1][j0] + count[i0][j0] == (i1 - i0) * (j1 - j0)

    found = []
    for i0 in range(columns):
        for i1 in range(i0 + 1, columns + 1):
            for j0 in range(rows):
                for j1 in range(j0 + 1, rows + 1):
                    if not full(i0, j0, i1, j1):
                        break
                    grows = full(i0 - 1, j0, i1, j1) or full(i0, j0, i1 + 1, j1) or full(i0, j0 - 1, i1, j1) or full(i0, j0, i1, j1 + 1)
                    if not grows:
                        found.append(_bounded(polygon, (xs[i0], ys[j0], xs[i1], ys[j1])))
    return found


def _bounded(polygon, box):
    """Find the polygon edges that touch each side of a rectangle."""
    x0, y0, x1, y1 = box
    sides = {}
    for name, axis, position, inside, low, high in (
        ("left", "x", x0, 1, y0, y1), ("right", "x", x1, -1, y0, y1),
        ("bottom", "y", y0, 1, x0, x1), ("top", "y", y1, -1, x0, x1),
    ):
        sides[name] = [
            edge for edge in polygon.axis_edges(axis)
            if edge.pos == position and edge.inside == inside and edge.span()[0] < high and edge.span()[1] > low
        ]
    return Rectangle(box, sides)


def source_rectangles(polygon):
    """Maximal rectangles as the source draws them, kept through the later passes."""
    if polygon.rectangles is None:
        polygon.rectangles = maximal_rectangles(polygon)
    return polygon.rectangles


def generate(cell, graph, context):
    axis = graph.axis
    low_side, high_side = ("left", "right") if axis == "x" else ("bottom", "top")
    for rule in (rule for rule in context.rules if rule.kind == "wide"):
        for polygon in cell.polygons:
            if rule.first not in polygon.classes or polygon.wide:
                continue
            for rectangle in source_rectangles(polygon):
                if rectangle.thin_axis() != axis:
                    continue
                lows, highs = rectangle.sides[low_side], rectangle.sides[high_side]

                # leave the rail itself, whose edges the row template fixes
                if all(edge.fixed is not None for edge in lows + highs):
                    continue
                for low in lows:
                    for high in highs:
                        graph.add(high, low, -rule.limit, "narrow", rule.name)
