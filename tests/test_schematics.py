"""Transistor tables against the schematics."""

from pathlib import Path

import pytest

from retarget import netlist, settings as settings_module

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = sorted((ROOT / "source").glob("*.toml"))


def differences(settings):
    return netlist.table_differences(settings, netlist.read_schematic(settings.schematic, settings.cell))


def test_schematic_reader():
    schematic = netlist.read_schematic(ROOT / "cells" / "sable8t_inv_1.spice", "sable8t_inv_1")
    assert netlist.schematic_devices(schematic) == {"MN0": ("nmos", 740, 130), "MP0": ("pmos", 1120, 130)}


@pytest.mark.parametrize("path", SETTINGS, ids=lambda path: path.stem)
def test_table_equals_schematic(path, row):
    settings = settings_module.read(path, row)
    assert settings.schematic == ROOT / "cells" / f"{settings.cell}.spice"
    assert differences(settings) == []


def test_wider_transistor_reported(cases, row):
    settings = settings_module.read(cases / "inv_1_wide.toml", row)
    assert differences(settings) == [
        "transistor MN0 is nmos W=0.84 um L=0.13 um in the settings, nmos W=0.74 um L=0.13 um in the schematic",
    ]


def test_renamed_and_retyped_reported(cases, row):
    settings = settings_module.read(cases / "inv_1_swapped.toml", row)
    assert differences(settings) == [
        "transistor MN0 is in the schematic but not in the settings",
        "transistor MN1 is in the settings but not in the schematic",
        "transistor MP0 is nmos W=1.12 um L=0.13 um in the settings, pmos W=1.12 um L=0.13 um in the schematic",
    ]
