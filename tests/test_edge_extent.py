"""Edges keep their extent through compaction."""

from pathlib import Path

import pytest

from retarget import GRID_NM, compact, layout, settings as settings_module, source

CASES = Path(__file__).resolve().parent / "cases"


def directions(polygon):
    """The sign of each edge's travel, from one vertex to the next."""
    points = polygon.points()
    signs = []
    for index, (x0, y0) in enumerate(points):
        x1, y1 = points[(index + 1) % len(points)]
        signs.append(((x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)))
    return signs


# build the Z strap and its mirror image
@pytest.mark.parametrize("name", ["z_strap.toml", "z_strap_mirror.toml"])
def test_z_strap_keeps_its_edges(name, tech, row, rule_table):
    rules, classes = rule_table
    settings = settings_module.read(CASES / name, row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    drawn = {polygon.name: directions(polygon) for polygon in cell.polygons}
    compact.compact(cell, compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm))
    for polygon in cell.polygons:
        for edge in polygon.edges:
            low, high = edge.span()
            assert high - low >= GRID_NM, edge.name
        assert directions(polygon) == drawn[polygon.name], polygon.name
