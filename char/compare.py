"""Comparison of sable8t cells with the kit's."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import reader
from .reader import LibertyError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_FOLDER = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")

# sable8t cell, the kit's nearest cell, and the compared arc
PAIRS = [
    ("sable8t_inv_1", "sg13g2_inv_1", ("A", "Y")),
    ("sable8t_tiehi", "sg13g2_tiehi", None),
    ("sable8t_tielo", "sg13g2_tielo", None),
    ("sable8t_fill_1", "sg13g2_fill_1", None),
    ("sable8t_mux2_1", "sg13g2_mux2_1", ("A0", "X")),
    ("sable8t_einvn_1", "sg13g2_einvn_2", ("A", "Z")),
    ("sable8t_inv_4", "sg13g2_inv_4", ("A", "Y")),
    ("sable8t_buf_2", "sg13g2_buf_2", ("A", "X")),
    ("sable8t_ebufn_2", "sg13g2_ebufn_2", ("A", "Z")),
    ("sable8t_mux2_2", "sg13g2_mux2_2", ("A0", "X")),
    ("sable8t_mux4_1", "sg13g2_mux4_1", ("A0", "X")),
]
SLEW_INDEX = 1
LOAD_INDEX = 1

# column, attribute, factor from the Liberty unit to the printed one
COLUMNS = [
    ("Area (um2)", "area", 1),
    ("Delay (ns)", "delay", 1),
    ("Slew (ns)", "slew", 1),
    ("Input cap (fF)", "capacitance", 1000),
    ("Leakage (pW)", "leakage", 1),
    ("Energy (fJ)", "energy", 1000),
]
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


@dataclass
class Figures:
    area: float
    leakage: float
    delay: float = None
    slew: float = None
    capacitance: float = None
    energy: float = None
    interpolated: bool = False


def run_line(path):
    """The /* run: ... */ comment that names the characterisation run."""
    found = re.search(r"/\*\s*run:\s*(.*?)\s*\*/", Path(path).read_text(errors="replace"))
    if not found or not found[1]:
        raise LibertyError(f"{path}: no /* run: ... */ line")
    return found[1]


def one_group(groups, related, place):
    """The group of the related pin that has no when condition."""
    found = [group for group in groups if reader.text(group.get("related_pin", "")).split() == [related] and group.get("when") is None
             and reader.text(group.get("timing_type", "combinational")) == "combinational"]
    if len(found) != 1:
        raise LibertyError(f"{place}: {len(found)} groups of related_pin {related} without when, expected one")
    return found[0]


def arc_tables(library, name, arc):
    group = reader.cell(library, name)
    related, output = arc
    pins = reader.pins(group)
    for pin in arc:
        if pin not in pins:
            raise LibertyError(f"{library.path}: {name} has no pin {pin}")
    place = f"{library.path}: {name} ({related} to {output})"
    timing = one_group(pins[output].get_groups("timing"), related, f"{place} timing")
    power = one_group(pins[output].get_groups("internal_power"), related, f"{place} internal_power")
    tables = {kind: reader.table(library, timing, kind, place) for kind in TIMING}
    tables |= {kind: reader.table(library, power, kind, place) for kind in POWER}
    return tables


def stated_point(library, name, arc):
    """Input slew and load at the stated index of the cell's own cell_rise table."""
    rise = arc_tables(library, name, arc)["cell_rise"]
    rise.entry(SLEW_INDEX, LOAD_INDEX)
    return rise.slews[SLEW_INDEX], rise.loads[LOAD_INDEX]


def figures(library, name, arc, point):
    group = reader.cell(library, name)
    place = f"{library.path}: {name}"
    found = Figures(reader.number(group, "area", place), reader.number(group, "cell_leakage_power", place))
    if arc is None:
        return found
    tables = arc_tables(library, name, arc)
    values = {kind: table.at(*point) for kind, table in tables.items()}
    found.delay = (values["cell_rise"] + values["cell_fall"]) / 2
    found.slew = (values["rise_transition"] + values["fall_transition"]) / 2
    found.energy = values["rise_power"] + values["fall_power"]
    found.capacitance = reader.number(reader.pins(group)[arc[0]], "capacitance", f"{place}/{arc[0]}")
    found.interpolated = not all(table.has(*point) for table in tables.values())
    return found


def compare_corner(own_path, kit_path, pairs=None):
    """Rows of (pair, sable8t figures, kit figures, point) for one corner."""
    pairs = PAIRS if pairs is None else pairs
    keep = [name for pair in pairs for name in pair[:2]]
    libraries = [reader.read(own_path, keep), reader.read(kit_path, keep)]
    for library in libraries:
        reader.check_units(library, reader.UNITS)
    rows = []
    for own, kit, arc in pairs:
        point = stated_point(libraries[0], own, arc) if arc else None
        rows.append(((own, kit, arc), figures(libraries[0], own, arc, point), figures(libraries[1], kit, arc, point), point))
    return rows


def shown(path):
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return path.name


def cell_text(own, kit):
    if own is None or kit is None:
        return "none"
    ratio = f"{own / kit:.3g}" if kit else "none"
    return f"{own:.4g} / {kit:.4g} ({ratio})"


def table_lines(rows):
    header = ["Cell", "Kit cell", "Arc", *(title for title, _, _ in COLUMNS)]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for (own, kit, arc), mine, theirs, _ in rows:
        cells = [f"`{own}`", f"`{kit}`", f"{arc[0]} to {arc[1]}" if arc else "none"]
        for _, attribute, factor in COLUMNS:
            values = [getattr(figures, attribute) for figures in (mine, theirs)]
            cells.append(cell_text(*(None if value is None else value * factor for value in values)))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def document(own_paths, kit_paths, runs, results):
    """The Markdown text of the comparison."""
    corners = list(results)
    if len(set(runs.values())) == 1:
        run = f"run {next(iter(runs.values()))}"
    else:
        run = "runs " + ", ".join(f"{runs[corner]} ({corner})" for corner in corners)
    lines = [
        f"Generated by char/compare.py from {' and '.join(shown(own_paths[corner]) for corner in corners)} ({run}) "
        f"and the kit's {' and '.join(Path(kit_paths[corner]).name for corner in corners)}. Do not edit it, rerun the generator.",
        "",
        "# Comparison with the kit",
        "",
        "Each sable8t cell is set against the kit's nearest cell at both corners. A table entry gives the sable8t figure, "
        "the kit's figure and their ratio (sable8t / kit). Delay and slew are the means of the rise and fall values of the arc, "
        "input cap is that of the arc's input pin, and energy is the sum of the arc's rise_power and fall_power.",
    ]
    for corner in corners:
        lines += ["", f"## {corner}", "", *table_lines(results[corner])]

    # the stated point, and the tables read off their own grid
    points, interpolated = {}, []
    for corner in corners:
        for (own, kit, _), mine, theirs, point in results[corner]:
            if point is not None:
                points.setdefault(point, []).append(own)
            interpolated += [name for name, figures in ((own, mine), (kit, theirs)) if figures.interpolated and name not in interpolated]
    if len(points) == 1:
        places = "{:g} ns and {:g} pF for every cell".format(*next(iter(points)))
    else:
        places = "; ".join(f"{slew:g} ns and {load:g} pF for {', '.join(sorted(set(names)))}" for (slew, load), names in points.items())
    lines += [
        "",
        "The tap (`sable8t_tap`) is not listed, because the kit has no well-tap cell.",
        "",
        f"Delay, slew and energy are read at the second input slew and the second load of the sable8t cell's own cell_rise table "
        f"(index {SLEW_INDEX}, {LOAD_INDEX}, counting from 0), which is {places}.",
    ]
    if interpolated:
        lines[-1] += (f" The tables of {', '.join(f'`{name}`' for name in interpolated)} have a different grid that lacks this point, "
                      "so their figures are interpolated bilinearly.")
    lines[-1] += " A figure of none is one that the cell does not have, or a ratio to a kit figure of zero."
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.compare", description="Compare the sable8t cells with the kit's nearest cells.")
    parser.add_argument("--lib", type=Path, default=Path("lib"), help="folder with sable8t_CORNER.lib")
    parser.add_argument("--kit", type=Path, help="folder with sg13g2_stdcell_CORNER.lib, by default the kit's under $PDK_ROOT")
    parser.add_argument("--out", type=Path, default=Path("doc/compare.md"))
    args = parser.parse_args(argv)
    try:
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise LibertyError("PDK_ROOT is not set, and no --kit folder is given")
            kit = Path(os.environ["PDK_ROOT"]) / KIT_FOLDER
        own_paths = {corner: args.lib / f"sable8t_{corner}.lib" for corner in CORNERS}
        kit_paths = {corner: kit / f"sg13g2_stdcell_{corner}.lib" for corner in CORNERS}
        runs, results = {}, {}
        for corner in CORNERS:
            print(f"compare: {corner}: {own_paths[corner]} against {kit_paths[corner]}")
            if not own_paths[corner].is_file():
                raise LibertyError(f"{own_paths[corner]}: no such Liberty file")
            runs[corner] = run_line(own_paths[corner])
            results[corner] = compare_corner(own_paths[corner], kit_paths[corner])
        text = document(own_paths, kit_paths, runs, results)
    except LibertyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"compare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
