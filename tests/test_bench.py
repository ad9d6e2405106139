"""Scaling benchmark tests."""

import subprocess
import sys
from pathlib import Path

import pytest

import helpers
import kitdrc
from retarget import RetargetError, bench, source

ROOT = Path(__file__).resolve().parents[1]

# boxes and polygons of inv_1's source: 2 rails, NWell, pSD, 2 Activ, 1 GatPoly, 8 contacts, 4 Metal1
STAGE_SHAPES = 19


def run_bench(folder, *stages):
    command = [sys.executable, "-m", "retarget.bench", "--out", str(folder), "--stages", *(str(count) for count in stages)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


# repeat inv_1's shapes and number its ports
@pytest.mark.parametrize("stages", [1, 3])
def test_array_source(tmp_path, stages):
    path = bench.write_array(stages, tmp_path)
    drawn = source.read(tmp_path / f"array_{stages}.cif")
    shapes = sum(len(found) for found in drawn.shapes.values())
    names = sorted(label.text for label in drawn.labels)
    print(f"array_{stages}: {shapes} shapes, labels {names}")
    assert path == tmp_path / f"array_{stages}.toml"
    assert shapes == STAGE_SHAPES * stages
    assert names == sorted(["VDD", "VSS"] + [f"{port}{stage}" for stage in range(stages) for port in "AY"])


# build a short row, keep the kit's whole deck clean, and print one table row
def test_bench_row(tmp_path):
    done = run_bench(tmp_path, 2)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    rows = [line for line in done.stdout.splitlines() if line.startswith("| 2 |")]
    assert len(rows) == 1
    figures = [cell.strip() for cell in rows[0].strip("|").split("|")]
    assert len(figures) == len(bench.COLUMNS)
    assert figures[1] == str(2 * STAGE_SHAPES)

    # place a tap at each end, as a row would, since LU.a and LU.b need a tie near every device
    tap = subprocess.run([sys.executable, "-m", "retarget.cli", str(ROOT / "source" / "tap.toml"), "--out", str(tmp_path),
                          "--lef", str(tmp_path), "--report", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert tap.returncode == 0, tap.stderr
    gds = helpers.tapped(tmp_path / "sable8t_array_2.gds", tmp_path / "sable8t_tap.gds", tmp_path / "row.gds")
    found = kitdrc.run(gds, tmp_path, top="row", rules=None, tables=())
    print(f"kit deck on tap, array_2, tap: {len(found)} violations")
    assert found == []


# refuse a stage count under one and a missing stage source
def test_bench_refuses_no_stages(tmp_path):
    done = run_bench(tmp_path, 0)
    print(done.stderr)
    assert done.returncode == 1
    assert "stage counts must be positive" in done.stderr


def test_stage_source_missing(tmp_path):
    with pytest.raises(OSError):
        bench.stage_commands(tmp_path / "absent.cif")


def test_stage_source_without_shapes(tmp_path):
    path = tmp_path / "empty.cif"
    path.write_text("(no shapes);\nDS 1 10 1;\nDF;\nE\n")
    with pytest.raises(RetargetError, match="no shapes to repeat"):
        bench.stage_commands(path)
