"""Kit data tests."""

import re

import pytest

from retarget import RetargetError, tech as tech_module
from retarget.tech import Tech, area_length_nm, to_nm


@pytest.fixture(scope="module")
def small(cases):
    """A made-up rule set read from a small DRC JSON."""
    rules = tech_module.read_rules(cases / "drc_rules_small.json")
    return Tech(rules, {}, {})


# convert kit values
@pytest.mark.parametrize("name, nm", [("M1.b", 180), ("Cnt.a", 160), ("Gat.d", 70), ("V1.c", 10), ("M1.c", 0), ("LU.a", 20000)])
def test_kit_length_in_nm(tech, name, nm):
    value = tech.length(name)
    assert value == nm
    assert isinstance(value, int)


def test_kit_area_kept_as_area(tech):
    assert tech.area("Act.d") == pytest.approx(0.122)
    # refuse an area as a length
    with pytest.raises(RetargetError, match=r"Act\.d"):
        tech.length("Act.d")


def test_kit_layer_numbers(tech):
    assert tech.layer("Metal1drawing") == (8, 0)
    assert tech.layer("Metal1pin") == (8, 2)
    assert tech.layer("prBoundarydrawing") == (189, 0)
    with pytest.raises(RetargetError, match="Metal9drawing"):
        tech.layer("Metal9drawing")


# compare the sheet resistances with the other kit files
def test_kit_sheet_resistance(tech):
    kit = tech_module.kit_root()
    itf = tech_module.read_sheet_resistance(kit / tech_module.PARASITICS, ("Metal1", "Metal2"))
    assert itf == {"Metal1": 110, "Metal2": 88}
    magic = (kit / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    metal1 = re.search(r"resist \(allm1\)/metal1\s+(\d+)", magic)
    metal2 = re.search(r"resist \(allm2\)/metal2\s+(\d+)", magic)
    assert tech.sheet_mohm["Metal1"] == int(metal1.group(1)) == 110
    assert tech.sheet_mohm["Metal2"] == int(metal2.group(1)) == 88
    resistors = (kit / "libs.tech/ngspice/models/cornerRES.lib").read_text()
    poly = re.search(r"\.LIB res_typ\n(?:.*\n)*?\s*\.param rsh_rsil\s*=\s*([0-9.]+)", resistors)
    assert tech.sheet_mohm["GatPoly"] == round(float(poly.group(1)) * 1000) == 7000
    assert tech.sheet_mohm["Activ"] > 0


# fail on a conductor the ITF file lacks
def test_sheet_resistance_missing_layer(cases):
    with pytest.raises(RetargetError, match="GatPoly"):
        tech_module.read_sheet_resistance(cases / "itf_no_poly.itf")


# avoid float error at 0.07
def test_length_without_float_error(small):
    assert small.length("Len.a") == 70
    assert small.length("Len.b") == 180


@pytest.mark.parametrize("name", ["Off.a", "Fine.a"])
def test_off_grid_length_fails(small, name):
    with pytest.raises(RetargetError, match=rf"rule {name}: .* not on the 5 nm grid"):
        small.length(name)


@pytest.mark.parametrize("name", ["Text.a", "Flag.a"])
def test_non_numeric_length_fails(small, name):
    with pytest.raises(RetargetError, match=rf"rule {name}: value .* is not a number"):
        small.length(name)


def test_non_numeric_area_fails(small):
    with pytest.raises(RetargetError, match=r"rule Area\.e: value 'large' is not a number"):
        small.area("Area.e")


@pytest.mark.parametrize("name", ["Gone.a", "M1.zz"])
def test_missing_rule_fails(small, tech, name):
    for table in (small, tech):
        with pytest.raises(RetargetError, match=rf"rule {name} \(key {name.replace('.', '_')}\) is missing"):
            table.length(name)


def test_to_nm_rounds_once():
    assert to_nm(0.07, "X.a") == 70
    assert to_nm(0.315, "X.a") == 315
    with pytest.raises(RetargetError, match=r"X\.a"):
        to_nm(0.3151, "X.a")


# round Act.d up to 0.815 um
def test_area_length_just_under():
    assert area_length_nm(0.122, 150) == 815
    assert 810 * 150 < 0.122e6 <= 815 * 150


# meet an area exactly
@pytest.mark.parametrize("area, width, length", [(0.09, 150, 600), (0.09, 440, 205), (0.144, 200, 720), (0.25, 500, 500)])
def test_area_length_exactly_at(area, width, length):
    assert area_length_nm(area, width) == length
    assert (length - 5) * width < round(area * 1e6) <= length * width


def test_unknown_kit_fails():
    with pytest.raises(RetargetError, match="unknown kit 'nokit'"):
        tech_module.load("nokit")
    with pytest.raises(RetargetError, match="unknown kit 'nokit'"):
        tech_module.kit_root("nokit")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(RetargetError, match="not found"):
        tech_module.kit_root(pdk_root=tmp_path)


GARBLED_DRC_DATA = {
    "drc_no_table.json": "no drc_rules table",
    "drc_garbled.json": "cannot read kit DRC data",
    "absent.json": "cannot read kit DRC data",
}


@pytest.mark.parametrize("name", GARBLED_DRC_DATA)
def test_garbled_drc_data_fails(cases, name):
    with pytest.raises(RetargetError, match=GARBLED_DRC_DATA[name]):
        tech_module.read_rules(cases / name)


def test_short_layer_table_fails(cases):
    with pytest.raises(RetargetError, match="layers .*Activdrawing.* not found"):
        tech_module.read_layers(cases / "layers_short.yaml")


def test_sheet_resistance_garbled_file_fails(cases):
    with pytest.raises(RetargetError, match="no sheet resistance for GatPoly, Activ"):
        tech_module.read_sheet_resistance(cases / "layers_short.yaml")


# fall back to the kit's rule table for a rule without a key
def test_kit_rule_only_in_table(tech):
    assert tech.length("M2.c1") == 50
    assert tech.length("Mn.c") == 5


@pytest.fixture(scope="module")
def tabled(cases):
    """The small DRC JSON with a small rule table behind it."""
    rules = tech_module.read_rules(cases / "drc_rules_small.json")
    return Tech(rules, {}, {}, tech_module.read_rule_table(cases / "drc_table_small.md"))


def test_table_rows(cases):
    table = tech_module.read_rule_table(cases / "drc_table_small.md")
    assert table == {"Len.a": "0.09", "Len.c1": "0.05", "Dash.g": "-", "Word.b": "0.0x5"}


def test_table_value(tabled):
    assert tabled.length("Len.c1") == 50


# prefer the DRC data where both hold a rule
def test_data_before_table(tabled):
    assert tabled.length("Len.a") == 70
    assert tabled.length("Len.b") == 180


@pytest.mark.parametrize("name, message", [
    ("Dash.g", r"rule Dash\.g: value '-' in the kit's DRC rule table is not a number"),
    ("Word.b", r"rule Word\.b: value '0\.0x5'"),
    ("Gone.a", r"rule Gone\.a \(key Gone_a\) is missing from the kit's DRC data and its rule table"),
])
def test_table_bad_value(tabled, name, message):
    with pytest.raises(RetargetError, match=message):
        tabled.length(name)


def test_table_without_rows(cases):
    with pytest.raises(RetargetError, match="no rule rows"):
        tech_module.read_rule_table(cases / "drc_table_empty.md")


def test_table_missing_file(cases):
    with pytest.raises(RetargetError, match="cannot read kit DRC rule table"):
        tech_module.read_rule_table(cases / "drc_table_none.md")
