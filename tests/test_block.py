"""Routed block and platform tests."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from char.__main__ import library_of
from retarget import row as row_module

ROOT = Path(__file__).resolve().parents[1]
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_CELL = re.compile(r"\bsg13g2_[a-z0-9]+_\d+\b|\bsg13g2_(stdcell|fill|decap|tie)\w*")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_netlist = load("make_netlist", "block/make_netlist.py")
make_platform = load("make_platform", "scripts/make_platform.py")


def library_cells():
    """The locked cells and every [[cell]] that the configuration adds."""
    return library_of(ROOT / "signoff/sable8t.toml", ROOT)[0]


def make_variables(path):
    """The exported variables of a make fragment."""
    return dict(re.findall(r"^export (\w+) *\??= *(.*?)\s*$", path.read_text(), re.M))


def placed_by_flow():
    """The cells that the platform makes the flow place: taps and fillers."""
    variables = make_variables(ROOT / "platform/config.mk")
    return {variables["TAP_CELL_NAME"], *variables["FILL_CELLS"].split()}


def missing_cells(netlist_text):
    """Library cells that neither the netlist nor the flow places."""
    return sorted(set(library_cells()) - make_netlist.cells_used(netlist_text) - placed_by_flow())


# keep the committed netlist current
def test_netlist_is_generated():
    assert (ROOT / "block/sable8t_block.v").read_text() == make_netlist.netlist()


# use every library cell
def test_block_uses_every_library_cell():
    text = (ROOT / "block/sable8t_block.v").read_text()
    print("netlist cells:", sorted(make_netlist.cells_used(text)), "flow places:", sorted(placed_by_flow()))
    assert missing_cells(text) == []
    assert make_netlist.cells_used(text) <= set(library_cells())
    assert not KIT_CELL.search(text)


def test_block_missing_cell_is_found():
    text = (ROOT / "block/sable8t_block.v").read_text()
    without = "\n".join(line for line in text.splitlines() if "sable8t_mux2_1 " not in line)
    assert missing_cells(without) == ["sable8t_mux2_1"]


def test_cells_used_refuses_garbled_instance():
    with pytest.raises(ValueError, match="sable8t_inv_1"):
        make_netlist.cells_used("module top (a);\n  sable8t_inv_1 (.A(a));\nendmodule\n")


# keep the row's grid in the platform
def test_tracks_follow_the_row():
    row = tomllib.loads((ROOT / "rows/sable8t.toml").read_text())
    tracks = {layer: dict(zip(values[::2], map(float, values[1::2])))
              for layer, *values in (line.split()[1:] for line in (ROOT / "platform/make_tracks.tcl").read_text().splitlines()
                                     if line.startswith("make_tracks"))}
    assert tracks["Metal1"]["-y_pitch"] * 1000 == row["pins"]["metal1_pitch_nm"]
    assert tracks["Metal1"]["-y_offset"] == 0
    assert tracks["Metal2"]["-x_pitch"] * 1000 == row["pins"]["metal2_pitch_nm"]
    assert tracks["Metal2"]["-x_offset"] * 1000 == row["pins"]["metal2_offset_nm"]


def test_site_and_core_follow_the_row():
    row = tomllib.loads((ROOT / "rows/sable8t.toml").read_text())
    size = re.search(r"SIZE (\S+) BY (\S+) ;", (ROOT / "platform/sable8t_site.lef").read_text())
    assert (round(float(size[1]) * 1000), round(float(size[2]) * 1000)) == (row["site_width_nm"], row["height_nm"])
    variables = make_variables(ROOT / "block/config.mk")
    die = [round(float(value) * 1000) for value in variables["DIE_AREA"].split()]
    core = [round(float(value) * 1000) for value in variables["CORE_AREA"].split()]
    assert die[:2] == [0, 0]
    assert core[0] % row["site_width_nm"] == 0 and core[2] % row["site_width_nm"] == 0
    assert core[1] % row["height_nm"] == 0 and core[3] % row["height_nm"] == 0


# keep taps within the latch-up distance
def test_tap_distance_keeps_latchup_rules(tech):
    row = row_module.read(ROOT / "rows/sable8t.toml")
    distance = float(re.search(r"-distance (\S+)", (ROOT / "platform/tapcell.tcl").read_text())[1])
    limits = {name: tech.length(name) for name in ("LU.a", "LU.b")}
    farthest = math.hypot(distance * 1000, row.height)
    print(f"tap distance {distance} um, farthest device {farthest:.0f} nm; limits {limits} nm")
    assert row.tap["cell"] == make_variables(ROOT / "platform/config.mk")["TAP_CELL_NAME"]
    assert farthest <= min(limits.values())


# build the platform copy
@pytest.fixture(scope="module")
def platform(tmp_path_factory):
    out = tmp_path_factory.mktemp("platform") / "sable8t"
    make_platform.build(FLOW, out, ROOT / "build/lef", ROOT / "build/lib", ROOT / "build/gds")
    return out


def test_platform_has_no_kit_cell_view(platform):
    files = [path for path in platform.rglob("*") if path.is_file()]
    print("platform files:", len(files))
    assert not [path for path in files if "sg13g2_stdcell" in path.name or "sg13g2_io" in path.name]
    macros = re.findall(r"^MACRO (\S+)", (platform / "lef/sable8t.lef").read_text(), re.M)
    assert sorted(macros) == sorted(library_cells())
    assert not re.search(r"^MACRO ", (platform / "lef/sable8t_tech.lef").read_text(), re.M)
    for path in (platform / "lib").glob("*.lib"):
        cells = re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", path.read_text(), re.M)
        assert cells and all(cell.startswith("sable8t_") for cell in cells), path.name
    for path in (platform / "gds").glob("*.gds"):
        layout = db.Layout()
        layout.read(str(path))
        assert all(cell.name.startswith("sable8t_") for cell in layout.each_cell()), path.name
    for path in files:
        if path.suffix in {".mk", ".tcl", ".lef", ".lib", ".lyt", ".json"}:
            assert not KIT_CELL.search(path.read_text()), path.name


def test_platform_tech_lef_has_the_site(platform):
    text = (platform / "lef/sable8t_tech.lef").read_text()
    assert re.search(r"^SITE sable8t_site\s.*?SIZE 0.48 BY 3.36 ;", text, re.M | re.S)
    assert text.rstrip().endswith("END LIBRARY")


def test_platform_layer_map_is_the_copy(platform):
    assert f"<map-file>{(platform / 'sg13g2.map').resolve()}</map-file>" in (platform / "sg13g2.lyt").read_text()


# refuse missing and garbled inputs
def test_platform_missing_liberty_fails(tmp_path):
    with pytest.raises(make_platform.PlatformError, match="characterise"):
        make_platform.build(FLOW, tmp_path / "out", ROOT / "build/lef", tmp_path, ROOT / "build/gds")


def test_platform_missing_flow_fails(tmp_path):
    with pytest.raises(make_platform.PlatformError, match="no ihp-sg13g2 platform"):
        make_platform.build(tmp_path, tmp_path / "out", ROOT / "build/lef", ROOT / "build/lib", ROOT / "build/gds")


def test_platform_cells_must_agree(tmp_path):
    (tmp_path / "lef").mkdir()
    for path in (ROOT / "build/lef").glob("*.lef"):
        if "mux2_1" not in path.name:
            (tmp_path / "lef" / path.name).write_text(path.read_text())
    with pytest.raises(make_platform.PlatformError, match="sable8t_mux2_1"):
        make_platform.build(FLOW, tmp_path / "out", tmp_path / "lef", ROOT / "build/lib", ROOT / "build/gds")


def test_lef_without_end_fails():
    with pytest.raises(make_platform.PlatformError, match="END LIBRARY"):
        make_platform.lef_body("VERSION 5.8 ;\nMACRO a\nEND a\n", "a.lef")


def test_layer_map_must_be_one(tmp_path):
    with pytest.raises(make_platform.PlatformError, match="2 layer maps"):
        make_platform.layer_map("<map-file>a</map-file><map-file>b</map-file>", tmp_path / "x.map")
    with pytest.raises(make_platform.PlatformError, match="0 layer maps"):
        make_platform.layer_map("<technology/>", tmp_path / "x.map")


# simulate the netlist on the committed models in all three modes, through the bus and past it
def test_block_function(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    cells = sorted(make_netlist.cells_used((ROOT / "block/sable8t_block.v").read_text()))
    models = [ROOT / "verilog" / f"{cell}.v" for cell in cells]
    missing = [str(path) for path in models if not path.is_file()]
    assert not missing, f"no model: {missing}"
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "  reg [7:0] d; reg [2:0] sh; reg [2:0] oe_b; reg byp; wire [7:0] y;",
        "  integer value, shift, mode, past;",
        "  sable8t_block dut (.d(d), .sh(sh), .oe_b(oe_b), .byp(byp), .y(y));",
        "  initial begin",
        "    for (value = 0; value < 256; value = value + 37)",
        "      for (shift = 0; shift < 8; shift = shift + 1)",
        "        for (mode = 0; mode < 3; mode = mode + 1)",
        "          for (past = 0; past < 2; past = past + 1) begin",
        "            d = value; sh = shift; oe_b = ~(3'b1 << mode); byp = past;",
        "            #5 $display(\"Y %0d %0d %0d %0d %0d\", mode, past, value, shift, y);",
        "          end",
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "block/sable8t_block.v"), *map(str, models), str(bench)],
                   check=True, capture_output=True, text=True, timeout=60)
    printed = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=60).stdout
    rows = [tuple(map(int, line.split()[1:])) for line in printed.splitlines() if line.startswith("Y ")]
    print(f"{len(rows)} vectors simulated")
    assert len(rows) == 7 * 8 * 3 * 2

    # compare with the block's table
    for mode, past, value, shift, y in rows:
        rotated = ((value >> shift) | (value << (8 - shift))) & 0xFF
        expected = rotated if past else (rotated, value, make_netlist.CONSTANT)[mode]
        assert y == expected, f"oe_b mode {mode}, byp {past}, d {value:#04x}, sh {shift}: y {y:#04x}, expected {expected:#04x}"
