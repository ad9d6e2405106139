"""Cell model built from a source."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import RetargetError
from .geometry import box, from_points


@dataclass
class Transistor:
    name: str
    kind: str
    width: int
    length: int
    # edge pairs (low, high) along each axis
    length_edges: tuple = ()
    width_edges: tuple = ()
    length_axis: str = "x"


@dataclass
class Landing:
    pin: str
    polygon: object
    box: object
    x: int
    y: int


@dataclass
class Cell:
    name: str
    polygons: list = field(default_factory=list)
    transistors: list = field(default_factory=list)
    landings: list = field(default_factory=list)
    enclosures: dict = field(default_factory=dict)
    source_box: tuple = ()

    def edges(self, axis):
        return [edge for polygon in self.polygons for edge in polygon.edges if edge.axis == axis]


def _merge(shapes):
    region = kdb.Region()
    for points in shapes:
        region.insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))
    result = []
    for polygon in region.merged().each():
        if polygon.holes():
            raise RetargetError(f"a merged polygon has a hole at {polygon.bbox()}; the compactor takes polygons without holes")
        result.append([(point.x, point.y) for point in polygon.each_point_hull()])
    return result


def _region(polygon):
    return kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in polygon.points()]))


def region(polygons):
    """The merged area of some polygons, in nm."""
    merged = kdb.Region()
    for polygon in polygons:
        merged += _region(polygon)
    return merged.merged()


def _classify(cell, classes):
    """Give every polygon its layer and the classes it belongs to."""
    regions = {id(polygon): _region(polygon) for polygon in cell.polygons}
    for polygon in cell.polygons:
        polygon.classes = {polygon.layer}

    def overlaps(polygon, name):
        for other in cell.polygons:
            if other is polygon or name not in other.classes:
                continue
            if not (regions[id(polygon)] & regions[id(other)]).is_empty():
                return True
        return False

    # resolve classes in file order, since one may name an earlier one
    for definition in classes.values():
        for polygon in cell.polygons:
            if polygon.layer != definition.layer:
                continue
            member = True
            for word, other in definition.terms:
                if word == "and":
                    member = member and overlaps(polygon, other)
                else:
                    member = member and not overlaps(polygon, other)
            if member:
                polygon.classes.add(definition.name)

    # reject an Activ partly in pSD or NWell
    for polygon in cell.polygons:
        if polygon.layer != "Activ":
            continue
        mine = regions[id(polygon)]
        for layer in ("pSD", "NWell"):
            covered = kdb.Region()
            for other in cell.polygons:
                if other.layer == layer:
                    covered += regions[id(other)]
            inside = mine & covered
            if not inside.is_empty() and not (mine - covered).is_empty():
                raise RetargetError(f"{polygon.name}: Activ lies partly in {layer}")


def _where(polygon):
    """Centre of a polygon's box in um, for messages."""
    x0, y0, x1, y1 = polygon.bbox()
    return f"({(x0 + x1) / 2000:.2f}, {(y0 + y1) / 2000:.2f}) um"


def _check_cuts(cell):
    """Hold every contact and via wholly inside the layers it joins."""
    layers = {layer: region(p for p in cell.polygons if p.layer == layer) for layer in ("Activ", "GatPoly", "Metal1", "Metal2")}

    def outside(cut, layer):
        return not (_region(cut) - layers[layer]).is_empty()

    for cut in cell.polygons:
        if cut.layer == "Cont":
            if outside(cut, "Metal1"):
                raise RetargetError(f"{cut.name} at {_where(cut)} is not wholly inside Metal1")
            if outside(cut, "Activ") and outside(cut, "GatPoly"):
                raise RetargetError(f"{cut.name} at {_where(cut)} is neither wholly inside Activ nor wholly inside GatPoly")
        elif cut.layer == "Via1":
            for layer in ("Metal1", "Metal2"):
                if outside(cut, layer):
                    raise RetargetError(f"{cut.name} at {_where(cut)} is not wholly inside {layer}")


def _run_axis(cut, metal):
    """Axis along which the metal runs through a contact or via."""
    x0, y0, x1, y1 = cut.bbox()
    centre_x, centre_y = (x0 + x1) // 2, (y0 + y1) // 2
    along_x = [high - low for low, high in metal.extent_at("x", centre_y) if low <= centre_x <= high]
    along_y = [high - low for low, high in metal.extent_at("y", centre_x) if low <= centre_y <= high]
    if not along_x or not along_y:
        return ""
    if along_x[0] > along_y[0]:
        return "x"
    if along_y[0] > along_x[0]:
        return "y"
    return "both"


def build(source, settings, row, classes):
    cell = Cell(name=settings.cell)
    counter = {}
    for layer, shapes in sorted(source.shapes.items()):
        for points in _merge(shapes):
            counter[layer] = counter.get(layer, 0) + 1
            cell.polygons.append(from_points(points, layer, f"{layer}{counter[layer]}"))

    # name nets from labels
    for label in source.labels:
        hits = [p for p in cell.polygons if p.layer == label.layer and p.contains(label.x, label.y)]
        if len(hits) != 1:
            raise RetargetError(f"label {label.text} at ({label.x}, {label.y}) is not inside one {label.layer} shape")
        if hits[0].net and hits[0].net != label.text:
            raise RetargetError(f"{hits[0].name} carries two labels, {hits[0].net} and {label.text}")
        hits[0].net = label.text
        hits[0].label_at = (label.x, label.y)
        if label.text in row.rails:
            hits[0].kind = "rail"

    # take the source outline from the rails
    rails = [p for p in cell.polygons if p.kind == "rail"]
    if {p.net for p in rails} != set(row.rails):
        raise RetargetError(f"{cell.name}: needs one labelled Metal1 rail each for {', '.join(row.rails)}")
    boxes = [p.bbox() for p in rails]
    left, right = boxes[0][0], boxes[0][2]
    if any((b[0], b[2]) != (left, right) for b in boxes):
        raise RetargetError(f"{cell.name}: the rails must span the same source width")
    cell.source_box = (left, right)

    for polygon in cell.polygons:
        if polygon.layer == "NWell":
            polygon.kind = "nwell"
        elif polygon.layer == "pSD":
            x0, _, x1, _ = polygon.bbox()
            if x0 <= left and x1 >= right:
                polygon.kind = "band"

    _classify(cell, classes)
    for polygon in cell.polygons:
        if polygon.kind in ("nwell", "band") and not polygon.is_box():
            raise RetargetError(f"{polygon.name}: the {polygon.kind} must be one rectangle")
        if polygon.kind == "band" and "band" not in polygon.classes:
            raise RetargetError(f"{polygon.name}: a full-width pSD must lie in NWell")
        if polygon.kind != "band" and "band" in polygon.classes:
            raise RetargetError(f"{polygon.name}: a pSD in NWell must be the band and span the cell")

    _check_cuts(cell)

    # record the axis each cut's metal runs along
    for cut in cell.polygons:
        if cut.layer not in ("Cont", "Via1"):
            continue
        cut.run = {}
        for metal in cell.polygons:
            if metal.layer in ("Metal1", "Metal2") and not (_region(cut) & _region(metal)).is_empty():
                cut.run[metal.layer] = _run_axis(cut, metal)

    _anchor(cell, row)
    _wide(cell, settings)
    _pins(cell, settings, row)
    _transistors(cell, settings)
    return cell


def _anchor(cell, row):
    """Tie rails, NWell and the pSD band to the cell's sides and the template's heights."""
    left, right = cell.source_box
    for polygon in cell.polygons:
        x_edges, y_edges = polygon.axis_edges("x"), polygon.axis_edges("y")
        if polygon.kind == "rail":
            half = row.rail_width // 2
            centre = row.rails[polygon.net]
            for edge in x_edges:
                if edge.pos == left:
                    edge.fixed = ("S", 0)
                elif edge.pos == right:
                    edge.fixed = ("T", 0)
            outward = 1 if centre == 0 else -1
            outer = [e for e in y_edges if e.inside == outward]
            inner = [e for e in y_edges if e.inside == -outward]
            edge_out = min(outer, key=lambda e: e.pos * outward)
            edge_out.fixed = ("S", centre - outward * half)
            level = min(e.pos * outward for e in inner)
            for edge in inner:
                if edge.pos * outward == level:
                    edge.fixed = ("S", centre + outward * half)
                    edge.wide = True
        elif polygon.kind in ("nwell", "band"):
            table = row.nwell if polygon.kind == "nwell" else row.band
            side = table["side_overhang_nm"]
            for edge in x_edges:
                edge.fixed = ("S", -side) if edge.inside == 1 else ("T", side)
            for edge in y_edges:
                edge.fixed = ("S", table["bottom_nm"]) if edge.inside == 1 else ("S", table["top_nm"])


def _wide(cell, settings):
    """Mark the shapes that the settings draw wide on purpose."""
    for layer, (x, y) in settings.wide:
        hits = [p for p in cell.polygons if p.layer == layer and p.contains(x, y)]
        if len(hits) != 1:
            raise RetargetError(f"{cell.name}: wide shape at ({x / 1000:.2f}, {y / 1000:.2f}) um is not inside one {layer} shape")
        if hits[0].kind == "rail":
            raise RetargetError(f"{cell.name}: {hits[0].name} is a rail, which the row template makes wide already")
        hits[0].wide = True


def _pins(cell, settings, row):
    for pin in settings.pins.values():
        owners = [p for p in cell.polygons if p.net == pin.name and p.layer == "Metal1"]
        if len(owners) != 1:
            raise RetargetError(f"{cell.name}: pin {pin.name} has no labelled Metal1 shape")
        owner = owners[0]

        # start the landing box as a one-lambda square at the label
        label_x, label_y = owner.label_at
        half = row.lambda_nm // 2
        marker = box("Landing", label_x - half, label_y - half, label_x + half, label_y + half, f"landing_{pin.name}")
        marker.classes = {"Landing"}
        marker.kind = "landing"
        cell.landings.append(Landing(pin.name, owner, marker, pin.x, pin.y))
    for name in {p.net for p in cell.polygons if p.net and p.kind != "rail"} - set(settings.pins):
        raise RetargetError(f"{cell.name}: label {name} has no pin entry in the settings")


def _pair(polygon, axis, low, high, across):
    """The two edges of polygon on axis at positions low and high that cross 'across'."""
    found = []
    for position in (low, high):
        match = [e for e in polygon.axis_edges(axis) if e.pos == position and e.span()[0] <= across <= e.span()[1]]
        if len(match) != 1:
            raise RetargetError(f"{polygon.name}: no single edge at {position} on {axis}")
        found.append(match[0])
    return tuple(found)


def _piece_at(pieces, x, y):
    """Index of the polygon of pieces that holds the 1 nm square above and right of (x, y), or None."""
    probe = kdb.Region(kdb.Box(x, y, x + 1, y + 1))
    for index, piece in enumerate(pieces.each()):
        if not (kdb.Region(piece) & probe).is_empty():
            return index
    return None


def _transistors(cell, settings):
    # gather all poly, since any of it splits an Activ
    poly_region = region(p for p in cell.polygons if p.layer == "GatPoly")
    for entry in settings.transistors:
        x, y = entry.at
        poly = [p for p in cell.polygons if p.layer == "GatPoly" and p.contains(x, y)]
        activ = [p for p in cell.polygons if p.layer == "Activ" and p.contains(x, y)]
        if len(poly) != 1 or len(activ) != 1:
            raise RetargetError(f"{cell.name}: transistor {entry.name} at {entry.at} is not inside one gate")
        poly, activ = poly[0], activ[0]
        poly_x = next(i for i in poly.extent_at("x", y) if i[0] <= x <= i[1])
        activ_x = next(i for i in activ.extent_at("x", y) if i[0] <= x <= i[1])
        poly_y = next(i for i in poly.extent_at("y", x) if i[0] <= y <= i[1])
        activ_y = next(i for i in activ.extent_at("y", x) if i[0] <= y <= i[1])
        if activ_x[0] < poly_x[0] and poly_x[1] < activ_x[1]:
            length_axis = "x"
            length_edges = _pair(poly, "x", *poly_x, y)
            width_edges = _pair(activ, "y", *activ_y, x)
        elif activ_y[0] < poly_y[0] and poly_y[1] < activ_y[1]:
            length_axis = "y"
            length_edges = _pair(poly, "y", *poly_y, x)
            width_edges = _pair(activ, "x", *activ_x, y)
        else:
            raise RetargetError(f"{cell.name}: transistor {entry.name}: the poly does not cross the Activ")

        # check that the gate cuts its Activ in two
        pieces = _region(activ) - poly_region
        if length_axis == "x":
            sides = (_piece_at(pieces, poly_x[0] - 1, y), _piece_at(pieces, poly_x[1], y))
        else:
            sides = (_piece_at(pieces, x, poly_y[0] - 1), _piece_at(pieces, x, poly_y[1]))
        if None in sides or sides[0] == sides[1]:
            raise RetargetError(
                f"{cell.name}: transistor {entry.name} at ({x / 1000:.2f}, {y / 1000:.2f}) um: "
                f"{poly.name} does not cut {activ.name} in two, so the channel is bypassed"
            )
        kind = "pmos" if "pactiv" in activ.classes else "nmos"
        if kind != entry.kind:
            raise RetargetError(f"{cell.name}: transistor {entry.name} is drawn as {kind}, set as {entry.kind}")
        cell.transistors.append(
            Transistor(entry.name, entry.kind, entry.width, entry.length, length_edges, width_edges, length_axis)
        )
