"""Rule table tests."""

import pytest

from retarget import RetargetError, rules as rules_module
from retarget.constraints.common import rules_for
from retarget.rules import Rule


def test_small_table(cases, tech):
    rules, classes = rules_module.read(cases / "rules_small.rules", tech)
    found = {(rule.kind, rule.first, rule.second, rule.name, rule.qualifier): rule for rule in rules}
    assert found[("width", "Activ", "Activ", "Act.a", "")].value == 150
    assert found[("width", "Cont", "Cont", "Cnt.a", "=")].value == 160
    assert found[("area", "Activ", "Activ", "Act.d", "area")].area_um2 == pytest.approx(0.122)
    assert found[("space", "Activ", "Activ", "Act.b", "")].value == 210
    wide = found[("wide", "Metal1", "Metal1", "M1.e", "wide")]
    assert (wide.value, wide.limit, wide.run) == (220, 300, 1000)
    assert found[("enclose", "Activ", "Cont", "Cnt.c", "")].value == 70
    assert found[("enclose", "Metal1", "Cont", "M1.c1", "ends")].value == 50
    assert len(rules) == 7
    assert classes["nactiv"].layer == "Activ"
    assert classes["nactiv"].terms == (("not", "pSD"), ("not", "NWell"))


def test_project_table_reads(rule_table):
    rules, classes = rule_table
    names = {rule.name for rule in rules}
    assert {"Act.b", "Cnt.c", "M1.e", "pSD.j", "NW.c", "Gat.c"} <= names
    assert {"nactiv", "pactiv", "ntie", "ptie", "tiepsd", "band"} <= set(classes)
    wide = {rule.name: (rule.first, rule.value, rule.limit, rule.run) for rule in rules if rule.kind == "wide"}
    assert wide == {"M1.e": ("Metal1", 220, 300, 1000), "Mn.e": ("Metal2", 240, 390, 1000)}


def test_missing_rule_key_fails(cases, tech):
    with pytest.raises(RetargetError, match=r"rule Act\.zz \(key Act_zz\) is missing"):
        rules_module.read(cases / "rules_missing_key.rules", tech)


UNKNOWN_LAYER_OR_CLASS = {
    "rules_unknown_layer.rules": r":2: unknown layer or class 'Poly'",
    "rules_unknown_class.rules": r":3: unknown layer or class '-ghost'",
    "rules_class_late.rules": r":2: unknown layer or class '-nactiv'",
    "rules_class_layer.rules": r":2: class odd on unknown layer Poly",
    "rules_class_term.rules": r"Ghost",
}


@pytest.mark.parametrize("name", UNKNOWN_LAYER_OR_CLASS)
def test_unknown_layer_or_class_fails(cases, tech, name):
    with pytest.raises(RetargetError, match=UNKNOWN_LAYER_OR_CLASS[name]):
        rules_module.read(cases / name, tech)


def test_mixed_edges_fail(cases, tech):
    with pytest.raises(RetargetError, match=":2: mixed inside and outside edges"):
        rules_module.read(cases / "rules_mixed.rules", tech)


GARBLED_TABLE = {
    "rules_garbled.rules": r":3: expected 'EDGE EDGE RULE \[qualifier\]'",
    "rules_long.rules": r":2: expected 'EDGE EDGE RULE \[qualifier\]'",
    "rules_qualifier.rules": r":2: unknown qualifier 'exact'",
    "rules_class_garbled.rules": r":2: garbled class term 'with pSD'",
    "rules_class_short.rules": r":2: garbled class line",
    "rules_empty.rules": r"no rules",
    "absent.rules": r"cannot read rule table",
}


@pytest.mark.parametrize("name", GARBLED_TABLE)
def test_garbled_table_fails(cases, tech, name):
    with pytest.raises(RetargetError, match=GARBLED_TABLE[name]):
        rules_module.read(cases / name, tech)


# keep the larger rule
@pytest.mark.parametrize("order", [1, -1])
def test_rules_for_takes_larger(make_context, order):
    small = Rule("space", "Metal1", "Metal1", "M1.b", 180)
    large = Rule("space", "pactiv", "Metal1", "M1.x", 220)
    other = Rule("width", "Metal1", "Metal1", "M1.a", 500)
    context = make_context([small, other, large][::order])
    assert rules_for(context, "space", {"Metal1", "pactiv"}, {"Metal1"}) is large
    assert rules_for(context, "space", {"Metal1"}, {"Metal1"}) is small
    assert rules_for(context, "space", {"Metal1"}, {"pactiv", "Metal1"}) is small
    assert rules_for(context, "space", {"Activ"}, {"Metal1"}) is None


@pytest.mark.parametrize("order", [1, -1])
def test_rules_for_equal_values(make_context, order):
    first = Rule("space", "Cont", "Cont", "Cnt.b", 180)
    second = Rule("space", "pcont", "Cont", "Cnt.x", 180)
    context = make_context([first, second][::order])
    assert rules_for(context, "space", {"Cont", "pcont"}, {"Cont"}).value == 180


# hold the Metal2 end cap over Via1 from the kit's rule table
def test_project_table_metal2_end_cap(rule_table):
    rules, _ = rule_table
    found = [rule for rule in rules if rule.name == "M2.c1"]
    assert [(rule.kind, rule.first, rule.second, rule.value, rule.qualifier) for rule in found] == [
        ("enclose", "Metal2", "Via1", 50, "ends")
    ]
