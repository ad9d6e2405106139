"""Transistor tables against the schematics."""

from pathlib import Path

import pytest

from retarget import settings as settings_module

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = sorted((ROOT / "source").glob("*.toml"))
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"u": 1000, "n": 1}


def nm(text):
    """A SPICE length such as 0.74u in nm."""
    value, unit = text[:-1], text[-1].lower()
    return round(float(value) * SCALE[unit])


def schematic_devices(path):
    """Transistors of a schematic: name -> (type, W nm, L nm)."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "M":
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = next(word for word in words[1:] if word in MODELS)
        devices[words[0]] = (MODELS[model], nm(params["w"]), nm(params["l"]))
    return devices


def differences(settings, schematic):
    """Lines naming every transistor that differs between the settings and the schematic."""
    drawn = {device.name: (device.kind, device.width, device.length) for device in settings.transistors}
    wanted = schematic_devices(schematic)
    problems = []
    for name in sorted(set(drawn) | set(wanted)):
        if name not in wanted:
            problems.append(f"{name}: in the settings, not in the schematic")
        elif name not in drawn:
            problems.append(f"{name}: in the schematic, not in the settings")
        elif drawn[name] != wanted[name]:
            problems.append(f"{name}: settings {drawn[name]}, schematic {wanted[name]}")
    return problems


def schematic_of(settings):
    return ROOT / "cells" / f"{settings.cell}.spice"


def test_schematic_reader():
    devices = schematic_devices(ROOT / "cells" / "sable8t_inv_1.spice")
    assert devices == {"MN0": ("nmos", 740, 130), "MP0": ("pmos", 1120, 130)}


@pytest.mark.parametrize("path", SETTINGS, ids=lambda path: path.stem)
def test_table_equals_schematic(path, row):
    settings = settings_module.read(path, row)
    assert differences(settings, schematic_of(settings)) == []


def test_wider_transistor_reported(cases, row):
    settings = settings_module.read(cases / "inv_1_wide.toml", row)
    assert differences(settings, schematic_of(settings)) == [
        "MN0: settings ('nmos', 840, 130), schematic ('nmos', 740, 130)",
    ]


def test_renamed_and_retyped_reported(cases, row):
    settings = settings_module.read(cases / "inv_1_swapped.toml", row)
    assert differences(settings, schematic_of(settings)) == [
        "MN0: in the schematic, not in the settings",
        "MN1: in the settings, not in the schematic",
        "MP0: settings ('nmos', 1120, 130), schematic ('pmos', 1120, 130)",
    ]
