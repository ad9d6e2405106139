"""Row template abutment tests."""

import copy

import pytest

# shapes shared across cell edges
SHARED = ("NWell", "band", "rail")


def least_margin(name, margins, classes):
    """Least distance from a cell edge of any shape in this class; None for shared shapes."""
    if name in SHARED:
        return None
    layer = classes[name].layer if name in classes else name
    if layer != name:
        return max(margins.get(name, 0), margins.get(layer, 0))
    if name in margins:
        return margins[name]

    # take a layer's margin from its classes
    members = [other for other, definition in classes.items() if definition.layer == name and other not in SHARED]
    return min((margins.get(other, 0) for other in members), default=0)


def template_problems(numbers):
    """Abutment and one-site checks on the row template's numbers; a list of what fails."""
    margins, classes, rules = numbers["margins"], numbers["classes"], numbers["rules"]
    nwell, band, tap = numbers["nwell"], numbers["band"], numbers["tap"]
    problems = []

    # add margins across any cell edge
    for first, second, name in numbers["spaces"]:
        near = least_margin(first, margins, classes)
        far = least_margin(second, margins, classes)
        if near is None or far is None:
            continue
        if near + far < rules[name]:
            problems.append(f"{first} {near} + {second} {far} < {name} {rules[name]}")

    # check a one-site NWell
    nwell_width = numbers["site_width"] + 2 * nwell["side_overhang_nm"]
    if nwell_width < rules["NW.a"]:
        problems.append(f"one-site NWell {nwell_width} < NW.a {rules['NW.a']}")

    # enclose P+ Activ at the side
    activ = least_margin("pactiv", margins, classes)
    if nwell["side_overhang_nm"] + activ < rules["NW.c"]:
        problems.append(f"NWell past P+ Activ {nwell['side_overhang_nm'] + activ} < NW.c {rules['NW.c']}")
    if band["side_overhang_nm"] + activ < rules["pSD.i"]:
        problems.append(f"band past P+ Activ {band['side_overhang_nm'] + activ} < pSD.i {rules['pSD.i']}")

    # place the N+ tie at the side
    tie = least_margin("ntie", margins, classes)
    if nwell["side_overhang_nm"] + tie < rules["NW.e"]:
        problems.append(f"NWell past N+ tie {nwell['side_overhang_nm'] + tie} < NW.e {rules['NW.e']}")
    if tie - band["side_overhang_nm"] < rules["pSD.d1"]:
        problems.append(f"neighbour's band to N+ tie {tie - band['side_overhang_nm']} < pSD.d1 {rules['pSD.d1']}")

    # keep the band off the top
    top_gap = numbers["height"] - band["top_nm"]
    if 2 * top_gap < rules["pSD.b"]:
        problems.append(f"band {top_gap} from the top edge, under half pSD.b {rules['pSD.b']}")

    # space tie pSD from N+ Activ
    tie_psd = least_margin("tiepsd", margins, classes)
    nactiv = least_margin("nactiv", margins, classes)
    if tie_psd + nactiv < rules["pSD.j"]:
        problems.append(f"tie pSD {tie_psd} + N+ Activ {nactiv} < pSD.j {rules['pSD.j']}")

    # keep tie pSD below the band
    tie_gap = band["bottom_nm"] - tap["tie_psd_top_max_nm"]
    if tie_gap < rules["pSD.b"]:
        problems.append(f"tie pSD {tie_gap} below the band < pSD.b {rules['pSD.b']}")
    return problems


@pytest.fixture(scope="module")
def numbers(row, rule_table, tech):
    rules, classes = rule_table
    spaces = [(rule.first, rule.second, rule.name) for rule in rules if rule.kind == "space"]
    values = {rule.name: rule.value for rule in rules if rule.kind != "area"}
    return {
        "margins": dict(row.margins),
        "classes": classes,
        "rules": values | {name: tech.length(name) for name in ("NW.a", "pSD.b", "pSD.d1", "pSD.j")},
        "spaces": spaces,
        "nwell": dict(row.nwell),
        "band": dict(row.band),
        "tap": dict(row.tap),
        "site_width": row.site_width,
        "height": row.height,
    }


def test_template_abuts(numbers):
    assert template_problems(numbers) == []


def test_every_spacing_pair_counted(numbers):
    met = [(first, second) for first, second, _ in numbers["spaces"]
           if least_margin(first, numbers["margins"], numbers["classes"]) is not None
           and least_margin(second, numbers["margins"], numbers["classes"]) is not None]
    assert ("Activ", "Activ") in met
    assert ("pSD", "nactiv") in met
    assert ("rail", "Metal1") not in met
    assert ("NWell", "NWell") not in met


@pytest.mark.parametrize("layer, value, rule", [
    ("Activ", 100, "Act.b"),
    ("GatPoly", 85, "Gat.b"),
    ("Cont", 85, "Cnt.b"),
    ("Metal1", 85, "M1.b"),
    ("Via1", 105, "V1.b"),
    ("Metal2", 100, "Mn.b"),
    ("tiepsd", 150, "pSD.b"),
])
def test_margin_just_under(numbers, layer, value, rule):
    changed = copy.deepcopy(numbers)
    changed["margins"][layer] = value
    problems = template_problems(changed)
    assert any(rule in problem for problem in problems), problems


# meet pSD.j exactly at 195
@pytest.mark.parametrize("margin, fails", [(195, False), (190, True)])
def test_tie_psd_against_n_activ(numbers, margin, fails):
    changed = copy.deepcopy(numbers)
    changed["margins"]["tiepsd"] = margin
    assert any("pSD.j" in problem for problem in template_problems(changed)) == fails


@pytest.mark.parametrize("overhang, rule", [(200, "NW.c"), (0, "NW.a")])
def test_nwell_overhang_just_under(numbers, overhang, rule):
    changed = copy.deepcopy(numbers)
    changed["nwell"]["side_overhang_nm"] = overhang
    assert any(rule in problem for problem in template_problems(changed))


# meet NW.c exactly at 205
def test_nwell_overhang_exactly_at(numbers):
    changed = copy.deepcopy(numbers)
    changed["nwell"]["side_overhang_nm"] = 205
    assert template_problems(changed) == []


@pytest.mark.parametrize("overhang, rule", [(190, "pSD.i"), (205, "pSD.d1")])
def test_band_overhang_past_limits(numbers, overhang, rule):
    changed = copy.deepcopy(numbers)
    changed["band"]["side_overhang_nm"] = overhang
    assert any(rule in problem for problem in template_problems(changed))


def test_band_top_just_past(numbers):
    changed = copy.deepcopy(numbers)
    changed["band"]["top_nm"] = 3210
    assert any("pSD.b" in problem for problem in template_problems(changed))


def test_tie_psd_top_just_past(numbers):
    changed = copy.deepcopy(numbers)
    changed["tap"]["tie_psd_top_max_nm"] = 1165
    assert any("below the band" in problem for problem in template_problems(changed))


# rule out the 10 um wide-metal rules: no shape can be that wide across both axes
@pytest.mark.parametrize("rule", ["M1.f", "Mn.f"])
def test_row_lower_than_widest_metal_rule(row, tech, rule):
    assert row.height < tech.length(rule + "_w")
