"""Deliberate test bug: trades the names of the A0 and A1 labels in a built GDS.

The geometry stays as it was, so the drawn mux2_1 gives X = S ? A0 : A1.
Sign-off must fail lvs and logic on sable8t_mux2_1 with it.
"""

import sys
from pathlib import Path

import klayout.db as db

OTHER = {"A0": "A1", "A1": "A0"}


def swap_labels(path):
    """Trade the names of every A0 and A1 text in the top cell, and rewrite the file."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"swap_labels: {path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"swap_labels: {path}: unreadable: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"swap_labels: {path}: no cell")

    # collect first, then rename, to keep the shape iterators valid
    labels = [
        shape
        for index in layout.layer_indexes()
        for shape in top.shapes(index).each()
        if shape.is_text() and shape.text_string in OTHER
    ]
    counts = {name: sum(shape.text_string == name for shape in labels) for name in OTHER}
    if not all(counts.values()):
        missing = " or ".join(name for name, count in counts.items() if not count)
        raise SystemExit(f"swap_labels: {path}: no {missing} label in {top.name}")

    for shape in labels:
        shape.text_string = OTHER[shape.text_string]
    layout.write(str(path))
    print(f"swap_labels: {path}: {counts['A0']} A0 and {counts['A1']} A1 labels of {top.name} swapped")
    return counts


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: mux2_1_swap_labels.py CELL.gds")
    swap_labels(sys.argv[1])
