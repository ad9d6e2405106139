"""Characterise the library at its corners and write Liberty."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from char import kit, ngspice
from char.deck import DeckError, ports_of
from char.function import FunctionError, when_of
from char.liberty import CellView, PowerGroup, TimingGroup, write
from char.measure import Cell, Characterise, MeasureError

DESCRIPTIONS = Path(__file__).with_name("cells.toml")


class CharError(RuntimeError):
    pass


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from error


def library_of(config, root=Path(".")):
    """Cells and corners of a sign-off configuration and the files it includes.

    An include is a path from the project's root, as sign-off reads it.
    """
    entries = load_toml(config)
    cells, corners = [], []

    # read included files first
    includes = entries.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner_cells, inner_corners = library_of(Path(root) / include, root)
        cells.extend(inner_cells)
        corners.extend(inner_corners)

    # add this file's cells and corners
    cells.extend(entries.get("library", {}).get("cells", []))
    for entry in entries.get("cell", []):
        if "name" not in entry:
            raise CharError(f"{config}: a [[cell]] has no name")
        cells.append(entry["name"])
    corners = corners + entries.get("corner", [])

    # join the entries of one corner, as sign-off does
    joined = {}
    for entry in corners:
        if "name" not in entry:
            raise CharError(f"{config}: a [[corner]] has no name")
        joined.setdefault(entry["name"], {}).update(entry)
    return list(dict.fromkeys(cells)), list(joined.values())


def area_of(lef, cell):
    """Width times height from the LEF abstract's SIZE."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise CharError(f"{lef}: {error.strerror}") from error
    match = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text)
    if not match:
        raise CharError(f"{lef}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def describe(name, descriptions, netlist):
    """The cell's pins and functions, checked against its netlist's ports."""
    if name not in descriptions:
        raise CharError(f"{DESCRIPTIONS}: no entry for {name}")
    entry = descriptions[name]
    if "reason" in entry:
        return Cell(name, [], {}, {}, entry["reason"])
    ports = [port for port in ports_of(netlist, name) if port not in ("VDD", "VSS")]
    outputs = dict(entry.get("outputs", {}))
    for output in outputs:
        if output not in ports:
            raise CharError(f"{name}: output {output} is not a port of {netlist}")
    inputs = [port for port in ports if port not in outputs]
    return Cell(name, inputs, outputs, dict(entry.get("three_state", {})))


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"ngspice did not start ({error.strerror})") from error
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    return f"ngspice-{match.group(1)}" if match else "ngspice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description=__doc__)
    parser.add_argument("--config", default="signoff/sable8t.toml", help="sign-off configuration, for corners and cells")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--work", default="build/char", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--cells", nargs="*", help="only these cells")
    parser.add_argument("--corners", nargs="*", help="only these corners")
    args = parser.parse_args(argv)
    try:
        run(args)
    except (CharError, kit.KitError, ngspice.RunError, DeckError, MeasureError, FunctionError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


def run(args):
    names, corners = library_of(args.config)
    descriptions = load_toml(DESCRIPTIONS)
    if args.cells:
        unknown = set(args.cells) - set(names)
        if unknown:
            raise CharError(f"not in {args.config}: {', '.join(sorted(unknown))}")
        names = [name for name in names if name in args.cells]
    if args.corners:
        corners = [entry for entry in corners if entry["name"] in args.corners]
    if not names or not corners:
        raise CharError(f"{args.config}: no cells or no corners")

    out = Path(args.out)
    work = Path(args.work)
    out.mkdir(parents=True, exist_ok=True)

    # clear old results, so that a failed run leaves no Liberty behind
    paths = {entry["name"]: out / f"sable8t_{entry['name']}.lib" for entry in corners}
    for path in paths.values():
        path.unlink(missing_ok=True)

    # read the kit's conditions for each corner
    jobs = {}
    for entry in corners:
        corner = kit.corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        for name in names:
            netlist = Path(args.extracted) / f"{name}.spice"
            cell = describe(name, descriptions, netlist)
            cell.area = area_of(Path(args.lef) / f"{name}.lef", name)
            jobs[(corner.name, name)] = (corner, cell, Characterise(cell, netlist, corner, work / corner.name / name))

    # probe the side states at two corners of each table
    probe_list = []
    for key, (corner, cell, task) in jobs.items():
        if cell.reason:
            continue
        for probe_key, deck, folder in task.probe_jobs():
            probe_list.append((key, probe_key, deck, folder))
    print(f"char: {len(probe_list)} probe runs on {args.jobs} workers", flush=True)
    results = ngspice.pool([(deck.text(), folder, deck.names) for _, _, deck, folder in probe_list], args.jobs)
    probes = {}
    for (key, probe_key, _, _), figures in zip(probe_list, results):
        probes.setdefault(key, {})[probe_key] = figures

    # measure tables, leakage and three-state capacitance
    table_list, other_list = [], []
    chosen = {}
    for key, (corner, cell, task) in jobs.items():
        if not cell.reason:
            chosen[key] = task.choose(probes.get(key, {}))
            for table_key, deck, folder, state, window in task.table_jobs(chosen[key]):
                table_list.append((key, table_key, deck, folder, window))
            for output, deck, folder, off in task.output_capacitance_jobs():
                other_list.append((key, ("capacitance", output), deck.text(), folder, deck.names, off))
        text, leak_names, vectors = task.leakage_job()
        other_list.append((key, ("leakage",), text, task.folder / "leakage", leak_names, vectors))
    runs = [(deck.text(), folder, deck.names) for _, _, deck, folder, _ in table_list]
    runs += [(text, folder, leak_names) for _, _, text, folder, leak_names, _ in other_list]
    print(f"char: {len(runs)} table, leakage and capacitance runs on {args.jobs} workers", flush=True)
    results = ngspice.pool(runs, args.jobs)
    table_results = results[: len(table_list)]
    other_results = results[len(table_list):]

    # assemble each cell's view
    views = {}
    for key, (corner, cell, task) in jobs.items():
        view = CellView(cell.name, cell.area, filler=bool(descriptions[cell.name].get("filler")), no_logic=bool(cell.reason))
        view.outputs = {
            output: {"function": function, "three_state": cell.three_state.get(output)} for output, function in cell.outputs.items()
        }
        views[key] = view

    arcs_of = {key: {arc.name: arc for arc in task.arcs} for key, (_, _, task) in jobs.items()}
    table_runs = {}
    for (key, table_key, deck, folder, window), figures in zip(table_list, table_results):
        corner, cell, task = jobs[key]
        arc = arcs_of[key][table_key[0]]
        edges = table_key[1]
        table_runs.setdefault(key, []).append((arc, edges, figures))
        view = views[key]
        group = timing_group(view, arc)
        power = power_group(view, arc)
        for tag, edge in enumerate(edges, start=1):
            delay, slew, energy = task.table(arc, edge, str(tag), window, figures)
            group.tables[f"cell_{edge}"] = delay
            if slew:
                group.tables[f"{edge}_transition"] = slew
            if energy and power is not None:
                power.tables[f"{edge}_power"] = energy

    for (key, what, _, _, _, extra), figures in zip(other_list, other_results):
        corner, cell, task = jobs[key]
        view = views[key]
        if what[0] == "leakage":
            view.leakage = leakage_states(cell, corner, extra, figures)
        else:
            output = what[1]
            view.outputs[output]["capacitance"] = output_capacitance(corner, figures, len(extra))

    for key, (corner, cell, task) in jobs.items():
        if not cell.reason:
            views[key].inputs = {pin: value for pin, value in task.pin_capacitance(table_runs.get(key, [])).items()}
            for pin in cell.inputs:
                if pin not in views[key].inputs:
                    raise CharError(f"{cell.name}: input {pin} has no arc")

    # write one library per corner
    stamp = f"python -m char, {ngspice_version()}, on {datetime.date.today().isoformat()}"
    for entry in corners:
        corner = jobs[(entry["name"], names[0])][0]
        cells = [views[(entry["name"], name)] for name in names]
        write(paths[entry["name"]], f"sable8t_{entry['name']}", corner, cells, stamp)
        print(f"char: wrote {paths[entry['name']]}", flush=True)


def timing_group(view, arc):
    groups = view.timing.setdefault(arc.output, [])
    for group in groups:
        if (group.pin, group.kind, group.when) == (arc.pin, arc.kind, arc.when):
            return group
    group = TimingGroup(arc.pin, arc.kind, arc.sense, arc.when)
    groups.append(group)
    return group


def power_group(view, arc):
    """Internal energy goes with data and enable arcs; a disable arc has none."""
    if arc.kind == "three_state_disable":
        return None
    groups = view.power.setdefault(arc.output, [])
    for group in groups:
        if (group.pin, group.when) == (arc.pin, arc.when):
            return group
    group = PowerGroup(arc.pin, arc.when)
    groups.append(group)
    return group


def leakage_states(cell, corner, vectors, figures):
    """Leakage power of each input state in pW, with its when."""
    found = []
    for index, state in enumerate(vectors):
        power = figures[f"leak{index}"] * 1e12
        found.append((when_of([state]) if state else None, power))
    return found


def output_capacitance(corner, figures, count):
    """Mean charge over swing of a three-state output with its driver off, pF."""
    rise = [abs(figures[f"q1_{index}"]) for index in range(count)]
    fall = [abs(figures[f"q2_{index}"]) for index in range(count)]
    if not rise:
        raise CharError("no state leaves the output off")
    scale = 1e12 / corner.vdd
    return {"rise": sum(rise) / len(rise) * scale, "fall": sum(fall) / len(fall) * scale}


if __name__ == "__main__":
    sys.exit(main())
