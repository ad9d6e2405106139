"""Project cells built through the compactor."""

from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from retarget import compact, layout, settings as settings_module, source
from retarget.graph import SINK
from retarget.solve import longest_path, lp_minimum

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = sorted((ROOT / "source").glob("*.toml"))
SHARED_KINDS = ("rail", "nwell", "band")


def minimum(graph):
    """Least size by longest path and by GLOP."""
    return longest_path(graph)[SINK], round(lp_minimum(graph))


def build(path, tech, row, rule_table):
    """Read, compact and keep the least sizes before and after."""
    rules, classes = rule_table
    settings = settings_module.read(path, row)
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    before = {axis: minimum(compact.build_graph(cell, axis, context)) for axis in "xy"}
    result = compact.compact(cell, context)
    after = {axis: minimum(compact.build_graph(cell, axis, context)) for axis in "xy"}
    return SimpleNamespace(settings=settings, cell=cell, context=context, result=result, before=before, after=after)


@pytest.fixture(scope="module", params=SETTINGS, ids=lambda path: path.stem)
def built(request, tech, row, rule_table):
    return build(request.param, tech, row, rule_table)


def test_cells_found():
    assert {path.stem for path in SETTINGS} >= {"inv_1", "fill_1", "tap"}


# compare GLOP with longest path
@pytest.mark.parametrize("axis", "xy")
@pytest.mark.parametrize("state", ["before", "after"])
def test_longest_path_equals_lp(built, axis, state):
    longest, lp = getattr(built, state)[axis]
    assert longest == lp


def test_size_on_row(built, row):
    assert built.result.height == row.height
    assert built.result.width % row.site_width == 0
    assert built.result.width >= built.after["x"][0]


# check DR-3: inv_1 in three sites
def test_inv_1_three_sites(tech, row, rule_table):
    assert build(ROOT / "source" / "inv_1.toml", tech, row, rule_table).result.width == 1440


# check the tie cells in two sites
@pytest.mark.parametrize("name", ["tiehi", "tielo"])
def test_tie_two_sites(name, tech, row, rule_table):
    assert build(ROOT / "source" / f"{name}.toml", tech, row, rule_table).result.width == 960


# widen each tie driver 5 nm past its two-site limit
@pytest.mark.parametrize("name, driver_name", [("tiehi", "MP0"), ("tielo", "MN0")])
def test_tie_driver_past_two_sites(name, driver_name, tech, row, rule_table):
    rules, classes = rule_table
    settings = settings_module.read(ROOT / "source" / f"{name}.toml", row)
    driver = next(device for device in settings.transistors if device.name == driver_name)
    assert driver.width == 400
    driver.width = 405
    cell = layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)
    assert compact.compact(cell, compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)).width == 1440


# check einvn_1 in five sites
def test_einvn_1_five_sites(tech, row, rule_table):
    assert build(ROOT / "source" / "einvn_1.toml", tech, row, rule_table).result.width == 2400


# keep mux2_1 in nine sites, one under its area goal
def test_mux2_1_nine_sites(tech, row, rule_table):
    built = build(ROOT / "source" / "mux2_1.toml", tech, row, rule_table)
    assert built.result.width == 4320
    assert built.after["x"][0] == 4290


# keep inv_4 in six sites, the width of the kit's inv_4
def test_inv_4_six_sites(tech, row, rule_table):
    built = build(ROOT / "source" / "inv_4.toml", tech, row, rule_table)
    assert built.result.width == 2880
    assert built.after["x"][0] == 2550


# keep buf_2 in five sites, its area goal
def test_buf_2_five_sites(tech, row, rule_table):
    assert build(ROOT / "source" / "buf_2.toml", tech, row, rule_table).result.width == 2400


# keep ebufn_2 in nine sites, one under its area goal
def test_ebufn_2_nine_sites(tech, row, rule_table):
    built = build(ROOT / "source" / "ebufn_2.toml", tech, row, rule_table)
    assert built.result.width == 4320
    assert built.after["x"][0] == 4220


# keep mux2_2 in eleven sites, its area goal
def test_mux2_2_eleven_sites(tech, row, rule_table):
    built = build(ROOT / "source" / "mux2_2.toml", tech, row, rule_table)
    assert built.result.width == 5280
    assert built.after["x"][0] == 5210


# keep mux4_1 in 19 sites, two under its area goal
def test_mux4_1_nineteen_sites(tech, row, rule_table):
    built = build(ROOT / "source" / "mux4_1.toml", tech, row, rule_table)
    assert built.result.width == 9120
    assert built.after["x"][0] == 9075


def test_edges_on_grid(built):
    for polygon in built.cell.polygons:
        for edge in polygon.edges:
            assert edge.pos % 5 == 0, edge.name


def test_margins_from_cell_edges(built, row):
    width, height = built.result.width, built.result.height
    for polygon in built.cell.polygons:
        if polygon.kind in SHARED_KINDS:
            continue
        margin = max(row.margins.get(name, 0) for name in polygon.classes)
        x0, y0, x1, y1 = polygon.bbox()
        assert min(x0, y0, width - x1, height - y1) >= margin, polygon.name


def test_transistor_sizes(built):
    for device in built.cell.transistors:
        low, high = device.length_edges
        assert high.pos - low.pos == device.length, device.name
        low, high = device.width_edges
        assert high.pos - low.pos == device.width, device.name


# check DR-10 landing boxes
def test_landing_boxes(built, row, tech):
    box_width, box_height = row.landing(tech)
    for landing in built.cell.landings:
        pin = built.settings.pins[landing.pin]
        assert landing.box.bbox() == (pin.x - box_width // 2, pin.y - box_height // 2, pin.x + box_width // 2, pin.y + box_height // 2)
        metal = db.Region(db.Polygon([db.Point(x, y) for x, y in landing.polygon.points()]))
        marker = db.Region(db.Polygon([db.Point(x, y) for x, y in landing.box.points()]))
        assert (marker - metal).is_empty(), landing.pin


def test_rails_and_wells_fixed(built, row):
    width = built.result.width
    for polygon in built.cell.polygons:
        x0, y0, x1, y1 = polygon.bbox()
        if polygon.kind == "nwell":
            overhang = row.nwell["side_overhang_nm"]
            assert (x0, y0, x1, y1) == (-overhang, row.nwell["bottom_nm"], width + overhang, row.nwell["top_nm"])
        elif polygon.kind == "band":
            overhang = row.band["side_overhang_nm"]
            assert (x0, y0, x1, y1) == (-overhang, row.band["bottom_nm"], width + overhang, row.band["top_nm"])
        elif polygon.kind == "rail":
            centre, half = row.rails[polygon.net], row.rail_width // 2
            outer, expected = (y0, centre - half) if centre == 0 else (y1, centre + half)
            assert (x0, x1, outer) == (0, width, expected), polygon.name
            inner_edges = [edge.pos for edge in polygon.axis_edges("y") if edge.wide]
            assert inner_edges and set(inner_edges) == {centre + half if centre == 0 else centre - half}, polygon.name
