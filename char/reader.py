"""Liberty reading for the views."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import EscapedString

# units every figure here is written in
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW", "capacitive_load_unit": "1pf"}
# delay templates name the slew input_net_transition, power templates input_transition_time
VARIABLES = ({"input_net_transition", "input_transition_time"}, {"total_output_net_capacitance"})


class LibertyError(Exception):
    """A Liberty file that cannot be read or lacks what a view needs."""


@dataclass
class Table:
    slews: list
    loads: list
    values: list
    place: str

    def entry(self, row, column):
        """The value at index (row, column), counting from 0."""
        if row >= len(self.slews) or column >= len(self.loads):
            raise LibertyError(f"{self.place} has {len(self.slews)} x {len(self.loads)} points, no index ({row}, {column})")
        return self.values[row][column]

    def at(self, slew, load):
        """The value at (slew, load), interpolated bilinearly where the grid lacks it."""
        weights = [_weights(self.slews, slew, f"{self.place}: slew"), _weights(self.loads, load, f"{self.place}: load")]
        return sum(row_weight * column_weight * self.values[row][column]
                   for row, row_weight in weights[0] for column, column_weight in weights[1])

    def has(self, slew, load):
        return len(_weights(self.slews, slew, self.place)) == 1 and len(_weights(self.loads, load, self.place)) == 1


def _weights(axis, value, place):
    """Grid positions around a value on a rising axis, with their weights."""
    for position, point in enumerate(axis):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-15):
            return [(position, 1.0)]
    upper = bisect.bisect(axis, value)
    if upper == 0 or upper == len(axis):
        raise LibertyError(f"{place} {value:g} lies outside its grid, {axis[0]:g} to {axis[-1]:g}")
    fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return [(upper - 1, 1 - fraction), (upper, fraction)]


def text(value):
    """A Liberty value as a plain string, without its quotes."""
    return value.value if isinstance(value, EscapedString) else str(value)


def read(path, cells=None):
    """The library group of a Liberty file, keeping only the named cells if given."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: text(name) in wanted)
    return parse(path.read_text(errors="replace"), path, parser)


def parse(source, path, parser=None):
    """The library group of Liberty text read from path."""
    parser = parser or LibertyParser()
    try:
        library = parser.parse_liberty(source)
    except Exception as error:
        # the parser counts lines from 0
        line = getattr(error, "line_num", None)
        where = f" line {line + 1}" if line is not None else ""
        raise LibertyError(f"{path}:{where} cannot be parsed ({type(getattr(error, 'e', error)).__name__})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    library.path = path
    return library


def check_units(library, keys):
    """Fail unless the library states each unit as the views print it."""
    for key in keys:
        value = library.get(key)
        if isinstance(value, list):
            value = "".join(f"{part:g}" if isinstance(part, (int, float)) else text(part) for part in value)
        stated = "" if value is None else text(value).replace(" ", "")
        if stated.lower() != UNITS[key].lower():
            raise LibertyError(f"{library.path}: {key} is {stated or 'missing'}, expected {UNITS[key]}")


def cells(library):
    return {text(group.args[0]): group for group in library.get_groups("cell") if group.args}


def cell(library, name):
    found = cells(library).get(name)
    if found is None:
        raise LibertyError(f"{library.path}: no cell {name}")
    return found


def pins(group):
    """Signal pins of a cell by name, in the order of the file."""
    return {text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}


def number(group, key, place):
    value = group.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{place}: {key} is {'missing' if value is None else repr(text(value))}, not a number")
    return float(value)


def numbers(strings, place):
    """A Liberty list of quoted, comma-separated numbers as rows of floats."""
    rows = []
    for string in strings:
        try:
            rows.append([float(word) for word in text(string).replace("\\\n", "").split(",")])
        except ValueError:
            raise LibertyError(f"{place}: cannot read the numbers {text(string)!r}") from None
    return rows


def table(library, group, kind, place):
    """A two-dimensional table of a timing or internal_power group, on its own grid or its template's."""
    found = group.get_groups(kind)
    if len(found) != 1:
        raise LibertyError(f"{place} has {len(found)} {kind} tables, expected one")
    found = found[0]
    place = f"{place} {kind}"
    template = None
    if found.args:
        name = text(found.args[0])
        templates = [item for item in library.groups
                     if item.group_name in ("lu_table_template", "power_lut_template") and item.args and text(item.args[0]) == name]
        template = templates[0] if templates else None
    if template is not None:
        variables = tuple(text(template.get(f"variable_{number}", "")) for number in (1, 2))
        if not all(variable in allowed for variable, allowed in zip(variables, VARIABLES)):
            raise LibertyError(f"{place}: template {text(found.args[0])} has variables {', '.join(variables)}, expected input slew, then load")

    # take each grid from the table, else from its template
    axes = []
    for key in ("index_1", "index_2"):
        source = found if key in found else template
        if source is None or key not in source:
            raise LibertyError(f"{place} has no {key}")
        axis = numbers(source[key], place)
        if len(axis) != 1:
            raise LibertyError(f"{place}: {key} is not one list")
        axes.append(axis[0])
    if "values" not in found:
        raise LibertyError(f"{place} has no values")
    values = numbers(found["values"], place)
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        raise LibertyError(f"{place}: values are not {len(axes[0])} x {len(axes[1])} as its index_1 and index_2")
    for key, axis in zip(("index_1", "index_2"), axes):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{place}: {key} does not rise")
    return Table(axes[0], axes[1], values, place)
