"""Verilog cell models from Liberty.

Path delays are the cell_rise and cell_fall entries at the second input slew
and the second load of each table, index (1, 1) counting from 0.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from . import reader
from .function import Function, FunctionError
from .reader import LibertyError

SLEW_INDEX = 1
LOAD_INDEX = 1

KINDS = {
    "combinational": "combinational",
    "combinational_rise": "combinational",
    "combinational_fall": "combinational",
    "three_state_enable": "enable",
    "three_state_enable_rise": "enable",
    "three_state_enable_fall": "enable",
    "three_state_disable": "disable",
    "three_state_disable_rise": "disable",
    "three_state_disable_fall": "disable",
}


def expression(function, inputs, place):
    """A Liberty boolean function as a Verilog expression over the given inputs."""
    try:
        parsed = Function.parse(function)
    except FunctionError as error:
        raise LibertyError(f"{place}: cannot translate function {function!r}: {error}") from None
    for pin in parsed.pins:
        if pin not in inputs:
            raise LibertyError(f"{place}: cannot translate function {function!r}: {pin} is not an input of the cell")
    text, _ = render(parsed.tree)
    return text


OPERATORS = {"and": "&", "or": "|", "xor": "^"}


def render(tree):
    """Verilog text of a parsed function, with parentheses only where precedence needs them."""
    kind, content = tree
    if kind == "pin":
        return content, "atom"
    if kind == "constant":
        return f"1'b{content}", "atom"
    if kind == "not":
        return f"~{wrap(render(content[0]), 'atom')}", "atom"
    operator = OPERATORS[kind]
    return f" {operator} ".join(wrap(render(branch), kind) for branch in content), kind


def wrap(term, kind):
    text, inner = term
    return text if inner in ("atom", kind) else f"({text})"


def delay_text(value):
    """Nanoseconds to the picosecond, the models' time precision, so that a rebuild on another host gives the same text."""
    return f"{value:.3f}".rstrip("0").rstrip(".") or "0"


def edge_delay(library, groups, kind, place):
    """The largest entry at the stated point over the groups that have this table."""
    found = [reader.table(library, group, kind, place).entry(SLEW_INDEX, LOAD_INDEX) for group in groups if group.get_groups(kind)]
    if not found:
        raise LibertyError(f"{place} has no {kind}")
    return max(found)


def paths(library, cell_name, inputs, outputs):
    """Specify lines, one per input and output, and the kinds of path among them."""
    lines = []
    notes = set()
    for output, pin in outputs.items():
        arcs = defaultdict(lambda: defaultdict(list))
        for group in pin.get_groups("timing"):
            kind = reader.text(group.get("timing_type", "combinational"))
            if kind not in KINDS:
                raise LibertyError(f"{cell_name}/{output}: timing_type {kind} is not supported")
            for related in reader.text(group.get("related_pin", "")).split():
                if related not in inputs:
                    raise LibertyError(f"{cell_name}/{output}: related_pin {related} is not an input")
                arcs[related][KINDS[kind]].append(group)
                if group.get("when") is not None:
                    notes.add("when")
        for related in (name for name in inputs if name in arcs):
            kinds = arcs[related]
            place = f"{cell_name} ({related} => {output})"
            if "enable" in kinds or "disable" in kinds:
                if "combinational" in kinds or not ("enable" in kinds and "disable" in kinds):
                    raise LibertyError(f"{place}: a three-state path needs exactly enable and disable arcs, found {', '.join(sorted(kinds))}")

                # Verilog orders them 01, 10, 0z, z1, 1z, z0
                rise, fall = (edge_delay(library, kinds["enable"], table, place) for table in ("cell_rise", "cell_fall"))
                to_z_from_0, to_z_from_1 = (edge_delay(library, kinds["disable"], table, place) for table in ("cell_rise", "cell_fall"))
                delays = (rise, fall, to_z_from_0, rise, to_z_from_1, fall)
                notes.add("three_state")
            else:
                delays = tuple(edge_delay(library, kinds["combinational"], table, place) for table in ("cell_rise", "cell_fall"))
            lines.append(f"    ({related} => {output}) = ({', '.join(map(delay_text, delays))});")
    return lines, notes


def model(library, cell_name, source):
    """The text of one cell's Verilog model."""
    group = reader.cell(library, cell_name)
    inputs, outputs = {}, {}
    for name, pin in reader.pins(group).items():
        direction = reader.text(pin.get("direction", ""))
        if direction not in ("input", "output"):
            raise LibertyError(f"{cell_name}/{name}: direction {direction or 'missing'} is not supported")
        (inputs if direction == "input" else outputs)[name] = pin

    # translate each output's function and three_state
    body = []
    for name, pin in outputs.items():
        if pin.get("function") is None:
            raise LibertyError(f"{cell_name}/{name}: no function")
        value = expression(reader.text(pin["function"]), inputs, f"{cell_name}/{name}")
        if pin.get("three_state") is not None:
            condition = expression(reader.text(pin["three_state"]), inputs, f"{cell_name}/{name} three_state")
            value = f"{condition if ' ' not in condition else f'({condition})'} ? 1'bz : {value}"
        body.append(f"  assign {name} = {value};")
    specify, notes = paths(library, cell_name, inputs, outputs)

    lines = [f"// {cell_name} model, generated by char/verilog.py from {source}; do not edit, rerun the generator"]
    if specify:
        lines.append(f"// Path delays (ns) are cell_rise and cell_fall at input slew index {SLEW_INDEX} and load index {LOAD_INDEX}, counting from 0.")
    if "when" in notes:
        lines.append("// Where when-conditions split the arcs of one input, each edge takes the largest of them.")
    if "three_state" in notes:
        lines.append("// Three-state paths take 01 and z1 from the enable cell_rise, 10 and z0 from its cell_fall, 0z and 1z from the disable cell_rise and cell_fall.")
    ports = [*inputs, *outputs]
    lines += ["`timescale 1ns / 1ps", "`celldefine", f"module {cell_name} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs] + [f"  output {name};" for name in outputs]
    if body:
        lines += ["", *body]
    if specify:
        lines += ["", "  specify", *specify, "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def generate(liberty, out):
    """Write out/CELL.v for every cell of a Liberty file; return the paths."""
    library = reader.read(liberty)
    reader.check_units(library, ["time_unit"])
    liberty = Path(liberty)
    source = liberty.name
    names = list(reader.cells(library))
    if not names:
        raise LibertyError(f"{liberty}: no cells")

    # translate every cell before writing any
    texts = {name: model(library, name, source) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.verilog", description="Write Verilog cell models from a Liberty file.")
    parser.add_argument("liberty", type=Path, help="Liberty file of the typical corner")
    parser.add_argument("--out", type=Path, default=Path("build/verilog"), help="folder for CELL.v")
    args = parser.parse_args(argv)
    try:
        for path in generate(args.liberty, args.out):
            print(f"verilog: {path}")
    except LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
