"""retarget command tests."""

import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from helpers import shapes
from retarget import source

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def command(settings, folder):
    return [sys.executable, "-m", "retarget.cli", str(settings), "--out", str(folder / "gds"),
            "--lef", str(folder / "lef"), "--report", str(folder / "report")]


def run(settings, folder):
    return subprocess.run(command(settings, folder), cwd=ROOT, capture_output=True, text=True, timeout=300)


def stale(folder, cell):
    """A GDS left from an earlier run at the output path."""
    path = folder / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True)
    path.write_bytes(b"stale")
    return path


def test_positive_cycle_exit(tmp_path):
    gds = stale(tmp_path, "sable8t_positive_cycle")
    done = run(CASES / "positive_cycle.toml", tmp_path)
    assert done.returncode == 2, done.stderr
    assert "positive cycle in the y graph, with edges at their source positions in lambda:" in done.stderr
    for arc in ("transistor MN0 W", "enclose Gat.c", "margin GatPoly", "T -> S  -3360 nm  user cell size",
                "Activ bottom edge at y 10, x 4 to 20 -> Activ top edge at y 30, x 4 to 20  3200 nm  transistor MN0 W"):
        assert arc in done.stderr
    assert "Traceback" not in done.stderr
    assert not gds.exists()


EDGE = re.compile(r"(\w+) (left|right|bottom|top) edge at ([xy]) (-?[\d.]+), [xy] (-?[\d.]+) to (-?[\d.]+)")


# find each named edge on the source outline
def test_positive_cycle_edges_lie_in_source(tmp_path):
    done = run(CASES / "positive_cycle.toml", tmp_path)
    assert done.returncode == 2, done.stderr
    named = EDGE.findall(done.stderr)
    assert len(named) == 8, done.stderr
    drawn = source.read(CASES / "positive_cycle.cif")
    for layer, side, axis, pos, low, high in named:
        print(f"checking {layer} {side} edge at {axis} {pos}")
        region = db.Region()
        for points in drawn.shapes[layer]:
            region.insert(db.Polygon([db.Point(x, y) for x, y in points]))
        region.merge()
        pos, low, high = (round(float(value) * 100) for value in (pos, low, high))
        assert low < high
        # probe a 1 nm square 2 nm each side of the edge, clear of its corners
        inside, outside = (pos + 2, pos - 3) if side in ("left", "bottom") else (pos - 3, pos + 2)
        for across in (low + 2, (low + high) // 2, high - 3):
            for along, material in ((inside, True), (outside, False)):
                corner = (along, across) if axis == "x" else (across, along)
                probe = db.Region(db.Box(*corner, corner[0] + 1, corner[1] + 1))
                assert region.interacting(probe).is_empty() != material


# stop on a source error
def test_source_error_exit(tmp_path):
    settings = tmp_path / "broken.toml"
    settings.write_text('cell = "sable8t_broken"\nsource = "cif_no_end.cif"\n')
    (tmp_path / "cif_no_end.cif").write_text((CASES / "cif_no_end.cif").read_text())
    gds = stale(tmp_path, "sable8t_broken")
    done = run(settings, tmp_path)
    assert done.returncode == 1, done.stderr
    assert "no End command" in done.stderr
    assert not gds.exists()


# stop on an outline that crosses itself, naming its line and point
def test_crossing_outline_exit(tmp_path):
    gds = stale(tmp_path, "sable8t_three_straps_crossing")
    done = run(CASES / "three_straps_crossing.toml", tmp_path)
    print(done.stderr.strip())
    assert done.returncode == 1, done.stderr
    assert f"{CASES / 'three_straps_crossing.cif'}, line 8: polygon outline crosses itself at (14, 30) lambda" in done.stderr
    assert "Traceback" not in done.stderr
    assert not gds.exists()


# stop on a settings error, removing the old GDS
def test_settings_error_exit(tmp_path):
    gds = stale(tmp_path, "sable8t_pin_row_1")
    done = run(CASES / "pin_row_1.toml", tmp_path)
    assert done.returncode == 1, done.stderr
    assert "Metal1 track 1 cannot hold a pin" in done.stderr
    assert "Traceback" not in done.stderr
    assert not gds.exists()


# stop on a source check, naming the shape
SOURCE_CHECKS = {
    "cut_cont_bare.cif": ("layout_plain.toml", "Cont1 at (0.80, 1.20) um is not wholly inside Metal1"),
    "cut_via_metal2.cif": ("layout_plain.toml", "Via11 at (1.60, 3.00) um is not wholly inside Metal2"),
    "gate_vertical_end.cif": ("gate_case.toml", "transistor MN0 at (1.20, 2.00) um: GatPoly1 does not cut Activ1 in two"),
    "gate_horizontal_end.cif": ("gate_case.toml", "transistor MN0 at (1.20, 2.00) um: GatPoly1 does not cut Activ1 in two"),
}


@pytest.mark.parametrize("drawing", SOURCE_CHECKS)
def test_source_check_exit(tmp_path, drawing):
    base, message = SOURCE_CHECKS[drawing]
    settings = tmp_path / base
    settings.write_text(f'source = "{CASES / drawing}"\n' + (CASES / base).read_text())
    shutil.copy(CASES / "gate_case.spice", tmp_path)
    cell = tomllib.loads(settings.read_text())["cell"]
    gds = stale(tmp_path, cell)
    done = run(settings, tmp_path)
    assert done.returncode == 1, done.stderr
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert not gds.exists()


def test_netlist_check_exit(tmp_path):
    gds = stale(tmp_path, "sable8t_netlist_buf")
    done = run(CASES / "netlist_buf_short.toml", tmp_path)
    assert done.returncode == 1, done.stderr
    assert "source net Y, taken for schematic net N1, also joins" in done.stderr
    assert "Traceback" not in done.stderr
    assert not gds.exists()


def test_missing_schematic_exit(tmp_path):
    settings = tmp_path / "case.toml"
    settings.write_text(f'cell = "sable8t_cut_good"\nsource = "{CASES / "cut_good.cif"}"\n')
    gds = stale(tmp_path, "sable8t_cut_good")
    done = run(settings, tmp_path)
    assert done.returncode == 1, done.stderr
    assert f"cannot read schematic {tmp_path.parent / 'cells' / 'sable8t_cut_good.spice'}" in done.stderr
    assert not gds.exists()


@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    """inv_1 built twice, in two processes at once."""
    folders = [tmp_path_factory.mktemp(name) for name in ("first", "second")]
    settings = ROOT / "source" / "inv_1.toml"
    processes = [subprocess.Popen(command(settings, folder), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                 for folder in folders]
    for process in processes:
        _, error = process.communicate(timeout=300)
        assert process.returncode == 0, error
    return folders


def test_same_gds_geometry_twice(two_builds):
    first, second = (shapes(folder / "gds" / "sable8t_inv_1.gds") for folder in two_builds)
    assert first[0] == "sable8t_inv_1"
    assert first == second


def test_build_writes_report(two_builds):
    report = two_builds[0] / "report" / "sable8t_inv_1.json"
    assert '"width_nm": 1440' in report.read_text()

    # give the seconds of each compaction stage, within the cell's own time
    record = json.loads(report.read_text())
    print("stage seconds:", record["stage_seconds"])
    assert list(record["stage_seconds"]) == ["generate", "trim", "solve", "verify"]
    assert all(value >= 0 for value in record["stage_seconds"].values())
    assert sum(record["stage_seconds"].values()) <= record["seconds"]


# stop two straps that must both be wide and cannot keep the wide space
def test_every_state_fails_exit(tmp_path):
    gds = stale(tmp_path, "sable8t_state_all_fail")
    done = run(CASES / "state_all_fail.toml", tmp_path)
    assert done.returncode == 2, done.stderr
    assert "220 nm  space M1.e" in done.stderr
    assert not gds.exists()


# answer help, input errors and positive cycles without importing gdsfactory
IMPORT_PROBE = """
import sys
from retarget import cli
try:
    status = cli.main(sys.argv[1:])
except SystemExit as done:
    status = done.code
print("status", status, "gdsfactory", "gdsfactory" in sys.modules)
"""


@pytest.mark.parametrize("arguments, status, imported", [
    (["--help"], 0, False),
    ([str(CASES / "cell_missing.toml")], 1, False),
    ([str(CASES / "positive_cycle.toml")], 2, False),
    ([str(ROOT / "source" / "fill_1.toml")], 0, True),
], ids=["help", "input_error", "positive_cycle", "built"])
def test_gdsfactory_only_for_a_gds(tmp_path, arguments, status, imported):
    folders = ["--out", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "--report", str(tmp_path / "report")]
    done = subprocess.run([sys.executable, "-c", IMPORT_PROBE, *arguments, *folders], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    last = done.stdout.strip().splitlines()[-1]
    print(f"{arguments[0]}: {last}")
    assert last == f"status {status} gdsfactory {imported}"
