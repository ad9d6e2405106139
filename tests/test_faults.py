"""Planted faults."""

import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "sable8t.toml").read_text())["fault"]
PATCHED = [fault for fault in FAULTS if "patch" in fault]
BUILT = [fault for fault in FAULTS if "patch" not in fault]
SWAP = ROOT / "tests" / "faults" / "swap_labels.py"
METAL1_TEXT = (8, 25)
METAL1_PIN = (8, 2)


def test_faults_listed():
    assert {fault["name"] for fault in FAULTS} >= {
        "committed_lef",
        "diagonal_shadow",
        "contact_enclosure",
        "mux2_1_swap_source",
        "mux2_1_swap_lvs",
        "mux2_1_swap_logic",
        "mux4_1_swap_lvs",
        "mux4_1_swap_logic",
    }


# check each patch says what it is and still applies to the tree
@pytest.mark.parametrize("fault", PATCHED, ids=lambda fault: fault["name"])
def test_patch_applies(fault):
    patch = ROOT / fault["patch"]
    print(f"{fault['name']}: {patch.name}")
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# check each fault without a patch runs a script of its own that says what it is
@pytest.mark.parametrize("fault", BUILT, ids=lambda fault: fault["name"])
def test_build_script(fault):
    words = shlex.split(fault["build"])
    scripts = [word for word in words if word.startswith("tests/faults/")]
    print(f"{fault['name']}: {' '.join(scripts)}")
    assert not any(word.startswith("/") for word in words), "the build must use relative paths in the copy"
    assert len(scripts) == 1
    assert (ROOT / scripts[0]).read_text().lower().startswith('"""deliberate test bug')


def write_gds(path, labels):
    """A small cell with one Metal1 box and the given (layer, text, x, y) labels; nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sable8t_case")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1440, 3360))
    for (layer, datatype), text, x, y in labels:
        top.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def read_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return sorted(
        (layout.get_info(index).layer, layout.get_info(index).datatype, shape.text_string, shape.text_pos.x, shape.text_pos.y)
        for index in layout.layer_indexes()
        for shape in top.shapes(index).each() if shape.is_text()
    )


def swap(path, *names):
    done = subprocess.run([sys.executable, str(SWAP), str(path), *names], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


def test_swap_trades_labels(tmp_path):
    path = write_gds(tmp_path / "case.gds", [
        (METAL1_TEXT, "A0", 240, 1260),
        (METAL1_TEXT, "A1", 1200, 2520),
        (METAL1_PIN, "A1", 1200, 2520),
        (METAL1_TEXT, "VDD", 720, 3360),
    ])
    done = swap(path, "A0", "A1")
    assert done.returncode == 0
    assert read_labels(path) == [
        (8, 2, "A0", 1200, 2520),
        (8, 25, "A0", 1200, 2520),
        (8, 25, "A1", 240, 1260),
        (8, 25, "VDD", 720, 3360),
    ]


@pytest.mark.parametrize("labels, missing", [
    ([], "A0 or A1"),
    ([(METAL1_TEXT, "A0", 240, 1260)], "A1"),
    ([(METAL1_TEXT, "A1", 240, 1260)], "A0"),
    ([(METAL1_TEXT, "S", 240, 1260), (METAL1_TEXT, "a1", 720, 1260)], "A0 or A1"),
], ids=["none", "only_A0", "only_A1", "other_names"])
def test_swap_refuses_missing_label(tmp_path, labels, missing):
    path = write_gds(tmp_path / "case.gds", labels)
    before = path.read_bytes()
    done = swap(path, "A0", "A1")
    assert done.returncode != 0
    assert f"no {missing} label" in done.stderr
    assert path.read_bytes() == before


# check the mux4_1 swap: A0 and A3 trade names, A1 and A2 stay
def test_swap_trades_named_pair(tmp_path):
    path = write_gds(tmp_path / "case.gds", [
        (METAL1_TEXT, "A0", 240, 840),
        (METAL1_TEXT, "A1", 1200, 1260),
        (METAL1_TEXT, "A2", 4560, 1680),
        (METAL1_TEXT, "A3", 3600, 1260),
        (METAL1_PIN, "A3", 3600, 1260),
    ])
    done = swap(path, "A0", "A3")
    assert done.returncode == 0
    assert "1 A0 and 2 A3 labels" in done.stdout
    assert read_labels(path) == [
        (8, 2, "A0", 3600, 1260),
        (8, 25, "A0", 3600, 1260),
        (8, 25, "A1", 1200, 1260),
        (8, 25, "A2", 4560, 1680),
        (8, 25, "A3", 240, 840),
    ]


@pytest.mark.parametrize("names", [(), ("A0",), ("A0", "A3", "A1")], ids=["none", "one", "three"])
def test_swap_needs_two_names(tmp_path, names):
    path = write_gds(tmp_path / "case.gds", [(METAL1_TEXT, "A0", 240, 840), (METAL1_TEXT, "A3", 3600, 1260)])
    before = path.read_bytes()
    done = swap(path, *names)
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert path.read_bytes() == before


def test_swap_refuses_one_name_twice(tmp_path):
    path = write_gds(tmp_path / "case.gds", [(METAL1_TEXT, "A0", 240, 840)])
    before = path.read_bytes()
    done = swap(path, "A0", "A0")
    assert done.returncode != 0
    assert "two different label names" in done.stderr
    assert path.read_bytes() == before


# check that each swap fault names two ports of its own cell in the configuration
@pytest.mark.parametrize("fault", [fault for fault in BUILT if "swap_labels.py" in fault["build"]], ids=lambda fault: fault["name"])
def test_swap_names_ports_of_its_cell(fault):
    words = shlex.split(fault["build"])
    gds, first, second = words[words.index("tests/faults/swap_labels.py") + 1:]
    cell = Path(gds).stem
    ports = {entry["name"]: entry["ports"].split() for entry in tomllib.loads((ROOT / "signoff" / "sable8t.toml").read_text())["cell"]}
    print(f"{fault['name']}: {first} and {second} of {cell}")
    assert fault["name"].startswith(cell.removeprefix("sable8t_") + "_swap_")
    assert {first, second} <= set(ports[cell])
    assert first != second


def test_swap_refuses_missing_file(tmp_path):
    done = swap(tmp_path / "absent.gds", "A0", "A1")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_swap_refuses_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    done = swap(path, "A0", "A1")
    assert done.returncode != 0
    assert "unreadable" in done.stderr


# check that the diagonal_shadow build leaves out exactly the cells the bug makes the compactor refuse
def test_diagonal_shadow_build_leaves_out_refused_cells(tmp_path):
    fault = next(fault for fault in FAULTS if fault["name"] == "diagonal_shadow")
    assignments = [word for word in shlex.split(fault["build"]) if word.startswith("SETTINGS=")]
    assert len(assignments) == 1, f"no SETTINGS in the build: {fault['build']}"
    listed = subprocess.run(["make", "-s", "--no-print-directory", "--eval", "print-settings: ; @echo $(SETTINGS)", "print-settings", *assignments],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    built = set(listed.split())
    assert built, f"SETTINGS is empty in the build: {fault['build']}"
    left_out = sorted(path.name for path in (ROOT / "source").glob("*.toml") if f"source/{path.name}" not in built)
    print("left out:", left_out)

    # plant the bug in a copy and build what was left out
    for folder in ("retarget", "rules", "rows", "source", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / fault["patch"])], cwd=tmp_path, check=True, capture_output=True)
    for name in left_out:
        done = subprocess.run([sys.executable, "-m", "retarget.cli", f"source/{name}", "--out", "gds", "--lef", "lef", "--report", "report"],
                              cwd=tmp_path, capture_output=True, text=True, timeout=300)
        print(name, done.returncode, done.stderr.splitlines()[:1])
        assert done.returncode == 2 and "positive cycle" in done.stderr
