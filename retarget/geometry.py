"""Polygons as edge lists."""

from dataclasses import dataclass, field

from . import RetargetError


@dataclass(eq=False)
class Edge:
    """One polygon edge: a node of the HCG (axis 'x') or the VCG (axis 'y')."""

    axis: str
    pos: int
    inside: int
    poly: "Polygon" = None
    index: int = 0
    node: int = -1
    fixed: tuple = None
    wide: bool = False
    # position and span in the source, kept for messages
    origin: tuple = None

    def span(self):
        """Extent along the other axis, from the neighbouring edges."""
        edges = self.poly.edges
        count = len(edges)
        before = edges[(self.index - 1) % count].pos
        after = edges[(self.index + 1) % count].pos
        return (min(before, after), max(before, after))

    @property
    def side(self):
        return {("x", 1): "left", ("x", -1): "right", ("y", 1): "bottom", ("y", -1): "top"}[(self.axis, self.inside)]

    @property
    def name(self):
        return f"{self.poly.name}.{self.side}{self.index}"

    def where(self, lambda_nm):
        """Layer, side and source position in lambda, as a user finds the edge in the source."""
        if self.origin is None:
            return self.name
        pos, (low, high) = self.origin
        across = "y" if self.axis == "x" else "x"
        owner = self.poly.layer
        if owner == "Landing":
            owner = f"pin {self.poly.name.removeprefix('landing_')} landing"
        return f"{owner} {self.side} edge at {self.axis} {_lambda(pos, lambda_nm)}, {across} {_lambda(low, lambda_nm)} to {_lambda(high, lambda_nm)}"


@dataclass(eq=False)
class Polygon:
    """A merged rectilinear polygon whose edges alternate vertical and horizontal."""

    layer: str
    edges: list = field(default_factory=list)
    name: str = ""
    kind: str = ""
    net: str = ""
    classes: set = field(default_factory=set)
    run: dict = field(default_factory=dict)
    order: dict = field(default_factory=dict)
    rectangles: list = None
    wide: bool = False
    label_at: tuple = ()

    def points(self):
        """Vertices, each between an edge and the next."""
        result = []
        count = len(self.edges)
        for index, edge in enumerate(self.edges):
            following = self.edges[(index + 1) % count]
            if edge.axis == "x":
                result.append((edge.pos, following.pos))
            else:
                result.append((following.pos, edge.pos))
        return result

    def axis_edges(self, axis):
        return [edge for edge in self.edges if edge.axis == axis]

    def bbox(self):
        xs = [edge.pos for edge in self.axis_edges("x")]
        ys = [edge.pos for edge in self.axis_edges("y")]
        return (min(xs), min(ys), max(xs), max(ys))

    def is_box(self):
        return len(self.edges) == 4

    def area(self):
        points = self.points()
        total = 0
        for index, (x0, y0) in enumerate(points):
            x1, y1 = points[(index + 1) % len(points)]
            total += x0 * y1 - x1 * y0
        return abs(total) // 2

    def contains(self, x, y):
        """Even-odd test; a point on a left or bottom edge counts as inside."""
        return self.contains2(2 * x, 2 * y)

    def contains2(self, x2, y2):
        """Even-odd test at a point given in doubled coordinates, so half-grid probes stay integers."""
        inside = False
        for edge in self.axis_edges("x"):
            low, high = edge.span()
            if 2 * edge.pos > x2 and 2 * low <= y2 < 2 * high:
                inside = not inside
        return inside

    def crossings2(self, axis, across2):
        """Edges on axis that cross the line at the doubled coordinate across2, in order."""
        found = [edge for edge in self.axis_edges(axis) if 2 * edge.span()[0] < across2 < 2 * edge.span()[1]]
        return sorted(found, key=lambda edge: edge.pos)

    def extent2(self, axis, across2):
        """Intervals of material along axis on the line at the doubled coordinate across2."""
        crossing = [edge.pos for edge in self.crossings2(axis, across2)]
        return list(zip(crossing[0::2], crossing[1::2]))

    def extent_at(self, axis, across):
        """Intervals of material along axis just past the given coordinate of the other axis."""
        return self.extent2(axis, 2 * across + 1)


def _lambda(value, lambda_nm):
    return f"{value / lambda_nm:g}"


def from_points(points, layer, name=""):
    """Build a polygon from rectilinear vertices, dropping collinear ones."""
    cleaned = []
    count = len(points)
    for index in range(count):
        previous = points[index - 1]
        point = points[index]
        following = points[(index + 1) % count]
        if point == previous:
            continue
        collinear = (previous[0] == point[0] == following[0]) or (previous[1] == point[1] == following[1])
        if not collinear:
            cleaned.append(point)
    if len(cleaned) < 4:
        raise RetargetError(f"{name or layer}: degenerate polygon {points}")
    for index, point in enumerate(cleaned):
        following = cleaned[(index + 1) % len(cleaned)]
        if point[0] != following[0] and point[1] != following[1]:
            raise RetargetError(f"{name or layer}: inclined edge from {point} to {following}")
    # rotate to start on a vertical edge
    if cleaned[0][0] != cleaned[1][0]:
        cleaned = cleaned[1:] + cleaned[:1]
    signed = 0
    for index, (x0, y0) in enumerate(cleaned):
        x1, y1 = cleaned[(index + 1) % len(cleaned)]
        signed += x0 * y1 - x1 * y0
    clockwise = signed < 0
    polygon = Polygon(layer=layer, name=name)
    for index, point in enumerate(cleaned):
        following = cleaned[(index + 1) % len(cleaned)]
        if point[0] == following[0]:
            going_up = following[1] > point[1]
            # counter-clockwise: material lies left of the direction of travel
            inside = -1 if going_up != clockwise else 1
            edge = Edge("x", point[0], inside)
        else:
            going_right = following[0] > point[0]
            inside = 1 if going_right != clockwise else -1
            edge = Edge("y", point[1], inside)
        edge.poly = polygon
        edge.index = index
        polygon.edges.append(edge)

    # keep the source positions
    for edge in polygon.edges:
        edge.origin = (edge.pos, edge.span())
    return polygon


def box(layer, x0, y0, x1, y1, name=""):
    return from_points([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer, name)
