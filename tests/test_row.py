"""Row template and cell settings tests."""

import pytest

from retarget import RetargetError, row as row_module, settings as settings_module


def test_row_numbers(row):
    assert (row.height, row.site_width, row.rail_width) == (3360, 480, 440)
    assert row.rails == {"VSS": 0, "VDD": 3360}
    assert row.track_x(0) == 240
    assert row.track_x(3) == 1680


# size the Via1 landing
def test_landing_box(row, tech):
    assert row.landing(tech) == (210, 290)


GARBLED_ROW = {
    "row_no_margins.toml": r"no \[margins\] table",
    "row_off_grid.toml": "102 is not a whole number of 5 nm",
    "row_height.toml": "height is not a whole number of Metal1 pitches",
    "row_no_site.toml": r"\[top\] has no 'site_width_nm'",
    "absent.toml": "cannot read row template",
}


@pytest.mark.parametrize("name", GARBLED_ROW)
def test_garbled_row_fails(cases, name):
    with pytest.raises(RetargetError, match=GARBLED_ROW[name]):
        row_module.read(cases / name)


@pytest.mark.parametrize("track", [1, 7])
def test_pin_next_to_rail_fails(cases, row, track):
    with pytest.raises(RetargetError, match=rf"Metal1 track {track} cannot hold a pin"):
        settings_module.read(cases / f"pin_row_{track}.toml", row)


def test_pins_on_outer_tracks(cases, row):
    settings = settings_module.read(cases / "pin_rows_2_6.toml", row)
    assert (settings.pins["A"].x, settings.pins["A"].y) == (240, 840)
    assert (settings.pins["Y"].x, settings.pins["Y"].y) == (1680, 2520)
    assert (settings.pins["A"].direction, settings.pins["Y"].direction) == ("INPUT", "OUTPUT")


# clear the rails by M1.e
def test_pin_tracks_clear_rails(row, tech):
    _, height = row.landing(tech)
    rail_edge = row.rail_width // 2
    space = tech.length("M1.e")
    low = min(row.pins["metal1_tracks"])
    high = max(row.pins["metal1_tracks"])
    assert low * row.pins["metal1_pitch_nm"] - height // 2 - rail_edge >= space
    assert row.height - rail_edge - (high * row.pins["metal1_pitch_nm"] + height // 2) >= space
    assert (low - 1) * row.pins["metal1_pitch_nm"] - height // 2 - rail_edge < space


def test_settings_of_inv_1(root, row):
    settings = settings_module.read(root / "source" / "inv_1.toml", row)
    assert settings.cell == "sable8t_inv_1"
    assert settings.source == root / "source" / "inv_1.cif"
    widths = {device.name: (device.kind, device.width, device.length, device.at) for device in settings.transistors}
    assert widths == {"MN0": ("nmos", 740, 130, (1600, 1400)), "MP0": ("pmos", 1120, 130, (1600, 4800))}


def test_settings_source_override(cases, row):
    settings = settings_module.read(cases / "source_named.toml", row)
    assert settings.source == cases / "cif_good.cif"


def test_settings_source_in_other_folder(cases, row, root):
    settings = settings_module.read(cases / "source_folder.toml", row)
    assert settings.source.resolve() == root / "source" / "inv_1.cif"


GARBLED_SETTINGS = {
    "pin_no_row.toml": "pin A needs 'track', 'row' and 'direction'",
    "pin_flat.toml": "pin A needs 'track', 'row' and 'direction'",
    "pin_direction.toml": "pin A has direction 'IN'",
    "pin_track_negative.toml": "pin A has Metal2 track -1",
    "pin_row_float.toml": "track",
    "cell_prefix.toml": "'cell' must name a sable8t_ cell",
    "cell_missing.toml": "'cell' must name a sable8t_ cell",
    "settings_garbled.toml": "cannot read cell settings",
    "absent.toml": "cannot read cell settings",
    "transistor_no_length.toml": "transistor entry lacks 'l_um'",
    "transistor_type.toml": "transistor MN0 has type 'nfet'",
    "transistor_at_float.toml": "'at' must be two whole lambda values",
    "transistor_at_number.toml": "'at' must be two whole lambda values",
    "transistor_off_grid.toml": r"MN0 w_um: 0\.742 um is not on the 5 nm grid",
    "transistor_negative.toml": "MN0",
    "transistor_zero_length.toml": "MN0",
    "transistor_table.toml": "transistor",
}


@pytest.mark.parametrize("name", GARBLED_SETTINGS)
def test_garbled_settings_fail(cases, row, name):
    with pytest.raises(RetargetError, match=GARBLED_SETTINGS[name]):
        settings_module.read(cases / name, row)
