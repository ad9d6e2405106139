"""Makefile target tests."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def prerequisites(target):
    """The prerequisites of a target, from the database that a dry run prints."""
    done = subprocess.run(["make", "-pn", "--no-print-directory", target],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    found = re.search(rf"^{re.escape(target)}:(.*)$", done.stdout, re.MULTILINE)
    assert found, f"make prints no rule for {target}"
    return found.group(1).split()


# build the views before the tests that read them
def test_pytest_needs_the_build():
    print("pytest prerequisites:", prerequisites("pytest"))
    assert "build/lib.stamp" in prerequisites("pytest")


# route the block before sign-off judges it
def test_signoff_needs_the_block():
    print("signoff prerequisites:", prerequisites("signoff"))
    assert "block" in prerequisites("signoff")
    print("block prerequisites:", prerequisites("build/block/6_final.odb"))
    assert "build/platform.stamp" in prerequisites("build/block/6_final.odb")
    assert "block/sable8t_block.v" in prerequisites("build/block/6_final.odb")
    assert "build/lib.stamp" in prerequisites("build/platform.stamp")
