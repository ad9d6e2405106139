"""The committed comparison with the kit is current."""

from pathlib import Path

from char import compare

ROOT = Path(__file__).resolve().parents[1]


# rebuild the comparison from the committed Liberty and check it against doc/compare.md
def test_compare_doc_is_current(tmp_path):
    out = tmp_path / "compare.md"
    assert compare.main(["--lib", str(ROOT / "lib"), "--out", str(out)]) == 0
    written = out.read_text().replace(str(ROOT / "lib"), "lib")
    assert written == (ROOT / "doc" / "compare.md").read_text(), "doc/compare.md is stale: run make compare"
