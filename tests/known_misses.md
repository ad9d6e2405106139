# Known misses

Test cases that fail on the current product stay in the suite and are listed here, with what fails and why it is left. The cases found while the layout suite was written (class terms naming unknown classes, garbled transistor tables, zero or negative sizes, a fractional pin row, a source in another folder, a stale GDS after a settings error, labels as KLayout writes them, two symbols in one file, and the area of a small L-shaped polygon) now pass.

The characteriser's misses are in `char/function.py` and `char/kit.py`, which were not changed on the branch that added their tests. The kit header misses still stop `python -m char` with exit status 1 and no Liberty written, but with a Python traceback in place of a `char:` message.

| Test | What fails | Why it is left |
|---|---|---|
| `test_char.py::test_function_values[A^B^C]` | A three-input XOR gives 1 only for A B C = 010 and 101, not for odd parity. | `^` is evaluated as Python's `!=`, which chains (`A != B != C` means `A != B and B != C`). The fix belongs with the characteriser. |
| `test_char.py::test_function_values[A^!B]` | A valid Liberty function is refused as invalid syntax. | `^` and `!` become `!=` and `not`, and Python does not accept `!= not`. The fix belongs with the characteriser. |
| `test_char.py::test_corner_bad_header[missing load unit]` | A header without `capacitive_load_unit` raises TypeError, not KitError. | `kit.corner` calls `list()` on the absent attribute before comparing it. |
| `test_char.py::test_corner_bad_header[missing conditions]` | A header without `operating_conditions` raises AssertionError from liberty-parser, not KitError. | `get_group` asserts that exactly one group exists, so the check for `None` in `kit.corner` is never reached. |
| `test_char.py::test_corner_bad_header[missing voltage]` | An `operating_conditions` group without `voltage` raises TypeError, not KitError. | The voltage is passed to `float()` without a check that it is present. |
| `test_char.py::test_corner_bad_header[garbled threshold]` | A threshold of `half` raises ValueError, not KitError. | Threshold values are passed to `float()` without a check that they are numbers. |
| `test_char.py::test_corner_bad_header[missing load index]` | A delay template without `index_2` raises TypeError from liberty-parser, not KitError. | `get_array` is called on the absent index. |
