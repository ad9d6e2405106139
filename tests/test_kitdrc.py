"""The kit's wide-metal rules on placed cases."""

import json

import klayout.db as kdb
import pytest

import kitdrc
from retarget import geometry, layout, tech

DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
WIDTH = 4800


def box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def pair(wide, run, narrow=160, gap=180, length=2000, layer="Metal1"):
    """A wide strap and a narrow one on its right over the run."""
    return {layer: [box(1000, 0, 1000 + wide, length), box(1000 + wide + gap, 0, 1000 + wide + gap + narrow, run)]}


def metal2_rules():
    rules = json.loads((tech.kit_root() / DECK_JSON).read_text())["drc_rules"]
    return {key: round(rules[key] * 1000) for key in ("Mn_a", "Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr")}


def metal2_pair(wide, run):
    rules = metal2_rules()
    return pair(wide, run, narrow=rules["Mn_a"], gap=rules["Mn_b"], layer="Metal2")


# a wide step 0.10 um from the right side above a narrow one on the same edge
MIRROR = {"Metal1": [[(1420, 0), (1820, 0), (1820, 3000), (1660, 3000), (1660, 1200), (1420, 1200)]]}

# the same step 0.10 um from the left side
MIRROR_LEFT = {"Metal1": [[(1920 - x, y) for x, y in MIRROR["Metal1"][0]]]}

# a wide strap 0.10 um from the left side, a narrow one 0.10 um from the right
ITSELF = {"Metal1": [box(100, 0, 500, 2000), box(2140, 0, 2300, 2000)]}

# a wide strap 0.10 um from the right side, facing its mirror image
FACING = {"Metal1": [box(1420, 0, 1820, 2000)]}

# a wide strap with a narrow one on one side, or on both
ONE = pair(305, 2000)
TWO = {"Metal1": ONE["Metal1"] + [box(660, 0, 820, 2000)]}


def write_compacted(path):
    """A GDS like the compactor's: one top cell with its boundary, the metal in a child cell."""
    layout = kdb.Layout()
    layout.dbu = kitdrc.DBU
    top = layout.create_cell("sable8t_gdscase")
    child = layout.create_cell("straps")
    for points in ONE["Metal1"]:
        child.shapes(layout.layer(*kitdrc.LAYERS["Metal1"])).insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    top.shapes(layout.layer(*kitdrc.BOUNDARY)).insert(kdb.Box(0, 0, WIDTH, 3360))
    layout.write(str(path))
    return path


def compacted():
    """A cell of the compactor's model holding the same straps."""
    cell = layout.Cell(name="sable8t_cellcase")
    cell.polygons = [geometry.from_points(points, "Metal1") for points in ONE["Metal1"]]
    return cell


# run the deck once for Metal1, once for Metal2
@pytest.fixture(scope="module")
def metal1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("metal1")
    cases = [(f"width_{wide}", WIDTH, pair(wide, 2000)) for wide in (300, 301, 305)]
    cases += [(f"run_{run}", WIDTH, pair(305, run)) for run in (1000, 1001, 1005)]
    cases += [("mirror", 1920, MIRROR), ("mirror_left", 1920, MIRROR_LEFT), ("itself", 2400, ITSELF), ("facing", 1920, FACING)]
    cases += [("one", WIDTH, ONE), ("two", WIDTH, TWO)]
    cases.append(kitdrc.case_from_gds(write_compacted(folder / "sable8t_gdscase.gds")))
    cases.append(kitdrc.case_of(compacted(), WIDTH))
    result = kitdrc.measure(cases, folder)
    print(f"kit deck on {len(cases)} Metal1 cases")
    return result


@pytest.fixture(scope="module")
def metal2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("metal2")
    rules = metal2_rules()
    limit, run = rules["Mn_e_w"], rules["Mn_e_cr"]
    cases = [("two", WIDTH, TWO), ("one", WIDTH, ONE)]
    cases += [(f"width_{wide}", WIDTH, metal2_pair(wide, 2000)) for wide in (limit, limit + 1, limit + 5)]
    cases += [(f"run_{length}", WIDTH, metal2_pair(limit + 5, length)) for length in (run, run + 1, run + 5)]
    result = kitdrc.measure(cases, folder)
    print(f"kit deck on {len(cases)} Metal2 cases")
    return result


def rules_of(violations):
    return [violation.rule for violation in violations]


# check the Metal1 wide rule at its limits
@pytest.mark.parametrize("wide, rules", [(300, []), (301, ["M1.e"]), (305, ["M1.e"])], ids=["300 nm", "301 nm", "305 nm"])
def test_metal1_width_at_the_limit(metal1, wide, rules):
    assert rules_of(metal1[f"width_{wide}"]["alone"]) == rules


@pytest.mark.parametrize("run, rules", [(1000, []), (1001, ["M1.e"]), (1005, ["M1.e"])], ids=["1000 nm", "1001 nm", "1005 nm"])
def test_metal1_run_at_the_limit(metal1, run, rules):
    assert rules_of(metal1[f"run_{run}"]["alone"]) == rules


def test_violation_box_in_the_cell_frame(metal1):
    found = metal1["width_305"]
    assert [str(violation) for violation in found["alone"]] == ["M1.e at (1.305, 0.0) to (1.485, 2.0) um"]

    # the copy on the right repeats it one width over
    assert [violation.box for violation in found["beside itself"]] == [(1.305, 0.0, 1.485, 2.0), (6.105, 0.0, 6.285, 2.0)]


# report each junction under its placement
def test_clean_alone_failing_beside_its_mirror_image(metal1):
    found = metal1["mirror"]
    assert found["alone"] == [] and found["beside itself"] == [] and found["right of its mirror image"] == []

    # one edge pair from each side of the junction
    assert [str(violation) for violation in found["beside its mirror image"]] == ["M1.e at (1.82, 0.0) to (2.02, 1.292) um"] * 2


def test_clean_alone_failing_right_of_its_mirror_image(metal1):
    found = metal1["mirror_left"]
    assert found["alone"] == [] and found["beside itself"] == [] and found["beside its mirror image"] == []
    assert [str(violation) for violation in found["right of its mirror image"]] == ["M1.e at (-0.1, 0.0) to (0.1, 1.292) um"] * 2


def test_clean_alone_failing_beside_itself(metal1):
    found = metal1["itself"]
    assert found["alone"] == [] and found["beside its mirror image"] == [] and found["right of its mirror image"] == []
    assert [str(violation) for violation in found["beside itself"]] == ["M1.e at (2.3, 0.0) to (2.5, 2.0) um"]


def test_kit_deck_passes_wide_straps_facing(metal1):
    # The deck flags a wide strap beside a narrow one but passes two wide straps 0.20 um
    # apart; retarget/wide.py checks that case unshielded.
    assert metal1["facing"] == {where: [] for where in kitdrc.PLACEMENTS}


# check the Metal2 wide rule at the deck's limits
def test_metal2_width_at_the_limit(metal2):
    rules = metal2_rules()
    assert rules["Mn_b"] < rules["Mn_e"]
    assert rules_of(metal2[f"width_{rules['Mn_e_w']}"]["alone"]) == []
    assert rules_of(metal2[f"width_{rules['Mn_e_w'] + 1}"]["alone"]) == ["M2.e"]
    assert rules_of(metal2[f"width_{rules['Mn_e_w'] + 5}"]["alone"]) == ["M2.e"]


def test_metal2_run_at_the_limit(metal2):
    run = metal2_rules()["Mn_e_cr"]
    assert rules_of(metal2[f"run_{run}"]["alone"]) == []
    assert rules_of(metal2[f"run_{run + 1}"]["alone"]) == ["M2.e"]
    assert rules_of(metal2[f"run_{run + 5}"]["alone"]) == ["M2.e"]


# map violations by location
def test_mapping_does_not_depend_on_order(metal1, metal2):
    assert len(metal1["one"]["alone"]) == 1 and len(metal1["two"]["alone"]) == 2
    assert metal1["one"] == metal2["one"] and metal1["two"] == metal2["two"]


def test_compacted_gds_is_measured(metal1):
    assert metal1["sable8t_gdscase"] == metal1["width_305"]


def test_compacted_cell_is_measured(metal1):
    assert metal1["sable8t_cellcase"] == metal1["width_305"]


# fail when the deck cannot measure
def test_missing_runner_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(kitdrc, "RUNNER", "libs.tech/klayout/tech/drc/nokit_run_drc.py")
    with pytest.raises(kitdrc.KitDrcError, match="missing"):
        kitdrc.measure([("one", WIDTH, ONE)], tmp_path)


def test_failing_runner_raises(monkeypatch, tmp_path):
    runner = tmp_path / "run_drc.py"
    runner.write_text("import sys\nsys.exit(1)\n")
    monkeypatch.setattr(kitdrc, "RUNNER", str(runner))
    with pytest.raises(kitdrc.KitDrcError, match="exited 1 and wrote 0 reports"):
        kitdrc.measure([("one", WIDTH, ONE)], tmp_path)


CATEGORY = "<category><name>{}</name><description/><categories/></category>"
HEAD = "<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>kitdrc</top-cell>"


def report(categories, items=""):
    listed = "".join(CATEGORY.format(name) for name in categories)
    return f"{HEAD}<categories>{listed}</categories><cells/><items>{items}</items></report-database>"


def item(rule, value, cell="kitdrc"):
    return f"<item><category>'{rule}'</category><cell>{cell}</cell><values><value>{value}</value></values></item>"


PAIR = "edge-pair: (0.485,0;0.485,2)/(0.305,2;0.305,0)"


@pytest.mark.parametrize("text, message", [
    (report(kitdrc.RULES)[:-40], "cannot read report"),
    (report(["M1.a", "M1.e"]), "did not run M2.e"),
    (report(kitdrc.RULES, item("M1.e", "polygon: (0,0;0,1;1,1;1,0)")), "unread report value"),
    (report(kitdrc.RULES, item("M1.e", PAIR, cell="straps")), "not in kitdrc"),
    ("<html/>", "not a KLayout report database"),
], ids=["garbled", "rule missing", "unread value", "other cell", "other file"])
def test_broken_report_raises(tmp_path, text, message):
    path = tmp_path / "broken.lyrdb"
    path.write_text(text)
    with pytest.raises(kitdrc.KitDrcError, match=message):
        kitdrc.read_report(path)


def test_report_is_read(tmp_path):
    path = tmp_path / "kitdrc.lyrdb"
    path.write_text(report(kitdrc.RULES, item("M1.e", PAIR) + item("M1.b", PAIR)))
    found, count = kitdrc.read_report(path)
    assert count == 2
    assert [(rule, str(edge_pair)) for rule, edge_pair in found] == [("M1.e", PAIR.removeprefix("edge-pair: "))]
