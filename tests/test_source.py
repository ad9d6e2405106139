"""CIF source reader tests."""

import klayout.db as db
import pytest

from retarget import RetargetError, source


def test_good_source(cases):
    drawn = source.read(cases / "cif_good.cif")
    assert drawn.name == "good"
    assert drawn.shapes["Metal1"] == [
        [(0, 0), (400, 0), (400, 200), (0, 200)],
        [(600, 0), (800, 0), (800, 200), (600, 200)],
    ]
    assert drawn.shapes["GatPoly"] == [[(0, 400), (200, 400), (200, 800), (0, 800)]]
    # turn the box by direction 0 1
    assert drawn.shapes["Activ"] == [[(800, 100), (1200, 100), (1200, 300), (800, 300)]]
    assert [(label.text, label.layer, label.x, label.y) for label in drawn.labels] == [
        ("A", "Metal1", 200, 100),
        ("B", "Metal2", 2000, 2000),
    ]


# read odd boxes on lambda
def test_odd_box_on_lambda(cases):
    drawn = source.read(cases / "cif_odd_box.cif")
    assert drawn.shapes["Metal1"] == [[(100, -100), (300, -100), (300, 500), (100, 500)]]


# hold coordinates to lambda
def test_lambda_grid(cases):
    drawn = source.read(cases / "cif_on_lambda.cif")
    assert drawn.shapes["Metal1"] == [[(0, 0), (400, 0), (400, 200), (0, 200)]]
    with pytest.raises(RetargetError, match="150 nm is off the 100 nm lambda grid"):
        source.read(cases / "cif_off_lambda.cif")


BAD_SOURCE = {
    "cif_box_three.cif": "'B 4 2 2' needs 4 numbers",
    "cif_box_word.cif": "non-integer value",
    "cif_no_end.cif": "no End command",
    "cif_open_comment.cif": "unclosed comment",
    "cif_close_comment.cif": r"unbalanced '\)'",
    "cif_unknown_layer.cif": "unknown layer CXX",
    "cif_inclined.cif": "inclined edge",
    "cif_inclined_box.cif": "inclined box",
    "cif_label_off_metal.cif": "label G is not on a metal layer",
    "cif_label_current_layer.cif": "label G is not on a metal layer",
    "cif_no_shapes.cif": "no shapes",
    "cif_call.cif": "'C' commands are not supported",
    "cif_no_symbol.cif": "box before DS or L",
    "cif_short_polygon.cif": "garbled polygon",
    "cif_two_symbols.cif": "symbol",
    "absent.cif": "cannot read source",
}


@pytest.mark.parametrize("name", BAD_SOURCE)
def test_bad_source_fails(cases, name):
    with pytest.raises(RetargetError, match=BAD_SOURCE[name]):
        source.read(cases / name)


# read KLayout's own CIF
def test_klayout_cif_reads(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("drawn")
    metal = layout.layer(db.LayerInfo("CMF"))
    poly = layout.layer(db.LayerInfo("CPG"))
    cell.shapes(metal).insert(db.Box(0, 0, 400, 200))
    cell.shapes(metal).insert(db.Text("A", db.Trans(200, 100)))
    cell.shapes(poly).insert(db.Polygon([db.Point(0, 400), db.Point(200, 400), db.Point(200, 800), db.Point(0, 800)]))
    path = tmp_path / "drawn.cif"
    layout.write(str(path))
    drawn = source.read(path)
    assert drawn.shapes["Metal1"] == [[(0, 0), (400, 0), (400, 200), (0, 200)]]
    assert sorted(drawn.shapes["GatPoly"][0]) == [(0, 400), (0, 800), (200, 400), (200, 800)]
    assert [(label.text, label.layer, label.x, label.y) for label in drawn.labels] == [("A", "Metal1", 200, 100)]


# read every project source
def test_project_sources_read(root):
    for path in sorted((root / "source").glob("*.cif")):
        drawn = source.read(path)
        assert {"VSS", "VDD"} <= {label.text for label in drawn.labels}, path.name
