"""LEF abstract writer."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from . import RetargetError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1pin": (8, 2),
    "Metal1text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2pin": (10, 2),
    "Metal2text": (10, 25),
    "prBoundary": (189, 0),
}
METALS = ("Metal1", "Metal2")
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")

# join these conductors through each cut; diffusion is Activ outside the gates
CUTS = {"Cont": ("GatPoly", "diffusion", "Metal1"), "Via1": ("Metal1", "Metal2")}


def layer_table(tech=None, layers=None):
    """Layer numbers by name: the caller's dict over the tech over the defaults."""
    table = dict(LAYERS)
    if tech is not None:
        for name in table:
            # add ihp-gdsfactory's 'drawing' suffix to drawn layers
            tech_name = name if name.endswith(("pin", "text")) else name + "drawing"
            table[name] = tuple(tech.layer(tech_name))
    if layers:
        table.update(layers)
    return table


def decimal(value, places):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def box_key(box):
    return (box.bottom, box.left, box.top, box.right)


def polygon_key(polygon):
    return (box_key(polygon.bbox()), polygon.to_s())


def overlaps(polygon, other):
    """True when two polygons share area, not only an edge."""
    if not polygon.bbox().overlaps(other.bbox()):
        return False
    return not (db.Region(polygon) & db.Region(other)).is_empty()


class Cell:
    """The flattened shapes of a GDS file's top cell, by layer name."""

    def __init__(self, gds_path, table):
        layout = db.Layout()
        try:
            layout.read(str(gds_path))
        except RuntimeError as error:
            raise RetargetError(f"cannot read {gds_path}: {error}") from error
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RetargetError(f"{gds_path}: expected one top cell, found {len(tops)}")
        top = tops[0]

        # keep the layout alive: texts read from it stay tied to it
        self.layout = layout
        self.path = gds_path
        self.name = top.name
        self.dbu = layout.dbu
        self.regions = {}
        self.texts = {}
        for name, (number, datatype) in table.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                self.regions[name] = db.Region()
                self.texts[name] = db.Texts()
                continue
            self.regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
            self.texts[name] = db.Texts(top.begin_shapes_rec(index))

    def um(self, value):
        return decimal(value * self.dbu, 3)

    def um2(self, area):
        return decimal(area * self.dbu * self.dbu, 6)

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def rect(self, box):
        return f"RECT {self.um(box.left)} {self.um(box.bottom)} {self.um(box.right)} {self.um(box.top)} ;"


def size(cell):
    """Width and height of the prBoundary, which must start at the origin."""
    boundary = cell.regions["prBoundary"]
    if boundary.is_empty():
        raise RetargetError(f"{cell.path}: cell {cell.name} has no prBoundary shape")
    if boundary.count() != 1 or not next(iter(boundary.each())).is_box():
        raise RetargetError(f"{cell.path}: prBoundary of {cell.name} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise RetargetError(f"{cell.path}: prBoundary of {cell.name} starts at {cell.point(box.p1)}, not at the origin")
    return box.width(), box.height()


def pins(cell):
    """Pin shapes by net and metal, each named by the one label inside it."""
    found = {}
    for metal in METALS:
        shapes = sorted(cell.regions[metal + "pin"].each(), key=polygon_key)
        labels = sorted(cell.texts[metal + "text"].each(), key=lambda text: (text.y, text.x, text.string))
        placed = set()
        for shape in shapes:
            inside = [text for text in labels if shape.inside(db.Point(text.x, text.y))]
            corner = cell.point(shape.bbox().p1)
            if not inside:
                raise RetargetError(f"{cell.path}: {metal} pin shape at {corner} has no label")
            if len(inside) > 1:
                names = ", ".join(text.string for text in inside)
                raise RetargetError(f"{cell.path}: {metal} pin shape at {corner} has {len(inside)} labels ({names})")
            label = inside[0]
            placed.add((label.string, label.x, label.y))
            found.setdefault(label.string, {}).setdefault(metal, db.Region()).insert(shape)

        # reject labels off every pin shape
        for text in labels:
            if (text.string, text.x, text.y) not in placed:
                place = cell.point(db.Point(text.x, text.y))
                raise RetargetError(f"{cell.path}: label {text.string} at {place} lies on no {metal} pin shape")

    # reject pins off drawn metal
    for net, metals in found.items():
        for metal, region in metals.items():
            bare = region - cell.regions[metal]
            if not bare.is_empty():
                place = cell.point(bare.bbox().p1)
                raise RetargetError(f"{cell.path}: pin {net} has {metal} pin shape off drawn {metal} at {place}")
    return found


def rectangles(cell, region, layer):
    """Split a Manhattan region into rectangles, joining stacked slabs of one column."""
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise RetargetError(f"{cell.path}: {layer} shape at {cell.point(piece.bbox().p1)} is not Manhattan")
        boxes.append(piece.bbox())

    # join slabs
    boxes.sort(key=lambda box: (box.left, box.right, box.bottom))
    joined = []
    for box in boxes:
        last = joined[-1] if joined else None
        if last and (last.left, last.right, last.top) == (box.left, box.right, box.bottom):
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return sorted(joined, key=box_key)


def obstructions(cell):
    """Metal and via shapes outside the pins, by LEF layer."""
    return {
        "Metal1": cell.regions["Metal1"] - cell.regions["Metal1pin"],
        "Via1": cell.regions["Via1"] - cell.regions["Metal2pin"],
        "Metal2": cell.regions["Metal2"] - cell.regions["Metal2pin"],
    }


class Nets:
    """Conductor polygons grouped by their connections through contacts and vias."""

    def __init__(self, cell):
        self.activ = cell.regions["Activ"]
        conductors = {
            "GatPoly": cell.regions["GatPoly"],
            "diffusion": cell.regions["Activ"] - cell.regions["GatPoly"],
            "Metal1": cell.regions["Metal1"],
            "Metal2": cell.regions["Metal2"],
        }
        self.nodes = [
            (layer, polygon) for layer, region in conductors.items() for polygon in sorted(region.each(), key=polygon_key)
        ]
        self.parent = list(range(len(self.nodes)))

        # join conductors under each cut
        for cut_layer, joined in CUTS.items():
            for cut in cell.regions[cut_layer].each():
                touched = [
                    index for index, (layer, polygon) in enumerate(self.nodes) if layer in joined and overlaps(polygon, cut)
                ]
                for index in touched[1:]:
                    self.parent[self.find(index)] = self.find(touched[0])

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def antenna(self, metals):
        """Gate area and diffusion area joined to the given pin shapes, in dbu2."""
        groups = set()
        for index, (layer, polygon) in enumerate(self.nodes):
            region = metals.get(layer)
            if region is not None and any(overlaps(polygon, shape) for shape in region.each()):
                groups.add(self.find(index))
        gate = 0
        diffusion = 0
        for index, (layer, polygon) in enumerate(self.nodes):
            if self.find(index) not in groups:
                continue
            if layer == "GatPoly":
                gate += (db.Region(polygon) & self.activ).area()
            elif layer == "diffusion":
                diffusion += polygon.area()
        return gate, diffusion


def normal_direction(net, direction):
    word = " ".join(str(direction).upper().replace("_", " ").split())
    if word not in DIRECTIONS:
        raise RetargetError(f"pin {net}: unknown direction '{direction}' (use one of {', '.join(DIRECTIONS)})")
    return word


def pin_order(found, directions, cell):
    """Pins in the caller's order, then the power pins."""
    for net in directions:
        if net not in found:
            raise RetargetError(f"{cell.path}: cell {cell.name} has no pin {net}")
        if net in POWER and directions[net] != "INOUT":
            raise RetargetError(f"pin {net}: a power pin is INOUT, not {directions[net]}")
    for net in sorted(found):
        if net not in POWER and net not in directions:
            raise RetargetError(f"{cell.path}: pin {net} of {cell.name} has no direction")
    return list(directions) + [net for net in POWER if net in found and net not in directions]


def pin_lines(cell, net, metals, direction, nets):
    lines = [f"  PIN {net}", f"    DIRECTION {direction} ;"]
    if net in POWER:
        lines += [f"    USE {POWER[net]} ;", "    SHAPE ABUTMENT ;"]
    else:
        lines.append("    USE SIGNAL ;")

        # add antenna areas on the pin's top metal
        top = [metal for metal in METALS if metal in metals][-1]
        gate, diffusion = nets.antenna(metals)
        if diffusion:
            lines.append(f"    ANTENNADIFFAREA {cell.um2(diffusion)} LAYER {top} ;")
        if gate:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {cell.um2(gate)} LAYER {top} ;"]

    lines.append("    PORT")
    for metal in METALS:
        if metal in metals:
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {cell.rect(box)}" for box in rectangles(cell, metals[metal], metal)]
    lines += ["    END", f"  END {net}"]
    return lines


def abstract(gds_path, directions, site="sable8t_site", tech=None, layers=None):
    """The LEF text of one cell."""
    cell = Cell(gds_path, layer_table(tech, layers))
    width, height = size(cell)
    directions = {net: normal_direction(net, value) for net, value in directions.items()}
    found = pins(cell)
    nets = Nets(cell)

    lines = [
        f"# {cell.name} abstract, generated from its GDS by retarget/lef.py; refresh it with make views",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {cell.um(width)} BY {cell.um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for net in pin_order(found, directions, cell):
        lines += pin_lines(cell, net, found[net], directions.get(net, "INOUT"), nets)

    # add obstructions
    blocked = []
    for layer, region in obstructions(cell).items():
        boxes = rectangles(cell, region, layer)
        if boxes:
            blocked.append(f"    LAYER {layer} ;")
            blocked += [f"      {cell.rect(box)}" for box in boxes]
    if blocked:
        lines += ["  OBS", *blocked, "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, lef_path, directions, site="sable8t_site", tech=None, layers=None):
    """Write to a temporary name and rename it into place."""
    lef_path = Path(lef_path)
    temporary = lef_path.with_name(lef_path.stem + ".partial.lef")

    # drop a stale output first
    lef_path.unlink(missing_ok=True)
    try:
        text = abstract(gds_path, directions, site, tech, layers)
        lef_path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        os.replace(temporary, lef_path)
    except Exception as error:
        temporary.unlink(missing_ok=True)
        lef_path.unlink(missing_ok=True)
        if isinstance(error, RetargetError):
            raise
        raise RetargetError(f"cannot write {lef_path}: {error}") from error
    return lef_path


def parse_direction(text):
    net, separator, direction = text.partition("=")
    if not separator or not net or not direction:
        raise argparse.ArgumentTypeError(f"'{text}' is not NET=DIRECTION")
    return net, direction


def main(argv=None):
    parser = argparse.ArgumentParser(prog="retarget.lef", description="Write the LEF abstract of a cell GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("--dir", dest="directions", type=parse_direction, action="append", default=[],
                        metavar="NET=DIRECTION", help="direction of a signal pin, e.g. A=INPUT")
    parser.add_argument("--site", default="sable8t_site")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        path = write_lef(args.gds, args.lef, dict(args.directions), args.site)
    except RetargetError as error:
        print(f"retarget.lef: {error}", file=sys.stderr)
        return 1
    print(f"retarget.lef: {args.gds} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
