# Known misses

Test cases that fail on the current product stay in the suite and are listed here, with what fails and why it is left. The list is empty: the cases found while the suite was written (class terms naming unknown classes, garbled transistor tables, zero or negative sizes, a fractional pin row, a source in another folder, a stale GDS after a settings error, labels as KLayout writes them, two symbols in one file, the area of a small L-shaped polygon, chained and negated `^` in Liberty functions, and kit Liberty headers that lack a unit, a conditions group, a voltage, a numeric threshold or a table index) now pass.

| Test | What fails | Why it is left |
|---|---|---|
