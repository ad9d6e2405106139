"""User constraints from the row template and the cell settings (TECHMIG 2.6)."""

from ..graph import SINK, SOURCE
from .states import is_wide


def generate(cell, graph, context):
    axis = graph.axis
    row = context.row

    # fix rail, NWell and band edges
    for polygon in cell.polygons:
        for edge in polygon.axis_edges(axis):
            anchor = edge.fixed
            if anchor is None:
                continue
            base, offset = anchor
            graph.equal(SOURCE if base == "S" else SINK, edge, offset, "user", f"{polygon.kind} edge")

    # keep side margins so that any two cells abut
    # Shared shapes keep them on their free edges, such as a rail's straps.
    wide_rules = [rule for rule in context.rules if rule.kind == "wide"]
    for polygon in cell.polygons:
        plain = max((row.margins.get(name, 0) for name in polygon.classes), default=0)

        # A wide edge needs its rule's whole space across the side, less what a narrow neighbour keeps.
        wide = max([plain] + [rule.value - row.margins.get(rule.first, 0) for rule in wide_rules if rule.first in polygon.classes])
        for edge in polygon.axis_edges(axis):
            if edge.fixed is not None:
                continue
            margin = wide if is_wide(edge) else plain
            if edge.inside == 1:
                graph.add(SOURCE, edge, margin, "margin", polygon.layer)
            else:
                graph.add(edge, SINK, margin, "margin", polygon.layer)

    # keep a tie pSD pSD.b below a neighbour's band
    if axis == "y":
        limit = row.tap["tie_psd_top_max_nm"]
        for polygon in cell.polygons:
            if "tiepsd" in polygon.classes:
                for edge in polygon.axis_edges("y"):
                    if edge.inside == -1:
                        graph.add(edge, SOURCE, -limit, "user", "tie pSD below band")

    # place each Via1 landing box on its track crossing
    width, height = context.landing
    for landing in cell.landings:
        centre, size = (landing.x, width) if axis == "x" else (landing.y, height)
        for edge in landing.box.axis_edges(axis):
            offset = centre - size // 2 if edge.inside == 1 else centre + size // 2
            graph.equal(SOURCE, edge, offset, "user", f"landing {landing.pin}")

    # keep the cell's size from going negative; the row fixes it later
    graph.add(SOURCE, SINK, 0, "user", "cell size")
