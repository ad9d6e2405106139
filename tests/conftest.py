"""Shared test fixtures."""

from pathlib import Path

import pytest

from retarget import compact, geometry, layout, row as row_module, rules as rules_module, tech as tech_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# keep kit data for the whole run
@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def tech():
    return tech_module.load()


@pytest.fixture(scope="session")
def row():
    return row_module.read(ROOT / "rows" / "sable8t.toml")


@pytest.fixture(scope="session")
def rule_table(tech):
    """The project's rules and classes."""
    return rules_module.read(ROOT / "rules" / "sg13g2.rules", tech)


@pytest.fixture
def make_context(tech, row):
    """A compaction context with the real row and the given rules."""

    def make(rule_list):
        return compact.Context(list(rule_list), row, row.landing(tech), sheet=tech.sheet_mohm)

    return make


@pytest.fixture
def make_cell():
    """A cell of boxes and polygons whose classes are their layers."""

    def make(*shapes):
        cell = layout.Cell(name="sable8t_case")
        for number, (layer, points) in enumerate(shapes, 1):
            if len(points) == 4 and all(isinstance(value, int) for value in points):
                polygon = geometry.box(layer, *points, name=f"{layer}{number}")
            else:
                polygon = geometry.from_points(points, layer, f"{layer}{number}")
            polygon.classes = {layer}
            cell.polygons.append(polygon)
        return cell

    return make
