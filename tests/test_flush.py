"""Cuts drawn flush with the edge of their layer."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import helpers
import kitdrc

ROOT = Path(__file__).resolve().parents[1]

# a flush bottom, flush sides and a corner on Cont, flush ends on Via1, one cut flush with each enclosing layer
CASES = ["flush_inv", "flush_corner", "flush_via", "cut_flush"]

CUTS = ("Cont", "Via1")
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")

# a contact lands on one of these
BASES = ("Activ", "GatPoly")


def retarget(settings, folder):
    """Run the retarget command on one settings file into folder."""
    command = [sys.executable, "-m", "retarget.cli", str(settings), "--out", str(folder), "--lef", str(folder), "--report", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap")
    done = retarget(ROOT / "source" / "tap.toml", folder)
    assert done.returncode == 0, done.stderr
    return folder / "sable8t_tap.gds"


@pytest.fixture(scope="module", params=CASES)
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    done = retarget(ROOT / "tests" / "cases" / f"{request.param}.toml", folder)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    return folder / f"sable8t_{request.param}.gds"


def drawn(gds, tech):
    """Merged regions of the drawn layers of a GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for name in LAYERS:
        index = layout.find_layer(*tech.layer(f"{name}drawing"))
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return found


def inside(box, region):
    return (db.Region(box) - region).is_empty()


def short_enclosures(found, rules):
    """Each cut that a layer encloses by less than the rule table asks, as text."""
    misses = []
    for cut_layer in CUTS:
        for cut in found[cut_layer].each():
            box = cut.bbox()
            bases = [layer for layer in BASES if not found[layer].overlapping(db.Region(box)).is_empty()]
            if cut_layer == "Cont" and len(bases) != 1:
                misses.append(f"Cont at {box} lies on {bases or 'neither Activ nor GatPoly'}")
            for rule in rules:
                if rule.kind != "enclose" or rule.second != cut_layer or (rule.first in BASES and rule.first not in bases):
                    continue

                # grow the cut across x and across y; a rule on the ends needs one of the two
                value = rule.value
                grown = [box.enlarged(value, 0), box.enlarged(0, value)]
                held = [inside(part, found[rule.first]) for part in grown]
                if not (any(held) if rule.qualifier == "ends" else all(held)):
                    misses.append(f"{rule.first} encloses {cut_layer} at {box} by less than {rule.name} ({value} nm)")
    return misses


# enclose every cut by the rule table's values
def test_cuts_enclosed(built, tech, rule_table):
    rules, _ = rule_table
    found = drawn(built, tech)
    misses = short_enclosures(found, rules)
    print(f"{built.stem}: {found['Cont'].count()} contacts, {found['Via1'].count()} vias, misses {misses}")
    assert found["Cont"].count() > 0
    assert misses == []


# keep the kit's whole deck clean with a tap at each side
def test_kit_deck_clean(built, tap, tmp_path):
    gds = helpers.tapped(built, tap, tmp_path / "row.gds")
    found = kitdrc.run(gds, tmp_path, top="row", rules=None, tables=())
    print(f"kit deck on tap, {built.stem}, tap: {sorted({rule for rule, _ in found})}")
    assert found == []
