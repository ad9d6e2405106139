# Known misses

Test cases that fail on the current product stay in the suite and are listed here, with what fails and why it is left. The list is empty: the cases found while the suite was written (class terms naming unknown classes, garbled transistor tables, zero or negative sizes, a fractional pin row, a source in another folder, a stale GDS after a settings error, labels as KLayout writes them, two symbols in one file, and the area of a small L-shaped polygon) now pass.

| Test | What fails | Why it is left |
|---|---|---|
