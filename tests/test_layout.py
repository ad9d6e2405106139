"""Cell model tests."""

import pytest

from retarget import RetargetError, layout, settings as settings_module, source


@pytest.fixture(scope="module")
def inv_1(root):
    return source.read(root / "source" / "inv_1.cif")


def build(drawn, settings_path, row, rule_table):
    return layout.build(drawn, settings_module.read(settings_path, row), row, rule_table[1])


def test_inv_1_model(inv_1, root, row, rule_table):
    cell = build(inv_1, root / "source" / "inv_1.toml", row, rule_table)
    kinds = {polygon.name: polygon.kind for polygon in cell.polygons if polygon.kind}
    assert sorted(kinds.values()) == ["band", "nwell", "rail", "rail"]
    classes = {polygon.name: polygon.classes for polygon in cell.polygons if polygon.layer == "Activ"}
    assert sorted("pactiv" in found for found in classes.values()) == [False, True]
    assert sorted("nactiv" in found for found in classes.values()) == [False, True]
    devices = {device.name: (device.kind, device.length_axis) for device in cell.transistors}
    assert devices == {"MN0": ("nmos", "x"), "MP0": ("pmos", "x")}
    assert sorted(landing.pin for landing in cell.landings) == ["A", "Y"]


BAD_SOURCE_SHAPES = {
    "layout_no_vdd.cif": "needs one labelled Metal1 rail each for VSS, VDD",
    "layout_half_psd.cif": "Activ lies partly in pSD",
    "layout_label_outside.cif": r"label A at \(900, 3000\) is not inside one Metal1 shape",
    "layout_hole.cif": "has a hole",
    "layout_rails_unequal.cif": "the rails must span the same source width",
    "layout_two_labels.cif": "carries two labels, A and B",
}


@pytest.mark.parametrize("name", BAD_SOURCE_SHAPES)
def test_bad_source_shapes_fail(cases, row, rule_table, name):
    with pytest.raises(RetargetError, match=BAD_SOURCE_SHAPES[name]):
        build(source.read(cases / name), cases / "layout_plain.toml", row, rule_table)


SETTINGS_AGAINST_DRAWING = {
    "inv_1_swapped.toml": "transistor MP0 is drawn as pmos, set as nmos",
    "inv_1_outside_gate.toml": r"transistor MN0 at \(200, 200\) is not inside one gate",
    "layout_plain.toml": "label (A|Y) has no pin entry in the settings",
}


@pytest.mark.parametrize("name", SETTINGS_AGAINST_DRAWING)
def test_settings_against_drawing_fail(inv_1, cases, row, rule_table, name):
    with pytest.raises(RetargetError, match=SETTINGS_AGAINST_DRAWING[name]):
        build(inv_1, cases / name, row, rule_table)


def test_pin_without_label_fails(root, cases, row, rule_table):
    drawn = source.read(root / "source" / "fill_1.cif")
    with pytest.raises(RetargetError, match="pin A has no labelled Metal1 shape"):
        build(drawn, cases / "pin_rows_2_6.toml", row, rule_table)


# find the metal's run axis
@pytest.mark.parametrize("metal, run", [((0, 0, 600, 200), "x"), ((0, 0, 200, 600), "y"), ((0, 0, 400, 400), "both")])
def test_run_axis(make_cell, metal, run):
    cell = make_cell(("Cont", (20, 20, 180, 180)), ("Metal1", metal))
    contact, wire = cell.polygons
    assert layout._run_axis(contact, wire) == run


# hold cuts inside the layers they join
def test_cuts_at_the_limit_pass(cases, row, rule_table):
    cell = build(source.read(cases / "cut_good.cif"), cases / "layout_plain.toml", row, rule_table)
    assert sorted(polygon.layer for polygon in cell.polygons if polygon.layer in ("Cont", "Via1")) == ["Cont", "Cont", "Via1"]


CUT_BREACHES = {
    "cut_cont_bare.cif": r"Cont1 at \(0\.80, 1\.20\) um is not wholly inside Metal1",
    "cut_cont_metal1.cif": r"Cont1 at \(0\.80, 1\.20\) um is not wholly inside Metal1",
    "cut_cont_activ.cif": r"Cont1 at \(0\.80, 1\.20\) um is neither wholly inside Activ nor wholly inside GatPoly",
    "cut_cont_straddle.cif": r"Cont1 at \(0\.80, 1\.20\) um is neither wholly inside Activ nor wholly inside GatPoly",
    "cut_via_metal1.cif": r"Via11 at \(1\.60, 3\.00\) um is not wholly inside Metal1",
    "cut_via_metal2.cif": r"Via11 at \(1\.60, 3\.00\) um is not wholly inside Metal2",
}


@pytest.mark.parametrize("name", CUT_BREACHES)
def test_cut_breach_fails(cases, row, rule_table, name):
    with pytest.raises(RetargetError, match=CUT_BREACHES[name]):
        build(source.read(cases / name), cases / "layout_plain.toml", row, rule_table)


# require the gate to cut its Activ in two
@pytest.mark.parametrize("name, axis", [("gate_vertical_flush.cif", "x"), ("gate_horizontal_flush.cif", "y")])
def test_gate_ending_flush_passes(cases, row, rule_table, name, axis):
    cell = build(source.read(cases / name), cases / "gate_case.toml", row, rule_table)
    assert [(device.name, device.length_axis) for device in cell.transistors] == [("MN0", axis)]


@pytest.mark.parametrize("name", ["gate_vertical_end.cif", "gate_horizontal_end.cif"])
def test_gate_ending_inside_activ_fails(cases, row, rule_table, name):
    message = r"transistor MN0 at \(1\.20, 2\.00\) um: GatPoly1 does not cut Activ1 in two, so the channel is bypassed"
    with pytest.raises(RetargetError, match=message):
        build(source.read(cases / name), cases / "gate_case.toml", row, rule_table)
