"""Repeat builds."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def build(folder):
    command = [sys.executable, "-m", "retarget.cli", "source/inv_1.toml", "source/tap.toml",
               "--out", str(folder / "gds"), "--lef", str(folder / "lef"), "--report", str(folder / "report")]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    return folder / "lef"


def test_two_builds_give_identical_lef(tmp_path):
    first = build(tmp_path / "first")
    second = build(tmp_path / "second")
    names = sorted(path.name for path in first.glob("*.lef"))
    assert names == ["sable8t_inv_1.lef", "sable8t_tap.lef"]
    for name in names:
        print(f"compare {name}")
        assert (first / name).read_text() == (second / name).read_text()
