"""Wide-metal states of maximal rectangles."""

from dataclasses import dataclass, field

NARROW, SHORT, WIDE = "narrow", "short", "wide"


@dataclass(eq=False)
class Rectangle:
    """A maximal rectangle of a source polygon, the edges that bound each side, and its state."""

    box: tuple
    sides: dict
    polygon: object = None
    state: str = NARROW
    first: str = NARROW
    left: set = field(default_factory=set)
    fixed: bool = False

    def thin_axis(self):
        """The axis across which the source rectangle is thinner.

        A square is held across x and may grow along y, because a square held on both
        axes under 0.3 um can just meet M1.d's 0.09 um2 and no more.
        """
        x0, y0, x1, y1 = self.box
        return "y" if y1 - y0 < x1 - x0 else "x"

    def key(self):
        """Lowest first, then leftmost, in the source."""
        x0, y0, x1, y1 = self.box
        return (y0, x0, y1, x1, self.polygon.layer, self.polygon.name)

    def following(self):
        """The next state to try: the other no-cost state first, then wide, then none."""
        if self.fixed or self.state == WIDE:
            return None
        other = SHORT if self.state == NARROW else NARROW
        return other if other not in self.left else WIDE

    def change(self):
        """Move to the next state and return (from, to)."""
        before, after = self.state, self.following()
        self.left.add(before)
        self.state = after
        return before, after

    def edges(self):
        return [edge for side in self.sides.values() for edge in side]

    def where(self, lambda_nm):
        """The source box in lambda, for reports and messages."""
        x0, y0, x1, y1 = (value / lambda_nm for value in self.box)
        return f"{self.polygon.layer} ({x0:g}, {y0:g}) to ({x1:g}, {y1:g})"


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
    return Rectangle(box, sides, polygon)


def wide_rule(polygon, rules):
    """The wide-metal rule of the polygon's layer, or None."""
    return next((rule for rule in rules if rule.kind == "wide" and rule.first in polygon.classes), None)


def start(cell, rules):
    """Give every Metal rectangle its first state from the source, once.

    A rectangle starts narrow if its source length reaches the rule's run and short
    otherwise. Shapes that the settings mark wide, and rail bodies, whose edges the row
    fixes, are wide and never change.
    """
    for polygon in cell.polygons:
        rule = wide_rule(polygon, rules)
        if rule is None or polygon.rectangles is not None:
            continue
        polygon.rectangles = maximal_rectangles(polygon)
        for rectangle in polygon.rectangles:
            x0, y0, x1, y1 = rectangle.box
            if polygon.wide or all(edge.fixed is not None for edge in rectangle.edges()):
                rectangle.state, rectangle.fixed = WIDE, True
            elif max(x1 - x0, y1 - y0) >= rule.run:
                rectangle.state = NARROW
            else:
                rectangle.state = SHORT
            rectangle.first = rectangle.state


def rectangles(cell):
    """Every rectangle that has a state, in source order."""
    return [rectangle for polygon in cell.polygons for rectangle in (polygon.rectangles or ())]


def changeable(cell):
    return [rectangle for rectangle in rectangles(cell) if not rectangle.fixed]


def is_wide(edge):
    """A rail's inner edge, or an edge on a side of a wide rectangle."""
    if edge.wide:
        return True
    return any(rectangle.state == WIDE and edge in rectangle.edges() for rectangle in edge.poly.rectangles or ())


def _bounds(rectangle, axis):
    """Whether the rectangle's state holds its extent along axis."""
    if rectangle.state == SHORT:
        return True
    return rectangle.state == NARROW and rectangle.thin_axis() == axis


def held(edge):
    """Whether a state arc holds the edge's length at or under the rule's run.

    The edge's length lies between its two neighbours on the other axis, so it is held when
    both bound one rectangle whose state holds its extent along that axis.
    """
    edges = edge.poly.edges
    before, after = edges[edge.index - 1], edges[(edge.index + 1) % len(edges)]
    low_side, high_side = ("bottom", "top") if edge.axis == "x" else ("left", "right")
    for rectangle in edge.poly.rectangles or ():
        if rectangle.fixed or not _bounds(rectangle, before.axis):
            continue
        lows, highs = rectangle.sides[low_side], rectangle.sides[high_side]
        if (before in lows and after in highs) or (after in lows and before in highs):
            return True
    return False


def holders(edge):
    """The rectangles that could still change to hold an edge's length."""
    return tuple(
        rectangle for rectangle in edge.poly.rectangles or ()
        if rectangle.following() is not None and edge in rectangle.edges()
    )


def generate(cell, graph, context):
    axis = graph.axis
    low_side, high_side = ("left", "right") if axis == "x" else ("bottom", "top")
    start(cell, context.rules)
    for polygon in cell.polygons:
        rule = wide_rule(polygon, context.rules)
        if rule is None:
            continue
        for rectangle in polygon.rectangles:
            if rectangle.fixed or not _bounds(rectangle, axis):
                continue
            lows, highs = rectangle.sides[low_side], rectangle.sides[high_side]

            # leave a rail's own edges, which the row template fixes
            if all(edge.fixed is not None for edge in lows + highs):
                continue
            limit = rule.limit if rectangle.state == NARROW else rule.run
            for low in lows:
                for high in highs:
                    graph.add(high, low, -limit, rectangle.state, rule.name, (rectangle,))


def choose(cycle):
    """The rectangle to change for a positive cycle, or None when no state arc can help.

    A change to the other no-cost state comes before any change to wide, and ties go to
    the rectangle lowest and then leftmost in the source, so the choice never depends on
    the order in which the arcs were found.
    """
    found = {rectangle for arc in cycle for rectangle in arc.owners if rectangle.following() is not None}
    if not found:
        return None
    return min(found, key=lambda rectangle: (rectangle.following() == WIDE, rectangle.key()))
