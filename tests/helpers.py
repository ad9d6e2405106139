"""Helpers shared by the tests."""

from types import SimpleNamespace

import klayout.db as db

import kitdrc
from retarget import compact, layout, settings as settings_module, source
from retarget.graph import Graph


def graph_of(names, arcs):
    """A graph on named nodes; arcs are (tail, head, weight) with S and T as ends."""
    graph = Graph("x", [SimpleNamespace(name=name, where=lambda lambda_nm, name=name: name) for name in names])
    number = {name: index for index, name in enumerate(graph.names)}
    for tail, head, weight in arcs:
        graph.add(number[tail], number[head], weight, "space")
    return graph, number


def shapes(path):
    """Cell name, database unit, and merged polygons and texts by layer of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        texts = sorted(
            (shape.text_string, shape.text_pos.x, shape.text_pos.y)
            for shape in top.shapes(index).each() if shape.is_text()
        )
        found[(info.layer, info.datatype)] = (sorted(str(polygon) for polygon in region.merged().each()), texts)
    return top.name, layout.dbu, found


def prepared(path, tech, row, rule_table):
    """The cell that a settings file builds, and its compaction context."""
    rules, classes = rule_table
    settings = settings_module.read(path, row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    return cell, compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)


def tapped(middle, tap, path):
    """A row of the tap, the middle cell and the tap again, abutted and flattened.

    The kit's deck reports each error in the cell that holds it, so a flat row keeps every
    error in the top cell, where the report reader looks for it.
    """
    layout = db.Layout()
    layout.dbu = kitdrc.DBU
    top = layout.create_cell("row")
    x = 0
    for gds in (tap, middle, tap):
        part = db.Layout()
        part.read(str(gds))
        cell = layout.create_cell(f"{part.top_cell().name}_{x}")
        cell.copy_tree(part.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += part.top_cell().bbox().width()
    top.flatten(-1, True)
    layout.write(str(path))
    return path
