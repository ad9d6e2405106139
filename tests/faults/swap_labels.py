"""Deliberate test bug: trades the names of two port labels in a built GDS.

The geometry stays as it was, so each of the two ports now names the other's net.
Sign-off must fail lvs and logic on the cell with it: A0 and A1 of mux2_1, A0 and A3
of mux4_1.
"""

import sys
from pathlib import Path

import klayout.db as db


def swap_labels(path, first, second):
    """Trade the names of every first and second text in the top cell, and rewrite the file."""
    path = Path(path)
    if first == second:
        raise SystemExit(f"swap_labels: {path}: two different label names are needed, not {first} twice")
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
    other = {first: second, second: first}
    labels = [
        shape
        for index in layout.layer_indexes()
        for shape in top.shapes(index).each()
        if shape.is_text() and shape.text_string in other
    ]
    counts = {name: sum(shape.text_string == name for shape in labels) for name in (first, second)}
    if not all(counts.values()):
        missing = " or ".join(name for name, count in counts.items() if not count)
        raise SystemExit(f"swap_labels: {path}: no {missing} label in {top.name}")

    for shape in labels:
        shape.text_string = other[shape.text_string]
    layout.write(str(path))
    print(f"swap_labels: {path}: {counts[first]} {first} and {counts[second]} {second} labels of {top.name} swapped")
    return counts


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: swap_labels.py CELL.gds NAME NAME")
    swap_labels(*sys.argv[1:])
