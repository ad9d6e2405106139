"""LEF abstract writer tests."""

import klayout.db as db
import pytest

from retarget import RetargetError, lef
from retarget.tech import Tech

NUMBERS = {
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

# draw one NMOS under input A, output Y on its drain, an internal Metal2 strap, a Metal2 pin B; nm
SHAPES = [
    ("prBoundary", (0, 0, 1440, 3360)),
    ("Metal1", (0, -220, 1440, 220)),
    ("Metal1", (120, 220, 340, 800)),
    ("Metal1pin", (0, -220, 1440, 220)),
    ("Metal1pin", (120, 220, 340, 800)),
    ("Metal1", (0, 3140, 1440, 3580)),
    ("Metal1pin", (0, 3140, 1440, 3580)),
    ("Activ", (100, 400, 900, 1140)),
    ("GatPoly", (400, 300, 530, 1300)),
    ("GatPoly", (350, 1300, 580, 1560)),
    ("Cont", (385, 1350, 545, 1510)),
    ("Cont", (150, 600, 310, 760)),
    ("Cont", (650, 600, 810, 760)),
    ("Metal1", (300, 1250, 700, 1650)),
    ("Metal1pin", (300, 1250, 700, 1650)),
    ("Metal1", (620, 560, 860, 1200)),
    ("Metal1pin", (620, 560, 860, 1200)),
    ("Metal1", (1000, 1000, 1300, 2000)),
    ("Via1", (1060, 1760, 1250, 1950)),
    ("Metal2", (1020, 1740, 1280, 2800)),
    ("Metal1", (220, 2260, 480, 2530)),
    ("Via1", (260, 2300, 450, 2490)),
    ("Metal2", (200, 2200, 500, 2900)),
    ("Metal2pin", (200, 2200, 500, 2900)),
]
LABELS = [
    ("Metal1text", "VSS", 720, 0),
    ("Metal1text", "VDD", 720, 3360),
    ("Metal1text", "A", 500, 1450),
    ("Metal1text", "Y", 740, 900),
    ("Metal2text", "B", 350, 2500),
]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "B": "INPUT"}

# expect a 0.13 x 0.74 gate under A; Y's contact lands on the Activ right of the gate, 0.37 x 0.74
GATE_AREA = 0.13 * 0.74
DRAIN_AREA = (0.900 - 0.530) * 0.74


def draw(path, shapes=SHAPES, labels=LABELS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sable8t_case")
    for name, outline in shapes:
        # take a list of points as a polygon, four numbers as a box
        shape = db.Polygon([db.Point(*point) for point in outline]) if isinstance(outline, list) else db.Box(*outline)
        cell.shapes(layout.layer(*NUMBERS[name])).insert(shape)
    for name, text, x, y in labels:
        cell.shapes(layout.layer(*NUMBERS[name])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def block(text, first, last):
    """Lines from the one that reads first to the next that reads last."""
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(first)
    return lines[start + 1:lines.index(last, start)]


@pytest.fixture
def written(tmp_path):
    gds = draw(tmp_path / "case.gds")
    return lef.write_lef(gds, tmp_path / "case.lef", DIRECTIONS).read_text()


def test_macro_header(written):
    assert block(written, "MACRO sable8t_case", "PIN A") == [
        "CLASS CORE ;",
        "ORIGIN 0 0 ;",
        "FOREIGN sable8t_case 0 0 ;",
        "SIZE 1.44 BY 3.36 ;",
        "SYMMETRY X Y ;",
        "SITE sable8t_site ;",
    ]
    assert written.startswith("# sable8t_case abstract, generated from its GDS by retarget/lef.py; refresh it with make views\nVERSION 5.8 ;\n")
    assert written.endswith("END sable8t_case\n\nEND LIBRARY\n")


def test_pins_and_directions(written):
    names = [line.split()[1] for line in written.splitlines() if line.startswith("  PIN ")]
    assert names == ["A", "Y", "B", "VDD", "VSS"]
    assert block(written, "PIN A", "PORT")[:2] == ["DIRECTION INPUT ;", "USE SIGNAL ;"]
    assert block(written, "PIN Y", "PORT")[:2] == ["DIRECTION OUTPUT ;", "USE SIGNAL ;"]
    assert block(written, "PIN VDD", "PORT") == ["DIRECTION INOUT ;", "USE POWER ;", "SHAPE ABUTMENT ;"]
    assert block(written, "PIN VSS", "PORT") == ["DIRECTION INOUT ;", "USE GROUND ;", "SHAPE ABUTMENT ;"]


def test_pin_rectangles(written):
    assert block(written, "PIN A", "END A")[-3:] == ["LAYER Metal1 ;", "RECT 0.3 1.25 0.7 1.65 ;", "END"]
    assert block(written, "PIN B", "END B")[-3:] == ["LAYER Metal2 ;", "RECT 0.2 2.2 0.5 2.9 ;", "END"]

    # split the rail with its stub
    vss = block(written, "PIN VSS", "END VSS")
    assert vss[-4:] == ["LAYER Metal1 ;", "RECT 0 -0.22 1.44 0.22 ;", "RECT 0.12 0.22 0.34 0.8 ;", "END"]


def test_obstructions(written):
    assert block(written, "OBS", "END") == [
        "LAYER Metal1 ;",
        "RECT 1 1 1.3 2 ;",
        "RECT 0.22 2.26 0.48 2.53 ;",
        "LAYER Via1 ;",
        "RECT 1.06 1.76 1.25 1.95 ;",
        "LAYER Metal2 ;",
        "RECT 1.02 1.74 1.28 2.8 ;",
    ]


def test_pin_metal_not_blocked(written):
    blocked = set(block(written, "OBS", "END"))
    for rect in ("RECT 0.3 1.25 0.7 1.65 ;", "RECT 0.62 0.56 0.86 1.2 ;", "RECT 0.2 2.2 0.5 2.9 ;",
                 "RECT 0.26 2.3 0.45 2.49 ;", "RECT 0 -0.22 1.44 0.22 ;"):
        assert rect not in blocked


def test_antenna_areas(written):
    pin_a = block(written, "PIN A", "PORT")
    assert pin_a[2:] == ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.0962 LAYER Metal1 ;"]
    assert float(pin_a[3].split()[1]) == pytest.approx(GATE_AREA, abs=1e-9)

    # count only the Activ piece that Y's contact lands on
    pin_y = block(written, "PIN Y", "PORT")
    assert pin_y[2:] == ["ANTENNADIFFAREA 0.2738 LAYER Metal1 ;"]
    assert float(pin_y[2].split()[1]) == pytest.approx(DRAIN_AREA, abs=1e-9)

    assert block(written, "PIN B", "PORT") == ["DIRECTION INPUT ;", "USE SIGNAL ;"]


def test_same_text_twice(tmp_path, written):
    gds = draw(tmp_path / "again.gds")
    assert lef.write_lef(gds, tmp_path / "again.lef", DIRECTIONS).read_text() == written

    # reverse the drawing order
    gds = draw(tmp_path / "reversed.gds", SHAPES[::-1], LABELS[::-1])
    assert lef.write_lef(gds, tmp_path / "reversed.lef", DIRECTIONS).read_text() == written


def without(name, box):
    return [shape for shape in SHAPES if shape != (name, box)]


FAULTS = {
    "no prBoundary": (without("prBoundary", (0, 0, 1440, 3360)), LABELS, "no prBoundary"),
    "pin without label": (SHAPES, [label for label in LABELS if label[1] != "Y"], "has no label"),
    "two labels in one pin": (SHAPES, LABELS + [("Metal1text", "Z", 400, 1300)], "has 2 labels"),
    "pin off its metal": (without("Metal1", (620, 560, 860, 1200)), LABELS, "off drawn Metal1"),
    "label off every pin": (SHAPES, LABELS + [("Metal1text", "N", 1100, 1500)], "lies on no Metal1 pin"),
    "slanted metal": (SHAPES + [("Metal1", [(1000, 2200), (1300, 2200), (1300, 2500)])], LABELS, "not Manhattan"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails_without_output(tmp_path, fault):
    shapes, labels, message = FAULTS[fault]
    gds = draw(tmp_path / "case.gds", shapes, labels)
    output = tmp_path / "case.lef"
    output.write_text("stale\n")
    with pytest.raises(RetargetError, match=message):
        lef.write_lef(gds, output, DIRECTIONS)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["case.gds"]


def test_directions_checked(tmp_path):
    gds = draw(tmp_path / "case.gds")
    with pytest.raises(RetargetError, match="pin Y .* has no direction"):
        lef.write_lef(gds, tmp_path / "case.lef", {"A": "INPUT", "B": "INPUT"})
    with pytest.raises(RetargetError, match="unknown direction"):
        lef.write_lef(gds, tmp_path / "case.lef", dict(DIRECTIONS, Y="OUT"))
    with pytest.raises(RetargetError, match="has no pin C"):
        lef.write_lef(gds, tmp_path / "case.lef", dict(DIRECTIONS, C="INPUT"))
    assert not (tmp_path / "case.lef").exists()

    # accept the tri-state word with an underscore
    text = lef.write_lef(gds, tmp_path / "case.lef", dict(DIRECTIONS, Y="output_tristate")).read_text()
    assert "DIRECTION OUTPUT TRISTATE ;" in text


def test_tech_layer_names():
    names = {
        f"{name}drawing" if not name.endswith(("pin", "text")) else name: number
        for name, number in NUMBERS.items()
    }
    names["Metal1drawing"] = (108, 0)
    table = lef.layer_table(Tech({}, names, {}))
    assert table == dict(NUMBERS, Metal1=(108, 0))
    assert lef.layer_table() == NUMBERS
    assert lef.layer_table(layers={"Via1": (119, 0)})["Via1"] == (119, 0)


def test_command(tmp_path, capsys):
    gds = draw(tmp_path / "case.gds")
    output = tmp_path / "out" / "case.lef"
    assert lef.main([str(gds), str(output), "--dir", "A=INPUT", "--dir", "Y=OUTPUT", "--dir", "B=INPUT"]) == 0
    assert output.is_file()
    assert lef.main([str(gds), str(output), "--dir", "A=INPUT"]) == 1
    assert not output.exists()
    assert "has no direction" in capsys.readouterr().err
