"""Source netlist check tests."""

import dataclasses
from pathlib import Path

import pytest

from retarget import RetargetError, layout, netlist, settings as settings_module, source

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = sorted((ROOT / "source").glob("*.toml"))


def check(settings_path, row, rule_table, drawing=None, schematic=None):
    """Build a source and compare it with its schematic, optionally with another drawing or schematic."""
    settings = settings_module.read(settings_path, row)
    if schematic:
        settings = dataclasses.replace(settings, schematic=settings_path.parent / schematic)
    drawn = source.read(settings_path.parent / drawing if drawing else settings.source, row.lambda_nm)
    layout.build(drawn, settings, row, rule_table[1])
    netlist.check(drawn, settings)


def failure(*arguments, **options):
    with pytest.raises(RetargetError) as caught:
        check(*arguments, **options)
    return str(caught.value)


# pass the library and the buffer
@pytest.mark.parametrize("path", SETTINGS, ids=lambda path: path.stem)
def test_library_sources_pass(path, row, rule_table):
    check(path, row, rule_table)


def test_buffer_passes(cases, row, rule_table):
    check(cases / "netlist_buf.toml", row, rule_table)


def test_buffer_devices_named_from_settings(cases, row):
    settings = settings_module.read(cases / "netlist_buf.toml", row)
    circuit, extractor, errors = netlist.extract(source.read(settings.source), settings.cell)
    assert errors == []
    assert netlist.name_devices(circuit, extractor, settings) == []
    assert sorted((device.name, device.device_class().name) for device in circuit.each_device()) == [
        ("MN0", "SG13_LV_NMOS"), ("MN1", "SG13_LV_NMOS"), ("MP0", "SG13_LV_PMOS"), ("MP1", "SG13_LV_PMOS"),
    ]


# find shorts and opens
def test_short_to_inner_net_fails(cases, row, rule_table):
    message = failure(cases / "netlist_buf.toml", row, rule_table, drawing="netlist_buf_short.cif")
    assert "source net Y, taken for schematic net N1, also joins source/drain of MN1, source/drain of MP1" in message
    assert "schematic net Y joining source/drain of MN1, source/drain of MP1 has no match in the source" in message
    assert "device MN1 is nmos with gate on Y" in message


def test_labelled_nets_joined_fail(cases, row, rule_table):
    message = failure(cases / "netlist_buf.toml", row, rule_table, drawing="netlist_buf_joined.cif")
    assert message == "sable8t_netlist_buf: the source joins labels A and Y in one net"


def test_missing_contact_fails(cases, row, rule_table):
    message = failure(cases / "netlist_buf.toml", row, rule_table, drawing="netlist_buf_open.cif")
    assert "an unlabelled source net joining gate of MN1, gate of MP1 has no match in the schematic" in message
    assert "taken for schematic net N1, does not join gate of MN1, gate of MP1" in message


# find wrong and missing devices
def test_wrong_device_type_fails(cases, row, rule_table):
    message = failure(cases / "netlist_buf.toml", row, rule_table, schematic="netlist_buf_pmos.spice")
    assert "schematic device MN1 is pmos but source MN1 is nmos" in message
    assert "transistor MN1 is nmos W=1 um L=0.13 um in the settings, pmos W=1 um L=0.13 um in the schematic" in message


def test_schematic_device_missing_from_source_fails(cases, row, rule_table):
    message = failure(cases / "netlist_buf_no_mn1.toml", row, rule_table)
    assert "schematic device MN1 (nmos with gate on N1 and source/drain on VSS and Y) has no match in the source" in message


def test_gate_unknown_to_extractor_fails(cases, row, rule_table):
    message = failure(cases / "gate_unlisted.toml", row, rule_table, drawing="gate_vertical_end.cif")
    assert "cannot extract the source" in message
    assert "near (1.20, 1.95) um" in message


# hold names to the schematic
def test_swapped_labels_fail(cases, row, rule_table):
    message = failure(cases / "netlist_buf.toml", row, rule_table, drawing="netlist_buf_labels.cif")
    assert "source label A lies on the net that the schematic calls Y" in message
    assert "source label Y lies on the net that the schematic calls A" in message


def test_swapped_settings_names_fail(cases, row, rule_table):
    message = failure(cases / "netlist_buf_names.toml", row, rule_table)
    assert "transistor MN0 of the settings lies on the gate that matches schematic device MN1" in message


def test_two_entries_on_one_gate_fail(cases, row, rule_table):
    settings = settings_module.read(cases / "netlist_buf.toml", row)
    entries = [dataclasses.replace(entry, at=settings.transistors[0].at) if entry.name == "MN1" else entry
               for entry in settings.transistors]
    settings = dataclasses.replace(settings, transistors=entries)
    circuit, extractor, _ = netlist.extract(source.read(settings.source), settings.cell)
    assert netlist.name_devices(circuit, extractor, settings) == [
        "transistors MN0 and MN1 of the settings lie on one gate",
    ]


# name an entry off every gate
def test_entry_on_no_gate_fails(cases, row):
    settings = settings_module.read(cases / "netlist_buf.toml", row)

    # move MN1 from its gate at (52, 14) lambda onto its drain
    entries = [dataclasses.replace(entry, at=(6000, 1400)) if entry.name == "MN1" else entry
               for entry in settings.transistors]
    settings = dataclasses.replace(settings, transistors=entries)
    circuit, extractor, _ = netlist.extract(source.read(settings.source), settings.cell)
    assert netlist.name_devices(circuit, extractor, settings) == [
        "transistor MN1 of the settings lies on no source gate",
    ]


# stop on a schematic that cannot be read
def test_default_schematic_path(root, row):
    settings = settings_module.read(root / "source" / "inv_1.toml", row)
    assert settings.schematic == root / "cells" / "sable8t_inv_1.spice"


def test_missing_schematic_fails(cases, row, rule_table):
    message = failure(cases / "netlist_buf.toml", row, rule_table, schematic="netlist_absent.spice")
    assert message.startswith(f"cannot read schematic {cases / 'netlist_absent.spice'}")


def test_binary_schematic_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(RetargetError, match="cannot read schematic"):
        netlist.read_schematic(path, "sable8t_netlist_buf")


GARBLED = {
    "netlist_three_nodes.spice": "'M' element must have four nodes, line 3",
    "netlist_no_ends.spice": "a .SUBCKT has no .ENDS",
    "netlist_stray_line.spice": "line 6: not a SPICE line",
    "netlist_width_word.spice": "MN1: W must be a positive length, not 'WIDE', line 5",
    "netlist_hv_model.spice": "MN1: model SG13_HV_NMOS is not one of SG13_LV_NMOS, SG13_LV_PMOS",
    "netlist_fingers.spice": "MP1: m=2.0, write each finger as its own device",
    "netlist_other_cell.spice": "has no subcircuit sable8t_netlist_buf",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_schematic_fails(cases, name):
    with pytest.raises(RetargetError, match=GARBLED[name].replace("(", r"\(").replace(".", r"\.")) as caught:
        netlist.read_schematic(cases / name, "sable8t_netlist_buf")
    assert name in str(caught.value)


def test_schematic_key_must_be_text(tmp_path, row):
    path = tmp_path / "case.toml"
    path.write_text('cell = "sable8t_case"\nschematic = 3\n')
    with pytest.raises(RetargetError, match="'schematic' must be a file name"):
        settings_module.read(path, row)
