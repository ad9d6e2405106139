"""Single-finger transistor budget."""

import re
from pathlib import Path

import pytest

from retarget import compact, layout, settings as settings_module, source
from retarget.solve import PositiveCycle

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROW_GUIDE = ROOT / "doc" / "row.md"


def nmos_limits(tech, row):
    """Least Activ bottom and greatest Activ top of a single-finger NMOS, in nm."""
    margins = row.margins
    bottom = max(margins["Activ"], margins["GatPoly"] + tech.length("Gat.c"))
    top = min(row.nwell["bottom_nm"] - tech.length("NW.d"), row.band["bottom_nm"] - tech.length("pSD.j"))
    return bottom, top


def pmos_limits(tech, row):
    """Least Activ bottom and greatest Activ top of a single-finger PMOS, in nm."""
    margins = row.margins
    bottom = max(
        margins["Activ"],
        margins["GatPoly"] + tech.length("Gat.c"),
        row.nwell["bottom_nm"] + tech.length("NW.c"),
        row.band["bottom_nm"] + tech.length("pSD.i"),
    )
    top = min(
        row.height - margins["Activ"],
        row.height - margins["GatPoly"] - tech.length("Gat.c"),
        row.nwell["top_nm"] - tech.length("NW.c"),
        row.band["top_nm"] - tech.length("pSD.i"),
    )
    return bottom, top


LIMITS = {"nmos": nmos_limits, "pmos": pmos_limits}

# arcs of the cycle that a device one step too wide closes, as (kind, note)
CYCLES = {
    "nmos": {
        ("transistor", "MN0 W"),
        ("space", "NW.d"),
        ("user", "nwell edge"),
        ("margin", "GatPoly"),
        ("enclose", "Gat.c"),
    },
    "pmos": {
        ("transistor", "MP0 W"),
        ("enclose", "NW.c"),
        ("user", "nwell edge"),
        ("enclose", "pSD.i"),
        ("user", "band edge"),
    },
}


def budget(kind, tech, row):
    bottom, top = LIMITS[kind](tech, row)
    return top - bottom


def guide_budgets():
    """Widest single fingers and the widest inverter pair from the Transistor budget section, in nm."""
    text = ROW_GUIDE.read_text()
    section = text[text.index("## Transistor budget"):]
    section = section[:section.index("\n## ", 1)]
    nmos, pmos = re.search(r"^\| Widest single finger \| ([0-9.]+) \| ([0-9.]+) \|$", section, re.M).groups()
    pair = re.search(r"widths add to at most [^=]*= ([0-9.]+) um", section).group(1)
    return {"nmos": round(float(nmos) * 1000), "pmos": round(float(pmos) * 1000), "pair": round(float(pair) * 1000)}


def build(path, row, classes, widths=None):
    """Read a case and set its transistors' widths in nm, by name."""
    settings = settings_module.read(path, row)
    for device in settings.transistors:
        device.width = (widths or {}).get(device.name, device.width)
    return layout.build(source.read(settings.source, row.lambda_nm), settings, row, classes)


def activ_span(cell):
    (activ,) = [polygon for polygon in cell.polygons if polygon.layer == "Activ"]
    _, bottom, _, top = activ.bbox()
    return bottom, top


# compare the derivation with the row template guide
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_budget_matches_guide(kind, tech, row):
    print(f"{kind} budget {budget(kind, tech, row)} nm")
    assert budget(kind, tech, row) == guide_budgets()[kind]


def test_pair_matches_guide(tech, row):
    assert budget("nmos", tech, row) + budget("pmos", tech, row) == guide_budgets()["pair"]


# check each case is drawn at its budget
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_case_set_at_budget(kind, tech, row):
    (device,) = settings_module.read(CASES / f"budget_{kind}.toml", row).transistors
    assert (device.kind, device.width) == (kind, budget(kind, tech, row))


# build each device at its budget, filling the span exactly
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_at_budget_builds(kind, tech, row, rule_table):
    rules, classes = rule_table
    cell = build(CASES / f"budget_{kind}.toml", row, classes)
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    result = compact.compact(cell, context)
    print(f"{kind} at budget: {result.width} x {result.height} nm, Activ {activ_span(cell)}")
    assert result.height == row.height
    assert activ_span(cell) == LIMITS[kind](tech, row)


# refuse 5 nm more, naming the limiting arcs
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_past_budget_refused(kind, tech, row, rule_table):
    rules, classes = rule_table
    name = "MN0" if kind == "nmos" else "MP0"
    cell = build(CASES / f"budget_{kind}.toml", row, classes, {name: budget(kind, tech, row) + 5})
    context = compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm)
    with pytest.raises(PositiveCycle) as caught:
        compact.compact(cell, context)
    print(f"{kind} past budget: {caught.value}")
    assert caught.value.cycle[0].tail == caught.value.cycle[-1].head
    assert sum(arc.weight for arc in caught.value.cycle) == 5
    assert {(arc.kind, arc.note) for arc in caught.value.cycle} == CYCLES[kind]


# build the inverter with both devices at their budgets
def test_inverter_at_both_budgets(tech, row, rule_table):
    rules, classes = rule_table
    widths = {"MN0": budget("nmos", tech, row), "MP0": budget("pmos", tech, row)}
    cell = build(ROOT / "source" / "inv_1.toml", row, classes, widths)
    result = compact.compact(cell, compact.Context(rules, row, row.landing(tech), sheet=tech.sheet_mohm))
    print(f"inv_1 at {widths}: {result.width} x {result.height} nm")
    for device in cell.transistors:
        low, high = device.width_edges
        assert high.pos - low.pos == widths[device.name]
