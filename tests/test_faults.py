"""Planted fault patches."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "sable8t.toml").read_text())["fault"]


def test_faults_listed():
    assert {fault["name"] for fault in FAULTS} >= {
        "committed_lef",
        "diagonal_shadow",
        "contact_enclosure",
        "mux2_1_swap_lvs",
        "mux2_1_swap_logic",
    }


# check each patch says what it is and still applies to the tree
@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_applies(fault):
    patch = ROOT / fault["patch"]
    print(f"{fault['name']}: {patch.name}")
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
