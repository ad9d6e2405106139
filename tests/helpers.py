"""Helpers shared by the tests."""

from types import SimpleNamespace

import klayout.db as db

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
