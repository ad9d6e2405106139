"""User constraints from the row template and the cell settings (TECHMIG 2.6)."""

from ..graph import SINK, SOURCE

def generate(cell, graph, context, skip=()):
    axis = graph.axis
    row = context.row

    # fixed edges of rails, NWell and the pSD band
    for polygon in cell.polygons:
        for edge in polygon.axis_edges(axis):
            anchor = getattr(edge, "fixed", None)
            if anchor is None:
                continue
            base, offset = anchor
            graph.equal(SOURCE if base == "S" else SINK, edge, offset, "user", f"{polygon.kind} edge")

    # side margins so that any two cells abut; shared shapes keep them on their free edges
    for polygon in cell.polygons:
        margin = max((row.margins.get(name, 0) for name in polygon.classes), default=0)
        for edge in polygon.axis_edges(axis):
            if getattr(edge, "fixed", None) is not None:
                continue
            if edge.inside == 1:
                graph.add(SOURCE, edge, margin, "margin", polygon.layer)
            else:
                graph.add(edge, SINK, margin, "margin", polygon.layer)

    # a substrate tie's pSD stays pSD.b below a neighbour's band
    if axis == "y":
        limit = row.tap["tie_psd_top_max_nm"]
        for polygon in cell.polygons:
            if "tiepsd" in polygon.classes:
                for edge in polygon.axis_edges("y"):
                    if edge.inside == -1:
                        graph.add(edge, SOURCE, -limit, "user", "tie pSD below band")

    # Via1 landing box on its track crossing
    width, height = context.landing
    for landing in cell.landings:
        centre, size = (landing.x, width) if axis == "x" else (landing.y, height)
        for edge in landing.box.axis_edges(axis):
            offset = centre - size // 2 if edge.inside == 1 else centre + size // 2
            graph.equal(SOURCE, edge, offset, "user", f"landing {landing.pin}")

    # cell height, and width once it is rounded to sites
    if axis == "y":
        graph.equal(SOURCE, SINK, row.height, "user", "cell height")
    elif context.width is not None:
        graph.equal(SOURCE, SINK, context.width, "user", "cell width")
